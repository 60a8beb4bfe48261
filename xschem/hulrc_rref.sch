v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1280 150 -1280 120 {}
N -1280 260 -1280 290 {}
N -1280 120 -1280 60 {}
N -1280 290 -1280 340 {}
N -1320 150 -1320 205 {}
N -1320 205 -1320 260 {}
N -1400 205 -1320 205 {}
N -1280 180 -1280 205 {}
N -1280 205 -1280 230 {}
N -1280 205 -1240 205 {}
N -980 150 -980 120 {}
N -980 260 -980 290 {}
N -980 120 -980 60 {}
N -980 290 -980 340 {}
N -1020 150 -1020 205 {}
N -1020 205 -1020 260 {}
N -1100 205 -1020 205 {}
N -980 180 -980 205 {}
N -980 205 -980 230 {}
N -980 205 -940 205 {}
N -680 150 -680 120 {}
N -680 260 -680 290 {}
N -680 120 -680 60 {}
N -680 290 -680 340 {}
N -720 150 -720 205 {}
N -720 205 -720 260 {}
N -800 205 -720 205 {}
N -680 180 -680 205 {}
N -680 205 -680 230 {}
N -680 205 -640 205 {}
N -1400 60 -1280 60 {}
N -1280 60 -980 60 {}
N -980 60 -680 60 {}
N -1400 340 -1280 340 {}
N -1280 340 -980 340 {}
N -980 340 -680 340 {}
N -680 340 -470 340 {}
N -470 340 -420 340 {}
N -420 320 -420 340 {}
N -420 260 -420 240 {}
N -420 240 -470 240 {}
N -470 240 -470 340 {}
N 700 40 700 0 {}
N 700 100 700 140 {}
N 700 180 700 140 {}
N 700 240 700 280 {}
N -200 0 0 0 {}
N 0 0 700 0 {}
N 0 0 0 40 {}
N 0 100 0 140 {}
N 0 140 0 180 {}
N 0 140 560 140 {}
N 560 140 700 140 {}
N 0 240 0 280 {}
N 0 280 560 280 {}
N 560 280 700 280 {}
N 0 380 0 400 {}
N 0 460 0 480 {}
N 0 540 0 560 {}
N 0 620 0 640 {}
N 0 700 0 720 {}
N 0 780 0 800 {}
N 0 800 180 800 {}
N 180 800 180 780 {}
N 180 720 180 700 {}
N 180 640 180 620 {}
N 180 560 180 540 {}
N 180 480 180 460 {}
N 180 400 180 380 {}
N 180 320 180 300 {}
N 180 300 360 300 {}
N 360 300 360 320 {}
N 360 380 360 400 {}
N 360 460 360 480 {}
N 360 540 360 560 {}
N 360 620 360 640 {}
N 360 700 360 720 {}
N 700 530 700 280 {}
N 700 590 700 860 {}
N 0 280 0 320 {}
N 360 780 360 860 {}
N 0 860 360 860 {}
N 360 860 560 860 {}
N 560 860 700 860 {}
N 0 960 0 980 {}
N 0 1040 0 1060 {}
N 0 1120 0 1140 {}
N 0 1200 0 1220 {}
N 0 1280 0 1300 {}
N 0 1360 0 1380 {}
N 0 1440 0 1460 {}
N 0 1520 0 1540 {}
N 0 1540 180 1540 {}
N 180 1540 180 1520 {}
N 180 1460 180 1440 {}
N 180 1380 180 1360 {}
N 180 1300 180 1280 {}
N 180 1220 180 1200 {}
N 180 1140 180 1120 {}
N 180 1060 180 1040 {}
N 180 980 180 960 {}
N 180 900 180 880 {}
N 180 880 360 880 {}
N 360 880 360 900 {}
N 360 960 360 980 {}
N 360 1040 360 1060 {}
N 360 1120 360 1140 {}
N 360 1200 360 1220 {}
N 360 1280 360 1300 {}
N 360 1360 360 1380 {}
N 0 860 0 900 {}
N 700 1120 700 860 {}
N 700 1180 700 1240 {}
N 700 1240 700 1270 {}
N 700 1330 700 1600 {}
N 360 1440 360 1600 {}
N 0 1600 360 1600 {}
N 360 1600 560 1600 {}
N 560 1600 700 1600 {}
N 700 1680 700 1710 {}
N 0 1600 0 1650 {}
N 700 1650 700 1600 {}
N 0 1710 0 1760 {}
N 0 1760 700 1760 {}
N 700 1760 700 1710 {}
N 0 1760 -100 1760 {}
N -980 560 -980 530 {}
N -980 530 -980 500 {}
N -980 670 -980 700 {}
N -980 700 -980 730 {}
N -1020 560 -1020 615 {}
N -1020 615 -1020 670 {}
N -1100 615 -1020 615 {}
N -980 590 -980 615 {}
N -980 615 -980 640 {}
N -980 615 -940 615 {}
N 700 140 1300 140 {}
N 1300 140 1300 170 {}
N 1300 170 1440 170 {}
N 1440 170 1440 50 {}
N 1440 50 1300 50 {}
N 1300 50 1300 80 {}
N 700 280 1300 280 {}
N 1300 280 1300 310 {}
N 1300 310 1440 310 {}
N 1440 310 1440 190 {}
N 1440 190 1300 190 {}
N 1300 190 1300 220 {}
N 700 860 1300 860 {}
N 1300 860 1300 890 {}
N 1300 890 1440 890 {}
N 1440 890 1440 770 {}
N 1440 770 1300 770 {}
N 1300 770 1300 800 {}
C {devices/iopin.sym} -1400 60 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -1400 340 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -200 0 0 1 {name=p3 lab=v_f}
C {devices/ipin.sym} -1400 205 0 0 {name=p4 lab=sel_r1}
C {devices/ipin.sym} -1100 205 0 0 {name=p5 lab=r2_in}
C {devices/ipin.sym} -800 205 0 0 {name=p6 lab=sel_r3}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 150 0 0 {name=MPg1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 260 0 0 {name=MNg1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} -1240 205 0 1 {name=l7 lab=g1}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 150 0 0 {name=MPg2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=1.36p pd=4.68u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 260 0 0 {name=MNg2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} -940 205 0 1 {name=l8 lab=g2}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 150 0 0 {name=MPg3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 260 0 0 {name=MNg3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} -640 205 0 1 {name=l9 lab=g3}
C {sg13g2_pr/ptap1.sym} -420 290 0 0 {name=T1 model=ptap1 spiceprefix=X w=0.78e-6 l=0.78e-6}
C {sg13g2_pr/rhigh.sym} 0 70 0 0 {name=R1 w=2e-6 l=1.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=1.27k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 70 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 700 70 0 1 {name=l10 lab=vss text_size_0=0}
C {devices/lab_pin.sym} 660 70 0 0 {name=l11 lab=g1}
C {sg13g2_pr/rhigh.sym} 0 210 0 0 {name=R2 w=2e-6 l=1.32e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=996
text_size_5=0 text_size_6=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 210 0 0 {name=M2 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=6.8p as=10.2p pd=41.36u ps=62.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 700 210 0 1 {name=l12 lab=vss text_size_0=0}
C {devices/lab_pin.sym} 660 210 0 0 {name=l13 lab=g2}
C {devices/lab_wire.sym} 560 140 0 0 {name=l14 lab=n1}
C {devices/lab_wire.sym} 560 280 0 0 {name=l15 lab=n2}
C {sg13g2_pr/rppd.sym} 0 350 0 0 {name=R2U1 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.58k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 0 430 0 0 {name=R2U2 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.58k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 0 510 0 0 {name=R2U3 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.58k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 0 590 0 0 {name=R2U4 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.58k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 0 670 0 0 {name=R2U5 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.58k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 0 750 0 0 {name=R2U6 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.58k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 180 750 2 1 {name=R2U7 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.58k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 180 670 2 1 {name=R2U8 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.58k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 180 590 2 1 {name=R2U9 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.58k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 180 510 2 1 {name=R2U10 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.58k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 180 430 2 1 {name=R2U11 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.58k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 180 350 2 1 {name=R2U12 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.58k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 360 350 0 0 {name=R2U13 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.58k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 360 430 0 0 {name=R2U14 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.58k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 360 510 0 0 {name=R2U15 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.58k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 360 590 0 0 {name=R2U16 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.58k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 360 670 0 0 {name=R2U17 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.58k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 360 750 0 0 {name=R2U18 w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.58k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 560 0 0 {name=M3 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=6.8p as=10.2p pd=41.36u ps=62.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 700 560 0 1 {name=l16 lab=vss text_size_0=0}
C {devices/lab_pin.sym} 660 560 0 0 {name=l17 lab=g2}
C {devices/lab_wire.sym} 560 860 0 0 {name=l18 lab=n3}
C {sg13g2_pr/rppd.sym} 0 930 0 0 {name=R1U1 w=0.5e-6 l=2.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.59k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 0 1010 0 0 {name=R1U2 w=0.5e-6 l=2.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.59k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 0 1090 0 0 {name=R1U3 w=0.5e-6 l=2.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.59k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 0 1170 0 0 {name=R1U4 w=0.5e-6 l=2.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.59k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 0 1250 0 0 {name=R1U5 w=0.5e-6 l=2.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.59k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 0 1330 0 0 {name=R1U6 w=0.5e-6 l=2.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.59k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 0 1410 0 0 {name=R1U7 w=0.5e-6 l=2.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.59k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 0 1490 0 0 {name=R1U8 w=0.5e-6 l=2.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.59k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 180 1490 2 1 {name=R1U9 w=0.5e-6 l=2.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.59k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 180 1410 2 1 {name=R1U10 w=0.5e-6 l=2.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.59k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 180 1330 2 1 {name=R1U11 w=0.5e-6 l=2.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.59k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 180 1250 2 1 {name=R1U12 w=0.5e-6 l=2.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.59k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 180 1170 2 1 {name=R1U13 w=0.5e-6 l=2.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.59k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 180 1090 2 1 {name=R1U14 w=0.5e-6 l=2.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.59k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 180 1010 2 1 {name=R1U15 w=0.5e-6 l=2.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.59k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 180 930 2 1 {name=R1U16 w=0.5e-6 l=2.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.59k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 360 930 0 0 {name=R1U17 w=0.5e-6 l=2.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.59k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 360 1010 0 0 {name=R1U18 w=0.5e-6 l=2.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.59k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 360 1090 0 0 {name=R1U19 w=0.5e-6 l=2.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.59k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 360 1170 0 0 {name=R1U20 w=0.5e-6 l=2.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.59k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 360 1250 0 0 {name=R1U21 w=0.5e-6 l=2.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.59k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 360 1330 0 0 {name=R1U22 w=0.5e-6 l=2.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.59k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 360 1410 0 0 {name=R1U23 w=0.5e-6 l=2.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.59k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1150 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 700 1150 0 1 {name=l19 lab=vss text_size_0=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1300 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 700 1300 0 1 {name=l20 lab=vss text_size_0=0}
C {devices/lab_wire.sym} 700 1240 0 0 {name=l21 lab=n3s}
C {devices/lab_pin.sym} 660 1150 0 0 {name=l22 lab=g1}
C {devices/lab_pin.sym} 660 1300 0 0 {name=l23 lab=g1}
C {devices/lab_wire.sym} 560 1600 0 0 {name=l24 lab=n4}
C {sg13g2_pr/rsil.sym} 0 1680 0 0 {name=R3 w=1e-6 l=28e-6 model=rsil body=vss spiceprefix=X b=0 m=1 value=203
text_size_5=0 text_size_6=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1680 0 0 {name=M6 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.7p as=3.4p pd=10.68u ps=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 660 1680 0 0 {name=l25 lab=g3}
C {devices/lab_pin.sym} -100 1760 0 0 {name=l26 lab=vss}
T {Reference resistor R_REF} -1400 -160 0 0 0.4 0.4 {}
T {R1, R2 and R3 in series from v_f to vss, each shunted by its own switch that is on when the segment is out} -1400 -110 0 0 0.25 0.25 {}
T {R2 sits high in the string, so its off switches see a negative Vgs when hot} -1400 -80 0 0 0.25 0.25 {}
T {R1 select, static} -1370 20 0 0 0.25 0.25 {}
T {R2 bit, 0.15 ns edges} -1070 20 0 0 0.25 0.25 {}
T {R3 select, static} -770 20 0 0 0.25 0.25 {}
T {substrate tie} -460 370 0 0 0.25 0.25 {}
T {R1 in rhigh, 1.3 kOhm} -420 60 0 0 0.25 0.25 {}
T {R2 in rhigh, 1.0 kOhm} -420 200 0 0 0.25 0.25 {}
T {R2 in rppd,
18 units of 1.56 kOhm} -420 480 0 0 0.25 0.25 {}
T {R1 in rppd,
23 units of 1.57 kOhm,
2.82 um long so that 16 MHz
falls between grid codes} -420 1100 0 0 0.25 0.25 {}
T {contact heads are 9% of
each rppd chain, which holds
the tempco steady across corners} -420 1220 0 0 0.25 0.25 {}
T {R3 in rsil, 0.2 kOhm,
adds +12 ppm/K to R_REF} -420 1670 0 0 0.25 0.25 {}
T {static, small for low leakage} 810 60 0 0 0.25 0.25 {}
T {40 um gives 51 Ohm with 0.9 V of drive} 810 200 0 0 0.25 0.25 {}
T {same as M2} 810 550 0 0 0.25 0.25 {}
T {stacked pair, since n4 sits near vss
where a single device leaks
0.5 nA hot at ff} 810 1190 0 0 0.25 0.25 {}
T {undrawn bulks are at vss} -420 1800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 560 0 0 {name=MPg2b l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=1.36p pd=4.68u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 670 0 0 {name=MNg2b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} -980 500 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} -980 730 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} -1100 615 0 0 {name=l42 lab=g2}
C {devices/lab_pin.sym} -940 615 0 1 {name=l43 lab=g2b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 110 0 0 {name=MD1 l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=3.4p as=6.8p pd=20.68u ps=41.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 1300 110 0 1 {name=l44 lab=vss text_size_0=0}
C {devices/lab_pin.sym} 1260 110 0 0 {name=l45 lab=g2b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 250 0 0 {name=MD2 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=6.8p as=10.2p pd=41.36u ps=62.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 1300 250 0 1 {name=l46 lab=vss text_size_0=0}
C {devices/lab_pin.sym} 1260 250 0 0 {name=l47 lab=g2b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 830 0 0 {name=MD3 l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=3.4p as=6.8p pd=20.68u ps=41.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 1300 830 0 1 {name=l48 lab=vss text_size_0=0}
C {devices/lab_pin.sym} 1260 830 0 0 {name=l49 lab=g2b}
T {dummies switch the other way and take back
the channel charge that M2 and M3 leave on
each node at a bit edge, each with half the
width of the switches on its node} 1150 920 0 0 0.25 0.25 {}
T {dummy drive, one gate after g2} -1100 460 0 0 0.25 0.25 {}
