* hulrc_core: the integrator, switched capacitor and filter capacitor, the block that is drawn
.subckt hulrc_core vdd vss phi1 phi1_b phi2 phi2_b v_ref v_f v_c
xota vdd vss v_ref v_f v_c hulrc_ota
xsc vdd vss phi1 phi1_b phi2 phi2_b v_f hulrc_sc
.ends hulrc_core
