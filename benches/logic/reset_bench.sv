// Reset test of trim_ctrl: no output may be unknown from the first reset on
`timescale 1ns / 1ps

module reset_bench;

    localparam real PERIOD_NS   = 1000.0;
    localparam real SAMPLE_NS   = 125.0;
    localparam int  INSTANCES   = 4;
    localparam int  MIN_SAMPLES = 1000;     // each instance, from its first reset to the end

    // Instance 0 has rst_n undriven at power-up and pulled low 1 ns later with
    // its clock running. A low level given at declaration would raise no edge,
    // and the flops would stay unknown until the first clock edge.
    // Instance 1 powers up out of reset with its clock running and is reset mid-cycle.
    // Instances 2 and 3 are reset and released with their clock stopped low
    // and high, and the clock starts afterwards.
    logic       clk [INSTANCES] = '{1'b0, 1'b0, 1'b0, 1'b1};
    logic       clock_on [INSTANCES] = '{1'b1, 1'b1, 1'b0, 1'b0};
    logic       rst_n [INSTANCES] = '{1'bx, 1'b1, 1'b1, 1'b1};
    logic       trim_start = 1'b0;
    logic       load = 1'b0;
    logic [5:0] code_in = 6'b010110;
    logic       cmp = 1'b0;

    wire [5:0] code [INSTANCES];
    wire       busy [INSTANCES];
    wire       search [INSTANCES];
    wire       cmp_en [INSTANCES];
    wire       az [INSTANCES];
    wire       sample [INSTANCES];
    wire       strobe [INSTANCES];

    for (genvar i = 0; i < INSTANCES; i++) begin : instance_of
        trim_ctrl dut (
            .clk(clk[i]), .rst_n(rst_n[i]), .trim_start, .load, .code_in, .cmp,
            .code(code[i]), .busy(busy[i]), .search(search[i]), .cmp_en(cmp_en[i]),
            .az(az[i]), .sample(sample[i]), .strobe(strobe[i])
        );

        always begin
            #(PERIOD_NS / 2.0);
            if (clock_on[i]) clk[i] = ~clk[i];
        end
    end

    // cmp moves on its own, unrelated to any clock
    always #3700 cmp = ~cmp;

    // Unknown outputs
    // Each output (code as one) that holds an x or z bit at a sample counts
    // once. An instance is sampled every 125 ns and just after each reset edge,
    // from its first reset on.

    int unknown_outputs = 0;
    int samples [INSTANCES] = '{0, 0, 0, 0};
    int busy_samples [INSTANCES] = '{0, 0, 0, 0};
    bit armed [INSTANCES] = '{1'b0, 1'b0, 1'b0, 1'b0};

    function automatic int unknown_count(input int i);
        int count = 0;
        if ((^code[i]) === 1'bx)   count++;
        if ((^busy[i]) === 1'bx)   count++;
        if ((^search[i]) === 1'bx) count++;
        if ((^cmp_en[i]) === 1'bx) count++;
        if ((^az[i]) === 1'bx)     count++;
        if ((^sample[i]) === 1'bx) count++;
        if ((^strobe[i]) === 1'bx) count++;
        return count;
    endfunction

    task automatic check(input int i, input string when);
        int count;
        count = unknown_count(i);
        samples[i]++;
        if (busy[i] === 1'b1) busy_samples[i]++;
        if (count != 0) begin
            unknown_outputs += count;
            $display("FAIL at %0t: instance %0d %s: %0d unknown outputs, code %b busy %b search %b cmp_en %b az %b sample %b strobe %b",
                     $time, i, when, count, code[i], busy[i], search[i], cmp_en[i], az[i], sample[i], strobe[i]);
        end
    endtask

    always #(SAMPLE_NS)
        for (int i = 0; i < INSTANCES; i++)
            if (armed[i]) check(i, "sampled");

    task automatic set_reset(input int i, input logic level);
        rst_n[i] = level;
        armed[i] = 1'b1;
        #1 check(i, level ? "after reset release" : "after reset");
    endtask

    task automatic pulse_trim_start();
        trim_start = 1'b1;
        #(4 * PERIOD_NS) trim_start = 1'b0;
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // Power-up, then the first reset
        #1 set_reset(0, 1'b0);
        #298;
        for (int i = 1; i < INSTANCES; i++)
            $display("instance %0d before reset: %0d of 7 outputs unknown", i, unknown_count(i));
        #3000;
        for (int i = 1; i < INSTANCES; i++) set_reset(i, 1'b0);
        #2400;
        for (int i = 0; i < INSTANCES; i++) set_reset(i, 1'b1);
        #3400;
        clock_on[2] = 1'b1;
        clock_on[3] = 1'b1;

        // First cycles: a trim and a restore
        #6000 pulse_trim_start();
        #60000;
        load = 1'b1;
        #(4 * PERIOD_NS) load = 1'b0;

        // A second reset in the middle of a trim, the stopped clocks halted first
        #10000 pulse_trim_start();
        #16300;
        clock_on[2] = 1'b0;
        clock_on[3] = 1'b0;
        #700;
        for (int i = 0; i < INSTANCES; i++) set_reset(i, 1'b0);
        #2400;
        for (int i = 0; i < INSTANCES; i++) set_reset(i, 1'b1);
        #2900;
        clock_on[2] = 1'b1;
        clock_on[3] = 1'b1;
        #60000;

        for (int i = 0; i < INSTANCES; i++)
            if (samples[i] < MIN_SAMPLES)
                $fatal(1, "reset_bench: instance %0d was sampled %0d times, fewer than %0d", i, samples[i], MIN_SAMPLES);
        $display("samples: %0d, %0d, %0d and %0d, with busy high in %0d, %0d, %0d and %0d",
                 samples[0], samples[1], samples[2], samples[3],
                 busy_samples[0], busy_samples[1], busy_samples[2], busy_samples[3]);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
