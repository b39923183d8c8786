// Model testbench: open-loop gain against frequency, or the closed-loop 100 kHz tone
`timescale 1ns / 1fs

module model_tb;

    real step_ns = 0.1;
    localparam real PI = 3.141592653589793;

    real  vinp = 0.0, vinn = 0.0, offset = 0.0, load_g = 0.0, load_v = 0.0;
    logic noise_on = 1'b0;
    wire  real voutp, voutn;

    amp_model #(.LOAD_F(2e-12)) dut (
        .vinp, .vinn, .code(6'd32), .search(1'b0), .offset, .load_g, .load_v, .noise_on, .step_ns, .voutp, .voutn
    );

    // Loop values from the parameter file

    real rin, rf, rsource, trim_unit;

    `include "loop_values.svh"

    // Open-loop gain at one frequency
    // The inputs carry a 1 mV differential tone. After 8 periods, the input and
    // the output are correlated with the tone over 16 periods, and the ratio of
    // the two phasors is the gain. The offset input cancels the mid-code trim
    // step, which would otherwise drive the open-loop output into its curve.

    task automatic open_loop_gain(input real frequency, output real magnitude, output real phase);
        real period_ns, t, angle, input_re, input_im, output_re, output_im, drive;
        int  settle_steps, measure_steps;

        period_ns = 1e9 / frequency;
        step_ns = period_ns / 200.0;
        settle_steps = 8 * 200;
        measure_steps = 16 * 200;
        input_re = 0.0; input_im = 0.0; output_re = 0.0; output_im = 0.0;
        t = 0.0;

        for (int k = 0; k < settle_steps + measure_steps; k++) begin
            angle = 2.0 * PI * frequency * t * 1e-9;
            drive = 1e-3 * $sin(angle);
            vinp = drive / 2.0;
            vinn = -drive / 2.0;
            #(step_ns);
            if (k >= settle_steps) begin
                input_re  += drive * $cos(angle);
                input_im  += drive * $sin(angle);
                output_re += (voutp - voutn) * $cos(angle);
                output_im += (voutp - voutn) * $sin(angle);
            end
            t += step_ns;
        end

        magnitude = $sqrt((output_re ** 2 + output_im ** 2) / (input_re ** 2 + input_im ** 2));
        phase = ($atan2(output_re, output_im) - $atan2(input_re, input_im)) * 180.0 / PI;
        if (phase > 180.0) phase -= 360.0;
        if (phase <= -180.0) phase += 360.0;
    endtask

    // Closed loop at gain -1
    // Rin (with the source resistance) and Rf set the summing nodes, and each
    // output sees Rf to the summing node of the other input. Cf is left out,
    // since it only shapes the loop far above the tone. The noise stays off:
    // over a few periods its bins would hide harmonics near -100 dBc.

    task automatic closed_loop_tone(input real frequency, input real amplitude, input string path);
        integer fd;
        real    t, source, summing, output_now;
        int     settle_steps, record_steps, every;

        fd = $fopen(path, "w");
        if (fd == 0) $fatal(1, "model_tb: cannot write %s", path);
        step_ns = 0.5;
        settle_steps = $rtoi(1.0e9 / frequency / step_ns + 0.5);
        record_steps = $rtoi(4.0e9 / frequency / step_ns + 0.5);
        every = 20;                             // one sample each 10 ns
        load_g = 1.0 / rf;
        t = 0.0;

        for (int k = 0; k < settle_steps + record_steps; k++) begin
            source = amplitude * $sin(2.0 * PI * frequency * t * 1e-9);
            output_now = voutp - voutn;
            summing = (source * rf + output_now * (rin + rsource)) / (rin + rsource + rf);
            vinp = -summing / 2.0;
            vinn = summing / 2.0;
            load_v = summing;
            #(step_ns);
            if (k >= settle_steps && (k - settle_steps) % every == 0)
                $fdisplay(fd, "%.6e %.12e", t - settle_steps * step_ns, voutp - voutn);
            t += step_ns;
        end
        $fclose(fd);
    endtask

    initial begin
        string mode, path, record;
        real   first, last, frequency, magnitude, phase, amplitude;
        int    points;

        if (!$value$plusargs("model_parameters=%s", path)) $fatal(1, "model_tb: no +model_parameters");
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: no +mode");
        read_loop_values(path, rin, rf, rsource, trim_unit);
        #(step_ns / 2.0);

        if (mode == "openloop") begin
            if (!$value$plusargs("first_hz=%f", first) || !$value$plusargs("last_hz=%f", last) ||
                !$value$plusargs("points=%d", points) || points < 2)
                $fatal(1, "model_tb: openloop needs +first_hz, +last_hz and +points");
            load_g = 1.0 / (rf + rin + rsource);
            offset = -trim_unit;
            for (int i = 0; i < points; i++) begin
                frequency = first * (last / first) ** (real'(i) / (points - 1));
                open_loop_gain(frequency, magnitude, phase);
                $display("gain %.6e %.9e %.4f", frequency, magnitude, phase);
            end
        end else if (mode == "thd") begin
            if (!$value$plusargs("record=%s", record) || !$value$plusargs("amplitude=%f", amplitude) ||
                amplitude <= 0.0)
                $fatal(1, "model_tb: thd needs +record and a positive +amplitude (differential peak, V)");
            closed_loop_tone(100e3, amplitude, record);
            $display("record %s", record);
        end else begin
            $fatal(1, "model_tb: unknown mode %s", mode);
        end
        $finish;
    end

endmodule
