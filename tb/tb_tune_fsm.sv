// ============================================================================
// tb_tune_fsm.sv
// Self-checking testbench of the tuning state machine
// ============================================================================
`timescale 1ns / 1ps

module tb_tune_fsm;

    // ------------------------------------------------------------ rules
    localparam real CLOCK_NS     = 62.5;
    localparam int  TARGET       = 131;
    localparam int  RESET_CODE   = 14;
    localparam int  SYNC_EDGES   = 3;
    localparam int  SETTLE       = 64;
    localparam int  WATCHDOG     = 320;
    localparam int  SKIP_RISES   = 2;
    localparam int  COUNT_RISES  = 16;

    localparam int  MODE_TABLE = 0;
    localparam int  MODE_DEAD  = 1;
    localparam int  MODE_STUCK = 2;
    localparam int  MODE_STALL = 3;
    localparam int  MODE_MODEL = 4;

    // ------------------------------------------------------------ device
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       osc;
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

    // ------------------------------------------------------------ clock
    // The clock stops low, as a gated reference would.
    logic clock_run = 1'b1;
    int   cycle = 0;
    int   start_cycle = 0;

    always #(CLOCK_NS / 2.0) clk = clock_run ? ~clk : 1'b0;
    always @(posedge clk) cycle <= cycle + 1;

    // ------------------------------------------------------------ behavioural master
    // A square wave at the period of the applied code. In stall mode it stops
    // stall_cycle cycles after the start edge.
    real  period_ns [0:31];
    int   osc_mode = MODE_TABLE;
    int   stall_cycle = 0;
    real  osc_phase_ns = 7.3;
    logic bench_osc = 1'b0;

    initial forever begin
        bench_osc = 1'b0;
        wait (osc_en === 1'b1);
        #(osc_phase_ns);
        while (osc_en === 1'b1) begin
            if (osc_mode == MODE_STUCK) begin
                bench_osc = 1'b1;
                @(osc_en or osc_mode or start_cycle);
            end else if (osc_mode == MODE_DEAD || osc_mode == MODE_MODEL
                         || (osc_mode == MODE_STALL && cycle - start_cycle >= stall_cycle)) begin
                bench_osc = 1'b0;
                @(osc_en or osc_mode or start_cycle);
            end else begin
                bench_osc = 1'b1;
                #(period_ns[code] / 2.0);
                bench_osc = 1'b0;
                #(period_ns[code] / 2.0);
            end
        end
    end

    // ------------------------------------------------------------ master model
    logic model_osc;

`ifdef MASTER_MODEL
    logic       characterising = 1'b0;
    logic [4:0] characterise_code = 5'd0;
    logic       model_en;
    logic [4:0] model_code;

    assign model_en   = characterising ? 1'b1 : osc_en;
    assign model_code = characterising ? characterise_code : code;

    master_model master (
        .en   (model_en),
        .code (model_code),
        .osc  (model_osc)
    );
