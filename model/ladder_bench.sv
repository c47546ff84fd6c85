// ============================================================================
// ladder_bench.sv
// Drives the ladder model with a pulse or tones
// ============================================================================
`timescale 1ns / 1ps

module ladder_bench;

    real        vin, vout;
    logic [4:0] code;

    ladder_model ladder (.vin(vin), .code(code), .vout(vout));

    // ------------------------------------------------------------ source
    real pulse_v, pulse_ns, tone_v [2], tone_hz [2];

    function automatic real number(input string name, input real fallback);
        real value;
        if (!$value$plusargs({name, "=%f"}, value)) return fallback;
        return value;
    endfunction

    function automatic real source(input real t_ns);
        real value;
        value = pulse_v * $exp(-0.5 * ((t_ns - 6 * pulse_ns) / pulse_ns) ** 2);
        for (int tone = 0; tone < 2; tone++)
            value += tone_v[tone] * $sin(2 * 3.14159265358979 * tone_hz[tone] * t_ns * 1e-9);
        return value;
    endfunction

    // ------------------------------------------------------------ run
    // The source is set half a step ahead of the ladder's step, so the ladder always
    // reads the value of its own time. Samples are written half a step later.
    initial begin
        string path;
        int    fd, step;
        real   stop_ns, step_ns;
        if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out=PATH given");
        code       = 5'(int'(number("code", -1.0)));
        if (number("code", -1.0) < 0 || number("code", -1.0) > 31) $fatal(1, "no +code=0..31 given");
        stop_ns    = number("stop_ns", 0.0);
        step_ns    = number("step_ns", 1.0);
        pulse_v    = number("pulse_v", 0.0);
        pulse_ns   = number("pulse_ns", 10.0);
        tone_v[0]  = number("tone_v_1", 0.0);
        tone_hz[0] = number("tone_hz_1", 0.0);
        tone_v[1]  = number("tone_v_2", 0.0);
        tone_hz[1] = number("tone_hz_2", 0.0);
        if (!(stop_ns > 0)) $fatal(1, "no +stop_ns given");
        fd = $fopen(path, "w");
        if (fd == 0) $fatal(1, "cannot write %s", path);
        vin = 0.0;
        #(step_ns / 2);
        for (step = 1; step * step_ns <= stop_ns; step++) begin
            vin = source(step * step_ns);
            #(step_ns);
            $fdisplay(fd, "%.3f %.9e %.9e", step * step_ns, vin, vout);
        end
        $fclose(fd);
        $finish;
    end

endmodule
