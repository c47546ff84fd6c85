// ============================================================================
// cap_array_model.sv
// Tuning array: node capacitance per code from a table
// ============================================================================

package cap_array_model;
    import model_params::*;

    // Differential capacitance of the array at the code, with the node's parasitic share
    function automatic real capacitance(input string name, input int code);
        real value;
        load();
        value = coded({"cap_", name, "_f"}, code) + get({"share_", name, "_f"});
        if (!(value > 0.0)) $fatal(1, "array %s has no capacitance at code %0d", name, code);
        return value;
    endfunction

    // Loss conductance of the array at the edge, in parallel with it
    function automatic real loss(input string name, input int code);
        real value;
        load();
        value = coded({"loss_", name, "_s"}, code);
        if (value < 0.0) $fatal(1, "array %s has a negative loss at code %0d", name, code);
        return value;
    endfunction

endpackage
