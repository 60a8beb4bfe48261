hulrc_core OTA offset with the chopper running, output held at the loop's v_c

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include ../build/netlist/hulrc_core.spice
.include ../build/netlist/hulrc_ota_bias.spice

.option rshunt=1e12
.param vc_loop={vdd < 1.1 ? 0.54 : (vdd > 1.3 ? 0.38 : 0.47)}

* The static chop states miss the charge that each swap moves between nodes
* at different voltages. Here chop toggles every 2 us, once every eight clk_sc
* periods as at 16 MHz, and the offset is the inn voltage at which the mean
* output current over one whole chop period (two swaps) is zero, interpolated
* between inn = inp - 2 mV and inp + 2 mV.
* The chop edges are ideal and exactly complementary, so the chop flop's
* Q to QN skew is not in this figure.
Vdd vdd 0 {vdd}
Vref inp 0 {vdd/4}
Vinn inn 0 {vdd/4 - 0.002}
Vhold v_c 0 {vc_loop}
Vchop chop 0 pulse(0 {vdd} 100n 100p 100p 1999.9n 4000n)
Vchopb chop_b 0 pulse({vdd} 0 100n 100p 100p 1999.9n 4000n)
Vphi1 phi1 0 0
Vphi2 phi2 0 0
Vphi1b phi1_b 0 {vdd}
Vphi2b phi2_b 0 {vdd}
xbias vdd 0 pbias nsink pcas fref hulrc_ota_bias
xdut vdd 0 phi1 phi1_b phi2 phi2_b chop chop_b pbias nsink pcas fref inp inn v_c hulrc_core

.control
set num_threads=1
op
let vr = v(inp)
set vr_dc = $&vr
let lo = vr - 0.002
let hi = vr + 0.002
set hi_dc = $&hi

* inn below inp
tran 0.2n 4.6u
meas tran i_low avg i(vhold) from=0.6u to=4.6u
set i_low_dc = $&i_low

* inn above inp
alter vinn dc=$hi_dc
tran 0.2n 4.6u
meas tran i_high avg i(vhold) from=0.6u to=4.6u

let gm = (i_high - $i_low_dc)/0.004
let zero = -0.002 - $i_low_dc/gm
let running_mv = zero*1e3
echo "running_offset_mv = $&running_mv"
.endc

.end
