// ============================================================================
// unit_model.sv
// Transconductor: transfer curve, output conductance, excess phase
// ============================================================================

package unit_model;
    import model_params::*;

    localparam int SIZE = 257;

    real gm;             // transconductance at the edge, S
    real conductance;    // differential output conductance, S
    real input_conductance;  // differential, S
    real delay;          // excess phase at the edge as a delay, s
    real step;           // transfer curve spacing, V
    real curve [SIZE];   // differential output current, A
    int  points = 0;

    function automatic void setup();
        if (points > 0) return;
        load();
        gm          = get("unit_g_s");
        conductance = get("unit_go_s");
        input_conductance = get("unit_gin_s");
        delay       = get("unit_delay_s");
        step        = get("unit_curve_step_v");
        points      = int'(get("unit_curve_points"));
        if (points < 5 || points > SIZE || points % 2 == 0) $fatal(1, "unit curve of %0d points", points);
        if (!(step > 0.0)) $fatal(1, "unit curve step is not positive");
        for (int index = 0; index < points; index++) curve[index] = coded("unit_curve_a", index);
    endfunction

    // Cubic Hermite between curve points, held flat beyond the sweep
    function automatic real transfer(input real v);
        real position, share, y0, y1, m0, m1;
        int  index;
        position = v / step + (points - 1) / 2;
        if (position <= 0.0) return curve[0];
        if (position >= points - 1) return curve[points - 1];
        index = int'($floor(position));
        share = position - index;
        y0 = curve[index];
        y1 = curve[index + 1];
        m0 = index > 0 ? (y1 - curve[index - 1]) / 2 : y1 - y0;
        m1 = index + 2 < points ? (curve[index + 2] - y0) / 2 : y1 - y0;
        return (2 * share ** 3 - 3 * share ** 2 + 1) * y0 + (share ** 3 - 2 * share ** 2 + share) * m0
             + (-2 * share ** 3 + 3 * share ** 2) * y1 + (share ** 3 - share ** 2) * m1;
    endfunction

    // Output current for the input voltage and its rate of change, the input seen delay earlier
    function automatic real current(input real v, input real rate);
        return transfer(v - delay * rate);
    endfunction

    // The same for a unit whose delay was taken where it is placed
    function automatic real current_placed(input real v, input real rate, input real placed_delay);
        return transfer(v - placed_delay * rate);
    endfunction

endpackage
