* hulrc_div4: ripple divide-by-four, so clk sees a single flop clock pin, and the chopper clock

.subckt hulrc_div4 vdd vss clk rst_n clk_sc chop chop_b

* first stage toggles on clk
Xfirst half half_n clk half_n rst_n vdd vss sg13g2_dfrbp_1

* second stage toggles on the falling edge of half
Xsecond clk_sc quarter_n half_n quarter_n rst_n vdd vss sg13g2_dfrbp_1

* chop count, clk_sc divided by 16
Xcount1 count1 count1_n clk_sc count1_n rst_n vdd vss sg13g2_dfrbp_1
Xcount2 count2 count2_n count1_n count2_n rst_n vdd vss sg13g2_dfrbp_1
Xcount3 count3 count3_n count2_n count3_n rst_n vdd vss sg13g2_dfrbp_1
Xcount4 count4 count4_n count3_n count4_n rst_n vdd vss sg13g2_dfrbp_1

* The chopper swaps once every eight clk_sc periods, since each swap leaves a
* charge set by v_f's slope at that instant; a 16-clock window still holds one
* whole chop period. The chop flop moves the count to the next rising edge of
* half, mid-phase, where v_f sits near V_REF and the swap kicks least.
Xchop chop chop_b half count4 rst_n vdd vss sg13g2_dfrbp_1

.ends hulrc_div4
