hulrc_core OTA noise, systematic offset, input headroom, gm and supply current

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include ../build/netlist/hulrc_core.spice
.include ../build/netlist/hulrc_ota_bias.spice

* The joints between extracted resistor segments leave a singular matrix at
* -40 C, so every node gets a 1e12 ohm shunt. Its 1 pA is far below the OTA's.
.option rshunt=1e12

* loop's v_c at this corner, where the gm copy holds its output
.param vc_loop={vdd < 1.1 ? 0.54 : (vdd > 1.3 ? 0.38 : 0.47)}

* OTA in unity feedback, inp from a V_REF-like source
* The 50k source resistor is noiseless so that only the OTA's own noise is
* counted. The feedback RC sits far below 10 Hz, so the loop is open across
* the noise band, and 10 Meg keeps the gate leakage drop under 10 uV. The
* chopper rests in one state and the switched capacitor's phases are off.
Vdd vdd 0 {vdd}
Vref ref 0 dc {vdd/4} ac 1
Rref ref inp 50k noisy=0
Rfb v_c inn 10Meg noisy=0
Cfb inn 0 1
Vchop chop 0 0
Vchopb chop_b 0 {vdd}
Vphi1 phi1 0 0
Vphi2 phi2 0 0
Vphi1b phi1_b 0 {vdd}
Vphi2b phi2_b 0 {vdd}
xbias vdd 0 pbias nsink pcas fref hulrc_ota_bias
xdut vdd 0 phi1 phi1_b phi2 phi2_b chop chop_b pbias nsink pcas fref inp inn v_c hulrc_core

* second copy with its output held at the loop's v_c, for gm
Vdd2 vdd2 0 {vdd}
Rref2 ref inp2 50k
Vinn2 inn2 0 {vdd/4}
Vhold v_c2 0 {vc_loop}
xbias2 vdd2 0 pbias2 nsink2 pcas2 fref2 hulrc_ota_bias
xgm vdd2 0 phi1 phi1_b phi2 phi2_b chop chop_b pbias2 nsink2 pcas2 fref2 inp2 inn2 v_c2 hulrc_core

.control
set num_threads=1

* operating point in unity feedback
op
let vsup = v(vdd)
let vr = vsup/4
let lo = vr - 0.11
let hi = vr + 0.11
let top = vr + 0.6
set vr_dc = $&vr
set lo_dc = $&lo
set hi_dc = $&hi
set top_dc = $&top
set vsup_dc = $&vsup
let idd = -i(vdd)*1e6
let offset = (v(inn)-v(inp))*1e3
echo "idd_ua = $&idd"
echo "offset_sys_mv = $&offset"

* noise, 10 Hz to 100 kHz
noise v(v_c) vref dec 100 10 100k
setplot noise2
let noise_v = inoise_total
let noise_uv = noise_v*1e6
echo "noise_uvrms = $&noise_uv"
* Frequency noise is estimated from the integrated input noise alone: an input
* error dV moves the locked frequency by 5.33*dV/VDD.
let freq_ppm = 5.33*noise_v/$vsup_dc*1e6
echo "freq_noise_ppm = $&freq_ppm"

* gm at zero input and at inn 100 mV below and above inp
dc vinn2 $lo_dc $hi_dc 0.005
let gm = -deriv(i(vhold))*1e6
let gm0 = gm[22]
let gm_lo = gm[2]
let gm_hi = gm[42]
let dev_lo = (gm_lo/gm0-1)*100
let dev_hi = (gm_hi/gm0-1)*100
echo "gm_us = $&gm0"
echo "gm_dev_lo_pct = $&dev_lo"
echo "gm_dev_hi_pct = $&dev_hi"

* input headroom
* Headroom is how far the input can still rise above vdd/4 + 0.1 V (0.37 V at
* 1.08 V) before the tail current, read across RT1, falls 1% below its value
* at vdd/4. Past that point the tail transistor has left saturation.
dc vref $vr_dc $top_dc 0.002
let itail = v(vdd) - v(xdut.xota.st1)
let ratio = itail/itail[0]
meas dc vin_max when ratio=0.99 fall=1
let headroom = (vin_max - $vr_dc - 0.1)*1e3
echo "headroom_mv = $&headroom"
.endc

.end
