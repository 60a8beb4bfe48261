* hulrc_rref: group resistances, R2 switch resistance and hot leakage

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/netlist/hulrc_rref.spice

Vdd vdd 0 {vdd}

* selects through real drivers
Vs1 s1 0 {vdd}
Vs2 s2 0 0
Vs3 s3 0 {vdd}
Xd1 sel_r1 s1 vdd 0 sg13g2_buf_1
Xd2 r2_in s2 vdd 0 sg13g2_buf_1
Xd3 sel_r3 s3 vdd 0 sg13g2_buf_1

* v_f held at V_REF
Vf v_f 0 {vdd/4}
Xrref vdd 0 v_f sel_r1 r2_in sel_r3 hulrc_rref

.control
op
let supply = v(vdd)
set high = $&supply
set sfx = ""
foreach pass 1 2 3 4
  if $pass = 2
    option temp=-40
    set sfx = _m40
  end
  if $pass = 3
    option temp=27
    set sfx = _27
  end
  if $pass = 4
    option temp=85
    set sfx = _85
  end

  * all groups in circuit
  alter vs2 dc=$high
  op
  let value = -v(v_f)/i(vf)
  set r_all = $&value
  let value = (v(v_f)-v(xrref.n1)+v(xrref.n3)-v(xrref.n4))/(-i(vf))
  set r1 = $&value
  let value = v(xrref.n4)/(-i(vf))
  set r3 = $&value
  let leak = 0
  foreach switch xm1 xm2 xm3 xm4 xm5 xm6
    let leak = leak + @n.xrref.{$switch}.nsg13_lv_nmos[ids]*@n.xrref.{$switch}.nsg13_lv_nmos[vds]
  end
  let value = leak/(v(v_f)*v(v_f)/$r_all)*1e6
  set leak_ppm = $&value

  * R2 shorted by its switches
  alter vs2 dc=0
  op
  let value = -v(v_f)/i(vf)
  set r_base = $&value
  let value = (v(xrref.n1)-v(xrref.n3))/(-i(vf))
  set r2_ron = $&value

  let r1_kohm = $r1/1e3
  let r2_kohm = ($r_all - $r_base)/1e3
  let r3_kohm = $r3/1e3
  let r_all_kohm = $r_all/1e3
  let r_base_kohm = $r_base/1e3
  echo "r1{$sfx}_kohm = $&r1_kohm"
  echo "r2{$sfx}_kohm = $&r2_kohm"
  echo "r3{$sfx}_kohm = $&r3_kohm"
  echo "r_all{$sfx}_kohm = $&r_all_kohm"
  echo "r_base{$sfx}_kohm = $&r_base_kohm"
  echo "r2_ron{$sfx}_ohm = $r2_ron"
  echo "leak{$sfx}_ppm = $leak_ppm"
end
.endc
.end
