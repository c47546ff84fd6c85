// ============================================================================
// tune_cosim.sv
// Tuning state machine wrapped for ngspice d_cosim
// ============================================================================

// vlnggen orders scalar ports by its own rule, so every signal travels in one
// input and one output vector. d_cosim maps the first node of each bracket to
// the most significant bit.
//
//   in  [3] osc     d_cosim input 0     out [6]   osc_en  d_cosim output 0
//   in  [2] start   d_cosim input 1     out [5]   done    d_cosim output 1
//   in  [1] rst_n   d_cosim input 2     out [4:0] code    d_cosim outputs 2 to 6
//   in  [0] clk     d_cosim input 3                       (code[4] first)

module tune_cosim (
    input  logic [3:0] in,
    output logic [6:0] out
);

    tune_fsm fsm (
        .clk    (in[0]),
        .rst_n  (in[1]),
        .start  (in[2]),
        .osc    (in[3]),
        .code   (out[4:0]),
        .done   (out[5]),
        .osc_en (out[6])
    );

endmodule
