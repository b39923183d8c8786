// Real-number model of the adc_driver amplifier. The differential gain is three
// transconductance stages into their output nodes, with the outer Miller branch
// (Cm1 and its nulling resistor) from stage 1's output to the driver output and
// the inner one (Cm2) across stage 2, so the poles and the Miller zeros come
// from the same node equations as in the circuit, with each stage's own
// feedback capacitance and delay. Stage 1 saturates at its tail
// current (slew), stage 3's current follows a fitted curve of its input, the
// input carries a seeded white noise source and the trim DAC's offset, and the
// output stops at the swing limits.
// Every value comes from the parameter file that the model testbench fits from
// block simulations. The state advances by the trapezoidal rule each step_ns.

`timescale 1ns / 1fs

module amp_model #(
    parameter real LOAD_F = 2e-12       // external load on each output
) (
    input  real        vinp,
    input  real        vinn,
    input  logic [5:0] code,
    input  logic       search,          // the DAC's search cell, half a code step down
    input  real        offset,          // own input offset of this instance, V
    input  real        load_g,          // resistive load of each output, S
    input  real        load_v,          // differential voltage at the far end of that load
    input  logic       noise_on,
    input  real        step_ns,         // time step, chosen by the testbench
    output real        voutp,
    output real        voutn
);

    localparam int STATES = 5;
    localparam int VA = 0, VB = 1, VO = 2, VC1 = 3, VC2 = 4;

    // Fitted values, per side, voltages differential
    real gm1, gm2, gm3;                 // stage transconductances, S, signed as measured
    real tau2, tau3;                    // delays of the stage-2 and stage-3 transconductances, s
    real cin1;                          // input pair's feedthrough to stage 1's output, F
    real ga, gb, go;                    // node conductances, S
    real ca, cb, co;                    // node capacitances to ground, F, co without LOAD_F
    real cab, cbo, cao;                 // feedback capacitances of the stages, F
    real cm1, rz1, cm2, rz2;            // outer and inner Miller branches
    real i1max;                         // largest stage-1 output current, A
    real noise_density;                 // input noise, V/rtHz
    real trim_unit;                     // half the input-referred code step, V, also the search cell's step
    real out_cm, out_max, out_min;      // output common mode and differential limits, V
    real h2, h3, h4, h5, h6, h7;        // stage-3 curve, i3 = gm3 (vb + h2 vb^2 + ... + h7 vb^7)
    real b_low, b_high;                 // stage-3 input range over which the curve was fitted, V

    // Parameter file

    string given_name [$];
    real   given_value [$];

    task read_parameters(input string path);
        integer fd, found;
        string  line, name;
        real    value;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "amp_model: cannot open parameter file %s", path);
        while ($fgets(line, fd)) begin
            if (line.len() > 0 && line[0] != "#" && line != "\n") begin
                found = $sscanf(line, "%s %f", name, value);
                if (found != 2) $fatal(1, "amp_model: unreadable line in %s: %s", path, line);
                given_name.push_back(name);
                given_value.push_back(value);
            end
        end
        $fclose(fd);
    endtask

    function automatic real given(input string name);
        foreach (given_name[i])
            if (given_name[i] == name) return given_value[i];
        $fatal(1, "amp_model: the parameter file has no value for %s", name);
        return 0.0;
    endfunction

    // Node equations
    // Each row is d(charge)/dt = current. The stage-1 current is the drive, the
    // output node carries the external load, and inject is the current that
    // the far end of the resistive load pushes into the output. The Miller
    // branches' rows hold the charge on Cm1 and Cm2. A delayed transconductance
    // gm (v - tau dv/dt) puts gm tau v on the charge side of its output's row.

    function automatic real current(input int row, input real va, input real vb, input real vo,
                                    input real vc1, input real vc2, input real drive,
                                    input real inject, input real conductance);
        real outer, inner;
        outer = (va - vc1 - vo) / rz1;
        inner = (va - vc2 - vb) / rz2;

        case (row)
            VA:  return drive - ga * va - outer - inner;
            VB:  return gm2 * va - gb * vb + inner;
            VO:  return gm3 * vb - (go + conductance) * vo + outer + inject;
            VC1: return outer;
            default: return inner;
        endcase
    endfunction

    function automatic real charge(input int row, input real va, input real vb, input real vo,
                                   input real vc1, input real vc2);
        case (row)
            VA:  return ca * va + cab * (va - vb) + cao * (va - vo);
            VB:  return cb * vb + cab * (vb - va) + cbo * (vb - vo) + gm2 * tau2 * va;
            VO:  return (co + LOAD_F) * vo + cbo * (vo - vb) + cao * (vo - va) + gm3 * tau3 * vb;
            VC1: return cm1 * vc1;
            default: return cm2 * vc2;
        endcase
    endfunction

    // Discretisation
    // The system is linear in its state, so its matrices are read column by
    // column from the node equations: C x' = F x + B u + L i. The trapezoidal
    // rule then gives x' = M x + N (u + u_last) / 2 + L (i + i_last) / 2 with
    // M = (C/h - F/2)^-1 (C/h + F/2), stable for any step. The feedthrough
    // of the input into stage 1's output adds P (vin - vin_last).

    real m [STATES][STATES];
    real n [STATES];
    real l [STATES];
    real p [STATES];

    task discretise(input real conductance);
        real capacitance [STATES][STATES];
        real conduction [STATES][STATES];
        real left [STATES][STATES];
        real u [STATES];
        real h, pivot, factor;

        h = step_ns * 1e-9;
        for (int j = 0; j < STATES; j++) begin
            for (int k = 0; k < STATES; k++) u[k] = (k == j) ? 1.0 : 0.0;
            for (int i = 0; i < STATES; i++) begin
                capacitance[i][j] = charge(i, u[VA], u[VB], u[VO], u[VC1], u[VC2]);
                conduction[i][j]  = current(i, u[VA], u[VB], u[VO], u[VC1], u[VC2], 0.0, 0.0, conductance);
            end
        end

        for (int i = 0; i < STATES; i++) begin
            for (int j = 0; j < STATES; j++) begin
                left[i][j] = capacitance[i][j] / h - conduction[i][j] / 2.0;
                m[i][j]    = capacitance[i][j] / h + conduction[i][j] / 2.0;
            end
            n[i] = current(i, 0.0, 0.0, 0.0, 0.0, 0.0, 1.0, 0.0, conductance);
            l[i] = current(i, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1.0, conductance);
            p[i] = (i == VA) ? cin1 / h : 0.0;
        end

        // Gauss-Jordan, carrying M, N and L along
        for (int col = 0; col < STATES; col++) begin
            pivot = left[col][col];
            if (pivot == 0.0) $fatal(1, "amp_model: singular system matrix");
            for (int j = 0; j < STATES; j++) begin
                left[col][j] = left[col][j] / pivot;
                m[col][j]    = m[col][j] / pivot;
            end
            n[col] = n[col] / pivot;
            l[col] = l[col] / pivot;
            p[col] = p[col] / pivot;
            for (int i = 0; i < STATES; i++)
                if (i != col) begin
                    factor = left[i][col];
                    for (int j = 0; j < STATES; j++) begin
                        left[i][j] = left[i][j] - factor * left[col][j];
                        m[i][j]    = m[i][j] - factor * m[col][j];
                    end
                    n[i] = n[i] - factor * n[col];
                    l[i] = l[i] - factor * l[col];
                    p[i] = p[i] - factor * p[col];
                end
        end
    endtask

    // Stage-1 current limit

    function automatic real saturate(input real current, input real limit);
        real ratio;
        ratio = current / limit;
        if (ratio > 20.0) return limit;
        if (ratio < -20.0) return -limit;
        return limit * ($exp(2.0 * ratio) - 1.0) / ($exp(2.0 * ratio) + 1.0);
    endfunction

    // Input noise
    // A Gaussian sample each step, with the density's variance over the
    // step's Nyquist band. $dist_normal is integer, so it runs in micro-units.

    integer noise_seed;

    function automatic real input_noise();
        real sigma;
        sigma = noise_density * $sqrt(0.5 / (step_ns * 1e-9));
        return sigma * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    endfunction

    // Stage-3 curve
    // The linear part of the stage-3 current is in the matrices. The rest
    // enters the output row as a current taken from the state at the start of
    // the step. That lag of one step (0.5 ns in the tone run) is far shorter
    // than the time constant of any pole that matters. Outside the fitted
    // range the curve holds its end value.

    function automatic real stage3_bend(input real vb);
        real u;
        u = vb;
        if (u > b_high) u = b_high;
        if (u < b_low) u = b_low;
        return gm3 * u * u * (h2 + u * (h3 + u * (h4 + u * (h5 + u * (h6 + u * h7)))));
    endfunction

    // Output swing

    function automatic real swing(input real linear);
        if (linear > out_max) return out_max;
        if (linear < out_min) return out_min;
        return linear;
    endfunction

    // Time step

    real x [STATES];
    real next [STATES];
    real drive, drive_last, inject, inject_last, bend, differential, shaped;
    real input_now, input_last;
    real conductance_now, step_now;

    initial begin
        string path;
        if (!$value$plusargs("model_parameters=%s", path))
            $fatal(1, "amp_model: no +model_parameters=FILE");
        if (!$value$plusargs("noise_seed=%d", noise_seed))
            noise_seed = 1;
        read_parameters(path);

        gm1 = given("gm1");   gm2 = given("gm2");   gm3 = given("gm3");
        tau2 = given("tau2"); tau3 = given("tau3"); cin1 = given("cin1");
        ga = given("ga");     gb = given("gb");     go = given("go");
        ca = given("ca");     cb = given("cb");     co = given("co");
        cab = given("cab");   cbo = given("cbo");   cao = given("cao");
        cm1 = given("cm1");   rz1 = given("rz1");
        cm2 = given("cm2");   rz2 = given("rz2");
        i1max = given("i1max");
        noise_density = given("noise_density");
        trim_unit = given("trim_unit");
        out_cm = given("out_cm");
        out_max = given("out_max");
        out_min = given("out_min");
        h2 = given("h2");     h3 = given("h3");     h4 = given("h4");
        h5 = given("h5");     h6 = given("h6");     h7 = given("h7");
        b_low = given("b_low");
        b_high = given("b_high");
        if (ca <= 0.0 || cb <= 0.0 || co <= 0.0 || cm1 <= 0.0 || cm2 <= 0.0 ||
            rz1 <= 0.0 || rz2 <= 0.0 || i1max <= 0.0 || noise_density < 0.0 || out_max <= out_min ||
            b_low >= 0.0 || b_high <= 0.0)
            $fatal(1, "amp_model: %s holds a value that no circuit has", path);

        for (int i = 0; i < STATES; i++) x[i] = 0.0;
        drive_last = 0.0;
        inject_last = 0.0;
        input_last = 0.0;
        conductance_now = -1.0;
        step_now = -1.0;
        voutp = out_cm;
        voutn = out_cm;
    end

    always begin
        if (step_ns <= 0.0) $fatal(1, "amp_model: step_ns must be positive");
        #(step_ns);

        if (load_g != conductance_now || step_ns != step_now) begin
            discretise(load_g);
            conductance_now = load_g;
            step_now = step_ns;
        end

        input_now = vinp - vinn;
        differential = input_now + offset + trim_unit * (2.0 * code - 63.0 - (search ? 1.0 : 0.0));
        if (noise_on) differential = differential + input_noise();
        drive = saturate(gm1 * differential, i1max);
        inject = load_g * load_v;
        bend = stage3_bend(x[VB]);

        for (int i = 0; i < STATES; i++) begin
            next[i] = n[i] * (drive + drive_last) / 2.0 + l[i] * ((inject + inject_last) / 2.0 + bend)
                      + p[i] * (input_now - input_last);
            for (int j = 0; j < STATES; j++) next[i] = next[i] + m[i][j] * x[j];
        end
        for (int i = 0; i < STATES; i++) x[i] = next[i];
        drive_last = drive;
        inject_last = inject;
        input_last = input_now;

        shaped = swing(x[VO]);
        voutp = out_cm + shaped / 2.0;
        voutn = out_cm - shaped / 2.0;
    end

endmodule
