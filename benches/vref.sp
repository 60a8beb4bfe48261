* hulrc_vref: divider output, ratio and current

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include ../build/netlist/hulrc_vref.spice

Vdd vdd 0 {vdd}
Xvref vdd 0 v_ref hulrc_vref

* OTA input gate as the load
Cload v_ref 0 20f

.control
op
let v_ref = v(v_ref)
let ratio = v(v_ref)/v(vdd)
let ratio_error_ppm = (ratio/0.25 - 1)*1e6
let i_vref_ua = -i(vdd)*1e6
echo "v_ref = $&v_ref"
echo "v_ref_ratio = $&ratio"
echo "ratio_error_ppm = $&ratio_error_ppm"
echo "i_vref_ua = $&i_vref_ua"
.endc
.end
