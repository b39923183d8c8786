// Self-checking bench of trim_ctrl around the amplifier model and a comparator model
`timescale 1ns / 1ps

module trim_bench;

    localparam real PERIOD_NS   = 1000.0;   // 1 MHz trim clock
    localparam int  DECISION_CYCLES = 5;
    localparam int  TRIM_CYCLES = 6 * DECISION_CYCLES;
    localparam int  MAX_WAIT    = 80;       // cycles, any single wait
    localparam real MAX_TIME_NS = 20.0e6;

    localparam real COMPARATOR_RESIDUAL_V = 40e-6;

    // A decision within the comparator's residual offset of a tie can go either
    // way. Referred to the amplifier input that offset is halved (noise gain 2),
    // and it moves the threshold by that much in one direction, so the code found
    // may leave up to the full residual more than the best code. The 2 uV on top
    // covers the source resistance in the noise gain and what is left of settling.
    localparam real TIE_V = COMPARATOR_RESIDUAL_V + 2e-6;

    // The loop below closes one model step late, because the model reads its
    // inputs once a step. That delay rings for microseconds at a 20 ns step and
    // is unstable at 30 ns, so we use 5 ns, where a code step settles within
    // 0.5 us against the 4 us before each strobe.
    real step_ns = 5.0;

    // Controller
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       trim_start = 1'b0;
    logic       load = 1'b0;
    logic [5:0] code_in = '0;
    wire        cmp;
    wire  [5:0] code;
    wire        busy, search, cmp_en, az, sample, strobe;

    trim_ctrl dut (
        .clk, .rst_n, .trim_start, .load, .code_in, .cmp,
        .code, .busy, .search, .cmp_en, .az, .sample, .strobe
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // Amplifier in its gain of -1 loop
    // Both driver inputs sit at the source common mode, so the source adds
    // nothing to the summing nodes.
    real  rin, rf, rsource, trim_unit;
    real  offset_v = 0.0;
    real  vinp, vinn, load_v, summing;
    real  load_g = 0.0;
    wire  real voutp, voutn;

    amp_model #(.LOAD_F(2e-12)) amplifier (
        .vinp, .vinn, .code, .search, .offset(offset_v), .load_g, .load_v, .noise_on(1'b0),
        .step_ns, .voutp, .voutn
    );

    always @(voutp or voutn) begin
        summing = (voutp - voutn) * (rin + rsource) / (rin + rsource + rf);
        vinp = -summing / 2.0;
        vinn = summing / 2.0;
        load_v = summing;
    end

    int protocol_errors;

    comparator_model #(.RESIDUAL_V(COMPARATOR_RESIDUAL_V)) comparator (
        .inp(voutp), .inn(voutn), .en(cmp_en), .az, .sample, .strobe, .out(cmp),
        .protocol_errors
    );

    // Parameter file

    `include "loop_values.svh"

    task automatic read_parameters(input string path);
        read_loop_values(path, rin, rf, rsource, trim_unit);
        load_g = 1.0 / rf;
    endtask

    // Checks

    int failures = 0;
    int trims = 0;
    int strobes = 0;

    task automatic fail(input string reason);
        failures++;
        $display("FAIL at %0t: %s", $time, reason);
    endtask

    always @(posedge clk)
        if ($realtime > MAX_TIME_NS) begin
            $display("FAIL at %0t: the bench overran its time", $time);
            $fatal(1, "trim_bench stopped by its time limit");
        end

    always @(posedge strobe) strobes++;

    function automatic real residual(input real offset, input int candidate);
        return offset + trim_unit * (2.0 * candidate - 63.0);
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic int best_code(input real offset);
        int best = 0;
        for (int candidate = 1; candidate < 64; candidate++)
            if (magnitude(residual(offset, candidate)) < magnitude(residual(offset, best)))
                best = candidate;
        return best;
    endfunction

    function automatic bit acceptable(input real offset, input logic [5:0] found);
        if ($isunknown(found)) return 1'b0;
        return magnitude(residual(offset, int'(found))) <=
               magnitude(residual(offset, best_code(offset))) + TIE_V;
    endfunction

    // Outputs read mid-cycle: known always, idle lines low while busy is low,
    // busy never longer than one trim, and the code moving only at the edge
    // that ends a decision (busy cycles 5, 10 and so on).
    int busy_cycles = 0;
    bit monitor_on = 1'b0;
    logic [5:0] last_code;

    always @(negedge clk)
        if (monitor_on) begin
            if ((^{code, busy, search, cmp_en, az, sample, strobe}) === 1'bx)
                fail($sformatf("unknown output, code %b busy %b search %b cmp_en %b az %b sample %b strobe %b",
                               code, busy, search, cmp_en, az, sample, strobe));
            if (busy === 1'b1) begin
                busy_cycles++;
                if (busy_cycles == TRIM_CYCLES + 1)
                    fail($sformatf("busy high for more than %0d cycles", TRIM_CYCLES));
                if (busy_cycles > 1 && code !== last_code && (busy_cycles - 1) % DECISION_CYCLES != 0)
                    fail($sformatf("code moved from %0d to %0d in busy cycle %0d", last_code, code,
                                   busy_cycles - 1));
            end else begin
                busy_cycles = 0;
                if (search !== 1'b0 || cmp_en !== 1'b0 || az !== 1'b0 || sample !== 1'b0 || strobe !== 1'b0)
                    fail($sformatf("idle with search %b cmp_en %b az %b sample %b strobe %b",
                                   search, cmp_en, az, sample, strobe));
            end
            last_code = code;
        end

    // Stimulus

    task automatic mid_cycle();
        @(posedge clk);
        #(PERIOD_NS * 0.37);
    endtask

    // Raises trim_start until 3 cycles after busy rises, waits for busy to
    // fall, and returns the cycles that busy was high (or -1 when it never rose).
    task automatic start_trim(output int length);
        int waited;

        mid_cycle();
        trim_start = 1'b1;
        waited = 0;
        while (busy !== 1'b1 && waited < MAX_WAIT) begin
            @(posedge clk) #1;
            waited++;
        end
        if (busy !== 1'b1) begin
            fail("the trim did not start");
            trim_start = 1'b0;
            length = -1;
            return;
        end

        length = 0;
        while (busy === 1'b1 && length < MAX_WAIT) begin
            @(posedge clk) #1;
            length++;
            if (length == 3) trim_start = 1'b0;
        end
        trim_start = 1'b0;
        trims++;
    endtask

    // Checks the length, that busy stays low, and the final code against the
    // offset that the trim saw.
    task automatic check_trim(input string name, input int length);
        logic [5:0] found;

        if (length < 0) return;
        if (length != TRIM_CYCLES)
            fail($sformatf("%s: busy high for %0d cycles, expected %0d", name, length, TRIM_CYCLES));
        found = code;
        repeat (3) @(posedge clk);
        #1;
        if (busy !== 1'b0)
            fail($sformatf("%s: busy high again after the trim", name));
        if (code !== found)
            fail($sformatf("%s: code moved from %0d to %0d after the trim", name, found, code));
        $display("%s: code %0d, best %0d, %.1f uV left", name, found, best_code(offset_v),
                 residual(offset_v, int'(found)) * 1e6);
        if (!acceptable(offset_v, found))
            fail($sformatf("%s: offset %.1f uV ended at code %0d with %.1f uV left, code %0d leaves %.1f uV",
                           name, offset_v * 1e6, found, residual(offset_v, int'(found)) * 1e6,
                           best_code(offset_v), residual(offset_v, best_code(offset_v)) * 1e6));
    endtask

    task automatic trim_at(input real offset);
        int length;
        offset_v = offset;
        start_trim(length);
        check_trim($sformatf("trim at %.1f uV", offset * 1e6), length);
    endtask

    // Holds load for the given cycles with code_in stable, then moves code_in
    // just after load falls, which the register must ignore.
    task automatic restore(input logic [5:0] value, input int hold_cycles);
        mid_cycle();
        code_in = value;
        #5 load = 1'b1;
        #(hold_cycles * PERIOD_NS) load = 1'b0;
        #1 code_in = ~value;
        repeat (4) @(posedge clk);
        #1;
        if (code !== value)
            fail($sformatf("restore of %0d gave code %0d", value, code));
    endtask

    // Offsets of the sweep
    // Offsets are in units of the trim unit's size u, so that the tie points
    // fall on the model's own steps. Code c cancels (2c - 63) u, ties lie at
    // even multiples of u, and 0.4 u from a tie is clear of the tie tolerance.
    real unit_size;
    real sweep [$];
    int  seed = 11;

    int ties [9] = '{0, 2, -2, 14, -14, 32, -32, 62, -62};
    int codes [6] = '{1, -1, 21, -45, 63, -63};

    task automatic build_sweep();
        unit_size = magnitude(trim_unit);

        // Each side of a tie
        foreach (ties[i]) begin
            sweep.push_back((ties[i] - 0.4) * unit_size);
            sweep.push_back((ties[i] + 0.4) * unit_size);
        end
        // Exact ties, where either code of the pair is accepted
        sweep.push_back(0.0);
        sweep.push_back(20.0 * unit_size);
        sweep.push_back(-40.0 * unit_size);
        // Exactly on a code
        foreach (codes[i])
            sweep.push_back(codes[i] * unit_size);

        // Beyond the span at both ends
        sweep.push_back(64.5 * unit_size);
        sweep.push_back(-64.5 * unit_size);
        sweep.push_back(12e-3);
        sweep.push_back(-12e-3);

        // Largest pre-trim offset of the mismatch runs, and a fixed-seed spread
        sweep.push_back(1.54e-3);
        sweep.push_back(-1.54e-3);
        repeat (8)
            sweep.push_back((int'({$random(seed)} % 16001) - 8000) * 1e-6);
    endtask

    // Tests

    int length;
    int low_end, high_end;
    logic [5:0] restore_codes [5] = '{6'd22, 6'd0, 6'd63, 6'd41, 6'd1};

    initial begin
        string path;

        $timeformat(-9, 0, " ns", 0);
        if (!$value$plusargs("model_parameters=%s", path)) $fatal(1, "trim_bench: no +model_parameters");
        read_parameters(path);
        build_sweep();

        // Reset with the clock running
        repeat (3) @(posedge clk);
        #(PERIOD_NS / 3.0) rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #1;
        if (code !== 6'b100000 || busy !== 1'b0)
            fail($sformatf("after reset code %b busy %b", code, busy));
        monitor_on = 1'b1;

        // Trims over the sweep, each checked against the best code
        low_end = 0;
        high_end = 0;
        foreach (sweep[i]) begin
            trim_at(sweep[i]);
            if (code === 6'd0) low_end++;
            if (code === 6'd63) high_end++;
        end
        if (low_end == 0 || high_end == 0)
            fail("the sweep never ended at code 0 or code 63");

        // Restores, then a trim after a restore
        foreach (restore_codes[i])
            restore(restore_codes[i], 3);
        restore(6'd7, 3);
        trim_at(0.62e-3);

        // load while busy is ignored
        offset_v = -2.3e-3;
        fork
            start_trim(length);
            begin
                wait (busy === 1'b1);
                repeat (12) @(posedge clk);
                #200 code_in = 6'd58;
                load = 1'b1;
                repeat (8) @(posedge clk);
                #200 load = 1'b0;
            end
        join
        check_trim("trim with a load while busy", length);

        // trim_start while busy is ignored, and the trim runs to its end
        offset_v = 3.1e-3;
        fork
            start_trim(length);
            begin
                wait (busy === 1'b1);
                repeat (20) @(posedge clk);
                #400 trim_start = 1'b1;
                repeat (4) @(posedge clk);
                #400 trim_start = 1'b0;
            end
        join
        check_trim("trim with a second start while busy", length);
        repeat (10) @(posedge clk);
        #1 if (busy !== 1'b0)
            fail("a start while busy began a second trim");

        // A restore after those trims
        restore(6'd50, 3);

        if (strobes != 6 * trims)
            fail($sformatf("%0d strobes for %0d trims", strobes, trims));
        failures += protocol_errors;
        $display("trims: %0d, strobes: %0d, comparator protocol errors: %0d, trim unit %.2f uV, step %.1f ns",
                 trims, strobes, protocol_errors, trim_unit * 1e6, step_ns);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
