// Values of the gain -1 loop around the model, read from the model's parameter file
task automatic read_loop_values(input string path, output real rin, output real rf,
                                output real rsource, output real trim_unit);
    integer fd, found;
    string  line, name;
    real    value;
    int     seen;

    seen = 0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    while ($fgets(line, fd)) begin
        found = $sscanf(line, "%s %f", name, value);
        if (found == 2) begin
            if (name == "rin") begin rin = value; seen++; end
            if (name == "rf") begin rf = value; seen++; end
            if (name == "rsource") begin rsource = value; seen++; end
            if (name == "trim_unit") begin trim_unit = value; seen++; end
        end
    end
    $fclose(fd);
    if (seen != 4) $fatal(1, "%s lacks rin, rf, rsource or trim_unit", path);
    if (trim_unit == 0.0 || rin <= 0.0 || rf <= 0.0 || rsource < 0.0)
        $fatal(1, "%s has no usable loop values", path);
endtask
