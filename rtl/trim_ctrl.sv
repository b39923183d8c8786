// A rising edge on trim_start runs the adc_driver's offset trim, a six-step
// binary search on the comparator sign, MSB first and 5 clk cycles a bit, and
// leaves the result in the code register that drives the trim DAC. A stored
// code is restored by holding load high for at least 3 cycles of a running clk,
// with code_in stable the whole time load is high. Load and trim_start are
// ignored while busy, and every output comes straight from a flop.

`timescale 1ns / 1ps

module trim_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_start,
    input  logic       load,
    input  logic [5:0] code_in,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       busy,
    output logic       search,
    output logic       cmp_en,
    output logic       az,
    output logic       sample,
    output logic       strobe
);

    localparam logic [5:0] MID_CODE = 6'b100000;

    // Decision phases (cycle within a bit)
    localparam logic [2:0] AZ_END       = 3'd1;
    localparam logic [2:0] GAP          = 3'd2;
    localparam logic [2:0] SAMPLE_FIRST = 3'd3;
    localparam logic [2:0] DECIDE       = 3'd4;

    // trim_start synchroniser and edge detect
    // These flops reset to 1, so a trim_start already high at reset release
    // starts nothing. trim_start must stay high and then low for at least two
    // clk cycles each to be seen as one edge.
    logic start_meta, start_sync, start_last;
    logic start_edge;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            start_meta <= 1'b1;
            start_sync <= 1'b1;
            start_last <= 1'b1;
        end else begin
            start_meta <= trim_start;
            start_sync <= start_meta;
            start_last <= start_sync;
        end

    assign start_edge = start_sync & ~start_last;

    // load synchroniser
    // code_in goes through two flops alongside load. The register then takes
    // the code_in that was sampled with the same edge as load, so code_in only
    // has to be stable while load itself is high.
    logic       load_meta, load_sync;
    logic [5:0] code_in_meta, code_in_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            load_meta    <= 1'b0;
            load_sync    <= 1'b0;
            code_in_meta <= '0;
            code_in_sync <= '0;
        end else begin
            load_meta    <= load;
            load_sync    <= load_meta;
            code_in_meta <= code_in;
            code_in_sync <= code_in_meta;
        end

    // Search state
    // Each output changes on the clk edge that starts the named cycle of a
    // decision. az rises at cycle 0 and falls at cycle 2, sample rises at 3,
    // strobe at 4, and both fall at the edge that ends cycle 4. That edge also
    // takes cmp and applies the next trial code, or ends the trim after bit 0.
    logic [2:0] bit_index;
    logic [2:0] phase;
    logic       last_bit;
    logic [5:0] decided;
    logic [5:0] trial_next;

    assign last_bit = (bit_index == 3'd0);

    // cmp is taken without a synchroniser. The comparator latch resolves early
    // in cycle 4 and the SR latch holds it past the edge that ends the cycle.
    always_comb begin
        decided = code;
        decided[bit_index] = cmp;
        trial_next = decided;
        if (!last_bit)
            trial_next[bit_index - 3'd1] = 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code      <= MID_CODE;
            busy      <= 1'b0;
            search    <= 1'b0;
            cmp_en    <= 1'b0;
            az        <= 1'b0;
            sample    <= 1'b0;
            strobe    <= 1'b0;
            bit_index <= 3'd5;
            phase     <= 3'd0;
        end else if (!busy) begin
            if (start_edge) begin
                code      <= MID_CODE;
                busy      <= 1'b1;
                search    <= 1'b1;
                cmp_en    <= 1'b1;
                az        <= 1'b1;
                bit_index <= 3'd5;
                phase     <= 3'd0;
            end else if (load_sync) begin
                code <= code_in_sync;
            end
        end else begin
            phase <= (phase == DECIDE) ? 3'd0 : phase + 3'd1;

            case (phase)
                AZ_END:       az <= 1'b0;
                GAP:          sample <= 1'b1;
                SAMPLE_FIRST: strobe <= 1'b1;
                DECIDE: begin
                    sample <= 1'b0;
                    strobe <= 1'b0;
                    if (last_bit) begin
                        code   <= decided;
                        busy   <= 1'b0;
                        search <= 1'b0;
                        cmp_en <= 1'b0;
                    end else begin
                        code      <= trial_next;
                        az        <= 1'b1;
                        bit_index <= bit_index - 3'd1;
                    end
                end
                default: ;
            endcase
        end

endmodule
