hulrc_div4 and hulrc_nonoverlap testbench at 16 MHz and above the VCO's top frequency

.param fclk=16e6

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/hulrc_div4.spice
.include spice/hulrc_nonoverlap.spice

* supplies, the blocks under test on their own source
* Both ramp up from 0 V under uic because the operating point of the flops and the
* cross-coupled gates fails at ss.
Vdd vdd 0 pwl(0 0 40n {vdd})
Vdrive vdd_drive 0 pwl(0 0 40n {vdd})

* clock and reset through real cells
Vclk clk_raw 0 pulse(0 {vdd} 0 0.5n 0.5n {0.5/fclk-0.5n} {1/fclk})
Xclkbuf clk clk_raw vdd_drive 0 sg13g2_buf_1
Vrst rst_raw 0 pwl(0 0 60n 0 61n {vdd})
Xrstbuf rst_n rst_raw vdd_drive 0 sg13g2_buf_1

* chop_count, from the synthesised logic in the loop, is held low: this bench
* reads the divider and the phases
Xdiv vdd 0 clk rst_n 0 clk_sc chop chop_b hulrc_div4
Xphases vdd 0 clk_sc phi1 phi1_b phi2 phi2_b hulrc_nonoverlap

* switch gate loads
Xload1 phi1 0 cparasitic c=15f
Xload1b phi1_b 0 cparasitic c=15f
Xload2 phi2 0 cparasitic c=15f
Xload2b phi2_b 0 cparasitic c=15f

.option method=gear reltol=1e-4

.control
save v(clk) v(clk_sc) v(phi1) v(phi1_b) v(phi2) v(phi2_b) i(Vdd)

* 16 MHz: ratio, gaps, widths and current over four clk_sc periods
tran 0.1n 1.4u 0 0.1n uic
meas tran tclk trig v(clk) val=0.5 rise=4 targ v(clk) val=0.5 rise=20
meas tran tsc trig v(clk_sc) val=0.5 rise=2 targ v(clk_sc) val=0.5 rise=6
meas tran ta when v(clk_sc)=0.5 rise=2
meas tran tb when v(clk_sc)=0.5 rise=6
* Dump phases: phi1 and phi2 hand v_f over with a short gap. Charge phases:
* phi1_b (C_A) must stay high while phi2 (dump A) is high, phi2_b likewise
* with phi1, so each margin below must be positive.
meas tran off1 when v(phi1)=0.5 fall=1 td=600n
meas tran on2 when v(phi2)=0.5 rise=1 td=600n
meas tran off2 when v(phi2)=0.5 fall=1 td=600n
meas tran on1 when v(phi1)=0.5 rise=1 td=600n
meas tran onnext1 when v(phi1)=0.5 rise=2 td=600n
meas tran onnext2 when v(phi2)=0.5 rise=2 td=600n
meas tran offnext1 when v(phi1)=0.5 fall=2 td=600n
meas tran offnext2 when v(phi2)=0.5 fall=2 td=600n
meas tran charge_a_on when v(phi1_b)=0.5 fall=1 td=600n
meas tran charge_a_off when v(phi1_b)=0.5 rise=1 td=600n
meas tran charge_b_on when v(phi2_b)=0.5 fall=1 td=600n
meas tran charge_b_off when v(phi2_b)=0.5 rise=1 td=600n
meas tran idut avg i(Vdd) from=ta to=tb
let div_ratio_16m = 4 * tsc / tclk
* pair each turn-off with the next turn-on of the other phase
let gap12_ns = 1e9 * (on2 - off1)
if on2 < off1
  let gap12_ns = 1e9 * (onnext2 - off1)
end
let gap21_ns = 1e9 * (on1 - off2)
if on1 < off2
  let gap21_ns = 1e9 * (onnext1 - off2)
end
* charge A lies between the end of dump A (phi2 falling) and its next start
let after_dump_a = charge_a_on - off2
if after_dump_a < 0
  let after_dump_a = charge_a_on - offnext2
end
let before_dump_a = on2 - charge_a_off
if before_dump_a < 0
  let before_dump_a = onnext2 - charge_a_off
end
let after_dump_b = charge_b_on - off1
if after_dump_b < 0
  let after_dump_b = charge_b_on - offnext1
end
let before_dump_b = on1 - charge_b_off
if before_dump_b < 0
  let before_dump_b = onnext1 - charge_b_off
end
let charge_start_margin_ns = 1e9 * after_dump_a
if after_dump_b < after_dump_a
  let charge_start_margin_ns = 1e9 * after_dump_b
end
let charge_end_margin_ns = 1e9 * before_dump_a
if before_dump_b < before_dump_a
  let charge_end_margin_ns = 1e9 * before_dump_b
end
let phi1_high_ns = 1e9 * (off1 - on1)
if off1 < on1
  let phi1_high_ns = 1e9 * (offnext1 - on1)
end
let phi2_high_ns = 1e9 * (off2 - on2)
if off2 < on2
  let phi2_high_ns = 1e9 * (offnext2 - on2)
end
let i_div_phases_ua = -1e6 * idut
echo "div_ratio_16m = $&div_ratio_16m"
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "charge_start_margin_ns = $&charge_start_margin_ns"
echo "charge_end_margin_ns = $&charge_end_margin_ns"
echo "phi1_high_ns = $&phi1_high_ns"
echo "phi2_high_ns = $&phi2_high_ns"
echo "i_div_phases_ua = $&i_div_phases_ua"

* 120 MHz, above the VCO at v_c = vdd in every corner
alterparam fclk=120e6
reset
tran 0.05n 0.5u 0 0.05n uic
meas tran tclk trig v(clk) val=0.5 rise=20 targ v(clk) val=0.5 rise=52
meas tran tsc trig v(clk_sc) val=0.5 rise=4 targ v(clk_sc) val=0.5 rise=12
meas tran off1 when v(phi1)=0.5 fall=1 td=300n
meas tran off2 when v(phi2)=0.5 fall=1 td=300n
meas tran on1 when v(phi1)=0.5 rise=1 td=300n
meas tran on2 when v(phi2)=0.5 rise=1 td=300n
meas tran onnext1 when v(phi1)=0.5 rise=2 td=300n
meas tran onnext2 when v(phi2)=0.5 rise=2 td=300n
let div_ratio_top = 4 * tsc / tclk
let gap12_top_ns = 1e9 * (on2 - off1)
if on2 < off1
  let gap12_top_ns = 1e9 * (onnext2 - off1)
end
let gap21_top_ns = 1e9 * (on1 - off2)
if on1 < off2
  let gap21_top_ns = 1e9 * (onnext1 - off2)
end
echo "div_ratio_top = $&div_ratio_top"
echo "gap12_top_ns = $&gap12_top_ns"
echo "gap21_top_ns = $&gap21_top_ns"
.endc

.end
