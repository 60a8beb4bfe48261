v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 300 -120 300 -90 {}
N 640 -240 640 -270 {}
N 640 -120 640 -90 {}
N 960 -20 960 10 {}
N 1420 -120 1420 -90 {}
N -400 -400 0 -400 {}
N 0 -400 300 -400 {}
N 300 -400 640 -400 {}
N 640 -400 1080 -400 {}
N 1080 -400 1420 -400 {}
N 1420 -400 1800 -400 {}
N 1800 -400 2120 -400 {}
N -400 80 0 80 {}
N 0 80 300 80 {}
N 300 80 640 80 {}
N 640 80 960 80 {}
N 960 80 1420 80 {}
N 1420 80 1800 80 {}
N 1800 80 2120 80 {}
N 0 -400 0 -360 {}
N 300 -400 300 -360 {}
N 1800 -400 1800 -360 {}
N 2120 -400 2120 -360 {}
N 1420 -400 1420 -360 {}
N 0 10 0 80 {}
N 1800 10 1800 80 {}
N 2120 10 2120 80 {}
N 0 -300 0 -280 {}
N 0 -280 0 -270 {}
N 300 -300 300 -280 {}
N 300 -280 300 -270 {}
N 0 -210 0 -180 {}
N 0 -180 0 -150 {}
N 300 -210 300 -180 {}
N 300 -180 300 -150 {}
N 40 -240 80 -240 {}
N 80 -240 260 -240 {}
N 40 -120 220 -120 {}
N 220 -120 260 -120 {}
N 0 -180 80 -180 {}
N 80 -180 80 -200 {}
N 80 -200 80 -240 {}
N 300 -180 260 -180 {}
N 260 -180 220 -180 {}
N 220 -180 220 -120 {}
N 0 -90 0 -60 {}
N 0 -60 0 -50 {}
N 300 -90 300 80 {}
N 640 -270 640 -400 {}
N 640 -210 640 -180 {}
N 640 -180 640 -150 {}
N 640 -90 640 80 {}
N 640 -180 740 -180 {}
N 740 -180 880 -180 {}
N 880 -240 880 -180 {}
N 880 -180 880 -20 {}
N 880 -20 920 -20 {}
N 880 -240 1040 -240 {}
N 960 10 960 80 {}
N 960 -50 960 -80 {}
N 1080 -270 1080 -400 {}
N 1080 -210 1080 -180 {}
N 1420 -300 1420 -280 {}
N 1420 -280 1420 -270 {}
N 1420 -210 1420 -180 {}
N 1420 -180 1420 -160 {}
N 1420 -160 1420 -150 {}
N 1380 -240 1380 -180 {}
N 1380 -180 1420 -180 {}
N 1420 -90 1420 80 {}
N 1800 -300 1800 -280 {}
N 1800 -280 1800 -270 {}
N 1800 -210 1800 -180 {}
N 1800 -180 1800 -160 {}
N 1800 -160 1800 -150 {}
N 1760 -120 1760 -180 {}
N 1760 -180 1800 -180 {}
N 1800 -90 1800 -60 {}
N 1800 -60 1800 -50 {}
N 2120 -300 2120 -280 {}
N 2120 -280 2120 -270 {}
N 2120 -210 2120 -170 {}
N 2120 -170 2120 -150 {}
N 2120 -90 2120 -70 {}
N 2120 -70 2120 -50 {}
N 2120 -170 2600 -170 {}
N 2600 -170 2600 -140 {}
N 2600 -80 2600 80 {}
N 2120 80 2600 80 {}
C {devices/iopin.sym} -400 -400 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 80 0 1 {name=p2 lab=vss}
C {devices/opin.sym} 2420 -300 0 0 {name=p3 lab=pbias}
C {devices/opin.sym} 2420 -260 0 0 {name=p4 lab=nsink}
C {devices/opin.sym} 2420 -220 0 0 {name=p5 lab=pcas}
C {devices/opin.sym} 2420 -180 0 0 {name=p6 lab=fref}
C {sg13g2_pr/rhigh.sym} 0 -330 0 0 {name=RPB1 w=0.5u l=44.1u model=rhigh body=vss spiceprefix=X b=0 m=1 value=131k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -240 0 1 {name=MPB1 l=4u w=12.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=4.35p as=4.35p pd=27u ps=27u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 0 -240 0 1 {name=l7 lab=vdd text_size_0=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -120 0 1 {name=MNB2 l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=5.44p as=5.44p pd=33.4u ps=33.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 0 -120 0 1 {name=l8 lab=vss text_size_0=0}
C {sg13g2_pr/rppd.sym} 0 -20 0 0 {name=RB w=0.5u l=230.8u model=rppd body=vss spiceprefix=X b=0 m=1 value=119k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rhigh.sym} 300 -330 0 0 {name=RPB2 w=0.5u l=44.1u model=rhigh body=vss spiceprefix=X b=0 m=1 value=131k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -240 0 0 {name=MPB2 l=4u w=12.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=4.35p as=4.35p pd=27u ps=27u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 300 -240 0 1 {name=l9 lab=vdd text_size_0=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -120 0 0 {name=MNB1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -240 0 0 {name=MS1 l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -120 0 0 {name=MS2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -20 0 0 {name=MS3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {sg13g2_pr/rppd.sym} 1800 -330 0 0 {name=RPB3 w=0.5u l=115.4u model=rppd body=vss spiceprefix=X b=0 m=1 value=59.4k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -240 0 0 {name=MPB3 l=4u w=25.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X ad=6.53p as=6.53p pd=40.4u ps=40.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 1800 -240 0 1 {name=l10 lab=vdd text_size_0=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -120 0 0 {name=MNS l=6u w=46.92u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=12p as=12p pd=72.4u ps=72.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 1800 -120 0 1 {name=l11 lab=vss text_size_0=0}
C {sg13g2_pr/rppd.sym} 1800 -20 0 0 {name=RNS w=0.5u l=98.4u model=rppd body=vss spiceprefix=X b=0 m=1 value=50.7k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rhigh.sym} 2120 -330 0 0 {name=RPB4 w=0.5u l=88.2u model=rhigh body=vss spiceprefix=X b=0 m=1 value=261k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -240 0 0 {name=MPB4 l=4u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=2.18p as=2.18p pd=13.5u ps=13.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 2120 -240 0 1 {name=l12 lab=vdd text_size_0=0}
C {sg13g2_pr/rppd.sym} 2120 -120 0 0 {name=RF1 w=0.5u l=430.8u model=rppd body=vss spiceprefix=X b=0 m=1 value=221k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rhigh.sym} 2120 -20 0 0 {name=RF2 w=0.5u l=82.4u model=rhigh body=vss spiceprefix=X b=0 m=1 value=244k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 1420 -330 0 0 {name=RPCB w=0.5u l=1038u model=rppd body=vss spiceprefix=X b=0 m=1 value=533k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -240 0 0 {name=MPCB l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 1420 -240 0 1 {name=l13 lab=vdd text_size_0=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -120 0 0 {name=MNB3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -240 0 0 {name=MS4 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 1080 -240 0 1 {name=l14 lab=vss text_size_0=0}
C {devices/lab_wire.sym} 0 -280 0 0 {name=l15 lab=spb1}
C {devices/lab_wire.sym} 300 -280 0 0 {name=l16 lab=spb2}
C {devices/lab_wire.sym} 80 -200 0 0 {name=l17 lab=pbias}
C {devices/lab_wire.sym} 260 -180 0 0 {name=l18 lab=nbias}
C {devices/lab_wire.sym} 0 -60 0 0 {name=l19 lab=snb2}
C {devices/lab_pin.sym} 600 -240 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l21 lab=nbias}
C {devices/lab_wire.sym} 740 -180 0 0 {name=l22 lab=st}
C {devices/lab_pin.sym} 960 -80 0 0 {name=l23 lab=pbias}
C {devices/lab_pin.sym} 1080 -180 0 1 {name=l24 lab=nsink}
C {devices/lab_wire.sym} 1420 -280 0 0 {name=l25 lab=spcb}
C {devices/lab_wire.sym} 1420 -160 0 0 {name=l26 lab=pcas}
C {devices/lab_pin.sym} 1380 -120 0 0 {name=l27 lab=nbias}
C {devices/lab_wire.sym} 1800 -280 0 0 {name=l28 lab=spb3}
C {devices/lab_pin.sym} 1760 -240 0 0 {name=l29 lab=pbias}
C {devices/lab_wire.sym} 1800 -160 0 0 {name=l30 lab=nsink}
C {devices/lab_wire.sym} 1800 -60 0 0 {name=l31 lab=sns}
C {devices/lab_wire.sym} 2120 -280 0 0 {name=l32 lab=spb4}
C {devices/lab_pin.sym} 2080 -240 0 0 {name=l33 lab=pbias}
C {devices/lab_wire.sym} 2120 -170 0 0 {name=l34 lab=fref}
C {devices/lab_wire.sym} 2120 -70 0 0 {name=l35 lab=fmid}
C {sg13g2_pr/cap_cmim.sym} 2600 -110 0 0 {name=CREF model=cap_cmim w=21.6u l=21.6u m=1 spiceprefix=X text_size_6=0 text_size_5=0}
T {OTA bias} -400 -640 0 0 0.4 0.4 {}
T {constant-gm core, start-up, and the replica and reference branches that set nsink, pcas and fref} -400 -590 0 0 0.25 0.25 {}
T {constant-gm core} -100 -520 0 0 0.3 0.3 {}
T {start-up} 600 -520 0 0 0.3 0.3 {}
T {cascode bias} 1380 -520 0 0 0.3 0.3 {}
T {sink replica} 1760 -520 0 0 0.3 0.3 {}
T {fold reference} 2080 -520 0 0 0.3 0.3 {}
T {rhigh for a flatter
tail current} -330 -345 0 0 0.25 0.25 {}
T {1 uA unit} -330 -255 0 0 0.25 0.25 {}
T {8x MNB1} -330 -135 0 0 0.25 0.25 {}
T {sets 1 uA} -330 -35 0 0 0.25 0.25 {}
T {diode} 410 -135 0 0 0.25 0.25 {}
T {weak pull-up} 750 -265 0 0 0.25 0.25 {}
T {off once biased} 750 -135 0 0 0.25 0.25 {}
T {start-up kick
on pbias} 1070 -45 0 0 0.25 0.25 {}
T {lifts nsink before
the tails fill f1 f2} 1180 -255 0 0 0.25 0.25 {}
T {MS4 and CREF are netlisted last so that the
other devices keep their mismatch draws} 1100 20 0 0 0.25 0.25 {}
T {drop gives MP1 its
VSD at ss} 1570 -345 0 0 0.25 0.25 {}
T {1/16 the density
of MPC} 1530 -255 0 0 0.25 0.25 {}
T {0.5 uA} 1530 -135 0 0 0.25 0.25 {}
T {2 uA copy} 1950 -345 0 0 0.25 0.25 {}
T {settles the sink
gate in 1 us} 1910 -255 0 0 0.25 0.25 {}
T {1/3.41 of a sink} 1910 -135 0 0 0.25 0.25 {}
T {fold level 0.25 V} 2270 -135 0 0 0.25 0.25 {}
T {rhigh keeps it flat
over temperature} 2270 -35 0 0 0.25 0.25 {}
T {0.7 pF holds fref still. Without it the
booster tails move fref through MB21 and
MB22, and the boosters keep 38 deg of
phase margin at ss instead of 63} 2240 110 0 0 0.25 0.25 {}
T {undrawn bulks are at vss (NMOS) and vdd (PMOS)} -400 130 0 0 0.25 0.25 {}
