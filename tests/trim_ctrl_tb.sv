// Self-checking testbench for trim_ctrl with a behavioural model of the trim loop
`timescale 1ns / 1ps

module trim_ctrl_tb;

    localparam int PERIOD       = 1000;     // ns, 1 MHz trim clock
    localparam int DECISION_CYCLES = 5;
    localparam int TRIM_CYCLES  = 6 * DECISION_CYCLES;
    localparam int START_CYCLES = 3;        // trim_start edge to busy, input changing mid-cycle
    localparam int SWEEP_STEPS  = 1300;     // 0.05 u steps each side, so +-65 u
    localparam int MAX_CYCLES   = 400000;   // whole run
    localparam int MAX_WAIT     = 80;       // any single wait

    logic       clk = 1'b0;
    logic       rst_n;
    logic       trim_start = 1'b0;
    logic       load = 1'b0;
    logic [5:0] code_in = '0;
    logic       cmp = 1'b0;
    wire  [5:0] code;
    wire        busy, search, cmp_en, az, sample, strobe;

    trim_ctrl dut (
        .clk, .rst_n, .trim_start, .load, .code_in, .cmp,
        .code, .busy, .search, .cmp_en, .az, .sample, .strobe
    );

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;
    int unknown_outputs = 0;
    int cycles = 0;
    int seed = 7;
    bit monitor_on = 1'b0;

    task automatic fail(input string reason);
        failures++;
        $display("FAIL at %0t: %s", $time, reason);
    endtask

    // Icarus gives a wrong $isunknown on a concatenation of nets, so the
    // reduction XOR is used instead. It is x when any bit is x or z.
    function automatic bit outputs_unknown();
        return (^{code, busy, search, cmp_en, az, sample, strobe}) === 1'bx;
    endfunction

    // Cycle budget
    always @(posedge clk) begin
        cycles++;
        if (cycles > MAX_CYCLES) begin
            fail($sformatf("run exceeded %0d cycles", MAX_CYCLES));
            $display("failures = %0d", failures);
            $display("unknown_outputs = %0d", unknown_outputs);
            $fatal(1, "trim_ctrl_tb stopped by its cycle budget");
        end
    end

    // Loop model
    // The offset is held as an integer in 0.05 u steps, so e is exact and a
    // tie (e = 0) is a defined case. At a tie the comparator gives 0, which
    // clears the bit, and the sweep accepts either code of the pair. The DAC gives (2c - 63) u and the search
    // cell takes one unit off while search is high, because it feeds side 2.
    // The comparator reads the sign of e = vos - (2c - 63 - s) u at the rising
    // edge of strobe, and its SR latch holds the result until the next strobe.
    int vos_steps = 0;
    int strobes = 0;

    function automatic int error_steps(input int vos, input logic [5:0] c, input logic s);
        return vos - 20 * (2 * int'(c) - 63 - int'(s));
    endfunction

    always @(posedge strobe) begin
        if (monitor_on)
            strobes++;
        if (!cmp_en || !sample || az)
            fail($sformatf("strobe with cmp_en=%b sample=%b az=%b", cmp_en, sample, az));
        cmp <= error_steps(vos_steps, code, search) > 0;
    end

    function automatic int residual_steps(input int vos, input int k);
        int r = vos - 20 * (2 * k - 63);
        return r < 0 ? -r : r;
    endfunction

    function automatic bit is_nearest(input int vos, input int k);
        int best = residual_steps(vos, 0);
        for (int c = 1; c < 64; c++)
            if (residual_steps(vos, c) < best)
                best = residual_steps(vos, c);
        return residual_steps(vos, k) == best;
    endfunction

    // Sequence monitor
    // Outputs are read mid-cycle. While busy, cycle p of decision d must show
    // az for p = 0 and 1, nothing for p = 2, sample for p = 3 and 4 and strobe
    // for p = 4, with the trial code held for the whole decision.
    int         busy_cycles = 0;
    int         trims_done = 0;
    logic [5:0] model_code;
    int         p, d, n;

    always @(negedge clk) begin
        if (outputs_unknown()) begin
            unknown_outputs++;
            fail($sformatf("unknown output code=%b busy=%b search=%b cmp_en=%b az=%b sample=%b strobe=%b",
                           code, busy, search, cmp_en, az, sample, strobe));
        end

        if (!monitor_on || !rst_n) begin
            busy_cycles = 0;
        end else if (busy) begin
            p = busy_cycles % DECISION_CYCLES;
            d = busy_cycles / DECISION_CYCLES;
            n = 5 - d;

            if (busy_cycles >= TRIM_CYCLES) begin
                if (busy_cycles == TRIM_CYCLES)
                    fail($sformatf("busy still high after %0d cycles", TRIM_CYCLES));
            end else begin
                if (busy_cycles == 0)
                    model_code = 6'b100000;
                if (code !== model_code)
                    fail($sformatf("decision %0d cycle %0d: code %b, expected trial %b", d, p, code, model_code));
                if (az !== (p <= 1) || sample !== (p >= 3) || strobe !== (p == 4))
                    fail($sformatf("decision %0d cycle %0d: az=%b sample=%b strobe=%b", d, p, az, sample, strobe));
                if (search !== 1'b1 || cmp_en !== 1'b1)
                    fail($sformatf("decision %0d cycle %0d: search=%b cmp_en=%b while busy", d, p, search, cmp_en));
                if (p == 4) begin
                    model_code[n] = cmp;
                    if (n > 0)
                        model_code[n - 1] = 1'b1;
                end
            end
            busy_cycles++;
        end else begin
            if (busy_cycles != 0) begin
                if (busy_cycles != TRIM_CYCLES)
                    fail($sformatf("busy lasted %0d cycles, expected %0d", busy_cycles, TRIM_CYCLES));
                if (code !== model_code)
                    fail($sformatf("final code %b, model gives %b", code, model_code));
                trims_done++;
                busy_cycles = 0;
            end
            if (search || cmp_en || az || sample || strobe)
                fail($sformatf("idle with search=%b cmp_en=%b az=%b sample=%b strobe=%b",
                               search, cmp_en, az, sample, strobe));
        end
    end

    // Stimulus helpers
    task automatic mid_cycle_wait();
        @(posedge clk);
        #(10 + {$random(seed)} % (PERIOD - 20));
    endtask

    task automatic check_reset_values(input string when);
        if (outputs_unknown()) begin
            unknown_outputs++;
            fail($sformatf("%s: unknown output", when));
        end
        if (code !== 6'b100000 || busy !== 1'b0 || search !== 1'b0 || cmp_en !== 1'b0 ||
            az !== 1'b0 || sample !== 1'b0 || strobe !== 1'b0)
            fail($sformatf("%s: code=%b busy=%b search=%b cmp_en=%b az=%b sample=%b strobe=%b",
                           when, code, busy, search, cmp_en, az, sample, strobe));
    endtask

    // Raises trim_start mid-cycle, checks the start latency and waits for busy
    // to fall. Returns the number of cycles busy stayed high.
    task automatic run_trim(output int busy_length);
        int waited;
        int rise_cycle;

        mid_cycle_wait();
        trim_start = 1'b1;
        waited = 0;
        do begin
            @(posedge clk);
            #1;
            waited++;
        end while (!busy && waited < MAX_WAIT);
        if (!busy)
            fail("trim did not start");
        else if (waited != START_CYCLES)
            fail($sformatf("busy rose %0d cycles after trim_start, expected %0d", waited, START_CYCLES));
        rise_cycle = cycles;

        repeat (2) @(posedge clk);
        #(PERIOD / 4) trim_start = 1'b0;

        waited = 0;
        while (busy && waited < MAX_WAIT) begin
            @(posedge clk);
            #1;
            waited++;
        end
        if (busy)
            fail("trim did not end");
        busy_length = cycles - rise_cycle;
    endtask

    task automatic load_code(input logic [5:0] value, input int hold_cycles);
        mid_cycle_wait();
        code_in = value;
        #5 load = 1'b1;
        #(hold_cycles * PERIOD) load = 1'b0;
        // code_in moves just after load falls, which the register must ignore
        #1 code_in = ~value;
        repeat (4) @(posedge clk);
    endtask

    task automatic apply_reset();
        mid_cycle_wait();
        rst_n = 1'b0;
        #1 check_reset_values("reset asserted");
        mid_cycle_wait();
        rst_n = 1'b1;
        #1 check_reset_values("reset released");
        repeat (2) @(posedge clk);
        #1 check_reset_values("two cycles after reset");
    endtask

    // Tests
    int sweep_trims;
    int trims_before;
    int sweep_ties;
    int low_end, high_end;
    int length;
    logic [5:0] restore_codes [6] = '{6'd22, 6'd0, 6'd63, 6'd41, 6'd1, 6'd32};

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // Reset from time zero
        rst_n = 1'b0;
        #1 check_reset_values("reset at time zero");
        repeat (3) @(posedge clk);
        #1 check_reset_values("reset held with clk running");
        #(PERIOD / 3) rst_n = 1'b1;
        #1 check_reset_values("reset released");
        repeat (3) @(posedge clk);
        #1 check_reset_values("idle after reset");
        monitor_on = 1'b1;

        // Sweep of the offset over both signs
        sweep_trims = 0;
        sweep_ties = 0;
        low_end = 0;
        high_end = 0;
        for (int i = -SWEEP_STEPS; i <= SWEEP_STEPS; i++) begin
            trims_before = trims_done;
            vos_steps = i;
            run_trim(length);
            @(negedge clk) #1;
            if (trims_done != trims_before + 1)
                fail($sformatf("vos = %0d/20 u: the trim was not seen to complete", i));
            if (!is_nearest(i, int'(code)))
                fail($sformatf("vos = %0d/20 u: final code %0d is not the nearest", i, code));
            if (i % 40 == 0 && i >= -1200 && i <= 1280)
                sweep_ties++;
            if (code == 6'd0)  low_end++;
            if (code == 6'd63) high_end++;
            sweep_trims++;
        end
        if (sweep_trims != 2 * SWEEP_STEPS + 1)
            fail($sformatf("sweep ran %0d trims", sweep_trims));
        if (low_end == 0 || high_end == 0)
            fail("sweep never reached code 0 or code 63");
        $display("sweep: %0d trims, %0d exact ties, %0d at code 0, %0d at code 63",
                 sweep_trims, sweep_ties, low_end, high_end);

        // Reset in the middle of a trim
        monitor_on = 1'b0;
        vos_steps = 333;
        mid_cycle_wait();
        trim_start = 1'b1;
        repeat (20) @(posedge clk);
        if (busy !== 1'b1)
            fail("no trim running when reset was asserted");
        #300 rst_n = 1'b0;
        #1 check_reset_values("reset asserted during a trim");
        trim_start = 1'b0;
        mid_cycle_wait();
        rst_n = 1'b1;
        #1 check_reset_values("reset released after a trim was cut");
        repeat (8) @(posedge clk);
        #1 check_reset_values("idle after the cut trim");
        monitor_on = 1'b1;

        // trim_start held high through reset starts nothing
        trim_start = 1'b1;
        apply_reset();
        repeat (10) @(posedge clk);
        #1 if (busy !== 1'b0)
            fail("trim_start held through reset started a trim");
        trim_start = 1'b0;
        repeat (4) @(posedge clk);

        // Load and restore
        apply_reset();
        foreach (restore_codes[k]) begin
            load_code(restore_codes[k], 3);
            if (code !== restore_codes[k])
                fail($sformatf("load of %b gave code %b", restore_codes[k], code));
        end

        // load while busy is ignored
        vos_steps = -417;
        fork
            run_trim(length);
            begin
                repeat (12) @(posedge clk);
                #200 code_in = 6'd9;
                load = 1'b1;
                repeat (10) @(posedge clk);
                #200 load = 1'b0;
            end
        join
        @(negedge clk) #1;
        if (!is_nearest(vos_steps, int'(code)))
            fail($sformatf("load during a trim disturbed it: code %0d", code));

        // trim_start while busy is ignored
        vos_steps = 555;
        fork
            run_trim(length);
            begin
                repeat (20) @(posedge clk);
                #400 trim_start = 1'b1;
                repeat (4) @(posedge clk);
                #400 trim_start = 1'b0;
            end
        join
        if (length != TRIM_CYCLES)
            fail($sformatf("trim with a second trim_start lasted %0d cycles", length));
        repeat (10) @(posedge clk);
        #1 if (busy !== 1'b0)
            fail("trim_start seen while busy started a second trim");
        if (!is_nearest(vos_steps, int'(code)))
            fail($sformatf("trim_start during a trim disturbed it: code %0d", code));

        // Second trim after a load
        load_code(6'd7, 3);
        if (code !== 6'd7)
            fail($sformatf("load of 7 gave code %0d", code));
        vos_steps = -38;
        run_trim(length);
        @(negedge clk) #1;
        if (length != TRIM_CYCLES)
            fail($sformatf("trim after a load lasted %0d cycles", length));
        if (!is_nearest(vos_steps, int'(code)))
            fail($sformatf("trim after a load ended at code %0d", code));

        // A restore after that trim
        load_code(6'd50, 3);
        if (code !== 6'd50)
            fail($sformatf("load after a trim gave code %0d", code));

        if (strobes != 6 * trims_done)
            fail($sformatf("%0d strobes for %0d trims", strobes, trims_done));
        $display("trims = %0d, strobes = %0d, cycles = %0d", trims_done, strobes, cycles);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0 || unknown_outputs != 0)
            $fatal(1, "trim_ctrl_tb failed");
        $finish;
    end

endmodule
