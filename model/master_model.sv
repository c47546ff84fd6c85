// ============================================================================
// master_model.sv
// Master oscillator, two integrators with limiter, squared
// ============================================================================
`timescale 1ns / 1ps

module master_model (
    input  logic       en,
    input  logic [4:0] code,
    output logic       osc
);
    import model_params::*;

    // ------------------------------------------------------------ settings
    localparam real STEP_S     = 1e-9;
    localparam real PI         = 3.14159265358979;
    localparam real START_SHARE = 0.05;    // precharge offset, share of the amplitude
    localparam real HYSTERESIS = 3e-3;     // comparator, each side

    real cap       [32];   // C_A and C_B per code, F
    real gm        [32];   // integrator G per code, S
    real amplitude [32];   // peak differential, V
    real growth;           // envelope growth rate at start, 1/s
    real va, vb;           // nodes A and B, differential
    logic running;

    // ------------------------------------------------------------ parameters
    // The period follows the array capacitance between the codes run on transistors.
    function automatic real between(input int code, input int low, input int high, input real at_low, input real at_high);
        return at_low + (at_high - at_low) * (cap[code] - cap[low]) / (cap[high] - cap[low]);
    endfunction

    initial begin
        real start_s, share;
        load();
        for (int k = 0; k < 32; k++) cap[k] = coded("master_cap_f", k);
        for (int k = 0; k < 32; k++) begin
            int low, high;
            real period;
            low  = k <= 14 ? 0 : 14;
            high = k <= 14 ? 14 : 31;
            period = between(k, low, high, 1.0 / coded("master_freq_hz", low), 1.0 / coded("master_freq_hz", high));
            gm[k] = 2.0 * PI * cap[k] / period;
            amplitude[k] = between(k, low, high, coded("master_amp_v", low), coded("master_amp_v", high));
            if (!(period > 0.0 && amplitude[k] > 0.0)) $fatal(1, "master period or amplitude at code %0d is not positive", k);
        end
        // envelope squared is logistic, 0.9 of the amplitude is reached at master_start_s
        start_s = get("master_start_s");
        share = START_SHARE * START_SHARE;
        if (!(start_s > 0.0)) $fatal(1, "master_start_s is not positive");
        growth = $ln((1.0 / share - 1.0) / (1.0 / 0.81 - 1.0)) / (2.0 * start_s);
    end

    // ------------------------------------------------------------ node equations
    // C_A dva/dt = -G vb + i_limit,  C_B dvb/dt = G va
    // The limiter's net conductance falls with the stored energy of both nodes,
    // so the amplitude is held without distorting the period.
    function automatic real dva(input real a, input real b, input int k);
        real limit;
        limit = 2.0 * growth * cap[k] * (1.0 - (a * a + b * b) / (amplitude[k] * amplitude[k]));
        return (-gm[k] * b + limit * a) / cap[k];
    endfunction

    function automatic real dvb(input real a, input real b, input int k);
        return gm[k] * a / cap[k];
    endfunction

    // ------------------------------------------------------------ fourth-order Runge-Kutta, fixed step
    initial begin
        va      = 0.0;
        vb      = 0.0;
        osc     = 1'b0;
        running = 1'b0;
        forever begin
            #(STEP_S * 1e9);
            if (en !== 1'b1) begin
                va      = 0.0;
                vb      = 0.0;
                osc     = 1'b0;
                running = 1'b0;
            end else begin
                real a1, b1, a2, b2, a3, b3, a4, b4;
                int k;
                k = code;
                if (!running) va = START_SHARE * amplitude[k];
                running = 1'b1;
                a1 = dva(va, vb, k);                                   b1 = dvb(va, vb, k);
                a2 = dva(va + a1 * STEP_S / 2, vb + b1 * STEP_S / 2, k); b2 = dvb(va + a1 * STEP_S / 2, vb + b1 * STEP_S / 2, k);
                a3 = dva(va + a2 * STEP_S / 2, vb + b2 * STEP_S / 2, k); b3 = dvb(va + a2 * STEP_S / 2, vb + b2 * STEP_S / 2, k);
                a4 = dva(va + a3 * STEP_S, vb + b3 * STEP_S, k);         b4 = dvb(va + a3 * STEP_S, vb + b3 * STEP_S, k);
                va = va + STEP_S / 6 * (a1 + 2 * a2 + 2 * a3 + a4);
                vb = vb + STEP_S / 6 * (b1 + 2 * b2 + 2 * b3 + b4);
                if (va > HYSTERESIS) osc = 1'b1;
                else if (va < -HYSTERESIS) osc = 1'b0;
            end
        end
    end

endmodule
