* hulrc_div4: ripple divide-by-four, so clk sees a single flop clock pin, and the chop flop

.subckt hulrc_div4 vdd vss clk rst_n chop_count clk_sc chop chop_b

* first stage toggles on clk
Xfirst half half_n clk half_n rst_n vdd vss sg13g2_dfrbp_1

* second stage toggles on the falling edge of half
Xsecond clk_sc quarter_n half_n quarter_n rst_n vdd vss sg13g2_dfrbp_1

* The chopper swaps once every eight clk_sc periods, since each swap leaves a
* charge set by v_f's slope at that instant; a 16-clock window still holds one
* whole chop period. chop_count is the top bit of the synthesised logic's count
* of clk_sc (rtl/hulrc_logic.sv), which changes just after clk_sc rises. The
* chop flop moves it to the next rising edge of half, mid-phase, where v_f sits
* near V_REF and the swap kicks least; so the swap instant is set by this flop.
Xchop chop chop_b half chop_count rst_n vdd vss sg13g2_dfrbp_1

.ends hulrc_div4
