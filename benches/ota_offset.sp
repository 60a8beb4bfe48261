hulrc_ota input offset in unity feedback

.param vdd=1.2
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include ../build/netlist/hulrc_ota.spice

Vdd vdd 0 {vdd}
Vref ref 0 0.3
Rref ref inp 50k
xdut vdd 0 inp v_c v_c hulrc_ota

.control
op
let offset = (v(v_c)-v(inp))*1e3
echo "offset_mv = $&offset"
.endc

.end
