// ============================================================================
// tb_reset.sv
// Reset test of tune_fsm, RTL or routed netlist
// ============================================================================
`timescale 1ns / 1ps

module tb_reset;

    localparam real        CLOCK_NS    = 62.5;
    localparam logic [6:0] RESET_VALUE = {5'd14, 1'b0, 1'b0};

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       osc = 1'b0;
    logic [4:0] code;
    logic       done;
    logic       osc_en;

    tune_fsm dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .start  (start),
        .osc    (osc),
        .code   (code),
        .done   (done),
        .osc_en (osc_en)
    );

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // ------------------------------------------------------------ bit checks
    int failing = 0;

    // Counts output bits that are unknown or differ from the reset value.
    task automatic check_outputs(input string when);
        logic [6:0] outputs;
        int         unknown;
        int         wrong;
        outputs = {code, done, osc_en};
        unknown = 0;
        wrong = 0;
        for (int i = 0; i < 7; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
            else if (outputs[i] !== RESET_VALUE[i]) wrong++;
        end
        $display("%s: code=%b done=%b osc_en=%b, %0d unknown, %0d off the reset value", when, code, done, osc_en,
                 unknown, wrong);
        failing += unknown + wrong;
    endtask

    initial begin
        int         unknown_before;
        logic [6:0] outputs;

        // registers start unknown, clock running, reset not yet asserted
        repeat (6) @(posedge clk);
        #5;
        outputs = {code, done, osc_en};
        unknown_before = 0;
        for (int i = 0; i < 7; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_before++;
        $display("before reset: code=%b done=%b osc_en=%b", code, done, osc_en);
        $display("unknown_before_reset = %0d", unknown_before);

        // reset asserted between clock edges, with the clock running
        @(negedge clk);
        #7;
        rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #5;
        check_outputs("reset asserted");

        // reset released, outputs must hold their reset values
        @(negedge clk);
        #11;
        rst_n = 1'b1;
        repeat (8) @(posedge clk);
        #5;
        check_outputs("reset released");

        $display("unknown_outputs = %0d", failing);
        $finish;
    end

endmodule
