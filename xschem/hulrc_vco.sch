v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -500 -380 -20 -380 {}
N -20 -380 220 -380 {}
N 220 -380 580 -380 {}
N 580 -380 860 -380 {}
N 860 -380 1140 -380 {}
N 1140 -380 1420 -380 {}
N 1420 -380 1700 -380 {}
N 1700 -380 2000 -380 {}
N 2000 -380 2240 -380 {}
N 2240 -380 2480 -380 {}
N -500 80 -20 80 {}
N -20 80 220 80 {}
N 220 80 580 80 {}
N 580 80 670 80 {}
N 670 80 860 80 {}
N 860 80 950 80 {}
N 950 80 1140 80 {}
N 1140 80 1230 80 {}
N 1230 80 1420 80 {}
N 1420 80 1510 80 {}
N 1510 80 1700 80 {}
N 1700 80 1790 80 {}
N 1790 80 2000 80 {}
N 2000 80 2240 80 {}
N 2240 80 2480 80 {}
N -20 -300 -20 -330 {}
N 220 -300 220 -330 {}
N 220 0 220 30 {}
N -20 -330 -20 -380 {}
N 220 -330 220 -380 {}
N 20 -300 60 -300 {}
N 60 -300 120 -300 {}
N 120 -300 180 -300 {}
N -20 -270 -20 -250 {}
N -20 -250 60 -250 {}
N 60 -250 60 -300 {}
N -20 -250 -20 -180 {}
N -500 -150 -60 -150 {}
N -20 -120 -20 -110 {}
N -20 -110 -20 -90 {}
N -20 -30 -20 80 {}
N 220 -270 220 -120 {}
N 220 -120 220 -50 {}
N 220 -50 220 -30 {}
N 180 0 180 -50 {}
N 180 -50 220 -50 {}
N 220 30 220 80 {}
N 580 -300 580 -330 {}
N 580 0 580 30 {}
N 580 -330 580 -380 {}
N 580 30 580 80 {}
N 580 -270 580 -245 {}
N 580 -245 580 -230 {}
N 580 -70 580 -45 {}
N 580 -45 580 -30 {}
N 540 -200 540 -150 {}
N 540 -150 540 -100 {}
N 580 -170 580 -150 {}
N 580 -150 580 -130 {}
N 580 -150 660 -150 {}
N 660 -150 670 -150 {}
N 670 -150 820 -150 {}
N 670 -150 670 -110 {}
N 670 -50 670 80 {}
N 860 -300 860 -330 {}
N 860 0 860 30 {}
N 860 -330 860 -380 {}
N 860 30 860 80 {}
N 860 -270 860 -245 {}
N 860 -245 860 -230 {}
N 860 -70 860 -45 {}
N 860 -45 860 -30 {}
N 820 -200 820 -150 {}
N 820 -150 820 -100 {}
N 860 -170 860 -150 {}
N 860 -150 860 -130 {}
N 860 -150 940 -150 {}
N 940 -150 950 -150 {}
N 950 -150 1100 -150 {}
N 950 -150 950 -110 {}
N 950 -50 950 80 {}
N 1140 -300 1140 -330 {}
N 1140 0 1140 30 {}
N 1140 -330 1140 -380 {}
N 1140 30 1140 80 {}
N 1140 -270 1140 -245 {}
N 1140 -245 1140 -230 {}
N 1140 -70 1140 -45 {}
N 1140 -45 1140 -30 {}
N 1100 -200 1100 -150 {}
N 1100 -150 1100 -100 {}
N 1140 -170 1140 -150 {}
N 1140 -150 1140 -130 {}
N 1140 -150 1220 -150 {}
N 1220 -150 1230 -150 {}
N 1230 -150 1380 -150 {}
N 1230 -150 1230 -110 {}
N 1230 -50 1230 80 {}
N 1420 -300 1420 -330 {}
N 1420 0 1420 30 {}
N 1420 -330 1420 -380 {}
N 1420 30 1420 80 {}
N 1420 -270 1420 -245 {}
N 1420 -245 1420 -230 {}
N 1420 -70 1420 -45 {}
N 1420 -45 1420 -30 {}
N 1380 -200 1380 -150 {}
N 1380 -150 1380 -100 {}
N 1420 -170 1420 -150 {}
N 1420 -150 1420 -130 {}
N 1420 -150 1500 -150 {}
N 1500 -150 1510 -150 {}
N 1510 -150 1660 -150 {}
N 1510 -150 1510 -110 {}
N 1510 -50 1510 80 {}
N 1700 -300 1700 -330 {}
N 1700 0 1700 30 {}
N 1700 -330 1700 -380 {}
N 1700 30 1700 80 {}
N 1700 -270 1700 -245 {}
N 1700 -245 1700 -230 {}
N 1700 -70 1700 -45 {}
N 1700 -45 1700 -30 {}
N 1660 -200 1660 -150 {}
N 1660 -150 1660 -100 {}
N 1700 -170 1700 -150 {}
N 1700 -150 1700 -130 {}
N 1700 -150 1780 -150 {}
N 1780 -150 1790 -150 {}
N 1790 -150 1960 -150 {}
N 1790 -150 1790 -110 {}
N 1790 -50 1790 80 {}
N 500 -150 540 -150 {}
N 2000 -200 2000 -230 {}
N 2000 -100 2000 -70 {}
N 2000 -230 2000 -380 {}
N 2000 -70 2000 80 {}
N 1960 -200 1960 -150 {}
N 1960 -150 1960 -100 {}
N 2000 -170 2000 -150 {}
N 2000 -150 2000 -130 {}
N 2000 -150 2100 -150 {}
N 2100 -150 2200 -150 {}
N 2240 -200 2240 -230 {}
N 2240 -100 2240 -70 {}
N 2240 -230 2240 -380 {}
N 2240 -70 2240 80 {}
N 2200 -200 2200 -150 {}
N 2200 -150 2200 -100 {}
N 2240 -170 2240 -150 {}
N 2240 -150 2240 -130 {}
N 2240 -150 2340 -150 {}
N 2340 -150 2440 -150 {}
N 2480 -200 2480 -230 {}
N 2480 -100 2480 -70 {}
N 2480 -230 2480 -380 {}
N 2480 -70 2480 80 {}
N 2440 -200 2440 -150 {}
N 2440 -150 2440 -100 {}
N 2480 -170 2480 -150 {}
N 2480 -150 2480 -130 {}
N 2480 -150 2580 -150 {}
C {devices/iopin.sym} -500 -380 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 80 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -500 -150 0 0 {name=p3 lab=v_c}
C {devices/opin.sym} 2580 -150 0 0 {name=p4 lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 1 {name=MP0 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 -150 0 0 {name=M1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} -20 -150 0 1 {name=l5 lab=vss text_size_0=0}
C {sg13g2_pr/rppd.sym} -20 -60 0 0 {name=R1 w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=103k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MP1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN0 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_wire.sym} 120 -300 0 0 {name=l6 lab=pbias}
C {devices/lab_wire.sym} -20 -110 0 0 {name=l7 lab=source}
C {devices/lab_wire.sym} 220 -120 0 0 {name=l8 lab=nbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -300 0 0 {name=MPS1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 0 {name=MPR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 580 -200 0 1 {name=l9 lab=vdd text_size_0=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -100 0 0 {name=MNR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 580 -100 0 1 {name=l10 lab=vss text_size_0=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=MNS1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {sg13g2_pr/cap_cmim.sym} 670 -80 0 0 {name=C1 model=cap_cmim w=2.1e-6 l=2.1e-6 m=1 spiceprefix=X text_size_6=0 text_size_5=0}
C {devices/lab_wire.sym} 580 -245 0 0 {name=l11 lab=top1}
C {devices/lab_wire.sym} 580 -45 0 0 {name=l12 lab=foot1}
C {devices/lab_pin.sym} 540 -300 0 0 {name=l13 lab=pbias}
C {devices/lab_pin.sym} 540 0 0 0 {name=l14 lab=nbias}
C {devices/lab_wire.sym} 660 -150 0 0 {name=l15 lab=ring1}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -300 0 0 {name=MPS2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -200 0 0 {name=MPR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 860 -200 0 1 {name=l16 lab=vdd text_size_0=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -100 0 0 {name=MNR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 860 -100 0 1 {name=l17 lab=vss text_size_0=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MNS2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {sg13g2_pr/cap_cmim.sym} 950 -80 0 0 {name=C2 model=cap_cmim w=2.1e-6 l=2.1e-6 m=1 spiceprefix=X text_size_6=0 text_size_5=0}
C {devices/lab_wire.sym} 860 -245 0 0 {name=l18 lab=top2}
C {devices/lab_wire.sym} 860 -45 0 0 {name=l19 lab=foot2}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l20 lab=pbias}
C {devices/lab_pin.sym} 820 0 0 0 {name=l21 lab=nbias}
C {devices/lab_wire.sym} 940 -150 0 0 {name=l22 lab=ring2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -300 0 0 {name=MPS3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -200 0 0 {name=MPR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 1140 -200 0 1 {name=l23 lab=vdd text_size_0=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -100 0 0 {name=MNR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 1140 -100 0 1 {name=l24 lab=vss text_size_0=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=MNS3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {sg13g2_pr/cap_cmim.sym} 1230 -80 0 0 {name=C3 model=cap_cmim w=2.1e-6 l=2.1e-6 m=1 spiceprefix=X text_size_6=0 text_size_5=0}
C {devices/lab_wire.sym} 1140 -245 0 0 {name=l25 lab=top3}
C {devices/lab_wire.sym} 1140 -45 0 0 {name=l26 lab=foot3}
C {devices/lab_pin.sym} 1100 -300 0 0 {name=l27 lab=pbias}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l28 lab=nbias}
C {devices/lab_wire.sym} 1220 -150 0 0 {name=l29 lab=ring3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MPS4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MPR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l30 lab=vdd text_size_0=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=MNR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l31 lab=vss text_size_0=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNS4 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {sg13g2_pr/cap_cmim.sym} 1510 -80 0 0 {name=C4 model=cap_cmim w=2.1e-6 l=2.1e-6 m=1 spiceprefix=X text_size_6=0 text_size_5=0}
C {devices/lab_wire.sym} 1420 -245 0 0 {name=l32 lab=top4}
C {devices/lab_wire.sym} 1420 -45 0 0 {name=l33 lab=foot4}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l34 lab=pbias}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l35 lab=nbias}
C {devices/lab_wire.sym} 1500 -150 0 0 {name=l36 lab=ring4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -300 0 0 {name=MPS5 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -200 0 0 {name=MPR5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 1700 -200 0 1 {name=l37 lab=vdd text_size_0=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -100 0 0 {name=MNR5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 1700 -100 0 1 {name=l38 lab=vss text_size_0=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MNS5 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {sg13g2_pr/cap_cmim.sym} 1790 -80 0 0 {name=C5 model=cap_cmim w=2.1e-6 l=2.1e-6 m=1 spiceprefix=X text_size_6=0 text_size_5=0}
C {devices/lab_wire.sym} 1700 -245 0 0 {name=l39 lab=top5}
C {devices/lab_wire.sym} 1700 -45 0 0 {name=l40 lab=foot5}
C {devices/lab_pin.sym} 1660 -300 0 0 {name=l41 lab=pbias}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l42 lab=nbias}
C {devices/lab_wire.sym} 1780 -150 0 0 {name=l43 lab=ring5}
C {devices/lab_pin.sym} 500 -150 0 0 {name=l44 lab=ring5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -200 0 0 {name=MPB1 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -100 0 0 {name=MNB1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_wire.sym} 2100 -150 0 0 {name=l45 lab=slow}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 -200 0 0 {name=MPB2 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 -100 0 0 {name=MNB2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_wire.sym} 2340 -150 0 0 {name=l46 lab=sharp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -200 0 0 {name=MPB3 l=0.13u w=2.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.7616p as=0.7616p pd=5.16u ps=5.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 -100 0 0 {name=MNB3 l=0.13u w=1.48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.5032p as=0.5032p pd=3.64u ps=3.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
T {Five-stage current-starved ring VCO} -500 -560 0 0 0.4 0.4 {}
T {v_c sets a current through M1 and R1, which MP0 and MN0 copy into every stage} -500 -510 0 0 0.25 0.25 {}
T {V to I} -40 -460 0 0 0.3 0.3 {}
T {ring} 520 -460 0 0 0.3 0.3 {}
T {level-restoring buffer} 1940 -460 0 0 0.3 0.3 {}
T {diode, mirrors 1 to 1} -460 -320 0 0 0.25 0.25 {}
T {long L holds the ff 85 C
floor below 8 MHz} -460 -210 0 0 0.25 0.25 {}
T {about 104 kOhm,
sets the gain} -300 -70 0 0 0.25 0.25 {}
T {copy of MP0} 310 -310 0 0 0.25 0.25 {}
T {diode for the NMOS
starving side} 310 -10 0 0 0.25 0.25 {}
T {MPS and MNS starve every stage and set its current. MPS copies MP0 and MNS copies MN0.
MPR is twice MNR for similar edges.
C1 to C5 are 6.6 fF each, for 38 MHz at ss with vdd - 0.25 V.} 520 130 0 0 0.25 0.25 {}
T {MPB1 has a long L to limit crowbar current on slow ring edges
MPB2 and MNB2 have inv_1 sizes
MPB3 and MNB3 have inv_2 sizes, for the flop, buf_4 and the wire} 1940 130 0 0 0.25 0.25 {}
T {undrawn bulks are at vss (NMOS)
and vdd (PMOS)} -500 130 0 0 0.25 0.25 {}
