* hulrc_nonoverlap: two-phase clock with a dead time of four delay cells

.subckt hulrc_nonoverlap vdd vss clk_sc phi1 phi1_b phi2 phi2_b

Xinvert clk_sc_b clk_sc vdd vss sg13g2_inv_1

* phase 1, high while clk_sc is high
Xnor1 start1 clk_sc_b phi2 vdd vss sg13g2_nor2_1
Xdelay1a late1a start1 vdd vss sg13g2_dlygate4sd3_1
Xdelay1b late1b late1a vdd vss sg13g2_dlygate4sd3_1
Xdelay1c late1c late1b vdd vss sg13g2_dlygate4sd3_1
Xdelay1d late1d late1c vdd vss sg13g2_dlygate4sd3_1
Xdrive1b phi1_b late1d vdd vss sg13g2_inv_1
Xdrive1 phi1 phi1_b vdd vss sg13g2_inv_1

* phase 2, high while clk_sc is low
Xnor2 start2 clk_sc phi1 vdd vss sg13g2_nor2_1
Xdelay2a late2a start2 vdd vss sg13g2_dlygate4sd3_1
Xdelay2b late2b late2a vdd vss sg13g2_dlygate4sd3_1
Xdelay2c late2c late2b vdd vss sg13g2_dlygate4sd3_1
Xdelay2d late2d late2c vdd vss sg13g2_dlygate4sd3_1
Xdrive2b phi2_b late2d vdd vss sg13g2_inv_1
Xdrive2 phi2 phi2_b vdd vss sg13g2_inv_1

.ends hulrc_nonoverlap
