* hulrc_nonoverlap: dump phases with a short gap, charge phases inside them

.subckt hulrc_nonoverlap vdd vss clk_sc phi1 phi1_b phi2 phi2_b

* The dump phases phi1 and phi2 hand v_f from one C_S to the other. Their gap
* is a few gate delays: while neither C_S is on v_f, R_REF discharges C_F alone,
* and every nanosecond of gap moves the frequency by about 0.2%, so a long gap
* that changes with vdd shows up as a supply coefficient. The clock is delayed
* ahead of the latch instead, which gives the charge phases their margin.

* delayed clock for the dump latch
Xdelaya late_a clk_sc vdd vss sg13g2_dlygate4sd3_1
Xdelayb late_b late_a vdd vss sg13g2_dlygate4sd3_1
Xdelayc late_c late_b vdd vss sg13g2_dlygate4sd3_1
Xdelayd clk_late late_c vdd vss sg13g2_dlygate4sd3_1
Xinvert_late clk_late_b clk_late vdd vss sg13g2_inv_1

* dump latch, phi1 high while the delayed clock is high
Xnor1 start1 clk_late_b phi2 vdd vss sg13g2_nor2_1
Xbuffer1 start1_b start1 vdd vss sg13g2_inv_1
Xdrive1 phi1 start1_b vdd vss sg13g2_inv_2
Xnor2 start2 clk_late phi1 vdd vss sg13g2_nor2_1
Xbuffer2 start2_b start2 vdd vss sg13g2_inv_1
Xdrive2 phi2 start2_b vdd vss sg13g2_inv_2

* Charge phases, active low. C_A charges (phi1_b low) while clk_sc is high, one
* delay cell after phi2 has fallen, and stops on the undelayed clock edge, four
* delay cells before phi2 rises again. phi2_b mirrors it for C_B. The delay cell
* keeps the charge switch off until the dump switch is off even when phi2 falls
* slowly, since a dump switch still on at vdd/2 would tie vdd to v_f.
Xinvert_clk clk_sc_b clk_sc vdd vss sg13g2_inv_1
Xwait2 phi2_late phi2 vdd vss sg13g2_dlygate4sd3_1
Xsense2 phi2_n phi2_late vdd vss sg13g2_inv_1
Xcharge1 phi1_b clk_sc phi2_n vdd vss sg13g2_nand2_1
Xwait1 phi1_late phi1 vdd vss sg13g2_dlygate4sd3_1
Xsense1 phi1_n phi1_late vdd vss sg13g2_inv_1
Xcharge2 phi2_b clk_sc_b phi1_n vdd vss sg13g2_nand2_1

.ends hulrc_nonoverlap
