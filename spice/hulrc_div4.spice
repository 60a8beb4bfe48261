* hulrc_div4: ripple divide-by-four, so clk sees a single flop clock pin, and the chopper clock

.subckt hulrc_div4 vdd vss clk rst_n clk_sc chop chop_b

* first stage toggles on clk
Xfirst half half_n clk half_n rst_n vdd vss sg13g2_dfrbp_1

* second stage toggles on the falling edge of half
Xsecond clk_sc quarter_n half_n quarter_n rst_n vdd vss sg13g2_dfrbp_1

* Chopper clock, toggling once per clk_sc period. The toggle flop runs on clk_sc,
* and the chop flop moves its state to the next rising edge of half, which falls
* in the middle of an SC phase, where v_f sits near V_REF and the swap kicks least.
Xthird eighth eighth_n clk_sc eighth_n rst_n vdd vss sg13g2_dfrbp_1
Xchop chop chop_b half eighth rst_n vdd vss sg13g2_dfrbp_1

.ends hulrc_div4
