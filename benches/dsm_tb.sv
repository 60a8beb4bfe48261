// Self-checking testbench of hulrc_logic against the modulator's law
`timescale 1ns / 1ps
module dsm_tb;

    localparam int HALF_PERIOD = 125;
    localparam int OTHER_CODES = 240;
    localparam int MAX_CLOCKS = 2 * 4096;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [11:0] code = '0;
    logic        pdm;
    logic        chop_count;

    hulrc_logic dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .code      (code),
        .pdm       (pdm),
        .chop_count(chop_count)
    );

    always #HALF_PERIOD clk = ~clk;

    int failures = 0;
    int checks = 0;
    int codes_run = 0;
    bit pattern [1:MAX_CLOCKS];
    int ones_at [0:MAX_CLOCKS];

    function automatic void check(bit ok, string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 20) $display("FAIL %s", what);
        end
    endfunction

    function automatic int gcd(int a, int b);
        while (b != 0) begin
            int rest = a % b;
            a = b;
            b = rest;
        end
        return a;
    endfunction

    // pattern bit 8 of each grid code from reset: 0 for R2 out, 1 for R2 in
    function automatic bit grid_bit8(int grid_code);
        case (grid_code)
            0, 256, 768, 1280, 1792: return 1'b0;
            default: return 1'b1;
        endcase
    endfunction

    // reset asserted off the clock edges, released at a falling edge
    task automatic reset_with(int next_code);
        @(negedge clk);
        #(HALF_PERIOD / 3) rst_n = 1'b0;
        #1;
        check(pdm == 1'b0 && chop_count == 1'b0,
              $sformatf("code %0d: outputs low with no clock edge after rst_n falls", next_code));
        code = 12'(next_code);
        repeat (3) @(posedge clk);
        #1;
        check(pdm == 1'b0 && chop_count == 1'b0,
              $sformatf("code %0d: outputs held low by rst_n across clock edges", next_code));
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    task automatic run_code(int value);
        int period = 4096 / gcd(value, 4096);
        int clocks = (2 * period > 160) ? 2 * period : 160;
        int accumulator = 0;
        int ones = 0;
        bit expected;
        longint product;
        int low;
        int high;

        reset_with(value);
        codes_run++;
        ones_at[0] = 0;

        for (int n = 1; n <= clocks; n++) begin
            @(posedge clk);
            #1;

            accumulator += value;
            expected = accumulator >= 4096;
            if (expected) accumulator -= 4096;
            check(pdm == expected, $sformatf("code %0d: pdm %0b at edge %0d, reference %0b", value, pdm, n, expected));

            ones += int'(pdm);
            ones_at[n] = ones;
            pattern[n] = pdm;

            product = longint'(n) * value;
            low = int'(product / 4096);
            high = int'((product + 4095) / 4096);
            check(ones >= low && ones <= high,
                  $sformatf("code %0d: %0d ones in %0d clocks, bound %0d to %0d", value, ones, n, low, high));

            // Edge n is the nth rising edge after the release, and pattern bit n
            // is registered there. chop_count rises at edges 8, 24 ... and falls
            // at edges 16, 32 ..., so it is low for the first eight clk periods
            // after the release, the first of them ending at edge 1.
            check(chop_count == ((n % 16) >= 8),
                  $sformatf("code %0d: chop_count %0b at edge %0d", value, chop_count, n));
        end

        // density over whole pattern periods
        check(ones_at[period] * 4096 == value * period,
              $sformatf("code %0d: %0d ones in its %0d-clock period", value, ones_at[period], period));
        check(ones_at[2 * period] * 4096 == 2 * value * period,
              $sformatf("code %0d: %0d ones in two periods", value, ones_at[2 * period]));

        // repeats with its period and with no shorter one
        begin
            bit same = 1'b1;
            bit shorter = 1'b1;
            for (int n = 1; n <= period; n++) begin
                if (pattern[n] != pattern[n + period]) same = 1'b0;
                if (period > 1 && n <= period / 2 && pattern[n] != pattern[n + period / 2]) shorter = 1'b0;
            end
            check(same, $sformatf("code %0d: pattern does not repeat after %0d clocks", value, period));
            if (period > 1)
                check(!shorter, $sformatf("code %0d: pattern repeats after %0d clocks", value, period / 2));
        end

        // grid codes against the chop count's 16-clock period
        if (value % 256 == 0) begin
            bit same = 1'b1;
            for (int n = 1; n <= 32; n++)
                if (pattern[n] != pattern[n + 16]) same = 1'b0;
            check(same, $sformatf("grid code %0d: pattern does not repeat every 16 clocks", value));
            check(ones_at[16] == value / 256,
                  $sformatf("grid code %0d: %0d ones in the 16 clocks to the chop's falling edge", value, ones_at[16]));
            check(pattern[8] == grid_bit8(value),
                  $sformatf("grid code %0d: pattern bit %0b at the chop's rising edge", value, pattern[8]));
            check(pattern[16] == (value != 0),
                  $sformatf("grid code %0d: pattern bit %0b at the chop's falling edge", value, pattern[16]));
        end

        // known stretch from reset: 2535 to 2559 all give 99 ones in 160 clocks
        if (value >= 2534 && value <= 2560) begin
            int known = (value == 2534) ? 98 : (value == 2560) ? 100 : 99;
            check(ones_at[160] == known,
                  $sformatf("code %0d: %0d ones in 160 clocks, known %0d", value, ones_at[160], known));
        end
    endtask

    initial begin
        int chosen [int];
        int others [$];
        static int fixed_codes [] = '{1, 2, 3, 4, 5, 7, 8, 15, 17, 127, 129, 255, 257, 511, 513,
                               1023, 1025, 2047, 2049, 3071, 3073, 3839, 3841, 4081,
                               4089, 4091, 4092, 4093, 4094, 4095};
        static bit [31:0] state = 32'h2545_f491;

        // fixed codes, the known stretch, then xorshift codes off the grid
        foreach (fixed_codes[i]) others.push_back(fixed_codes[i]);
        for (int value = 2534; value <= 2559; value++) others.push_back(value);
        foreach (others[i]) chosen[others[i]] = 1;
        while (others.size() < OTHER_CODES) begin
            int value;
            state ^= state << 13;
            state ^= state >> 17;
            state ^= state << 5;
            value = int'(state % 4096);
            if (value % 256 != 0 && chosen.exists(value) == 0) begin
                chosen[value] = 1;
                others.push_back(value);
            end
        end

        for (int value = 0; value <= 3840; value += 256) run_code(value);
        foreach (others[i]) run_code(others[i]);

        $display("codes = %0d", codes_run);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
