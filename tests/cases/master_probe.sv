// ============================================================================
// master_probe.sv
// Frequency and amplitude of the master model at one code
// ============================================================================
`timescale 1ns / 1ps

module master_probe;

    logic       en = 1'b0, osc;
    logic [4:0] code;
    realtime    rises [$];

    master_model master (.en(en), .code(code), .osc(osc));

    always @(posedge osc) rises.push_back($realtime);

    initial begin
        int value;
        if (!$value$plusargs("code=%d", value)) $fatal(1, "no +code given");
        code = value;
        #100 en = 1'b1;
        #10000;
        $display("osc_low_while_off = %0d", rises[0] >= 100.0 ? 1 : 0);
        $display("freq_hz = %.6e", 8 / (rises[rises.size() - 1] - rises[rises.size() - 9]) * 1e9);
        $display("amp_v = %.6e", master.amplitude[code]);
        $finish;
    end

endmodule
