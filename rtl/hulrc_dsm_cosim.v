// ngspice d_cosim wrapper of hulrc_dsm with one input and one output vector.
// vlnggen reorders separate ports, so every input shares din
// (code in the top bits, then rst_n, then clk on bit 0).
`timescale 1ns / 1ps
module hulrc_dsm_cosim (
    input  wire [13:0] din,
    output wire [0:0]  dout
);

    hulrc_dsm modulator (
        .clk  (din[0]),
        .rst_n(din[1]),
        .code (din[13:2]),
        .pdm  (dout[0])
    );

endmodule
