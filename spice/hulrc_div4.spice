* hulrc_div4: ripple divide-by-four, so clk sees a single flop clock pin

.subckt hulrc_div4 vdd vss clk rst_n clk_sc

* first stage toggles on clk
Xfirst half half_n clk half_n rst_n vdd vss sg13g2_dfrbp_1

* second stage toggles on the falling edge of half
Xsecond clk_sc quarter_n half_n quarter_n rst_n vdd vss sg13g2_dfrbp_1

.ends hulrc_div4
