hulrc_core OTA input offset in both chopper states, output held at the loop's v_c

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include ../build/netlist/hulrc_core.spice
.include ../build/netlist/hulrc_ota_bias.spice

* the extracted resistor joints need a shunt at -40 C (see ota_noise.sp)
.option rshunt=1e12

* loop's v_c at this corner: typ and fast from the loop runs, slow from the VCO bench
.param vc_loop={vdd < 1.1 ? 0.54 : (vdd > 1.3 ? 0.38 : 0.47)}

* The offset is the inn voltage, against inp, at which the output current is
* zero with the output held at the loop's v_c. offset_mv is the raw offset in
* the chop-low state. residual_mv is the mean of the two static chop states,
* which is what the chopped OTA leaves in the 16-clock window.
Vdd vdd 0 {vdd}
Vref ref 0 {vdd/4}
Rref ref inp 50k
Vinn inn 0 {vdd/4}
Vhold v_c 0 {vc_loop}
Vchop chop 0 0
Vchopb chop_b 0 {vdd}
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
let vsup = v(vdd)
set vsup_dc = $&vsup
let lo = vr - 0.008
let hi = vr + 0.008
set vr_dc = $&vr
set lo_dc = $&lo
set hi_dc = $&hi

* chop low
dc vinn $lo_dc $hi_dc 0.00002
meas dc zero_low when i(vhold)=0
let low_mv = (zero_low - $vr_dc)*1e3
set low_dc = $&low_mv

* chop high
alter vchop dc=$vsup_dc
alter vchopb dc=0
dc vinn $lo_dc $hi_dc 0.00002
meas dc zero_high when i(vhold)=0
let high_mv = (zero_high - $vr_dc)*1e3

let residual = ($low_dc + high_mv)/2
echo "offset_mv = $low_dc"
echo "offset_high_mv = $&high_mv"
echo "residual_mv = $&residual"
.endc

.end
