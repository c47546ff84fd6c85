// ============================================================================
// tune_fsm.sv
// Frequency-locked successive approximation of the tuning code
// ============================================================================

module tune_fsm #(
    parameter int TARGET = 131  // count of the extracted master at tt
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       osc,
    output logic [4:0] code,
    output logic       done,
    output logic       osc_en
);

    // ------------------------------------------------------------ constants
    localparam logic [4:0] RESET_CODE   = 5'd14;
    localparam logic [8:0] SETTLE_LAST  = 9'd63;
    localparam logic [8:0] WATCHDOG_END = 9'd319;
    localparam logic [4:0] SKIP_EDGES   = 5'd2;
    localparam logic [4:0] COUNT_EDGES  = 5'd16;
    localparam logic [8:0] TARGET_COUNT = 9'(TARGET);

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        SKIP,
        COUNT
    } state_t;

    // ------------------------------------------------------------ reset
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n = reset_pipe[1];

    // ------------------------------------------------------------ input synchronisers
    logic [2:0] start_pipe;
    logic [2:0] osc_pipe;
    logic       start_rise;
    logic       osc_rise;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            start_pipe <= 3'b000;
            osc_pipe   <= 3'b000;
        end else begin
            start_pipe <= {start_pipe[1:0], start};
            osc_pipe   <= {osc_pipe[1:0], osc};
        end
    end

    assign start_rise = start_pipe[1] & ~start_pipe[2];
    assign osc_rise   = osc_pipe[1] & ~osc_pipe[2];

    // ------------------------------------------------------------ search
    state_t     state;
    logic [4:0] trial_bit;
    logic [8:0] timer;
    logic [8:0] period_count;
    logic [4:0] edges;
    logic       keep;
    logic [4:0] decided;

    // A count below the target means the master is still fast and needs more capacitance.
    assign keep    = period_count < TARGET_COUNT;
    assign decided = keep ? code : (code & ~trial_bit);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state        <= IDLE;
            code         <= RESET_CODE;
            done         <= 1'b0;
            osc_en       <= 1'b0;
            trial_bit    <= 5'b00000;
            timer        <= '0;
            period_count <= '0;
            edges        <= '0;
        end else if (start_rise) begin
            state     <= SETTLE;
            code      <= 5'b10000;
            trial_bit <= 5'b10000;
            done      <= 1'b0;
            osc_en    <= 1'b1;
            timer     <= '0;
        end else begin
            case (state)
                IDLE: ;

                SETTLE: begin
                    timer <= timer + 9'd1;
                    if (timer == SETTLE_LAST) begin
                        state <= SKIP;
                        timer <= '0;
                        edges <= '0;
                    end
                end

                SKIP: begin
                    timer <= timer + 9'd1;
                    if (osc_rise) edges <= edges + 5'd1;
                    if (osc_rise && edges == SKIP_EDGES - 5'd1) begin
                        state        <= COUNT;
                        edges        <= '0;
                        period_count <= 9'd1;
                    end else if (timer == WATCHDOG_END) begin
                        state  <= IDLE;
                        code   <= RESET_CODE;
                        osc_en <= 1'b0;
                    end
                end

                COUNT: begin
                    timer        <= timer + 9'd1;
                    period_count <= period_count + 9'd1;
                    if (osc_rise) edges <= edges + 5'd1;
                    if (osc_rise && edges == COUNT_EDGES - 5'd1) begin
                        if (trial_bit[0]) begin
                            state  <= IDLE;
                            code   <= decided;
                            done   <= 1'b1;
                            osc_en <= 1'b0;
                        end else begin
                            state     <= SKIP;
                            code      <= decided | (trial_bit >> 1);
                            trial_bit <= trial_bit >> 1;
                            timer     <= '0;
                            edges     <= '0;
                        end
                    end else if (timer == WATCHDOG_END) begin
                        state  <= IDLE;
                        code   <= RESET_CODE;
                        osc_en <= 1'b0;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
