v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RPB1 w=0.5u l=44.1u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=spb1}
T {rhigh for a flatter tail current} 60 -10 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 140 0 0 {name=MPB1 model=sg13_lv_pmos spiceprefix=X w=12.8u l=4u m=1 extra="ng=2 ad=4.35p as=4.35p pd=27u ps=27u"}
C {devices/lab_pin.sym} 20 170 0 1 {name=l3 lab=pbias}
C {devices/lab_pin.sym} -20 140 0 0 {name=l4 lab=pbias}
C {devices/lab_pin.sym} 20 110 0 1 {name=l5 lab=spb1}
C {devices/lab_pin.sym} 20 140 0 1 {name=l6 lab=vdd}
T {1 uA unit} 60 130 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 280 0 0 {name=MNB2 model=sg13_lv_nmos spiceprefix=X w=16u l=4u m=1 extra="ng=2 ad=5.44p as=5.44p pd=33.4u ps=33.4u"}
C {devices/lab_pin.sym} 20 250 0 1 {name=l7 lab=pbias}
C {devices/lab_pin.sym} -20 280 0 0 {name=l8 lab=nbias}
C {devices/lab_pin.sym} 20 310 0 1 {name=l9 lab=snb2}
C {devices/lab_pin.sym} 20 280 0 1 {name=l10 lab=vss}
T {8x MNB1} 60 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 420 0 0 {name=RB w=0.5u l=230.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 390 0 1 {name=l11 lab=snb2}
C {devices/lab_pin.sym} 0 450 0 1 {name=l12 lab=vss}
T {sets 1 uA} 60 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 0 0 0 {name=RPB2 w=0.5u l=44.1u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 260 30 0 1 {name=l14 lab=spb2}
C {devices/pmos4.sym} 260 140 0 0 {name=MPB2 model=sg13_lv_pmos spiceprefix=X w=12.8u l=4u m=1 extra="ng=2 ad=4.35p as=4.35p pd=27u ps=27u"}
C {devices/lab_pin.sym} 280 170 0 1 {name=l15 lab=nbias}
C {devices/lab_pin.sym} 240 140 0 0 {name=l16 lab=pbias}
C {devices/lab_pin.sym} 280 110 0 1 {name=l17 lab=spb2}
C {devices/lab_pin.sym} 280 140 0 1 {name=l18 lab=vdd}
C {devices/nmos4.sym} 260 280 0 0 {name=MNB1 model=sg13_lv_nmos spiceprefix=X w=2u l=4u m=1 extra="ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u"}
C {devices/lab_pin.sym} 280 250 0 1 {name=l19 lab=nbias}
C {devices/lab_pin.sym} 240 280 0 0 {name=l20 lab=nbias}
C {devices/lab_pin.sym} 280 310 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 280 280 0 1 {name=l22 lab=vss}
C {devices/pmos4.sym} 520 0 0 0 {name=MS1 model=sg13_lv_pmos spiceprefix=X w=0.3u l=20u m=1 extra="ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u"}
C {devices/lab_pin.sym} 540 30 0 1 {name=l23 lab=st}
C {devices/lab_pin.sym} 500 0 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 540 0 0 1 {name=l26 lab=vdd}
T {weak pull-up} 580 -10 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 520 140 0 0 {name=MS2 model=sg13_lv_nmos spiceprefix=X w=2u l=1u m=1 extra="ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u"}
C {devices/lab_pin.sym} 540 110 0 1 {name=l27 lab=st}
C {devices/lab_pin.sym} 500 140 0 0 {name=l28 lab=nbias}
C {devices/lab_pin.sym} 540 170 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 540 140 0 1 {name=l30 lab=vss}
T {off when biased} 580 130 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 520 280 0 0 {name=MS3 model=sg13_lv_nmos spiceprefix=X w=0.5u l=1u m=1 extra="ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u"}
C {devices/lab_pin.sym} 540 250 0 1 {name=l31 lab=pbias}
C {devices/lab_pin.sym} 500 280 0 0 {name=l32 lab=st}
C {devices/lab_pin.sym} 540 310 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 540 280 0 1 {name=l34 lab=vss}
T {start-up kick} 580 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=RPB3 w=0.5u l=115.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 780 30 0 1 {name=l36 lab=spb3}
T {2 uA copy} 840 -10 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 780 140 0 0 {name=MPB3 model=sg13_lv_pmos spiceprefix=X w=25.6u l=4u m=1 extra="ng=4 ad=6.53p as=6.53p pd=40.4u ps=40.4u"}
C {devices/lab_pin.sym} 800 170 0 1 {name=l37 lab=nsink}
C {devices/lab_pin.sym} 760 140 0 0 {name=l38 lab=pbias}
C {devices/lab_pin.sym} 800 110 0 1 {name=l39 lab=spb3}
C {devices/lab_pin.sym} 800 140 0 1 {name=l40 lab=vdd}
T {settles the sink gate in 1 us} 840 130 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 780 280 0 0 {name=MNS model=sg13_lv_nmos spiceprefix=X w=46.92u l=6u m=1 extra="ng=4 ad=12p as=12p pd=72.4u ps=72.4u"}
C {devices/lab_pin.sym} 800 250 0 1 {name=l41 lab=nsink}
C {devices/lab_pin.sym} 760 280 0 0 {name=l42 lab=nsink}
C {devices/lab_pin.sym} 800 310 0 1 {name=l43 lab=sns}
C {devices/lab_pin.sym} 800 280 0 1 {name=l44 lab=vss}
T {1/3.41 of sink} 840 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 420 0 0 {name=RNS w=0.5u l=98.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 390 0 1 {name=l45 lab=sns}
C {devices/lab_pin.sym} 780 450 0 1 {name=l46 lab=vss}
C {sg13g2_pr/rhigh.sym} 1040 0 0 0 {name=RPB4 w=0.5u l=88.2u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l48 lab=spb4}
C {devices/pmos4.sym} 1040 140 0 0 {name=MPB4 model=sg13_lv_pmos spiceprefix=X w=6.4u l=4u m=1 extra="ng=1 ad=2.18p as=2.18p pd=13.5u ps=13.5u"}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l49 lab=fref}
C {devices/lab_pin.sym} 1020 140 0 0 {name=l50 lab=pbias}
C {devices/lab_pin.sym} 1060 110 0 1 {name=l51 lab=spb4}
C {devices/lab_pin.sym} 1060 140 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/rppd.sym} 1040 280 0 0 {name=RF1 w=0.5u l=430.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 250 0 1 {name=l53 lab=fref}
C {devices/lab_pin.sym} 1040 310 0 1 {name=l54 lab=fmid}
T {fold level 0.25 V} 1100 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 420 0 0 {name=RF2 w=0.5u l=82.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 390 0 1 {name=l55 lab=fmid}
C {devices/lab_pin.sym} 1040 450 0 1 {name=l56 lab=vss}
T {rhigh keeps it flat over temperature} 1100 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RPCB w=0.5u l=1038u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l58 lab=spcb}
T {drop gives MP1 its VSD at ss} 1360 -10 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1300 140 0 0 {name=MPCB model=sg13_lv_pmos spiceprefix=X w=2u l=2u m=1 extra="ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u"}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l59 lab=pcas}
C {devices/lab_pin.sym} 1280 140 0 0 {name=l60 lab=pcas}
C {devices/lab_pin.sym} 1320 110 0 1 {name=l61 lab=spcb}
C {devices/lab_pin.sym} 1320 140 0 1 {name=l62 lab=vdd}
T {1/16 density of MPC} 1360 130 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1300 280 0 0 {name=MNB3 model=sg13_lv_nmos spiceprefix=X w=1u l=4u m=1 extra="ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/lab_pin.sym} 1320 250 0 1 {name=l63 lab=pcas}
C {devices/lab_pin.sym} 1280 280 0 0 {name=l64 lab=nbias}
C {devices/lab_pin.sym} 1320 310 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1320 280 0 1 {name=l66 lab=vss}
T {0.5 uA} 1360 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=RT1 w=2u l=219.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 -30 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1560 30 0 1 {name=l68 lab=st1}
T {6.8 uA, 0.19 V drop} 1620 -10 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1560 140 0 0 {name=MT1 model=sg13_lv_pmos spiceprefix=X w=341u l=4u m=1 extra="ng=16 ad=65.2p as=65.2p pd=390u ps=390u"}
C {devices/lab_pin.sym} 1580 170 0 1 {name=l69 lab=s1}
C {devices/lab_pin.sym} 1540 140 0 0 {name=l70 lab=pbias}
C {devices/lab_pin.sym} 1580 110 0 1 {name=l71 lab=st1}
C {devices/lab_pin.sym} 1580 140 0 1 {name=l72 lab=vdd}
T {low density leaves 0.19 V for RT} 1620 130 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1560 280 0 0 {name=MI1 model=sg13_lv_pmos spiceprefix=X w=160u l=2u m=1 extra="ng=16 ad=30.6p as=30.6p pd=186u ps=186u"}
C {devices/lab_pin.sym} 1580 310 0 1 {name=l73 lab=f1}
C {devices/lab_pin.sym} 1540 280 0 0 {name=l74 lab=inp}
C {devices/lab_pin.sym} 1580 250 0 1 {name=l75 lab=s1}
C {devices/lab_pin.sym} 1580 280 0 1 {name=l76 lab=s1}
T {large for 1/f and offset} 1620 270 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1560 420 0 0 {name=MN1 model=sg13_lv_nmos spiceprefix=X w=160u l=6u m=1 extra="ng=8 ad=34p as=34p pd=203u ps=203u"}
C {devices/lab_pin.sym} 1580 390 0 1 {name=l77 lab=f1}
C {devices/lab_pin.sym} 1540 420 0 0 {name=l78 lab=nsink}
C {devices/lab_pin.sym} 1580 450 0 1 {name=l79 lab=sn1}
C {devices/lab_pin.sym} 1580 420 0 1 {name=l80 lab=vss}
T {wide for headroom, area for offset} 1620 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 560 0 0 {name=RN1 w=2u l=115.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 530 0 1 {name=l81 lab=sn1}
C {devices/lab_pin.sym} 1560 590 0 1 {name=l82 lab=vss}
T {0.13 V drop, most of the sink noise} 1620 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 0 0 0 {name=RD w=1u l=269.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l83 lab=s1}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l84 lab=s2}
T {sets Gm 25 uS} 1880 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2080 0 0 0 {name=RT2 w=2u l=219.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2080 -30 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 2080 30 0 1 {name=l86 lab=st2}
C {devices/pmos4.sym} 2080 140 0 0 {name=MT2 model=sg13_lv_pmos spiceprefix=X w=341u l=4u m=1 extra="ng=16 ad=65.2p as=65.2p pd=390u ps=390u"}
C {devices/lab_pin.sym} 2100 170 0 1 {name=l87 lab=s2}
C {devices/lab_pin.sym} 2060 140 0 0 {name=l88 lab=pbias}
C {devices/lab_pin.sym} 2100 110 0 1 {name=l89 lab=st2}
C {devices/lab_pin.sym} 2100 140 0 1 {name=l90 lab=vdd}
C {devices/pmos4.sym} 2080 280 0 0 {name=MI2 model=sg13_lv_pmos spiceprefix=X w=160u l=2u m=1 extra="ng=16 ad=30.6p as=30.6p pd=186u ps=186u"}
C {devices/lab_pin.sym} 2100 310 0 1 {name=l91 lab=f2}
C {devices/lab_pin.sym} 2060 280 0 0 {name=l92 lab=inn}
C {devices/lab_pin.sym} 2100 250 0 1 {name=l93 lab=s2}
C {devices/lab_pin.sym} 2100 280 0 1 {name=l94 lab=s2}
C {devices/nmos4.sym} 2080 420 0 0 {name=MN2 model=sg13_lv_nmos spiceprefix=X w=160u l=6u m=1 extra="ng=8 ad=34p as=34p pd=203u ps=203u"}
C {devices/lab_pin.sym} 2100 390 0 1 {name=l95 lab=f2}
C {devices/lab_pin.sym} 2060 420 0 0 {name=l96 lab=nsink}
C {devices/lab_pin.sym} 2100 450 0 1 {name=l97 lab=sn2}
C {devices/lab_pin.sym} 2100 420 0 1 {name=l98 lab=vss}
C {sg13g2_pr/rppd.sym} 2080 560 0 0 {name=RN2 w=2u l=115.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2080 530 0 1 {name=l99 lab=sn2}
C {devices/lab_pin.sym} 2080 590 0 1 {name=l100 lab=vss}
C {sg13g2_pr/rppd.sym} 2340 0 0 0 {name=RP1 w=1u l=173.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2340 -30 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 2340 30 0 1 {name=l102 lab=sr1}
T {load degeneration} 2400 -10 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2340 140 0 0 {name=MP1 model=sg13_lv_pmos spiceprefix=X w=48u l=3u m=1 extra="ng=6 ad=10.9p as=10.9p pd=66.7u ps=66.7u"}
C {devices/lab_pin.sym} 2360 170 0 1 {name=l103 lab=sp1}
C {devices/lab_pin.sym} 2320 140 0 0 {name=l104 lab=o1}
C {devices/lab_pin.sym} 2360 110 0 1 {name=l105 lab=sr1}
C {devices/lab_pin.sym} 2360 140 0 1 {name=l106 lab=vdd}
T {long for 1/f, keeps MPC1 saturated at ff} 2400 130 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2340 280 0 0 {name=MPC1 model=sg13_lv_pmos spiceprefix=X w=32u l=2u m=1 extra="ng=2 ad=10.9p as=10.9p pd=65.4u ps=65.4u"}
C {devices/lab_pin.sym} 2360 310 0 1 {name=l107 lab=o1}
C {devices/lab_pin.sym} 2320 280 0 0 {name=l108 lab=pcas}
C {devices/lab_pin.sym} 2360 250 0 1 {name=l109 lab=sp1}
C {devices/lab_pin.sym} 2360 280 0 1 {name=l110 lab=vdd}
C {devices/nmos4.sym} 2340 420 0 0 {name=MC1 model=sg13_lv_nmos spiceprefix=X w=120u l=3u m=1 extra="ng=8 ad=25.5p as=25.5p pd=153u ps=153u"}
C {devices/lab_pin.sym} 2360 390 0 1 {name=l111 lab=o1}
C {devices/lab_pin.sym} 2320 420 0 0 {name=l112 lab=bo1}
C {devices/lab_pin.sym} 2360 450 0 1 {name=l113 lab=f1}
C {devices/lab_pin.sym} 2360 420 0 1 {name=l114 lab=vss}
T {boosted cascode, wide for VDS at ff} 2400 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 0 0 0 {name=RP2 w=1u l=173.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2600 -30 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 2600 30 0 1 {name=l116 lab=sr2}
C {devices/pmos4.sym} 2600 140 0 0 {name=MP2 model=sg13_lv_pmos spiceprefix=X w=48u l=3u m=1 extra="ng=6 ad=10.9p as=10.9p pd=66.7u ps=66.7u"}
C {devices/lab_pin.sym} 2620 170 0 1 {name=l117 lab=sp2}
C {devices/lab_pin.sym} 2580 140 0 0 {name=l118 lab=o1}
C {devices/lab_pin.sym} 2620 110 0 1 {name=l119 lab=sr2}
C {devices/lab_pin.sym} 2620 140 0 1 {name=l120 lab=vdd}
C {devices/pmos4.sym} 2600 280 0 0 {name=MPC2 model=sg13_lv_pmos spiceprefix=X w=32u l=2u m=1 extra="ng=2 ad=10.9p as=10.9p pd=65.4u ps=65.4u"}
C {devices/lab_pin.sym} 2620 310 0 1 {name=l121 lab=v_c}
C {devices/lab_pin.sym} 2580 280 0 0 {name=l122 lab=pcas}
C {devices/lab_pin.sym} 2620 250 0 1 {name=l123 lab=sp2}
C {devices/lab_pin.sym} 2620 280 0 1 {name=l124 lab=vdd}
C {devices/nmos4.sym} 2600 420 0 0 {name=MC2 model=sg13_lv_nmos spiceprefix=X w=120u l=3u m=1 extra="ng=8 ad=25.5p as=25.5p pd=153u ps=153u"}
C {devices/lab_pin.sym} 2620 390 0 1 {name=l125 lab=v_c}
C {devices/lab_pin.sym} 2580 420 0 0 {name=l126 lab=bo2}
C {devices/lab_pin.sym} 2620 450 0 1 {name=l127 lab=f2}
C {devices/lab_pin.sym} 2620 420 0 1 {name=l128 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2600 560 0 0 {name=CI model=cap_cmim w=73.3u l=73.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 530 0 1 {name=l129 lab=v_c}
C {devices/lab_pin.sym} 2600 590 0 1 {name=l130 lab=vss}
T {8.1 pF for Gm/C of 3e6} 2660 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2860 0 0 0 {name=RBT1 w=0.5u l=646.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2860 -30 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 2860 30 0 1 {name=l132 lab=sbt1}
T {0.36 uA} 2920 -10 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2860 140 0 0 {name=MBT1 model=sg13_lv_pmos spiceprefix=X w=4.6u l=4u m=1 extra="ng=1 ad=1.56p as=1.56p pd=9.88u ps=9.88u"}
C {devices/lab_pin.sym} 2880 170 0 1 {name=l133 lab=tb1}
C {devices/lab_pin.sym} 2840 140 0 0 {name=l134 lab=pbias}
C {devices/lab_pin.sym} 2880 110 0 1 {name=l135 lab=sbt1}
C {devices/lab_pin.sym} 2880 140 0 1 {name=l136 lab=vdd}
C {devices/pmos4.sym} 2860 280 0 0 {name=MB11 model=sg13_lv_pmos spiceprefix=X w=16u l=4u m=1 extra="ng=2 ad=5.44p as=5.44p pd=33.4u ps=33.4u"}
C {devices/lab_pin.sym} 2880 310 0 1 {name=l137 lab=bo1}
C {devices/lab_pin.sym} 2840 280 0 0 {name=l138 lab=f1}
C {devices/lab_pin.sym} 2880 250 0 1 {name=l139 lab=tb1}
C {devices/lab_pin.sym} 2880 280 0 1 {name=l140 lab=tb1}
T {booster, long for 1/f} 2920 270 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2860 420 0 0 {name=MB31 model=sg13_lv_nmos spiceprefix=X w=4u l=8u m=1 extra="ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u"}
C {devices/lab_pin.sym} 2880 390 0 1 {name=l141 lab=bo1}
C {devices/lab_pin.sym} 2840 420 0 0 {name=l142 lab=bd1}
C {devices/lab_pin.sym} 2880 450 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2880 420 0 1 {name=l144 lab=vss}
T {long for gain} 2920 410 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3120 0 0 0 {name=MB21 model=sg13_lv_pmos spiceprefix=X w=16u l=4u m=1 extra="ng=2 ad=5.44p as=5.44p pd=33.4u ps=33.4u"}
C {devices/lab_pin.sym} 3140 30 0 1 {name=l145 lab=bd1}
C {devices/lab_pin.sym} 3100 0 0 0 {name=l146 lab=fref}
C {devices/lab_pin.sym} 3140 -30 0 1 {name=l147 lab=tb1}
C {devices/lab_pin.sym} 3140 0 0 1 {name=l148 lab=tb1}
C {devices/nmos4.sym} 3120 140 0 0 {name=MB41 model=sg13_lv_nmos spiceprefix=X w=4u l=8u m=1 extra="ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u"}
C {devices/lab_pin.sym} 3140 110 0 1 {name=l149 lab=bd1}
C {devices/lab_pin.sym} 3100 140 0 0 {name=l150 lab=bd1}
C {devices/lab_pin.sym} 3140 170 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 3140 140 0 1 {name=l152 lab=vss}
C {sg13g2_pr/rppd.sym} 3380 0 0 0 {name=RBT2 w=0.5u l=646.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3380 -30 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 3380 30 0 1 {name=l154 lab=sbt2}
C {devices/pmos4.sym} 3380 140 0 0 {name=MBT2 model=sg13_lv_pmos spiceprefix=X w=4.6u l=4u m=1 extra="ng=1 ad=1.56p as=1.56p pd=9.88u ps=9.88u"}
C {devices/lab_pin.sym} 3400 170 0 1 {name=l155 lab=tb2}
C {devices/lab_pin.sym} 3360 140 0 0 {name=l156 lab=pbias}
C {devices/lab_pin.sym} 3400 110 0 1 {name=l157 lab=sbt2}
C {devices/lab_pin.sym} 3400 140 0 1 {name=l158 lab=vdd}
C {devices/pmos4.sym} 3380 280 0 0 {name=MB12 model=sg13_lv_pmos spiceprefix=X w=16u l=4u m=1 extra="ng=2 ad=5.44p as=5.44p pd=33.4u ps=33.4u"}
C {devices/lab_pin.sym} 3400 310 0 1 {name=l159 lab=bo2}
C {devices/lab_pin.sym} 3360 280 0 0 {name=l160 lab=f2}
C {devices/lab_pin.sym} 3400 250 0 1 {name=l161 lab=tb2}
C {devices/lab_pin.sym} 3400 280 0 1 {name=l162 lab=tb2}
C {devices/nmos4.sym} 3380 420 0 0 {name=MB32 model=sg13_lv_nmos spiceprefix=X w=4u l=8u m=1 extra="ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u"}
C {devices/lab_pin.sym} 3400 390 0 1 {name=l163 lab=bo2}
C {devices/lab_pin.sym} 3360 420 0 0 {name=l164 lab=bd2}
C {devices/lab_pin.sym} 3400 450 0 1 {name=l165 lab=vss}
C {devices/lab_pin.sym} 3400 420 0 1 {name=l166 lab=vss}
C {devices/pmos4.sym} 3640 0 0 0 {name=MB22 model=sg13_lv_pmos spiceprefix=X w=16u l=4u m=1 extra="ng=2 ad=5.44p as=5.44p pd=33.4u ps=33.4u"}
C {devices/lab_pin.sym} 3660 30 0 1 {name=l167 lab=bd2}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l168 lab=fref}
C {devices/lab_pin.sym} 3660 -30 0 1 {name=l169 lab=tb2}
C {devices/lab_pin.sym} 3660 0 0 1 {name=l170 lab=tb2}
C {devices/nmos4.sym} 3640 140 0 0 {name=MB42 model=sg13_lv_nmos spiceprefix=X w=4u l=8u m=1 extra="ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u"}
C {devices/lab_pin.sym} 3660 110 0 1 {name=l171 lab=bd2}
C {devices/lab_pin.sym} 3620 140 0 0 {name=l172 lab=bd2}
C {devices/lab_pin.sym} 3660 170 0 1 {name=l173 lab=vss}
C {devices/lab_pin.sym} 3660 140 0 1 {name=l174 lab=vss}
C {devices/nmos4.sym} 520 420 0 0 {name=MS4 model=sg13_lv_nmos spiceprefix=X w=1u l=1u m=1 extra="ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/lab_pin.sym} 540 390 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 500 420 0 0 {name=l176 lab=st}
C {devices/lab_pin.sym} 540 450 0 1 {name=l177 lab=nsink}
C {devices/lab_pin.sym} 540 420 0 1 {name=l178 lab=vss}
T {lifts nsink before the tails fill f1 f2} 580 410 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p179 lab=vdd}
C {devices/iopin.sym} -300 -280 0 0 {name=p180 lab=vss}
C {devices/ipin.sym} -300 -260 0 0 {name=p181 lab=inp}
C {devices/ipin.sym} -300 -240 0 0 {name=p182 lab=inn}
C {devices/opin.sym} -300 -220 0 0 {name=p183 lab=v_c}
T {bias and start-up at left, signal path in the middle, output branch and boosters at right} -300 -380 0 0 0.3 0.3 {}
T {generated by xschem/gen/ota.py, edit that file} -800 -700 0 0 0.2 0.2 {}
