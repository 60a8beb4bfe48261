hulrc_vco testbench: tuning curve, gain and current near 16 MHz, start from 0 V

.param stair=1 hold=0 step=0 ramp=0
.param top={vdd-0.25}
.csparam supply={vdd}

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/netlist/hulrc_vco.spice

* supplies
Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}

* control voltage, three sources in series, one used per run
Vstair c1 0 pwl(0 {stair*0.25} 10u {stair*0.25} 10.02u {stair*0.35} 14u {stair*0.35}
+ 14.02u {stair*0.45} 16u {stair*0.45} 16.02u {stair*0.55} 18u {stair*0.55}
+ 18.02u {stair*0.7} 20u {stair*0.7} 20.02u {stair*0.85} 22u {stair*0.85}
+ 22.02u {stair*top} 24u {stair*top} 24.02u {stair*vdd} 26u {stair*vdd})
Vhold c2 c1 pwl(0 {hold} 2.5u {hold} 2.52u {hold-step} 4.5u {hold-step} 4.52u {hold+step} 6.5u {hold+step})
Vramp c3 c2 pwl(0 0 8u {ramp*vdd/2} 10u {ramp*vdd/2})
Rctl c3 v_c 10k
Cctl v_c 0 1p

Xvco vdd 0 v_c clk hulrc_vco

* loop load on clk
Xdiv q q_n clk q_n vdd_load vdd_load 0 sg13g2_dfrbp_1
Xbuf clk_out clk vdd_load 0 sg13g2_buf_4
Xwire clk 0 cparasitic c=20f

* Hold the step to 0.2 ns. With the default step, runs with the divider flop on clk stop with 'timestep too small'.
.option method=gear reltol=1e-4

.control
save v(clk) i(Vdd)

* tuning curve, 0.25 V level is held longer because it is slow at ss
tran 0.2n 26u 0 0.2n
meas tran p0 trig v(clk) val=0.5 rise=1 td=1u targ v(clk) val=0.5 rise=2 td=1u
meas tran t0end when v(clk)=0.5 rise=2 td=1u
meas tran p1 trig v(clk) val=0.5 rise=1 td=10.5u targ v(clk) val=0.5 rise=3 td=10.5u
meas tran p2 trig v(clk) val=0.5 rise=1 td=14.5u targ v(clk) val=0.5 rise=5 td=14.5u
meas tran p3 trig v(clk) val=0.5 rise=1 td=16.5u targ v(clk) val=0.5 rise=5 td=16.5u
meas tran p4 trig v(clk) val=0.5 rise=1 td=18.5u targ v(clk) val=0.5 rise=5 td=18.5u
meas tran p5 trig v(clk) val=0.5 rise=1 td=20.5u targ v(clk) val=0.5 rise=5 td=20.5u
meas tran p6 trig v(clk) val=0.5 rise=1 td=22.5u targ v(clk) val=0.5 rise=5 td=22.5u
meas tran p7 trig v(clk) val=0.5 rise=1 td=24.5u targ v(clk) val=0.5 rise=5 td=24.5u
let level = vector(8)
let freq = vector(8)
let level[0] = 0.25
let level[1] = 0.35
let level[2] = 0.45
let level[3] = 0.55
let level[4] = 0.7
let level[5] = 0.85
let level[6] = supply - 0.25
let level[7] = supply
let f_vc0p25 = 1e-6 / p0
* A ring that does not start at 0.25 V gives its second edge after the step.
if t0end > 10u
  let f_vc0p25 = 0
end
let f_vc0p35 = 2e-6 / p1
let f_vc0p45 = 4e-6 / p2
let f_vc0p55 = 4e-6 / p3
let f_vc0p70 = 4e-6 / p4
let f_vc0p85 = 4e-6 / p5
let f_vcvddm0p25 = 4e-6 / p6
let f_vcvdd = 4e-6 / p7
let freq[0] = f_vc0p25
let freq[1] = f_vc0p35
let freq[2] = f_vc0p45
let freq[3] = f_vc0p55
let freq[4] = f_vc0p70
let freq[5] = f_vc0p85
let freq[6] = f_vcvddm0p25
let freq[7] = f_vcvdd
echo "f_vc0p25 = $&f_vc0p25"
echo "f_vc0p35 = $&f_vc0p35"
echo "f_vc0p45 = $&f_vc0p45"
echo "f_vc0p55 = $&f_vc0p55"
echo "f_vc0p70 = $&f_vc0p70"
echo "f_vc0p85 = $&f_vc0p85"
echo "f_vcvddm0p25 = $&f_vcvddm0p25"
echo "f_vcvdd = $&f_vcvdd"

* v_c for 16 MHz by interpolation between the bracketing levels
let v16 = 0
let k = 0
while k < 7
  if freq[k] < 16 and freq[k+1] >= 16
    let v16 = level[k] + (16 - freq[k]) * (level[k+1] - level[k]) / (freq[k+1] - freq[k])
  end
  let k = k + 1
end
let vsel = v16
echo "vc_16mhz_estimate = $&vsel"

* current at 16 MHz and gain from +-30 mV about it
alterparam stair=0
alterparam hold=$&vsel
alterparam step=0.03
reset
tran 0.2n 6.5u 0 0.2n
meas tran q0 trig v(clk) val=0.5 rise=1 td=1u targ v(clk) val=0.5 rise=9 td=1u
meas tran tq0 when v(clk)=0.5 rise=1 td=1u
meas tran tq1 when v(clk)=0.5 rise=9 td=1u
meas tran ivco avg i(Vdd) from=tq0 to=tq1
meas tran q1 trig v(clk) val=0.5 rise=1 td=3u targ v(clk) val=0.5 rise=9 td=3u
meas tran q2 trig v(clk) val=0.5 rise=1 td=5u targ v(clk) val=0.5 rise=9 td=5u
let f_hold = 8e-6 / q0
let i_vco_ua = -1e6 * ivco
let kvco = (8e-6 / q2 - 8e-6 / q1) / 0.06
echo "f_at_vc16 = $&f_hold"
echo "i_vco_16mhz_ua = $&i_vco_ua"
echo "kvco_mhz_per_v = $&kvco"

* slow rise of v_c from 0 V to vdd/2 over 8 us
alterparam hold=0
alterparam step=0
alterparam ramp=1
reset
tran 0.2n 10u 0 0.2n
meas tran r0 trig v(clk) val=0.5 rise=1 td=9u targ v(clk) val=0.5 rise=5 td=9u
meas tran tfirst when v(clk)=0.5 rise=2
let f_ramp = 4e-6 / r0
let t_first = tfirst * 1e6
echo "f_after_ramp = $&f_ramp"
echo "t_first_edge_us = $&t_first"
.endc

.end
