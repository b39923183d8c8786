// Behavioural model of the trim comparator, with its control lines as in the circuit

`timescale 1ns / 1ps

module comparator_model #(
    parameter real RESIDUAL_V  = 40e-6,  // left after auto-zero, at the comparator inputs
    parameter real UNZEROED_V  = 3e-3,   // preamplifier offset when no auto-zero has been done
    parameter real RESOLVE_NS  = 30.0    // strobe to out, latch and output buffer
) (
    input  real  inp,
    input  real  inn,
    input  logic en,
    input  logic az,
    input  logic sample,
    input  logic strobe,
    output logic out,
    output int   protocol_errors
);

    // The stored offset is valid from the fall of az until en falls. A low en
    // sets the SR latch, so out reads 1 from the rise of en to the first decision.
    logic zeroed = 1'b0;
    logic held = 1'b1;

    initial protocol_errors = 0;

    assign out = en & held;

    task automatic protocol_error(input string reason);
        protocol_errors++;
        $display("FAIL at %0t: comparator %s", $time, reason);
    endtask

    always @(negedge en) begin
        zeroed <= 1'b0;
        held <= 1'b1;
    end

    always @(negedge az)
        if (en) begin
            if (sample)
                protocol_error("auto-zero ended with the inputs connected");
            zeroed <= 1'b1;
        end

    always @(posedge sample)
        if (en && az)
            protocol_error("inputs connected during auto-zero");

    // A strobe outside the sampling window decides on nothing, so its result
    // is unknown and reaches the controller as x.
    always @(posedge strobe)
        if (en) begin
            if (az || !sample) begin
                protocol_error($sformatf("strobe with az %b and sample %b", az, sample));
                held <= #(RESOLVE_NS) 1'bx;
            end else begin
                held <= #(RESOLVE_NS) (inp - inn + (zeroed ? RESIDUAL_V : UNZEROED_V)) > 0.0;
            end
        end

endmodule
