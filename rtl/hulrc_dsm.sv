// First-order one-bit delta-sigma modulator for the R2 trim.
// A 12-bit accumulator adds the code every clock, and the carry out is the bit,
// so the density of ones is code/4096. A code that is a multiple of 256 gives a
// pattern that repeats every 16 clocks. The bit is registered, so R2 changes
// state only on the rising edge of clk.
module hulrc_dsm (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [11:0] code,
    output logic        pdm
);

    logic [11:0] accumulator;
    logic [12:0] sum;

    assign sum = {1'b0, accumulator} + {1'b0, code};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulator <= '0;
            pdm <= 1'b0;
        end else begin
            accumulator <= sum[11:0];
            pdm <= sum[12];
        end
    end

endmodule
