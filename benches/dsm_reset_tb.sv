// Reset test of hulrc_logic: no unknown output bit from reset on
`timescale 1ns / 1ps
module dsm_reset_tb;

    localparam int HALF_PERIOD = 125;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [11:0] code;
    wire         pdm;
    wire         chop_count;

    hulrc_logic dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .code      (code),
        .pdm       (pdm),
        .chop_count(chop_count)
    );

    always #HALF_PERIOD clk = ~clk;

    int unknowns = 0;
    int samples = 0;
    bit watching = 1'b0;

    task automatic sample(string when);
        samples++;
        if ($isunknown(pdm)) begin
            unknowns++;
            if (unknowns <= 10) $display("unknown pdm at %0t ns, %s", $time, when);
        end
        if ($isunknown(chop_count)) begin
            unknowns++;
            if (unknowns <= 10) $display("unknown chop_count at %0t ns, %s", $time, when);
        end
    endtask

    always @(negedge clk) if (watching) sample("falling clk");
    always @(posedge clk) if (watching) #1 sample("after rising clk");
    always @(pdm or chop_count) if (watching) sample("output change");

    task automatic run_clocks(int clocks);
        repeat (clocks) @(posedge clk);
    endtask

    initial begin
        // rst_n stays unknown across the first clock edges, so the registers
        // start unknown. Driving it from X to 0 gives the falling edge that a
        // signal starting at 0 would not, and the asynchronous reset must then
        // clear both outputs with no clock edge. The code stays unknown through
        // the first reset, as it may be before trim.
        #(3 * HALF_PERIOD + HALF_PERIOD / 2);
        rst_n = 1'b0;
        #1 watching = 1'b1;
        sample("rst_n low, no clock edge yet");
        run_clocks(4);

        // release with a code, then clocks
        @(negedge clk) code = 12'd2560;
        @(negedge clk) rst_n = 1'b1;
        run_clocks(64);

        // reset again between edges with another code, clocks in reset
        #(HALF_PERIOD / 3) rst_n = 1'b0;
        #1 sample("second reset, no clock edge yet");
        code = 12'd4095;
        run_clocks(3);
        @(negedge clk) rst_n = 1'b1;
        run_clocks(4200);

        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
