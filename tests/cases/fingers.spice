* flat netlist as Magic extracts it, with fingers in parallel
.subckt cell vdd vss a b g
X0 a g b vss sg13_lv_nmos ad=1p pd=6u as=2p ps=8u w=2u l=0.5u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=3p pd=10u
+ as=5p ps=12u w=2u l=0.5u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=1p pd=6u as=0 ps=0 w=2u l=0.5u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=1p pd=6u as=2p ps=8u w=2u l=1u pre_layout=0
X4 a g b vss sg13_lv_nmos ad=1p pd=1u as=2p ps=8u w=2u l=0.5u pre_layout=0
X5 vdd vdd vdd vdd sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=2u l=0.5u pre_layout=0
X6 vdd vdd vdd vdd sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=2u l=0.5u pre_layout=0
X7 a vss cap_cmim l=10u w=10u
C0 a b 1f
.ends cell
