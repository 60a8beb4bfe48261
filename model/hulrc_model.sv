// Real-number model of the hulrc loop, one step a VCO period.
// Each step discharges v_f through R_REF exactly over the period, integrates
// the OTA's current onto C_int in closed form, and sets the period's length
// from the VCO's measured law. The divider and chop flop are behavioural, and
// the modulator and chop count are the RTL itself, clocked by the model's clk_sc.
`timescale 1ns / 1fs

module hulrc_model;

    localparam int VCO_POINTS = 512;
    localparam real SETTLE_NS = 0.001;

    // block values
    real vdd, v_ref, r_out, r_in, c_s, c_f, q_s, gm, c_int, offset;
    real swap_in, swap_out;
    real law_control[VCO_POINTS];
    real law_hz[VCO_POINTS];
    int  law_points;

    // run
    logic [11:0] code;
    int settle_clocks, window_clocks, windows, record_clocks;
    real v_c_start, v_f_start;

    // loop
    real v_f, v_c, now, period;
    logic vco = 1'b0;
    logic rst_n = 1'b1;
    logic half, clk_sc, chop, pdm, chop_count;

    hulrc_logic logic_block (
        .clk       (clk_sc),
        .rst_n     (rst_n),
        .code      (code),
        .pdm       (pdm),
        .chop_count(chop_count)
    );

    // hulrc_div4
    always_ff @(posedge vco or negedge rst_n) begin
        if (!rst_n) half <= 1'b0;
        else half <= ~half;
    end

    always_ff @(negedge half or negedge rst_n) begin
        if (!rst_n) clk_sc <= 1'b0;
        else clk_sc <= ~clk_sc;
    end

    always_ff @(posedge half or negedge rst_n) begin
        if (!rst_n) chop <= 1'b0;
        else chop <= chop_count;
    end

    // parameter file
    task automatic read_value(input int file, input string expected, output real value);
        string name;
        if ($fscanf(file, "%s %f\n", name, value) != 2 || name != expected)
            $fatal(1, "parameter file: expected %s, read '%s'", expected, name);
    endtask

    task automatic read_parameters(input string path);
        int file;
        real points;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        read_value(file, "vdd", vdd);
        read_value(file, "v_ref", v_ref);
        read_value(file, "r_out", r_out);
        read_value(file, "r_in", r_in);
        read_value(file, "c_s", c_s);
        read_value(file, "c_f", c_f);
        read_value(file, "q_s", q_s);
        read_value(file, "gm", gm);
        read_value(file, "c_int", c_int);
        read_value(file, "offset", offset);
        read_value(file, "swap_in", swap_in);
        read_value(file, "swap_out", swap_out);
        read_value(file, "v_c_start", v_c_start);
        read_value(file, "v_f_start", v_f_start);
        read_value(file, "law_points", points);
        law_points = int'(points);
        if (law_points < 2 || law_points > VCO_POINTS) $fatal(1, "law_points = %0d", law_points);
        for (int k = 0; k < law_points; k++) begin
            read_value(file, "law_control", law_control[k]);
            read_value(file, "law_hz", law_hz[k]);
            if (k > 0 && !(law_control[k] > law_control[k - 1]))
                $fatal(1, "law_control does not rise at point %0d", k);
        end
        $fclose(file);
    endtask

    // VCO law, held at its end points outside the table
    function automatic real vco_hz(input real control);
        if (control <= law_control[0]) return law_hz[0];
        for (int k = 1; k < law_points; k++)
            if (control < law_control[k])
                return law_hz[k - 1] + (law_hz[k] - law_hz[k - 1])
                    * (control - law_control[k - 1]) / (law_control[k] - law_control[k - 1]);
        return law_hz[law_points - 1];
    endfunction

    function automatic real rail(input real value);
        return value < 0.0 ? 0.0 : (value > vdd ? vdd : value);
    endfunction

    // OTA: C_int dv_c = Gm (V_REF + V_os - v_f(t)) dt, with v_f = v_f0 exp(-t / tau)
    function automatic real control_at(input real v_c0, input real v_f0, input real tau, input real v_os,
                                       input real t);
        return v_c0 + gm / c_int * ((v_ref + v_os) * t - v_f0 * tau * (1.0 - $exp(-t / tau)));
    endfunction

    function automatic real control_area(input real v_c0, input real v_f0, input real tau, input real v_os,
                                         input real t);
        return v_c0 * t + gm / c_int * ((v_ref + v_os) * t * t / 2.0
                                        - v_f0 * tau * (t - tau * (1.0 - $exp(-t / tau))));
    endfunction

    // readings
    int clocks, window_index;
    real window_start, area_v_c, area_v_f, shortest;

    task automatic open_window();
        window_start = now;
        area_v_c = 0.0;
        area_v_f = 0.0;
        shortest = 1.0;
    endtask

    task automatic close_window();
        real length;
        length = now - window_start;
        $display("window %0d %.15e %.15e %.15e %.15e", window_index, 4.0 * window_clocks / length,
                 area_v_c / length, area_v_f / length, shortest);
        window_index++;
    endtask

    initial begin
        string path;
        int value, read_end, record_end;
        logic clk_sc_before, chop_before;
        real tau, v_os, v_c_mid;

        if (!$value$plusargs("params=%s", path)) $fatal(1, "+params=FILE is missing");
        read_parameters(path);
        if (!$value$plusargs("code=%d", value) || value < 0 || value > 4095) $fatal(1, "+code=0..4095 is missing");
        code = 12'(value);
        if (!$value$plusargs("settle=%d", settle_clocks) || settle_clocks < 1) $fatal(1, "+settle=CLOCKS, one or more, is missing");
        if (!$value$plusargs("window=%d", window_clocks)) window_clocks = 0;
        if (!$value$plusargs("windows=%d", windows)) windows = 0;
        if (!$value$plusargs("record=%d", record_clocks)) record_clocks = 0;
        if (windows > 0 && window_clocks < 1) $fatal(1, "+windows needs +window=CLOCKS");
        read_end = settle_clocks + window_clocks * windows;
        record_end = settle_clocks + record_clocks;

        // reset, then start from the given v_c and v_f
        #1 rst_n = 1'b0;
        #1 rst_n = 1'b1;
        #1;
        v_c = v_c_start;
        v_f = v_f_start;
        now = 0.0;
        clocks = 0;
        window_index = 0;
        clk_sc_before = clk_sc;
        chop_before = chop;

        forever begin
            vco = 1'b1;
            #(SETTLE_NS);

            // phase start: one C_S shares its charge
            if (clk_sc != clk_sc_before) v_f = (c_f * v_f + c_s * q_s) / (c_f + c_s);

            // chopper swap, a charge set by v_f's slope in this clock
            if (chop != chop_before) v_c = rail(v_c + (pdm ? swap_in : swap_out) / c_int);

            // windows and record on clk_sc's rising edge
            if (clk_sc && !clk_sc_before) begin
                clocks++;
                if (clocks >= settle_clocks && clocks <= read_end && (clocks - settle_clocks) % window_clocks == 0) begin
                    if (clocks > settle_clocks) close_window();
                    if (clocks < read_end) open_window();
                end
                if (clocks >= settle_clocks && clocks < record_end) $display("sc %.15e %0d %0d", now, pdm, chop);
                if (clocks >= read_end && clocks >= record_end) begin
                    $display("end %0d", clocks);
                    $finish;
                end
            end
            clk_sc_before = clk_sc;
            chop_before = chop;

            // VCO: the period's length from the law at mid-period
            tau = (pdm ? r_in : r_out) * (c_f + c_s);
            v_os = chop ? -offset : offset;
            period = 1.0 / vco_hz(v_c);
            for (int pass = 0; pass < 3; pass++) begin
                v_c_mid = rail(control_at(v_c, v_f, tau, v_os, period / 2.0));
                period = 1.0 / vco_hz(v_c_mid);
            end

            // R_REF discharges v_f, the OTA integrates
            area_v_c += control_area(v_c, v_f, tau, v_os, period);
            area_v_f += v_f * tau * (1.0 - $exp(-period / tau));
            if (period < shortest) shortest = period;
            if (clocks >= settle_clocks && clocks < record_end) $display("out %.15e", now);
            v_c = rail(control_at(v_c, v_f, tau, v_os, period));
            v_f = v_f * $exp(-period / tau);
            now += period;

            #(period * 1e9 / 2.0 - SETTLE_NS);
            vco = 1'b0;
            #(period * 1e9 / 2.0);
        end
    end

endmodule
