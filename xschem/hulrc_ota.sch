v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -350 -330 -350 -360 {}
N 350 -330 350 -360 {}
N -1160 -400 -1160 -430 {}
N -1160 -200 -1160 -170 {}
N -1420 -400 -1420 -430 {}
N -1420 -200 -1420 -170 {}
N 1160 -400 1160 -430 {}
N 1160 -200 1160 -170 {}
N 1420 -400 1420 -430 {}
N 1420 -200 1420 -170 {}
N -1600 -720 -1290 -720 {}
N -1290 -720 -900 -720 {}
N -900 -720 -350 -720 {}
N -350 -720 350 -720 {}
N 350 -720 900 -720 {}
N 900 -720 1290 -720 {}
N -1600 400 -1420 400 {}
N -1420 400 -1160 400 {}
N -1160 400 -350 400 {}
N -350 400 350 400 {}
N 350 400 650 400 {}
N 650 400 1160 400 {}
N 1160 400 1420 400 {}
N -350 -720 -350 -680 {}
N -900 -720 -900 -680 {}
N -1290 -720 -1290 -680 {}
N -350 340 -350 400 {}
N -1160 -170 -1160 400 {}
N -1420 -170 -1420 400 {}
N 350 -720 350 -680 {}
N 900 -720 900 -680 {}
N 1290 -720 1290 -680 {}
N 350 340 350 400 {}
N 1160 -170 1160 400 {}
N 1420 -170 1420 400 {}
N -350 -620 -350 -600 {}
N -350 -600 -350 -590 {}
N -350 -530 -350 -480 {}
N -350 -480 -350 -360 {}
N -350 -300 -350 -200 {}
N -350 -200 -350 -130 {}
N -350 -130 -350 170 {}
N -350 230 -350 260 {}
N -350 260 -350 280 {}
N -900 -620 -900 -600 {}
N -900 -600 -900 -590 {}
N -900 -220 -900 -160 {}
N -900 -160 -900 -130 {}
N -900 -130 -900 -100 {}
N -900 -40 -900 0 {}
N -1290 -620 -1290 -600 {}
N -1290 -600 -1290 -590 {}
N -1290 -530 -1290 -480 {}
N -1160 -430 -1160 -480 {}
N -1160 -480 -1290 -480 {}
N -1290 -480 -1370 -480 {}
N -1370 -480 -1420 -480 {}
N -1420 -480 -1420 -430 {}
N -1160 -370 -1160 -300 {}
N -1160 -300 -1160 -230 {}
N -1420 -370 -1420 -300 {}
N -1420 -300 -1420 -230 {}
N -1200 -200 -1340 -200 {}
N -1340 -200 -1380 -200 {}
N -1420 -300 -1400 -300 {}
N -1400 -300 -1340 -300 {}
N -1340 -300 -1340 -200 {}
N -1160 -300 -1040 -300 {}
N -1040 -300 -1040 -70 {}
N -1040 -70 -1000 -70 {}
N -1000 -70 -940 -70 {}
N 350 -620 350 -600 {}
N 350 -600 350 -590 {}
N 350 -530 350 -480 {}
N 350 -480 350 -360 {}
N 350 -300 350 -200 {}
N 350 -200 350 90 {}
N 350 90 350 170 {}
N 350 230 350 260 {}
N 350 260 350 280 {}
N 900 -620 900 -600 {}
N 900 -600 900 -590 {}
N 900 -220 900 -160 {}
N 900 -160 900 -100 {}
N 900 -40 900 0 {}
N 1290 -620 1290 -600 {}
N 1290 -600 1290 -590 {}
N 1290 -530 1290 -480 {}
N 1160 -430 1160 -480 {}
N 1160 -480 1290 -480 {}
N 1290 -480 1370 -480 {}
N 1370 -480 1420 -480 {}
N 1420 -480 1420 -430 {}
N 1160 -370 1160 -300 {}
N 1160 -300 1160 -230 {}
N 1420 -370 1420 -300 {}
N 1420 -300 1420 -230 {}
N 1200 -200 1340 -200 {}
N 1340 -200 1380 -200 {}
N 1420 -300 1400 -300 {}
N 1400 -300 1340 -300 {}
N 1340 -300 1340 -200 {}
N 1160 -300 1040 -300 {}
N 1040 -300 1040 -70 {}
N 1040 -70 1000 -70 {}
N 1000 -70 940 -70 {}
N 900 -160 800 -160 {}
N 800 -160 730 -160 {}
N 730 -160 650 -160 {}
N 730 -160 730 -130 {}
N 650 -160 650 -130 {}
N 650 -70 650 -40 {}
N 650 -40 650 400 {}
N 650 -40 730 -40 {}
N 730 -40 730 -70 {}
N -350 -480 -200 -480 {}
N -200 -480 -30 -480 {}
N 30 -480 200 -480 {}
N 200 -480 350 -480 {}
N -135 -440 -95 -440 {}
N -95 -440 95 -440 {}
N -135 -220 -95 -220 {}
N -95 -220 95 -220 {}
N -95 -330 -200 -330 {}
N -200 -330 -310 -330 {}
N 95 -330 200 -330 {}
N 200 -330 310 -330 {}
N -350 -130 -95 -130 {}
N -95 -130 95 -130 {}
N -95 90 95 90 {}
N 95 90 350 90 {}
N -95 -20 -200 -20 {}
N 95 -20 200 -20 {}
N -900 -530 -900 -515 {}
N -900 -515 -800 -515 {}
N -800 -515 -730 -515 {}
N -730 -515 -540 -515 {}
N -730 -405 -820 -405 {}
N -820 -405 -900 -405 {}
N -900 -405 -900 -280 {}
N -540 -405 -480 -405 {}
N -730 -295 -540 -295 {}
N -540 -295 -480 -295 {}
N 900 -530 900 -490 {}
N 900 -420 900 -280 {}
N -95 -360 -95 -330 {}
N -95 -330 -95 -300 {}
N -95 -420 -95 -440 {}
N -95 -240 -95 -220 {}
N 95 -360 95 -330 {}
N 95 -330 95 -300 {}
N 95 -420 95 -440 {}
N 95 -240 95 -220 {}
N -95 -440 95 -440 {}
N -95 -220 95 -220 {}
N -95 -50 -95 -20 {}
N -95 -20 -95 10 {}
N -95 -110 -95 -130 {}
N -95 70 -95 90 {}
N 95 -50 95 -20 {}
N 95 -20 95 10 {}
N 95 -110 95 -130 {}
N 95 70 95 90 {}
N -95 -130 95 -130 {}
N -95 90 95 90 {}
N -730 -435 -730 -405 {}
N -730 -405 -730 -375 {}
N -730 -495 -730 -515 {}
N -730 -315 -730 -295 {}
N -540 -435 -540 -405 {}
N -540 -405 -540 -375 {}
N -540 -495 -540 -515 {}
N -540 -315 -540 -295 {}
N -730 -515 -540 -515 {}
N -730 -295 -540 -295 {}
C {devices/iopin.sym} -1600 -720 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -1600 400 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -1600 -960 0 0 {name=p3 lab=chop}
C {devices/ipin.sym} -1600 -935 0 0 {name=p4 lab=chop_b}
C {devices/ipin.sym} -1600 -910 0 0 {name=p5 lab=pbias}
C {devices/ipin.sym} -1600 -885 0 0 {name=p6 lab=nsink}
C {devices/ipin.sym} -1600 -860 0 0 {name=p7 lab=pcas}
C {devices/ipin.sym} -1600 -835 0 0 {name=p8 lab=fref}
C {devices/ipin.sym} -1600 -810 0 0 {name=p9 lab=inp}
C {devices/ipin.sym} -1600 -785 0 0 {name=p10 lab=inn}
C {devices/opin.sym} 1700 -160 0 0 {name=p11 lab=v_c}
C {sg13g2_pr/rppd.sym} -350 -650 0 0 {name=RT1 w=2u l=219.2u model=rppd body=vss spiceprefix=X b=0 m=1 value=28.4k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/sg13_lv_pmos.sym} -330 -560 0 1 {name=MT1 l=4u w=341u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X ad=65.2p as=65.2p pd=390u ps=390u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} -350 -560 0 1 {name=l12 lab=vdd text_size_0=0}
C {sg13g2_pr/sg13_lv_pmos.sym} -330 -330 0 1 {name=MI1 l=2u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X ad=30.6p as=30.6p pd=186u ps=186u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {sg13g2_pr/rppd.sym} 0 -480 3 0 {name=RD w=1u l=202u model=rppd body=vss spiceprefix=X b=0 m=1 value=52.2k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 350 -650 0 0 {name=RT2 w=2u l=219.2u model=rppd body=vss spiceprefix=X b=0 m=1 value=28.4k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 330 -560 0 0 {name=MT2 l=4u w=341u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X ad=65.2p as=65.2p pd=390u ps=390u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 350 -560 0 1 {name=l13 lab=vdd text_size_0=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 330 -330 0 0 {name=MI2 l=2u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X ad=30.6p as=30.6p pd=186u ps=186u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {sg13g2_pr/sg13_lv_nmos.sym} -330 200 0 1 {name=MN1 l=6u w=170u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X ad=36.1p as=36.1p pd=216u ps=216u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} -350 200 0 1 {name=l14 lab=vss text_size_0=0}
C {sg13g2_pr/rppd.sym} -350 310 0 0 {name=RN1 w=2u l=108.6u model=rppd body=vss spiceprefix=X b=0 m=1 value=14.1k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 200 0 0 {name=MN2 l=6u w=170u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X ad=36.1p as=36.1p pd=216u ps=216u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 350 200 0 1 {name=l15 lab=vss text_size_0=0}
C {sg13g2_pr/rppd.sym} 350 310 0 0 {name=RN2 w=2u l=108.6u model=rppd body=vss spiceprefix=X b=0 m=1 value=14.1k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/sg13_lv_nmos.sym} -115 -390 0 0 {name=MCI1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=1.36p pd=4.68u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} -95 -390 0 1 {name=l16 lab=vss text_size_0=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 75 -270 2 1 {name=MCI2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=1.36p pd=4.68u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 95 -270 0 1 {name=l17 lab=vss text_size_0=0}
C {sg13g2_pr/sg13_lv_nmos.sym} -115 -270 2 1 {name=MCI3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=1.36p pd=4.68u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} -95 -270 0 1 {name=l18 lab=vss text_size_0=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 75 -390 0 0 {name=MCI4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=1.36p pd=4.68u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 95 -390 0 1 {name=l19 lab=vss text_size_0=0}
C {sg13g2_pr/sg13_lv_nmos.sym} -115 -80 0 0 {name=MCF1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} -95 -80 0 1 {name=l20 lab=vss text_size_0=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 75 40 2 1 {name=MCF2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 95 40 0 1 {name=l21 lab=vss text_size_0=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 75 -80 0 0 {name=MCF3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 95 -80 0 1 {name=l22 lab=vss text_size_0=0}
C {sg13g2_pr/sg13_lv_nmos.sym} -115 40 2 1 {name=MCF4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} -95 40 0 1 {name=l23 lab=vss text_size_0=0}
C {sg13g2_pr/rppd.sym} -900 -650 0 0 {name=RP1 w=1u l=131.9u model=rppd body=vss spiceprefix=X b=0 m=1 value=34.1k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/sg13_lv_pmos.sym} -920 -560 0 0 {name=MP1 l=6u w=10.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=3.57p as=3.57p pd=21.68u ps=21.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} -900 -560 0 1 {name=l24 lab=vdd text_size_0=0}
C {sg13g2_pr/sg13_lv_pmos.sym} -920 -250 0 0 {name=MPC1 l=2u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=10.9p as=10.9p pd=65.4u ps=65.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} -900 -250 0 1 {name=l25 lab=vdd text_size_0=0}
C {sg13g2_pr/sg13_lv_nmos.sym} -920 -70 0 0 {name=MC1 l=3u w=120u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X ad=25.5p as=25.5p pd=153u ps=153u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} -900 -70 0 1 {name=l26 lab=vss text_size_0=0}
C {sg13g2_pr/rppd.sym} 900 -650 0 0 {name=RP2 w=1u l=131.9u model=rppd body=vss spiceprefix=X b=0 m=1 value=34.1k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -560 0 1 {name=MP2 l=6u w=10.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=3.57p as=3.57p pd=21.68u ps=21.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 900 -560 0 1 {name=l27 lab=vdd text_size_0=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -250 0 1 {name=MPC2 l=2u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=10.9p as=10.9p pd=65.4u ps=65.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 900 -250 0 1 {name=l28 lab=vdd text_size_0=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -70 0 1 {name=MC2 l=3u w=120u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X ad=25.5p as=25.5p pd=153u ps=153u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 900 -70 0 1 {name=l29 lab=vss text_size_0=0}
C {sg13g2_pr/sg13_lv_pmos.sym} -750 -465 2 1 {name=MCM1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=1.36p as=2.72p pd=9.36u ps=18.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} -730 -465 0 1 {name=l30 lab=vdd text_size_0=0}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -345 0 0 {name=MCM2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=1.36p as=2.72p pd=9.36u ps=18.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} -540 -345 0 1 {name=l31 lab=vdd text_size_0=0}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -465 2 1 {name=MCM3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=1.36p as=2.72p pd=9.36u ps=18.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} -540 -465 0 1 {name=l32 lab=vdd text_size_0=0}
C {sg13g2_pr/sg13_lv_pmos.sym} -750 -345 0 0 {name=MCM4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=1.36p as=2.72p pd=9.36u ps=18.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} -730 -345 0 1 {name=l33 lab=vdd text_size_0=0}
C {sg13g2_pr/cap_cmim.sym} 650 -100 0 0 {name=CI1 model=cap_cmim w=58.4u l=58.4u m=1 spiceprefix=X text_size_6=0 text_size_5=0}
C {sg13g2_pr/cap_cmim.sym} 730 -100 0 0 {name=CI2 model=cap_cmim w=58.4u l=58.4u m=1 spiceprefix=X text_size_6=0 text_size_5=0}
C {sg13g2_pr/rppd.sym} -1290 -650 0 0 {name=RBT1 w=0.5u l=646.2u model=rppd body=vss spiceprefix=X b=0 m=1 value=332k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/sg13_lv_pmos.sym} -1310 -560 0 0 {name=MBT1 l=4u w=4.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=1.56p as=1.56p pd=9.88u ps=9.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} -1290 -560 0 1 {name=l34 lab=vdd text_size_0=0}
C {sg13g2_pr/sg13_lv_pmos.sym} -1140 -400 0 1 {name=MB11 l=4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X ad=8.16p as=8.16p pd=50u ps=50u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {sg13g2_pr/sg13_lv_nmos.sym} -1180 -200 0 0 {name=MB31 l=8u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=5.44p as=5.44p pd=33.4u ps=33.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {sg13g2_pr/sg13_lv_pmos.sym} -1440 -400 0 0 {name=MB21 l=4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X ad=8.16p as=8.16p pd=50u ps=50u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -200 0 1 {name=MB41 l=8u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=5.44p as=5.44p pd=33.4u ps=33.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {sg13g2_pr/rppd.sym} 1290 -650 0 0 {name=RBT2 w=0.5u l=646.2u model=rppd body=vss spiceprefix=X b=0 m=1 value=332k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1310 -560 0 1 {name=MBT2 l=4u w=4.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=1.56p as=1.56p pd=9.88u ps=9.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_pin.sym} 1290 -560 0 1 {name=l35 lab=vdd text_size_0=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -400 0 0 {name=MB12 l=4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X ad=8.16p as=8.16p pd=50u ps=50u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -200 0 1 {name=MB32 l=8u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=5.44p as=5.44p pd=33.4u ps=33.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -400 0 1 {name=MB22 l=4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X ad=8.16p as=8.16p pd=50u ps=50u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=MB42 l=8u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=5.44p as=5.44p pd=33.4u ps=33.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"
text_size_3=0}
C {devices/lab_wire.sym} -350 -600 0 0 {name=l36 lab=st1}
C {devices/lab_pin.sym} -310 -560 0 1 {name=l37 lab=pbias}
C {devices/lab_wire.sym} -350 -200 0 0 {name=l38 lab=a1}
C {devices/lab_pin.sym} -310 200 0 1 {name=l39 lab=nsink}
C {devices/lab_wire.sym} -350 260 0 0 {name=l40 lab=sn1}
C {devices/lab_wire.sym} -900 -600 0 0 {name=l41 lab=sr1}
C {devices/lab_pin.sym} -940 -560 0 0 {name=l42 lab=o1}
C {devices/lab_pin.sym} -940 -250 0 0 {name=l43 lab=pcas}
C {devices/lab_pin.sym} -900 0 0 1 {name=l44 lab=f1}
C {devices/lab_wire.sym} -1290 -600 0 0 {name=l45 lab=sbt1}
C {devices/lab_pin.sym} -1330 -560 0 0 {name=l46 lab=pbias}
C {devices/lab_wire.sym} -1370 -480 0 1 {name=l47 lab=tb1}
C {devices/lab_pin.sym} -1120 -400 0 1 {name=l48 lab=f1}
C {devices/lab_pin.sym} -1460 -400 0 0 {name=l49 lab=fref}
C {devices/lab_wire.sym} -1400 -300 0 1 {name=l50 lab=bd1}
C {devices/lab_wire.sym} -1000 -70 0 1 {name=l51 lab=bo1}
C {devices/lab_wire.sym} 350 -600 0 0 {name=l52 lab=st2}
C {devices/lab_pin.sym} 310 -560 0 0 {name=l53 lab=pbias}
C {devices/lab_wire.sym} 350 -200 0 0 {name=l54 lab=a2}
C {devices/lab_pin.sym} 310 200 0 0 {name=l55 lab=nsink}
C {devices/lab_wire.sym} 350 260 0 0 {name=l56 lab=sn2}
C {devices/lab_wire.sym} 900 -600 0 0 {name=l57 lab=sr2}
C {devices/lab_pin.sym} 940 -560 0 1 {name=l58 lab=o1}
C {devices/lab_pin.sym} 940 -250 0 1 {name=l59 lab=pcas}
C {devices/lab_pin.sym} 900 0 0 0 {name=l60 lab=f2}
C {devices/lab_wire.sym} 1290 -600 0 0 {name=l61 lab=sbt2}
C {devices/lab_pin.sym} 1330 -560 0 1 {name=l62 lab=pbias}
C {devices/lab_wire.sym} 1370 -480 0 0 {name=l63 lab=tb2}
C {devices/lab_pin.sym} 1120 -400 0 0 {name=l64 lab=f2}
C {devices/lab_pin.sym} 1460 -400 0 1 {name=l65 lab=fref}
C {devices/lab_wire.sym} 1400 -300 0 0 {name=l66 lab=bd2}
C {devices/lab_wire.sym} 1000 -70 0 0 {name=l67 lab=bo2}
C {devices/lab_wire.sym} -900 -130 0 1 {name=l68 lab=o1}
C {devices/lab_wire.sym} 800 -160 0 0 {name=l69 lab=v_c}
C {devices/lab_wire.sym} -200 -480 0 1 {name=l70 lab=s1}
C {devices/lab_wire.sym} 200 -480 0 0 {name=l71 lab=s2}
C {devices/lab_pin.sym} -135 -440 0 0 {name=l72 lab=inp}
C {devices/lab_pin.sym} -135 -220 0 0 {name=l73 lab=inn}
C {devices/lab_wire.sym} -200 -330 0 1 {name=l74 lab=g1}
C {devices/lab_wire.sym} 200 -330 0 0 {name=l75 lab=g2}
C {devices/lab_pin.sym} -200 -20 0 0 {name=l76 lab=f1}
C {devices/lab_pin.sym} 200 -20 0 1 {name=l77 lab=f2}
C {devices/lab_wire.sym} -800 -515 0 1 {name=l78 lab=sp1}
C {devices/lab_wire.sym} -820 -405 0 1 {name=l79 lab=q1}
C {devices/lab_pin.sym} -480 -405 0 1 {name=l80 lab=q2}
C {devices/lab_pin.sym} -480 -295 0 1 {name=l81 lab=sp2}
C {devices/lab_pin.sym} 900 -490 0 0 {name=l82 lab=sp2}
C {devices/lab_pin.sym} 900 -420 0 0 {name=l83 lab=q2}
C {devices/lab_pin.sym} -135 -390 0 0 {name=l84 lab=chop_b}
C {devices/lab_pin.sym} -135 -270 0 0 {name=l85 lab=chop}
C {devices/lab_pin.sym} 55 -390 0 0 {name=l86 lab=chop}
C {devices/lab_pin.sym} 55 -270 0 0 {name=l87 lab=chop_b}
C {devices/lab_pin.sym} -135 -80 0 0 {name=l88 lab=chop_b}
C {devices/lab_pin.sym} -135 40 0 0 {name=l89 lab=chop}
C {devices/lab_pin.sym} 55 -80 0 0 {name=l90 lab=chop}
C {devices/lab_pin.sym} 55 40 0 0 {name=l91 lab=chop_b}
C {devices/lab_pin.sym} -770 -465 0 0 {name=l92 lab=chop}
C {devices/lab_pin.sym} -770 -345 0 0 {name=l93 lab=chop_b}
C {devices/lab_pin.sym} -580 -465 0 0 {name=l94 lab=chop_b}
C {devices/lab_pin.sym} -580 -345 0 0 {name=l95 lab=chop}
T {Chopped folded-cascode OTA} -1600 -1120 0 0 0.4 0.4 {}
T {degenerated PMOS pair, folded into gain-boosted NMOS cascodes and a PMOS mirror, integrating onto C_int} -1600 -1070 0 0 0.25 0.25 {}
T {chop swaps the pair's inputs, the fold nodes and the mirror's drains once every eight clk_sc periods, so pair, sink and mirror mismatch become a square wave that the 16-clock window averages out} -1600 -1040 0 0 0.25 0.25 {}
T {with chop low (chop_b high), g1 is inp, a1 drives f1 and sp1 drives q1} -1600 -1010 0 0 0.25 0.25 {}
T {6.8 uA,
0.19 V drop} 460 -665 0 0 0.25 0.25 {}
T {low density leaves
0.19 V for RT} 460 -575 0 0 0.25 0.25 {}
T {large for 1/f
and offset} 460 -345 0 0 0.25 0.25 {}
T {sets Gm 31 uS, high against the
sink and tail noise at hot corners
with slow resistors} 45 -555 0 0 0.25 0.25 {}
T {wide for headroom,
area for offset; 170 um
to carry 9.0 uA} 460 185 0 0 0.25 0.25 {}
T {0.13 V drop, most of the sink noise;
9.0 uA leaves 2.2 uA in each cascode,
so Gm holds for inputs 100 mV apart} 460 295 0 0 0.25 0.25 {}
T {C_int 10.3 pF in two halves,
grown with Gm to hold
Gm/C at 3e6} 665 -30 0 0 0.25 0.25 {}
T {load degeneration, shorter
for the same drop at 2.2 uA} -790 -665 0 0 0.25 0.25 {}
T {W/L 1.75 at 2.2 uA, 6 um long for 1/f;
longer raises the running chop offset
at ss -40 C, shorter at ff 85 C} -790 -575 0 0 0.25 0.25 {}
T {boosted cascode,
wide for VDS at ff} -790 -85 0 0 0.25 0.25 {}
T {input chopper, 4 um: a fast swap
keeps the kick off the supply} -120 -205 0 0 0.25 0.25 {}
T {fold chopper} -120 120 0 0 0.25 0.25 {}
T {mirror chopper} -790 -270 0 0 0.25 0.25 {}
T {in each booster RBT sets 0.36 uA; pair and mirror are large
because their offset sits outside the choppers and moves the fold nodes} -1520 440 0 0 0.25 0.25 {}
T {Notes beside one half hold for both. Undrawn bulks are at vss (NMOS) and vdd (PMOS).} -1600 480 0 0 0.25 0.25 {}
