v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -350 0 -330 {}
N 0 -330 0 -310 {}
N 0 -250 0 -230 {}
N 0 -230 0 -210 {}
N 0 -150 0 -130 {}
N 0 -130 0 -110 {}
N 0 -50 0 -30 {}
N 0 -30 0 -10 {}
N 0 50 0 70 {}
N 0 70 0 90 {}
N 0 150 0 170 {}
N 0 170 0 190 {}
N 0 250 0 270 {}
N 0 270 0 290 {}
N -260 -440 0 -440 {}
N 0 -440 0 -410 {}
N -260 400 0 400 {}
N 0 400 280 400 {}
N 280 400 330 400 {}
N 330 400 450 400 {}
N 450 400 500 400 {}
N 0 350 0 400 {}
N 0 170 260 170 {}
N 330 360 330 400 {}
N 330 300 330 280 {}
N 330 280 280 280 {}
N 280 280 280 400 {}
N 500 360 500 400 {}
N 500 300 500 280 {}
N 500 280 450 280 {}
N 450 280 450 400 {}
C {sg13g2_pr/rppd.sym} 330 330 0 0 {name=RD1 w=1e-6 l=97e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=25.1k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 0 -380 0 0 {name=RA1A w=1e-6 l=97e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=25.1k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=RBA w=1e-6 l=97e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=25.1k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 0 -180 0 0 {name=RA2A w=1e-6 l=97e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=25.1k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 0 20 0 0 {name=RA3A w=1e-6 l=97e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=25.1k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 0 120 0 0 {name=RA3B w=1e-6 l=97e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=25.1k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 0 -80 0 0 {name=RA2B w=1e-6 l=97e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=25.1k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=RBB w=1e-6 l=97e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=25.1k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 0 -280 0 0 {name=RA1B w=1e-6 l=97e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=25.1k
text_size_5=0 text_size_6=0}
C {sg13g2_pr/rppd.sym} 500 330 0 0 {name=RD2 w=1e-6 l=97e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=25.1k
text_size_5=0 text_size_6=0}
C {devices/lab_wire.sym} 0 -330 0 0 {name=l1 lab=a1}
C {devices/lab_wire.sym} 0 -230 0 0 {name=l2 lab=a2}
C {devices/lab_wire.sym} 0 -130 0 0 {name=l3 lab=a3}
C {devices/lab_wire.sym} 0 -30 0 0 {name=l4 lab=a4}
C {devices/lab_wire.sym} 0 70 0 0 {name=l5 lab=a5}
C {devices/lab_wire.sym} 0 270 0 0 {name=l6 lab=b1}
C {devices/iopin.sym} -260 -440 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -260 400 0 1 {name=p8 lab=vss}
C {devices/opin.sym} 260 170 0 0 {name=p9 lab=v_ref}
T {V_REF = VDD/4} -260 -580 0 0 0.4 0.4 {}
T {four matched rppd units of 50 kOhm, each two 25 kOhm halves in series} -260 -530 0 0 0.25 0.25 {}
T {unit A1} 150 -338 0 0 0.25 0.25 {}
T {unit A2} 150 -138 0 0 0.25 0.25 {}
T {unit A3} 150 62 0 0 0.25 0.25 {}
T {unit B} 150 262 0 0 0.25 0.25 {}
T {three units above v_ref and one below
6 uA from vdd at 1.2 V

row as placed: D A1 B A2 A3 A3 A2 B A1 D
halves of one unit sit mirrored about the centre} 330 -330 0 0 0.25 0.25 {}
T {dummies, both ends at vss} 270 200 0 0 0.25 0.25 {}
