// ngspice d_cosim wrapper of hulrc_logic with one input and one output vector.
// vlnggen reorders separate ports, so every input shares din (code in the top
// bits, then rst_n, then clk on bit 0) and both outputs share dout (chop_count
// on bit 1, pdm on bit 0).
`timescale 1ns / 1ps
module hulrc_logic_cosim (
    input  wire [13:0] din,
    output wire [1:0]  dout
);

    hulrc_logic logic_block (
        .clk       (din[0]),
        .rst_n     (din[1]),
        .code      (din[13:2]),
        .pdm       (dout[0]),
        .chop_count(dout[1])
    );

endmodule
