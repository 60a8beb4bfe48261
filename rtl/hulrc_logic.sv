// The logic clocked by clk_sc: the R2 trim modulator and the chopper's count.
// The count's top bit toggles every eight clocks, and the chop flop in
// hulrc_div4 retimes it mid-phase, so this block's output delay never sets
// the swap instant.
module hulrc_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [11:0] code,
    output logic        pdm,
    output logic        chop_count
);

    logic [3:0] count;

    hulrc_dsm modulator (
        .clk  (clk),
        .rst_n(rst_n),
        .code (code),
        .pdm  (pdm)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
        end else begin
            count <= count + 4'd1;
        end
    end

    assign chop_count = count[3];

endmodule
