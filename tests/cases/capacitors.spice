* a cell with a capacitor on a net of its own and one inside a subcircuit
.subckt cell vdd vss a b g h
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u
X1 b g a vss sg13_lv_nmos ad=3p pd=8u
+ as=5p ps=10u w=2u l=0.13u
X4 top vss cap_cmim w=10u l=10u
X5 a top vss ring
.ends cell
.subckt ring x y vss
X9 x vss cap_cmim w=5u l=5u
.ends ring
