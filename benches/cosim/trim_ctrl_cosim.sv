// trim_ctrl as one input and one output vector, for d_cosim in ngspice
`timescale 1ns / 1ps

module trim_ctrl_cosim (
    input  logic [10:0] pins_in,    // clk, rst_n, trim_start, load, code_in[5:0], cmp
    output logic [11:0] pins_out    // code[5:0], busy, search, cmp_en, az, sample, strobe
);

    trim_ctrl core (
        .clk        (pins_in[10]),
        .rst_n      (pins_in[9]),
        .trim_start (pins_in[8]),
        .load       (pins_in[7]),
        .code_in    (pins_in[6:1]),
        .cmp        (pins_in[0]),
        .code       (pins_out[11:6]),
        .busy       (pins_out[5]),
        .search     (pins_out[4]),
        .cmp_en     (pins_out[3]),
        .az         (pins_out[2]),
        .sample     (pins_out[1]),
        .strobe     (pins_out[0])
    );

endmodule
