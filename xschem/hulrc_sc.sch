v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -240 20 -270 {}
N 480 -240 480 -270 {}
N -480 -320 20 -320 {}
N 20 -320 480 -320 {}
N 20 -270 20 -320 {}
N 480 -270 480 -320 {}
N -480 120 -420 120 {}
N -420 120 120 120 {}
N 120 120 920 120 {}
N -420 70 -420 120 {}
N 920 70 920 120 {}
N 120 80 120 120 {}
N 20 -210 20 -160 {}
N 20 -160 20 -130 {}
N 20 -160 -300 -160 {}
N -300 -160 -420 -160 {}
N -420 -160 -420 10 {}
N 480 -210 480 -160 {}
N 480 -160 480 -130 {}
N 480 -160 700 -160 {}
N 700 -160 920 -160 {}
N 920 -160 920 10 {}
N 20 -70 20 0 {}
N 20 0 120 0 {}
N 120 0 340 0 {}
N 340 0 480 0 {}
N 480 0 480 -70 {}
N 120 20 120 0 {}
N 340 0 340 60 {}
C {devices/iopin.sym} -480 -320 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -480 120 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -480 -480 0 0 {name=p3 lab=phi1}
C {devices/ipin.sym} -480 -455 0 0 {name=p4 lab=phi1_b}
C {devices/ipin.sym} -480 -430 0 0 {name=p5 lab=phi2}
C {devices/ipin.sym} -480 -405 0 0 {name=p6 lab=phi2_b}
C {devices/iopin.sym} 340 60 0 0 {name=p7 lab=v_f}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.02p as=2.04p pd=6.68u ps=13.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l8 lab=vss text_size_0=0}
C {sg13g2_pr/cap_cmim.sym} -420 40 0 0 {name=C1 model=cap_cmim w=22.3e-6 l=22.3e-6 m=1 spiceprefix=X text_size_6=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -240 0 1 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 1 {name=M4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.02p as=2.04p pd=6.68u ps=13.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 480 -100 0 1 {name=l9 lab=vss text_size_0=0}
C {sg13g2_pr/cap_cmim.sym} 920 40 0 0 {name=C2 model=cap_cmim w=22.3e-6 l=22.3e-6 m=1 spiceprefix=X text_size_6=0}
C {sg13g2_pr/cap_cmim.sym} 120 50 0 0 {name=C3 model=cap_cmim w=59.1e-6 l=59.1e-6 m=1 spiceprefix=X text_size_6=0}
C {devices/lab_wire.sym} -300 -160 0 0 {name=l10 lab=top_a}
C {devices/lab_wire.sym} 700 -160 0 0 {name=l11 lab=top_b}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l12 lab=phi1_b}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l13 lab=phi2}
C {devices/lab_pin.sym} 520 -240 0 1 {name=l14 lab=phi2_b}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l15 lab=phi1}
T {Switched capacitor} -480 -620 0 0 0.4 0.4 {}
T {each C_S charges to vdd in one phase and shares its charge onto v_f in the next, in ping-pong} -480 -570 0 0 0.25 0.25 {}
T {0.3 um gives 8 kOhm at ss,
20 time constants a phase} -380 -262 0 0 0.25 0.25 {}
T {6/0.13 um: C_S lags v_f through Ron
with only 0.3 V of drive at 1.08 V} -380 -122 0 0 0.25 0.25 {}
T {C_S, 0.75 pF} -410 -30 0 0 0.25 0.25 {}
T {same as M1} 590 -262 0 0 0.25 0.25 {}
T {same as M2} 590 -122 0 0 0.25 0.25 {}
T {C_S, 0.75 pF} 910 -30 0 0 0.25 0.25 {}
T {C_F, 5.2 pF or 7 C_S: halves the ripple
that the chopper and the bitstream see} 135 -40 0 0 0.25 0.25 {}
T {plate junctions and switch overlap add 2.1 fF, under 0.3% of C_S} -480 160 0 0 0.25 0.25 {}
T {undrawn bulks are at vss (NMOS) and vdd (PMOS)} -480 190 0 0 0.25 0.25 {}
