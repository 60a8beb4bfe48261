* hulrc_sc: switched capacitor into a 50 kOhm load at 4 MHz

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/netlist/hulrc_sc.spice

.param period=250n
Vdd vdd 0 {vdd}
Vsense vdd vdd_sc 0

* clock through a real buffer
Vclk clk_src 0 PULSE(0 {vdd} 10n 200p 200p {period/2-200p} {period})
Xbuf clk clk_src vdd 0 sg13g2_buf_1
Xinv clk_b clk vdd 0 sg13g2_inv_1

* non-overlapping phases
Xnor1 raw1 clk_b late2 vdd 0 sg13g2_nor2_1
Xnor2 raw2 clk late1 vdd 0 sg13g2_nor2_1
Xdly1 late1 raw1 vdd 0 sg13g2_dlygate4sd3_1
Xdly2 late2 raw2 vdd 0 sg13g2_dlygate4sd3_1
Xb1 phi1_b raw1 vdd 0 sg13g2_inv_2
Xp1 phi1 phi1_b vdd 0 sg13g2_inv_2
Xb2 phi2_b raw2 vdd 0 sg13g2_inv_2
Xp2 phi2 phi2_b vdd 0 sg13g2_inv_2

Xsc vdd_sc 0 phi1 phi1_b phi2 phi2_b v_f hulrc_sc
Rload v_f 0 50k

.option method=gear reltol=1e-4
.save v(v_f) i(vsense) v(phi1) v(phi2)
.tran 0.1n 6u

.control
run
meas tran v_f_mean avg v(v_f) from=5u to=6u
meas tran v_f_max max v(v_f) from=5u to=6u
meas tran v_f_min min v(v_f) from=5u to=6u
meas tran q_supply integ i(vsense) from=5u to=6u
meas tran gap_rise when v(phi2)=0.6 rise=10
meas tran phi1_fall when v(phi1)=0.6 fall=10
let q_period_fc = q_supply/4*1e15
let q_load_fc = v_f_mean/50k*250n*1e15
let v_f_ripple_mv = (v_f_max-v_f_min)*1e3
let gap_ns = (gap_rise-phi1_fall)*1e9
echo "v_f_mean_v = $&v_f_mean"
echo "v_f_ripple_mv = $&v_f_ripple_mv"
echo "q_period_fc = $&q_period_fc"
echo "q_load_fc = $&q_load_fc"
echo "phase_gap_ns = $&gap_ns"
.endc
.end
