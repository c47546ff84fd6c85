// ============================================================================
// search_bench.sv
// Calibration of the master model by the tuning logic
// ============================================================================
`timescale 1ns / 1ps

module search_bench;

    logic       clk = 1'b0, rst_n = 1'b0, start = 1'b0;
    logic       osc, done, osc_en;
    logic [4:0] code;

    tune_fsm     logic_under_test (.clk(clk), .rst_n(rst_n), .start(start), .osc(osc), .code(code), .done(done),
                                   .osc_en(osc_en));
    master_model master (.en(osc_en), .code(code), .osc(osc));

    always #31.25 clk = ~clk;

    // A calibration takes about 50 us, so 100 us without done is a failure.
    initial begin
        #200  rst_n = 1'b1;
        #800  start = 1'b1;
        #500  start = 1'b0;
        fork
            wait (done);
            #100000;
        join_any
        $display("code = %0d", code);
        $display("done = %0d", done);
        $display("cal_us = %.3f", ($realtime - 1000) / 1000);
        $finish;
    end

endmodule
