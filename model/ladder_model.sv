// ============================================================================
// ladder_model.sv
// Fifth-order elliptic ladder as node equations
// ============================================================================
`timescale 1ns / 1ps

module ladder_model (
    input  real        vin,    // differential source voltage
    input  logic [4:0] code,
    output real        vout    // differential output
);
    import model_params::*;
    import unit_model::setup;

    real step_ns = 1.0;        // fixed step, +step_ns=N to change it

    // ------------------------------------------------------------ parameters
    real c1 [32], cl2 [32], c2 [32], c3 [32], cl4 [32], c4 [32], c5 [32];
    real g1 [32], gl2 [32], g2 [32], g3 [32], gl4 [32], g4 [32], g5 [32];
    real lead2, lead4;         // phase-lead rppd, both sides
    real source, input_delay;  // 2 kohm source into the input unit's gates
    real go, gin;
    real delay12, delay32, delay21, delay23;  // section units as drawn in the core
    real gain12, gain32, gain21, gain23;

    // ------------------------------------------------------------ state
    real v1, v3, v5;           // shunt nodes
    real q2, q4;               // C_L2 and C_L4 arrays behind their leads
    real x2, x4;               // gyrator nodes
    real rate_in, rate1, rate3, rate5, rate_x2, rate_x4;
    real vin_last;

    initial begin
        setup();
        for (int k = 0; k < 32; k++) begin
            c1[k]  = cap_array_model::capacitance("c1", k);
            cl2[k] = cap_array_model::capacitance("l2", k);
            c2[k]  = cap_array_model::capacitance("c2", k);
            c3[k]  = cap_array_model::capacitance("c3", k);
            cl4[k] = cap_array_model::capacitance("l4", k);
            c4[k]  = cap_array_model::capacitance("c4", k);
            c5[k]  = cap_array_model::capacitance("c5", k);
            g1[k]  = cap_array_model::loss("c1", k);
            gl2[k] = cap_array_model::loss("l2", k);
            g2[k]  = cap_array_model::loss("c2", k);
            g3[k]  = cap_array_model::loss("c3", k);
            gl4[k] = cap_array_model::loss("l4", k);
            g4[k]  = cap_array_model::loss("c4", k);
            g5[k]  = cap_array_model::loss("c5", k);
        end
        lead2       = get("lead_l2_ohm");
        lead4       = get("lead_l4_ohm");
        source      = get("source_ohm");
        input_delay = source * get("unit_cin_f");
        go          = unit_model::conductance;
        gin         = unit_model::input_conductance;
        gain12      = get("gain_g12");
        gain32      = get("gain_g32");
        gain21      = get("gain_g21");
        gain23      = get("gain_g23");
        delay12     = get("delay_g12_s");
        delay32     = get("delay_g32_s");
        delay21     = get("delay_g21_s");
        delay23     = get("delay_g23_s");
        if ($value$plusargs("step_ns=%f", step_ns) && !(step_ns > 0.0)) $fatal(1, "step_ns is not positive");
    end

    function automatic real unit(input real v, input real rate);
        return unit_model::current(v, rate);
    endfunction

    function automatic real section_unit(input real v, input real rate, input real delay, input real gain);
        return gain * unit_model::current_placed(v, rate, delay);
    endfunction

    // gyrator node in front of its lead resistor and array
    function automatic real gyrator(input real array, input real i, input real lead);
        return (array + lead * i) / (1.0 + 2.0 * (go + gin) * lead);
    endfunction

    // ------------------------------------------------------------ node equations
    // Every array is a capacitance with its loss conductance in parallel, and every
    // unit loads its output node with go and its input node with gin.
    // C1 dv1/dt + C2 d(v1-v3)/dt = i(xgin) - i(xgt1) - i(xg21) - (3 go + 2 gin) v1 - losses
    // C3 dv3/dt + C2 d(v3-v1)/dt + C4 d(v3-v5)/dt = i(xg23) - i(xg43) - 2 (go + gin) v3 - losses
    // C5 dv5/dt + C4 d(v5-v3)/dt = i(xg45) - i(xgt5) - 2 (go + gin) v5 - losses
    // C_L2 dq2/dt = i(xg12) - i(xg32) - 2 (go + gin) x2 - G_L2 q2,  x2 = q2 + R2 (C_L2 dq2/dt + G_L2 q2)
    // and likewise X4
    task automatic slope(input real u, input real s1, input real s3, input real s5, input real s2, input real s4,
                         input int k, output real d1, output real d3, output real d5, output real d2, output real d4,
                         output real n2, output real n4);
        real i2, i4, i1, i3, i5, a, b, c, e, f, m;
        i2 = section_unit(s1, rate1, delay12, gain12) - section_unit(s3, rate3, delay32, gain32);
        n2 = gyrator(s2, i2, lead2);
        d2 = (i2 - 2.0 * (go + gin) * n2 - gl2[k] * s2) / cl2[k];
        i4 = unit(s3, rate3) - unit(s5, rate5);
        n4 = gyrator(s4, i4, lead4);
        d4 = (i4 - 2.0 * (go + gin) * n4 - gl4[k] * s4) / cl4[k];
        i1 = unit(u, rate_in) - unit(s1, rate1) - section_unit(n2, rate_x2, delay21, gain21)
           - (3.0 * go + 2.0 * gin) * s1 - g1[k] * s1 - g2[k] * (s1 - s3);
        i3 = section_unit(n2, rate_x2, delay23, gain23) - unit(n4, rate_x4) - 2.0 * (go + gin) * s3 - g3[k] * s3 - g2[k] * (s3 - s1)
           - g4[k] * (s3 - s5);
        i5 = unit(n4, rate_x4) - unit(s5, rate5) - 2.0 * (go + gin) * s5 - g5[k] * s5 - g4[k] * (s5 - s3);
        // tridiagonal capacitance matrix, solved by elimination
        a = c1[k] + c2[k];
        b = c2[k] + c3[k] + c4[k];
        c = c4[k] + c5[k];
        m = c2[k] / a;
        e = b - m * c2[k];
        f = i3 + m * i1;
        m = c4[k] / e;
        d5 = (i5 + m * f) / (c - m * c4[k]);
        d3 = (f + c4[k] * d5) / e;
        d1 = (i1 + c2[k] * d3) / a;
    endtask

    // ------------------------------------------------------------ fourth-order Runge-Kutta, fixed step
    // The input is read at each step, taken as linear over the step before it.
    initial begin
        real k1 [7], k2 [7], k3 [7], k4 [7], half, u0, u1, h;
        int  k;
        v1 = 0.0;  v3 = 0.0;  v5 = 0.0;  q2 = 0.0;  q4 = 0.0;  x2 = 0.0;  x4 = 0.0;
        rate_in = 0.0;  rate1 = 0.0;  rate3 = 0.0;  rate5 = 0.0;  rate_x2 = 0.0;  rate_x4 = 0.0;
        vin_last = 0.0;
        vout = 0.0;
        #0 h = step_ns * 1e-9;
        forever begin
            #(step_ns);
            k  = code;
            u1 = vin - input_delay * rate_in;
            u0 = vin_last - input_delay * rate_in;
            half = (u0 + u1) / 2;
            slope(u0, v1, v3, v5, q2, q4, k, k1[0], k1[1], k1[2], k1[3], k1[4], k1[5], k1[6]);
            slope(half, v1 + h / 2 * k1[0], v3 + h / 2 * k1[1], v5 + h / 2 * k1[2], q2 + h / 2 * k1[3], q4 + h / 2 * k1[4],
                  k, k2[0], k2[1], k2[2], k2[3], k2[4], k2[5], k2[6]);
            slope(half, v1 + h / 2 * k2[0], v3 + h / 2 * k2[1], v5 + h / 2 * k2[2], q2 + h / 2 * k2[3], q4 + h / 2 * k2[4],
                  k, k3[0], k3[1], k3[2], k3[3], k3[4], k3[5], k3[6]);
            slope(u1, v1 + h * k3[0], v3 + h * k3[1], v5 + h * k3[2], q2 + h * k3[3], q4 + h * k3[4],
                  k, k4[0], k4[1], k4[2], k4[3], k4[4], k4[5], k4[6]);
            rate1 = (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0]) / 6;
            rate3 = (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1]) / 6;
            rate5 = (k1[2] + 2 * k2[2] + 2 * k3[2] + k4[2]) / 6;
            v1 = v1 + h * rate1;
            v3 = v3 + h * rate3;
            v5 = v5 + h * rate5;
            q2 = q2 + h / 6 * (k1[3] + 2 * k2[3] + 2 * k3[3] + k4[3]);
            q4 = q4 + h / 6 * (k1[4] + 2 * k2[4] + 2 * k3[4] + k4[4]);
            rate_x2 = (gyrator(q2, section_unit(v1, rate1, delay12, gain12) - section_unit(v3, rate3, delay32, gain32), lead2) - x2) / h;
            rate_x4 = (gyrator(q4, unit(v3, rate3) - unit(v5, rate5), lead4) - x4) / h;
            x2 = x2 + h * rate_x2;
            x4 = x4 + h * rate_x4;
            rate_in = (vin - vin_last) / h;
            vin_last = vin;
            vout = v5;
        end
    end

endmodule
