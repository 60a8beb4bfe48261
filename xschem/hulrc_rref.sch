v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -600 -360 0 0 {name=p3 lab=v_f}
C {devices/ipin.sym} -600 -340 0 0 {name=p4 lab=sel_r1}
C {devices/ipin.sym} -600 -320 0 0 {name=p5 lab=r2_in}
C {devices/ipin.sym} -600 -300 0 0 {name=p6 lab=sel_r3}
C {devices/pmos4.sym} -600 -150 0 0 {name=MPg1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/lab_pin.sym} -580 -120 0 1 {name=l1 lab=g1}
C {devices/lab_pin.sym} -580 -180 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -580 -150 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -620 -150 0 0 {name=l4 lab=sel_r1}
C {devices/nmos4.sym} -600 -50 0 0 {name=MNg1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u"}
C {devices/lab_pin.sym} -580 -80 0 1 {name=l5 lab=g1}
C {devices/lab_pin.sym} -580 -20 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -580 -50 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -620 -50 0 0 {name=l8 lab=sel_r1}
T {R1 select, static} -660 -220 0 0 0.2 0.2 {}
C {devices/pmos4.sym} -400 -150 0 0 {name=MPg2 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u m=1 extra="ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u"}
C {devices/lab_pin.sym} -380 -120 0 1 {name=l9 lab=g2}
C {devices/lab_pin.sym} -380 -180 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -380 -150 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -420 -150 0 0 {name=l12 lab=r2_in}
C {devices/nmos4.sym} -400 -50 0 0 {name=MNg2 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u m=1 extra="ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u"}
C {devices/lab_pin.sym} -380 -80 0 1 {name=l13 lab=g2}
C {devices/lab_pin.sym} -380 -20 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} -380 -50 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -420 -50 0 0 {name=l16 lab=r2_in}
T {R2 bit, 0.15 ns edges} -460 -220 0 0 0.2 0.2 {}
C {devices/pmos4.sym} -200 -150 0 0 {name=MPg3 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/lab_pin.sym} -180 -120 0 1 {name=l17 lab=g3}
C {devices/lab_pin.sym} -180 -180 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} -180 -150 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} -220 -150 0 0 {name=l20 lab=sel_r3}
C {devices/nmos4.sym} -200 -50 0 0 {name=MNg3 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u"}
C {devices/lab_pin.sym} -180 -80 0 1 {name=l21 lab=g3}
C {devices/lab_pin.sym} -180 -20 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} -180 -50 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} -220 -50 0 0 {name=l24 lab=sel_r3}
T {R3 select, static} -260 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/ptap1.sym} -600 150 0 0 {name=T1 model=ptap1 spiceprefix=X w=0.78e-6 l=0.78e-6}
C {devices/lab_pin.sym} -600 120 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} -600 180 0 1 {name=l26 lab=vss}
T {substrate tie} -560 140 0 0 0.2 0.2 {}
T {R2 sits high in the string so that its off switches see negative Vgs when hot} 0 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -300 0 0 {name=R1 w=2e-6 l=1.72e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l27 lab=v_f}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l28 lab=n1}
T {R1 rhigh 1.3 kOhm} 60 -310 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 200 -300 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l29 lab=v_f}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l30 lab=n1}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l32 lab=g1}
T {static, small for low leakage} 260 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -100 0 0 {name=R2 w=2e-6 l=1.32e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l33 lab=n1}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l34 lab=n2}
T {R2 rhigh 1.0 kOhm} 60 -110 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 200 -100 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=40u l=0.13u m=1 extra="ng=4 ad=6.8p as=10.2p pd=41.36u ps=62.04u"}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l35 lab=n1}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l36 lab=n2}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l38 lab=g2}
T {40 um: 51 Ohm with 0.9 V of drive} 260 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=R2U1 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -330 0 1 {name=l39 lab=n2}
C {devices/lab_pin.sym} 600 -270 0 1 {name=l40 lab=r2u_1}
C {sg13g2_pr/rppd.sym} 720 -300 0 0 {name=R2U2 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l41 lab=r2u_1}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l42 lab=r2u_2}
C {sg13g2_pr/rppd.sym} 840 -300 0 0 {name=R2U3 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 -330 0 1 {name=l43 lab=r2u_2}
C {devices/lab_pin.sym} 840 -270 0 1 {name=l44 lab=r2u_3}
C {sg13g2_pr/rppd.sym} 960 -300 0 0 {name=R2U4 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 -330 0 1 {name=l45 lab=r2u_3}
C {devices/lab_pin.sym} 960 -270 0 1 {name=l46 lab=r2u_4}
C {sg13g2_pr/rppd.sym} 1080 -300 0 0 {name=R2U5 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1080 -330 0 1 {name=l47 lab=r2u_4}
C {devices/lab_pin.sym} 1080 -270 0 1 {name=l48 lab=r2u_5}
C {sg13g2_pr/rppd.sym} 1200 -300 0 0 {name=R2U6 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -330 0 1 {name=l49 lab=r2u_5}
C {devices/lab_pin.sym} 1200 -270 0 1 {name=l50 lab=r2u_6}
C {sg13g2_pr/rppd.sym} 1320 -300 0 0 {name=R2U7 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l51 lab=r2u_6}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l52 lab=r2u_7}
C {sg13g2_pr/rppd.sym} 1440 -300 0 0 {name=R2U8 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1440 -330 0 1 {name=l53 lab=r2u_7}
C {devices/lab_pin.sym} 1440 -270 0 1 {name=l54 lab=r2u_8}
C {sg13g2_pr/rppd.sym} 1560 -300 0 0 {name=R2U9 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 -330 0 1 {name=l55 lab=r2u_8}
C {devices/lab_pin.sym} 1560 -270 0 1 {name=l56 lab=r2u_9}
C {sg13g2_pr/rppd.sym} 1680 -300 0 0 {name=R2U10 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 -330 0 1 {name=l57 lab=r2u_9}
C {devices/lab_pin.sym} 1680 -270 0 1 {name=l58 lab=r2u_10}
C {sg13g2_pr/rppd.sym} 1800 -300 0 0 {name=R2U11 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 -330 0 1 {name=l59 lab=r2u_10}
C {devices/lab_pin.sym} 1800 -270 0 1 {name=l60 lab=r2u_11}
C {sg13g2_pr/rppd.sym} 1920 -300 0 0 {name=R2U12 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1920 -330 0 1 {name=l61 lab=r2u_11}
C {devices/lab_pin.sym} 1920 -270 0 1 {name=l62 lab=r2u_12}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=R2U13 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l63 lab=r2u_12}
C {devices/lab_pin.sym} 600 -70 0 1 {name=l64 lab=r2u_13}
C {sg13g2_pr/rppd.sym} 720 -100 0 0 {name=R2U14 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l65 lab=r2u_13}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l66 lab=r2u_14}
C {sg13g2_pr/rppd.sym} 840 -100 0 0 {name=R2U15 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 -130 0 1 {name=l67 lab=r2u_14}
C {devices/lab_pin.sym} 840 -70 0 1 {name=l68 lab=r2u_15}
C {sg13g2_pr/rppd.sym} 960 -100 0 0 {name=R2U16 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 -130 0 1 {name=l69 lab=r2u_15}
C {devices/lab_pin.sym} 960 -70 0 1 {name=l70 lab=r2u_16}
C {sg13g2_pr/rppd.sym} 1080 -100 0 0 {name=R2U17 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1080 -130 0 1 {name=l71 lab=r2u_16}
C {devices/lab_pin.sym} 1080 -70 0 1 {name=l72 lab=r2u_17}
C {sg13g2_pr/rppd.sym} 1200 -100 0 0 {name=R2U18 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -130 0 1 {name=l73 lab=r2u_17}
C {devices/lab_pin.sym} 1200 -70 0 1 {name=l74 lab=n3}
T {R2 rppd, 18 units of 1.56 kOhm} 600 -380 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 200 100 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X w=40u l=0.13u m=1 extra="ng=4 ad=6.8p as=10.2p pd=41.36u ps=62.04u"}
C {devices/lab_pin.sym} 220 70 0 1 {name=l75 lab=n2}
C {devices/lab_pin.sym} 220 130 0 1 {name=l76 lab=n3}
C {devices/lab_pin.sym} 220 100 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 180 100 0 0 {name=l78 lab=g2}
T {same as M2} 260 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=R1U1 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 170 0 1 {name=l79 lab=n3}
C {devices/lab_pin.sym} 600 230 0 1 {name=l80 lab=r1u_1}
C {sg13g2_pr/rppd.sym} 720 200 0 0 {name=R1U2 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 170 0 1 {name=l81 lab=r1u_1}
C {devices/lab_pin.sym} 720 230 0 1 {name=l82 lab=r1u_2}
C {sg13g2_pr/rppd.sym} 840 200 0 0 {name=R1U3 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 170 0 1 {name=l83 lab=r1u_2}
C {devices/lab_pin.sym} 840 230 0 1 {name=l84 lab=r1u_3}
C {sg13g2_pr/rppd.sym} 960 200 0 0 {name=R1U4 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 170 0 1 {name=l85 lab=r1u_3}
C {devices/lab_pin.sym} 960 230 0 1 {name=l86 lab=r1u_4}
C {sg13g2_pr/rppd.sym} 1080 200 0 0 {name=R1U5 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1080 170 0 1 {name=l87 lab=r1u_4}
C {devices/lab_pin.sym} 1080 230 0 1 {name=l88 lab=r1u_5}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=R1U6 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l89 lab=r1u_5}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l90 lab=r1u_6}
C {sg13g2_pr/rppd.sym} 1320 200 0 0 {name=R1U7 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l91 lab=r1u_6}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l92 lab=r1u_7}
C {sg13g2_pr/rppd.sym} 1440 200 0 0 {name=R1U8 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1440 170 0 1 {name=l93 lab=r1u_7}
C {devices/lab_pin.sym} 1440 230 0 1 {name=l94 lab=r1u_8}
C {sg13g2_pr/rppd.sym} 1560 200 0 0 {name=R1U9 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 170 0 1 {name=l95 lab=r1u_8}
C {devices/lab_pin.sym} 1560 230 0 1 {name=l96 lab=r1u_9}
C {sg13g2_pr/rppd.sym} 1680 200 0 0 {name=R1U10 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 170 0 1 {name=l97 lab=r1u_9}
C {devices/lab_pin.sym} 1680 230 0 1 {name=l98 lab=r1u_10}
C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=R1U11 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 170 0 1 {name=l99 lab=r1u_10}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l100 lab=r1u_11}
C {sg13g2_pr/rppd.sym} 1920 200 0 0 {name=R1U12 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1920 170 0 1 {name=l101 lab=r1u_11}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l102 lab=r1u_12}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=R1U13 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 370 0 1 {name=l103 lab=r1u_12}
C {devices/lab_pin.sym} 600 430 0 1 {name=l104 lab=r1u_13}
C {sg13g2_pr/rppd.sym} 720 400 0 0 {name=R1U14 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 370 0 1 {name=l105 lab=r1u_13}
C {devices/lab_pin.sym} 720 430 0 1 {name=l106 lab=r1u_14}
C {sg13g2_pr/rppd.sym} 840 400 0 0 {name=R1U15 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 370 0 1 {name=l107 lab=r1u_14}
C {devices/lab_pin.sym} 840 430 0 1 {name=l108 lab=r1u_15}
C {sg13g2_pr/rppd.sym} 960 400 0 0 {name=R1U16 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 370 0 1 {name=l109 lab=r1u_15}
C {devices/lab_pin.sym} 960 430 0 1 {name=l110 lab=r1u_16}
C {sg13g2_pr/rppd.sym} 1080 400 0 0 {name=R1U17 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1080 370 0 1 {name=l111 lab=r1u_16}
C {devices/lab_pin.sym} 1080 430 0 1 {name=l112 lab=r1u_17}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=R1U18 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 370 0 1 {name=l113 lab=r1u_17}
C {devices/lab_pin.sym} 1200 430 0 1 {name=l114 lab=r1u_18}
C {sg13g2_pr/rppd.sym} 1320 400 0 0 {name=R1U19 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l115 lab=r1u_18}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l116 lab=r1u_19}
C {sg13g2_pr/rppd.sym} 1440 400 0 0 {name=R1U20 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1440 370 0 1 {name=l117 lab=r1u_19}
C {devices/lab_pin.sym} 1440 430 0 1 {name=l118 lab=r1u_20}
C {sg13g2_pr/rppd.sym} 1560 400 0 0 {name=R1U21 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 370 0 1 {name=l119 lab=r1u_20}
C {devices/lab_pin.sym} 1560 430 0 1 {name=l120 lab=r1u_21}
C {sg13g2_pr/rppd.sym} 1680 400 0 0 {name=R1U22 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 370 0 1 {name=l121 lab=r1u_21}
C {devices/lab_pin.sym} 1680 430 0 1 {name=l122 lab=r1u_22}
C {sg13g2_pr/rppd.sym} 1800 400 0 0 {name=R1U23 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 370 0 1 {name=l123 lab=r1u_22}
C {devices/lab_pin.sym} 1800 430 0 1 {name=l124 lab=n4}
T {R1 rppd, 23 units of 1.56 kOhm} 600 120 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 200 300 0 0 {name=M4 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/lab_pin.sym} 220 270 0 1 {name=l125 lab=n3}
C {devices/lab_pin.sym} 220 330 0 1 {name=l126 lab=n3s}
C {devices/lab_pin.sym} 220 300 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 180 300 0 0 {name=l128 lab=g1}
T {stacked pair, its source sits at vss so a single device leaks 0.5 nA hot at ff} 260 290 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 200 400 0 0 {name=M5 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/lab_pin.sym} 220 370 0 1 {name=l129 lab=n3s}
C {devices/lab_pin.sym} 220 430 0 1 {name=l130 lab=n4}
C {devices/lab_pin.sym} 220 400 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 180 400 0 0 {name=l132 lab=g1}
T {contact heads are 9% of each rppd chain, which holds the tempco steady across corners} 0 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 600 0 0 {name=R3 w=1e-6 l=28e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 570 0 1 {name=l133 lab=n4}
C {devices/lab_pin.sym} 0 630 0 1 {name=l134 lab=vss}
T {R3 rsil 0.2 kOhm, +12 ppm/K of R_REF} 60 590 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 200 600 0 0 {name=M6 model=sg13_lv_nmos spiceprefix=X w=10u l=0.13u m=1 extra="ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u"}
C {devices/lab_pin.sym} 220 570 0 1 {name=l135 lab=n4}
C {devices/lab_pin.sym} 220 630 0 1 {name=l136 lab=vss}
C {devices/lab_pin.sym} 220 600 0 1 {name=l137 lab=vss}
C {devices/lab_pin.sym} 180 600 0 0 {name=l138 lab=g3}
T {generated by xschem/gen/rref.py, edit that file} -800 -700 0 0 0.2 0.2 {}