`else
    assign model_osc = 1'b0;
`endif

    assign osc = (osc_mode == MODE_MODEL) ? model_osc : bench_osc;

    // ------------------------------------------------------------ bookkeeping
    string case_name = "";
    int    checks = 0;
    int    failures = 0;
    int    cases = 0;
    logic  watch_unknown = 1'b0;
    int    unknown_seen = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s", case_name, what);
        end
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        cases++;
        unknown_seen = 0;
    endtask

    // Any unknown output once the reset has been released is a failure.
    always @(code or done or osc_en) begin
        if (watch_unknown && (^{code, done, osc_en} === 1'bx) && unknown_seen == 0) begin
            unknown_seen = 1;
            check(1'b0, $sformatf("unknown output code=%b done=%b osc_en=%b", code, done, osc_en));
        end
    end

    // Trial starts after the first, seen as code changes while the master runs.
    logic [4:0] last_code = 5'd0;
    int         trials_seen = 0;
    int         last_trial_cycle = 0;

    always @(posedge clk) begin
        #1;
        if (code !== last_code && osc_en === 1'b1 && cycle - start_cycle > SYNC_EDGES + SETTLE) begin
            trials_seen++;
            last_trial_cycle = cycle - start_cycle;
        end
        last_code = code;
    end

    // ------------------------------------------------------------ tables
    // Master period per code, C(k) = C_nom (0.72 + 0.02 k), scaled so that the
    // real count at code 0 is count0.
    task automatic set_law(input real count0);
        for (int k = 0; k < 32; k++)
            period_ns[k] = count0 * CLOCK_NS / COUNT_RISES * (0.72 + 0.02 * k) / 0.72;
    endtask

    task automatic set_flat(input real count);
        for (int k = 0; k < 32; k++) period_ns[k] = count * CLOCK_NS / COUNT_RISES;
    endtask

    // Real count at code 0 that puts the law's decision threshold midway
    // between codes correct and correct + 1.
    function automatic real law_count0(input int correct);
        return (TARGET - 0.5) * 0.72 / (0.72 + 0.02 * (correct + 0.5));
    endfunction

    // ------------------------------------------------------------ reference search
    // A count over 16 periods of real length c is floor(c) or ceil(c) with the
    // phase, so a trial with c between TARGET - 1 and TARGET may go either way.
    // Every such choice is followed, and each branch gives its code and the
    // window of clock cycles from the start edge to done.
    int  reference_code [0:31];
    real reference_low  [0:31];
    real reference_high [0:31];
    real reference_period [1:5];

    task automatic reference_search;
        for (int branch = 0; branch < 32; branch++) begin
            int  found;
            int  trial;
            bit  keep;
            real count;
            real low;
            real high;
            real previous_ns;
            found = 0;
            low = SYNC_EDGES + SETTLE;
            high = SYNC_EDGES + SETTLE;
            previous_ns = 0.0;
            for (int b = 4; b >= 0; b--) begin
                trial = found | (1 << b);
                count = COUNT_RISES * period_ns[trial] / CLOCK_NS;
                if (count <= TARGET - 1) keep = 1'b1;
                else if (count >= TARGET) keep = 1'b0;
                else keep = branch[b];
                if (branch == 0) reference_period[5 - b] = period_ns[trial];
                low  = low + 17.0 * period_ns[trial] / CLOCK_NS - 1.0;
                high = high + (18.0 * period_ns[trial] + previous_ns) / CLOCK_NS + 4.0;
                previous_ns = period_ns[trial];
                if (keep) found = trial;
            end
            reference_code[branch] = found;
            reference_low[branch]  = low;
            reference_high[branch] = high;
        end
    endtask

    // Approximate start of trial n along the first branch, in cycles from the
    // start edge, for placing a stall.
    function automatic real trial_start(input int n);
        real at;
        at = SYNC_EDGES + SETTLE + 17.5 * reference_period[1] / CLOCK_NS;
        for (int k = 2; k <= n; k++) begin
            if (k == n) return at;
            at = at + (reference_period[k - 1] / 2.0 + 17.5 * reference_period[k]) / CLOCK_NS;
        end
        return SYNC_EDGES + SETTLE;
    endfunction

    // Stops the master in the count of trial n and checks that the watchdog
    // trips exactly WATCHDOG cycles after that trial began.
    task automatic stall_in_count(input int n);
        int end_cycle;
        int expected;
        reference_search();
        stall_cycle = $rtoi(trial_start(n) + 10.0 * reference_period[n] / CLOCK_NS);
        pulse_start();
        osc_mode = MODE_STALL;
        trials_seen = 0;
        expect_started();
        wait_end(SYNC_EDGES + SETTLE + 5 * WATCHDOG + 16, end_cycle);
        check(trials_seen == n - 1, $sformatf("stalled in trial %0d, expected trial %0d", trials_seen + 1, n));
        expected = (trials_seen == 0) ? SYNC_EDGES + SETTLE + WATCHDOG : last_trial_cycle + WATCHDOG;
        check(end_cycle >= 0, "osc_en never fell");
        check(end_cycle == expected, $sformatf("watchdog after %0d cycles, expected %0d", end_cycle, expected));
        check(code === RESET_CODE, $sformatf("code %0d after the watchdog, expected %0d", code, RESET_CODE));
        check(done === 1'b0, "done high after the watchdog");
        check(osc_en === 1'b0, "osc_en high after the watchdog");
        osc_mode = MODE_TABLE;
    endtask

    // ------------------------------------------------------------ stimulus

    task automatic pulse_start;
        @(negedge clk);
        start = 1'b1;
        start_cycle = cycle;
        repeat (4) @(negedge clk);
        start = 1'b0;
    endtask

    // Waits until osc_en falls, at most limit cycles after the start edge.
    task automatic wait_end(input int limit, output int end_cycle);
        end_cycle = -1;
        while (cycle - start_cycle < limit && end_cycle < 0) begin
            @(posedge clk);
            #1;
            if (osc_en === 1'b0 && cycle - start_cycle > SYNC_EDGES + 1) end_cycle = cycle - start_cycle;
        end
    endtask

    task automatic expect_started;
        int waited;
        waited = 0;
        while (osc_en !== 1'b1 && waited < 8) begin
            @(posedge clk);
            #1;
            waited++;
        end
        check(osc_en === 1'b1, "osc_en did not rise after start");
        check(done === 1'b0, "done did not fall after start");
    endtask

    // Calibrates against the current table and checks code, flags and timing.
    task automatic calibrate_and_check;
        int         end_cycle;
        bit         matched;
        logic [4:0] final_code;
        pulse_start();
        expect_started();
        wait_end(SYNC_EDGES + SETTLE + 5 * WATCHDOG + 16, end_cycle);
        check(end_cycle >= 0, "calibration did not end");
        check(done === 1'b1, $sformatf("done is %b after the calibration", done));
        check(osc_en === 1'b0, "osc_en still high after done");
        reference_search();
        matched = 1'b0;
        for (int branch = 0; branch < 32; branch++)
            if (code === reference_code[branch] && end_cycle >= reference_low[branch]
                && end_cycle <= reference_high[branch]) matched = 1'b1;
        check(matched, $sformatf("code %0d done after %0d cycles, reference code %0d in %.0f to %.0f cycles",
                                 code, end_cycle, reference_code[0], reference_low[0], reference_high[0]));
        final_code = code;
        repeat (20) @(posedge clk);
        #1;
        check(done === 1'b1 && osc_en === 1'b0 && code === final_code, "outputs moved after done");
    endtask

    // Checks the watchdog's exit, code 14 with done low.
    task automatic expect_watchdog(input int expected_cycle);
        int end_cycle;
        wait_end(SYNC_EDGES + SETTLE + 5 * WATCHDOG + 16, end_cycle);
        check(end_cycle >= 0, "osc_en never fell");
        check(end_cycle == expected_cycle,
              $sformatf("watchdog after %0d cycles, expected %0d", end_cycle, expected_cycle));
        check(code === RESET_CODE, $sformatf("code %0d after the watchdog, expected %0d", code, RESET_CODE));
        check(done === 1'b0, "done high after the watchdog");
        check(osc_en === 1'b0, "osc_en high after the watchdog");
    endtask

    task automatic expect_reset_values(input string when);
        check(code === RESET_CODE && done === 1'b0 && osc_en === 1'b0,
              $sformatf("%s: code=%b done=%b osc_en=%b, expected code 14, done 0, osc_en 0",
                        when, code, done, osc_en));
    endtask

    // ------------------------------------------------------------ master model table
`ifdef MASTER_MODEL
    // Measures the model's period at every code, 8 periods after 2 skipped.
    task automatic characterise_model;
        real first_ns;
        osc_mode = MODE_MODEL;
        characterising = 1'b1;

        // Waits well past the master's start-up limit of 3 us before the first period.
        #10000;
        for (int k = 0; k < 32; k++) begin
            characterise_code = k[4:0];
            repeat (SKIP_RISES + 1) @(posedge model_osc);
            first_ns = $realtime;
            repeat (8) @(posedge model_osc);
            period_ns[k] = ($realtime - first_ns) / 8.0;
        end
        characterising = 1'b0;
        #1000;
    endtask
`endif

    // ------------------------------------------------------------ cases
    initial begin
        int watchdog_cycle;
        watchdog_cycle = SYNC_EDGES + SETTLE + WATCHDOG;

        // reset with the clock running
        begin_case("reset_values");
        set_law(law_count0(14));
        repeat (5) @(posedge clk);
        #7;
        rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #1;
        watch_unknown = 1'b1;
        expect_reset_values("after en rises");
        repeat (40) @(posedge clk);
        #1;
        expect_reset_values("idle before start");


`ifdef MASTER_MODEL
        // tt table of the master model, run alone because the model steps every nanosecond
        begin_case("model_tt_table");
        characterise_model();
        for (int k = 0; k < 32; k += 31)
            $display("model period code %0d: %.2f ns, count %.2f", k, period_ns[k],
                     COUNT_RISES * period_ns[k] / CLOCK_NS);
        osc_mode = MODE_MODEL;
        calibrate_and_check();
        $display("model_tt_table code = %0d", code);
`else
        // one sweep per correct code, threshold midway between codes
        for (int correct = 0; correct < 32; correct++) begin
            begin_case($sformatf("sweep_code_%0d", correct));
            set_law(law_count0(correct));
            osc_phase_ns = 3.1 + 1.7 * correct;
            calibrate_and_check();
            check(code === correct, $sformatf("code %0d, correct code %0d", code, correct));
        end

        // master slower than the target at every code
        begin_case("sweep_all_slow");
        set_law(TARGET + 0.4);
        calibrate_and_check();
        check(code === 0, $sformatf("code %0d, expected 0", code));

        // fine sweep, thresholds anywhere, ambiguous trials included
        for (int step = 0; step <= 96; step++) begin
            begin_case($sformatf("sweep_fine_%0d", step));
            set_law(law_count0(-1) - (law_count0(-1) - law_count0(32)) * step / 96.0);
            osc_phase_ns = 11.9 + 2.3 * (step % 13);
            calibrate_and_check();
        end

        // flat tables one count either side of the target
        begin_case("count_below_target");
        set_flat(TARGET - 1.05);
        calibrate_and_check();
        check(code === 31, $sformatf("count %.2f gave code %0d, expected 31", TARGET - 1.05, code));

        begin_case("count_at_target");
        set_flat(TARGET + 0.05);
        calibrate_and_check();
        check(code === 0, $sformatf("count %.2f gave code %0d, expected 0", TARGET + 0.05, code));

        // slowest master whose 18 periods still fit the watchdog
        begin_case("slow_inside_watchdog");
        set_flat(256.0);
        calibrate_and_check();
        check(code === 0, $sformatf("code %0d, expected 0", code));

        // dead master
        begin_case("dead_master");
        osc_mode = MODE_DEAD;
        pulse_start();
        expect_started();
        expect_watchdog(watchdog_cycle);

        // master stuck high
        begin_case("stuck_high_master");
        osc_mode = MODE_STUCK;
        pulse_start();
        expect_started();
        expect_watchdog(watchdog_cycle);

        // master too slow for the watchdog, which trips during the count
        begin_case("too_slow_master");
        osc_mode = MODE_TABLE;
        set_flat(384.0);
        pulse_start();
        expect_started();
        expect_watchdog(watchdog_cycle);

        // master stalls in the count of the first, third and last trial
        set_law(law_count0(20));
        begin_case("stall_in_first_count");
        stall_in_count(1);
        begin_case("stall_in_third_count");
        stall_in_count(3);
        begin_case("stall_in_last_count");
        stall_in_count(5);

        // a retry after the watchdog calibrates
        begin_case("retry_after_watchdog");
        set_law(law_count0(9));
        calibrate_and_check();
        check(code === 9, $sformatf("code %0d, correct code 9", code));

        // start again during a calibration
        begin_case("start_during_calibration");
        set_law(law_count0(22));
        pulse_start();
        expect_started();
        repeat (SETTLE + 2 * 300) @(posedge clk);
        #1;
        check(osc_en === 1'b1 && done === 1'b0, "calibration ended before the second start");
        pulse_start();
        repeat (SYNC_EDGES + 1) @(posedge clk);
        #1;
        check(code === 5'd16 && osc_en === 1'b1 && done === 1'b0,
              $sformatf("second start gave code %0d osc_en %b done %b, expected a new search at 16", code, osc_en,
                        done));
        begin
            int end_cycle;
            wait_end(SYNC_EDGES + SETTLE + 5 * WATCHDOG + 16, end_cycle);
            reference_search();
            check(code === 22 && done === 1'b1 && osc_en === 1'b0,
                  $sformatf("code %0d done %b after the second start, correct code 22", code, done));
            check(end_cycle >= reference_low[0] && end_cycle <= reference_high[0],
                  $sformatf("done %0d cycles after the second start, expected %.0f to %.0f", end_cycle,
                            reference_low[0], reference_high[0]));
        end

        // en dropped in the middle of a trial
        begin_case("en_dropped_mid_trial");
        set_law(law_count0(6));
        pulse_start();
        expect_started();
        repeat (SETTLE + 2 * 300 + 130) @(posedge clk);
        #20;
        check(osc_en === 1'b1, "calibration not running when en drops");
        rst_n = 1'b0;
        #1;
        expect_reset_values("1 ns after en falls");
        repeat (30) @(posedge clk);
        #1;
        expect_reset_values("en low with the clock running");
        #13;
        rst_n = 1'b1;
        repeat (80) @(posedge clk);
        #1;
        expect_reset_values("en high again before start");
        calibrate_and_check();
        check(code === 6, $sformatf("code %0d after en returned, correct code 6", code));

        // en dropped after done
        begin_case("en_dropped_after_done");
        #9;
        rst_n = 1'b0;
        #1;
        expect_reset_values("1 ns after en falls");
        #500;
        rst_n = 1'b1;
        repeat (10) @(posedge clk);
        #1;
        expect_reset_values("en high again");

        // clock stopped while idle, outputs held
        begin_case("clock_stopped_idle");
        set_law(law_count0(27));
        calibrate_and_check();
        clock_run = 1'b0;
        #20000;
        check(code === 27 && done === 1'b1 && osc_en === 1'b0, "outputs moved while the clock was stopped");
        clock_run = 1'b1;
        repeat (50) @(posedge clk);
        #1;
        check(code === 27 && done === 1'b1 && osc_en === 1'b0, "outputs moved after the clock restarted");

        // clock stopped during a trial, then restarted
        begin_case("clock_stopped_mid_trial");
        set_law(law_count0(12));
        pulse_start();
        expect_started();
        repeat (SETTLE + 300 + 100) @(posedge clk);
        clock_run = 1'b0;
        #10000;
        check(osc_en === 1'b1 && done === 1'b0, "state moved while the clock was stopped");
        clock_run = 1'b1;
        begin
            int end_cycle;
            wait_end(SYNC_EDGES + SETTLE + 5 * WATCHDOG + 16, end_cycle);
            check(end_cycle >= 0, "no end after the clock restarted");
            check(osc_en === 1'b0 && (done === 1'b1 || code === RESET_CODE),
                  $sformatf("after the restart code %0d done %b osc_en %b", code, done, osc_en));
        end
        begin_case("calibration_after_clock_restart");
        calibrate_and_check();
        check(code === 12, $sformatf("code %0d, correct code 12", code));

`endif

        // ------------------------------------------------------------ summary
        $display("cases = %0d", cases);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Bounds the run by simulated time, in case a wait never returns.
    initial begin
        #50_000_000;
        $display("FAIL %s: simulation time limit reached", case_name);
        $display("cases = %0d", cases);
        $display("checks = %0d", checks + 1);
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
