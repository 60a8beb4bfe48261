hulrc_core OTA noise on the extracted core, chopper static and switched capacitor held

.include ../build/netlist/hulrc_ota_bias.spice

* The joints between the extracted resistor segments leave ngspice a singular
* matrix at -40 C, so every node gets a 1e12 ohm shunt to find the operating
* point. Its 1 pA and its noise are far below what the bench measures.
.option rshunt=1e12

* The core's OTA in unity feedback from v_f, inp from a V_REF-like source.
* The 50k source resistor is noiseless so that only the OTA's own noise is
* counted, and the feedback RC sits far below 10 Hz, so the loop is open across
* the noise band. The chopper rests in its chop-low state and both switched
* capacitor phases are off, which leaves C_F on v_f.
Vdd vdd 0 {vdd}
Vref ref 0 dc {vdd/4} ac 1
Rref ref inp 50k noisy=0
Rfb v_c v_f 10Meg noisy=0
Cfb v_f 0 1
Vchop chop 0 0
Vchopb chop_b 0 {vdd}
Vphi1 phi1 0 0
Vphi2 phi2 0 0
Vphi1b phi1_b 0 {vdd}
Vphi2b phi2_b 0 {vdd}
xbias vdd 0 pbias nsink pcas fref hulrc_ota_bias
xcore vdd 0 phi1 phi1_b phi2 phi2_b chop chop_b pbias nsink pcas fref inp v_f v_c hulrc_core

.control
set num_threads=1
op
let idd = -i(vdd)*1e6
let offset = (v(v_f)-v(inp))*1e3
echo "idd_ua = $&idd"
echo "offset_sys_mv = $&offset"

noise v(v_c) vref dec 100 10 100k
setplot noise2
let noise_uv = inoise_total*1e6
echo "noise_uvrms = $&noise_uv"
.endc

.end
