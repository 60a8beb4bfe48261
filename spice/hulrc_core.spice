* hulrc_core: the chopped OTA with C_int and the switched capacitor, the block that is drawn
.subckt hulrc_core vdd vss phi1 phi1_b phi2 phi2_b chop chop_b pbias nsink pcas fref v_ref v_f v_c
xota vdd vss chop chop_b pbias nsink pcas fref v_ref v_f v_c hulrc_ota
xsc vdd vss phi1 phi1_b phi2 phi2_b v_f hulrc_sc
.ends hulrc_core
