v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=v_c}
C {devices/opin.sym} -400 -310 0 0 {name=p4 lab=clk}
T {V to I} -200 -440 0 0 0.3 0.3 {}
C {devices/pmos4.sym} -200 -300 0 0 {name=MP0 model=sg13_lv_pmos spiceprefix=X w=2u l=1u m=1 extra="ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u"}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l1 lab=pbias}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l2 lab=pbias}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l4 lab=vdd}
T {diode, mirrors 1 to 1} -260 -255 0 0 0.2 0.2 {}
C {devices/nmos4.sym} -200 -160 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=1u l=2u m=1 extra="ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/lab_pin.sym} -180 -190 0 1 {name=l5 lab=pbias}
C {devices/lab_pin.sym} -220 -160 0 0 {name=l6 lab=v_c}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l7 lab=source}
C {devices/lab_pin.sym} -180 -160 0 1 {name=l8 lab=vss}
T {long L holds the ff 85 C floor below 8 MHz} -260 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -180 -20 0 0 {name=R1 w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -180 -50 0 1 {name=l9 lab=source}
C {devices/lab_pin.sym} -180 10 0 1 {name=l10 lab=vss}
T {about 104 kOhm, sets the gain} -240 25 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 100 -300 0 0 {name=MP1 model=sg13_lv_pmos spiceprefix=X w=2u l=1u m=1 extra="ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u"}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l11 lab=nbias}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l12 lab=pbias}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l14 lab=vdd}
T {copy of MP0} 40 -255 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 100 -160 0 0 {name=MN0 model=sg13_lv_nmos spiceprefix=X w=1u l=1u m=1 extra="ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/lab_pin.sym} 120 -190 0 1 {name=l15 lab=nbias}
C {devices/lab_pin.sym} 80 -160 0 0 {name=l16 lab=nbias}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 120 -160 0 1 {name=l18 lab=vss}
T {diode for the NMOS starving side} 40 -115 0 0 0.2 0.2 {}
T {five-stage starved ring} 400 -440 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 400 -380 0 0 {name=MPS1 model=sg13_lv_pmos spiceprefix=X w=2u l=1u m=1 extra="ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u"}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l19 lab=top1}
C {devices/lab_pin.sym} 380 -380 0 0 {name=l20 lab=pbias}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 420 -380 0 1 {name=l22 lab=vdd}
T {same as MP0} 340 -335 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 400 -280 0 0 {name=MPR1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l23 lab=ring1}
C {devices/lab_pin.sym} 380 -280 0 0 {name=l24 lab=ring5}
C {devices/lab_pin.sym} 420 -310 0 1 {name=l25 lab=top1}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l26 lab=vdd}
T {twice MNR for similar edges} 340 -235 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 400 -180 0 0 {name=MNR1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u"}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l27 lab=ring1}
C {devices/lab_pin.sym} 380 -180 0 0 {name=l28 lab=ring5}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l29 lab=foot1}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l30 lab=vss}
T {starving devices set the current} 340 -135 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 400 -80 0 0 {name=MNS1 model=sg13_lv_nmos spiceprefix=X w=1u l=1u m=1 extra="ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l31 lab=foot1}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l32 lab=nbias}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l34 lab=vss}
T {same as MN0} 340 -35 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -100 0 0 {name=C1 model=cap_cmim w=2.1e-6 l=2.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -130 0 1 {name=l35 lab=ring1}
C {devices/lab_pin.sym} 500 -70 0 1 {name=l36 lab=vss}
T {6.6 fF, 38 MHz at ss and vdd - 0.25 V} 440 -55 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 660 -380 0 0 {name=MPS2 model=sg13_lv_pmos spiceprefix=X w=2u l=1u m=1 extra="ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u"}
C {devices/lab_pin.sym} 680 -350 0 1 {name=l37 lab=top2}
C {devices/lab_pin.sym} 640 -380 0 0 {name=l38 lab=pbias}
C {devices/lab_pin.sym} 680 -410 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 680 -380 0 1 {name=l40 lab=vdd}
C {devices/pmos4.sym} 660 -280 0 0 {name=MPR2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/lab_pin.sym} 680 -250 0 1 {name=l41 lab=ring2}
C {devices/lab_pin.sym} 640 -280 0 0 {name=l42 lab=ring1}
C {devices/lab_pin.sym} 680 -310 0 1 {name=l43 lab=top2}
C {devices/lab_pin.sym} 680 -280 0 1 {name=l44 lab=vdd}
C {devices/nmos4.sym} 660 -180 0 0 {name=MNR2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u"}
C {devices/lab_pin.sym} 680 -210 0 1 {name=l45 lab=ring2}
C {devices/lab_pin.sym} 640 -180 0 0 {name=l46 lab=ring1}
C {devices/lab_pin.sym} 680 -150 0 1 {name=l47 lab=foot2}
C {devices/lab_pin.sym} 680 -180 0 1 {name=l48 lab=vss}
C {devices/nmos4.sym} 660 -80 0 0 {name=MNS2 model=sg13_lv_nmos spiceprefix=X w=1u l=1u m=1 extra="ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/lab_pin.sym} 680 -110 0 1 {name=l49 lab=foot2}
C {devices/lab_pin.sym} 640 -80 0 0 {name=l50 lab=nbias}
C {devices/lab_pin.sym} 680 -50 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 680 -80 0 1 {name=l52 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 760 -100 0 0 {name=C2 model=cap_cmim w=2.1e-6 l=2.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 -130 0 1 {name=l53 lab=ring2}
C {devices/lab_pin.sym} 760 -70 0 1 {name=l54 lab=vss}
C {devices/pmos4.sym} 920 -380 0 0 {name=MPS3 model=sg13_lv_pmos spiceprefix=X w=2u l=1u m=1 extra="ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u"}
C {devices/lab_pin.sym} 940 -350 0 1 {name=l55 lab=top3}
C {devices/lab_pin.sym} 900 -380 0 0 {name=l56 lab=pbias}
C {devices/lab_pin.sym} 940 -410 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 940 -380 0 1 {name=l58 lab=vdd}
C {devices/pmos4.sym} 920 -280 0 0 {name=MPR3 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/lab_pin.sym} 940 -250 0 1 {name=l59 lab=ring3}
C {devices/lab_pin.sym} 900 -280 0 0 {name=l60 lab=ring2}
C {devices/lab_pin.sym} 940 -310 0 1 {name=l61 lab=top3}
C {devices/lab_pin.sym} 940 -280 0 1 {name=l62 lab=vdd}
C {devices/nmos4.sym} 920 -180 0 0 {name=MNR3 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u"}
C {devices/lab_pin.sym} 940 -210 0 1 {name=l63 lab=ring3}
C {devices/lab_pin.sym} 900 -180 0 0 {name=l64 lab=ring2}
C {devices/lab_pin.sym} 940 -150 0 1 {name=l65 lab=foot3}
C {devices/lab_pin.sym} 940 -180 0 1 {name=l66 lab=vss}
C {devices/nmos4.sym} 920 -80 0 0 {name=MNS3 model=sg13_lv_nmos spiceprefix=X w=1u l=1u m=1 extra="ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/lab_pin.sym} 940 -110 0 1 {name=l67 lab=foot3}
C {devices/lab_pin.sym} 900 -80 0 0 {name=l68 lab=nbias}
C {devices/lab_pin.sym} 940 -50 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 940 -80 0 1 {name=l70 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1020 -100 0 0 {name=C3 model=cap_cmim w=2.1e-6 l=2.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l71 lab=ring3}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l72 lab=vss}
C {devices/pmos4.sym} 1180 -380 0 0 {name=MPS4 model=sg13_lv_pmos spiceprefix=X w=2u l=1u m=1 extra="ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u"}
C {devices/lab_pin.sym} 1200 -350 0 1 {name=l73 lab=top4}
C {devices/lab_pin.sym} 1160 -380 0 0 {name=l74 lab=pbias}
C {devices/lab_pin.sym} 1200 -410 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1200 -380 0 1 {name=l76 lab=vdd}
C {devices/pmos4.sym} 1180 -280 0 0 {name=MPR4 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/lab_pin.sym} 1200 -250 0 1 {name=l77 lab=ring4}
C {devices/lab_pin.sym} 1160 -280 0 0 {name=l78 lab=ring3}
C {devices/lab_pin.sym} 1200 -310 0 1 {name=l79 lab=top4}
C {devices/lab_pin.sym} 1200 -280 0 1 {name=l80 lab=vdd}
C {devices/nmos4.sym} 1180 -180 0 0 {name=MNR4 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u"}
C {devices/lab_pin.sym} 1200 -210 0 1 {name=l81 lab=ring4}
C {devices/lab_pin.sym} 1160 -180 0 0 {name=l82 lab=ring3}
C {devices/lab_pin.sym} 1200 -150 0 1 {name=l83 lab=foot4}
C {devices/lab_pin.sym} 1200 -180 0 1 {name=l84 lab=vss}
C {devices/nmos4.sym} 1180 -80 0 0 {name=MNS4 model=sg13_lv_nmos spiceprefix=X w=1u l=1u m=1 extra="ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/lab_pin.sym} 1200 -110 0 1 {name=l85 lab=foot4}
C {devices/lab_pin.sym} 1160 -80 0 0 {name=l86 lab=nbias}
C {devices/lab_pin.sym} 1200 -50 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1200 -80 0 1 {name=l88 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1280 -100 0 0 {name=C4 model=cap_cmim w=2.1e-6 l=2.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -130 0 1 {name=l89 lab=ring4}
C {devices/lab_pin.sym} 1280 -70 0 1 {name=l90 lab=vss}
C {devices/pmos4.sym} 1440 -380 0 0 {name=MPS5 model=sg13_lv_pmos spiceprefix=X w=2u l=1u m=1 extra="ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u"}
C {devices/lab_pin.sym} 1460 -350 0 1 {name=l91 lab=top5}
C {devices/lab_pin.sym} 1420 -380 0 0 {name=l92 lab=pbias}
C {devices/lab_pin.sym} 1460 -410 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1460 -380 0 1 {name=l94 lab=vdd}
C {devices/pmos4.sym} 1440 -280 0 0 {name=MPR5 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/lab_pin.sym} 1460 -250 0 1 {name=l95 lab=ring5}
C {devices/lab_pin.sym} 1420 -280 0 0 {name=l96 lab=ring4}
C {devices/lab_pin.sym} 1460 -310 0 1 {name=l97 lab=top5}
C {devices/lab_pin.sym} 1460 -280 0 1 {name=l98 lab=vdd}
C {devices/nmos4.sym} 1440 -180 0 0 {name=MNR5 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u"}
C {devices/lab_pin.sym} 1460 -210 0 1 {name=l99 lab=ring5}
C {devices/lab_pin.sym} 1420 -180 0 0 {name=l100 lab=ring4}
C {devices/lab_pin.sym} 1460 -150 0 1 {name=l101 lab=foot5}
C {devices/lab_pin.sym} 1460 -180 0 1 {name=l102 lab=vss}
C {devices/nmos4.sym} 1440 -80 0 0 {name=MNS5 model=sg13_lv_nmos spiceprefix=X w=1u l=1u m=1 extra="ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/lab_pin.sym} 1460 -110 0 1 {name=l103 lab=foot5}
C {devices/lab_pin.sym} 1420 -80 0 0 {name=l104 lab=nbias}
C {devices/lab_pin.sym} 1460 -50 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1460 -80 0 1 {name=l106 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1540 -100 0 0 {name=C5 model=cap_cmim w=2.1e-6 l=2.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1540 -130 0 1 {name=l107 lab=ring5}
C {devices/lab_pin.sym} 1540 -70 0 1 {name=l108 lab=vss}
T {level-restoring buffer} 1800 -440 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 1800 -300 0 0 {name=MPB1 model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.5u m=1 extra="ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u"}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l109 lab=slow}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l110 lab=ring5}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l112 lab=vdd}
T {long L limits crowbar on slow ring edges} 1740 -255 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1800 -180 0 0 {name=MNB1 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.5u m=1 extra="ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u"}
C {devices/lab_pin.sym} 1820 -210 0 1 {name=l113 lab=slow}
C {devices/lab_pin.sym} 1780 -180 0 0 {name=l114 lab=ring5}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1820 -180 0 1 {name=l116 lab=vss}
C {devices/pmos4.sym} 2000 -300 0 0 {name=MPB2 model=sg13_lv_pmos spiceprefix=X w=1.12u l=0.13u m=1 extra="ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u"}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l117 lab=sharp}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l118 lab=slow}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l120 lab=vdd}
T {inv_1 sizes} 1940 -255 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2000 -180 0 0 {name=MNB2 model=sg13_lv_nmos spiceprefix=X w=0.74u l=0.13u m=1 extra="ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u"}
C {devices/lab_pin.sym} 2020 -210 0 1 {name=l121 lab=sharp}
C {devices/lab_pin.sym} 1980 -180 0 0 {name=l122 lab=slow}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 2020 -180 0 1 {name=l124 lab=vss}
C {devices/pmos4.sym} 2200 -300 0 0 {name=MPB3 model=sg13_lv_pmos spiceprefix=X w=2.24u l=0.13u m=1 extra="ng=1 ad=0.7616p as=0.7616p pd=5.16u ps=5.16u"}
C {devices/lab_pin.sym} 2220 -270 0 1 {name=l125 lab=clk}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l126 lab=sharp}
C {devices/lab_pin.sym} 2220 -330 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 2220 -300 0 1 {name=l128 lab=vdd}
T {inv_2 sizes for the flop, buf_4 and wire} 2140 -255 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2200 -180 0 0 {name=MNB3 model=sg13_lv_nmos spiceprefix=X w=1.48u l=0.13u m=1 extra="ng=1 ad=0.5032p as=0.5032p pd=3.64u ps=3.64u"}
C {devices/lab_pin.sym} 2220 -210 0 1 {name=l129 lab=clk}
C {devices/lab_pin.sym} 2180 -180 0 0 {name=l130 lab=sharp}
C {devices/lab_pin.sym} 2220 -150 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 2220 -180 0 1 {name=l132 lab=vss}
T {generated by xschem/gen/vco.py, edit that file} -800 -700 0 0 0.2 0.2 {}
