* hulrc_div4: ripple divide-by-four and the chop flops

.subckt hulrc_div4 vdd vss clk rst_n chop_count clk_sc chop chop_b

* first stage toggles on clk
Xfirst half half_n clk half_n rst_n vdd vss sg13g2_dfrbp_1

* second stage toggles on the falling edge of half
Xsecond clk_sc quarter_n half_n quarter_n rst_n vdd vss sg13g2_dfrbp_1

* The chopper swaps once every eight clk_sc periods, since each swap leaves a
* charge set by v_f - V_REF at that instant; a 16-clock window still holds one
* whole chop period. chop_count is the top bit of the synthesised logic's count
* of clk_sc (rtl/hulrc_logic.sv), which changes just after clk_sc rises.

* chop retiming
* The first flop moves the count to the rising edge of half, 62 ns into the
* phase, and the second to the falling edge of clk after it, 94 ns in. There
* v_f sits near V_REF, and the next phase edge is still 31 ns away. A swap at
* 62 ns met v_f 32 mV above V_REF and left nearly three times the kick.
Xchop chop_early chop_early_b half chop_count rst_n vdd vss sg13g2_dfrbp_1
Xclock_b clk_b clk vdd vss sg13g2_inv_1
Xlate chop chop_b clk_b chop_early rst_n vdd vss sg13g2_dfrbp_1

.ends hulrc_div4
