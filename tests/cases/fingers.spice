* two fingers of one device, drawn drain-source and source-drain, a dummy, and a device on another gate
.subckt cell vdd vss a b g h
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u
X1 b g a vss sg13_lv_nmos ad=3p pd=8u
+ as=5p ps=10u w=2u l=0.13u
X2 vdd vdd vdd vdd sg13_lv_pmos ad=9p pd=9u as=9p ps=9u w=10u l=2u
X3 a h b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u
X4 top vss cap_cmim w=10u l=10u
X5 a top vss ring
.ends cell
.subckt ring x y vss
X9 x vss cap_cmim w=5u l=5u
.ends ring
