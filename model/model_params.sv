// ============================================================================
// model_params.sv
// Block-run parameters of the model, read from a file
// ============================================================================

package model_params;

    localparam int SIZE = 1024;

    string names  [SIZE];
    real   values [SIZE];
    int    count  = 0;
    string source = "";

    // Every block calls load, so a file already read is not read again.
    function automatic void load();
        string path, line, name, rest;
        real   number;
        int    fd;

        if (!$value$plusargs("model_params=%s", path)) $fatal(1, "no +model_params=PATH given");
        if (path == source) return;
        if (source != "") $fatal(1, "parameters already read from %s, not %s", source, path);
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open %s", path);
        while ($fgets(line, fd) != 0) begin
            if ($sscanf(line, "%s", name) != 1) continue;
            if ($sscanf(line, "%s %f %s", name, number, rest) != 2) $fatal(1, "%s: garbled line '%s'", path, line);
            if (count == SIZE) $fatal(1, "%s: more than %0d parameters", path, SIZE);
            names[count]  = name;
            values[count] = number;
            count++;
        end
        $fclose(fd);
        source = path;
    endfunction

    function automatic real get(input string name);
        for (int index = 0; index < count; index++)
            if (names[index] == name) return values[index];
        $fatal(1, "%s holds no parameter %s", source, name);
        return 0.0;
    endfunction

    // Named per code, as name_0 to name_31
    function automatic real coded(input string name, input int code);
        return get($sformatf("%s_%0d", name, code));
    endfunction

endpackage
