import sys
from schgen import Sheet
UNIT_L = 2.8      # rppd unit, 0.5 um wide
R1_UNITS, R2_UNITS = 23, 18
R1_RHIGH_L, R2_RHIGH_L = 1.72, 1.32
s = Sheet()
s.ports(-600, -400, [("iopin", "vdd"), ("iopin", "vss"), ("iopin", "v_f"), ("ipin", "sel_r1"),
                     ("ipin", "r2_in"), ("ipin", "sel_r3")])

# select inverters
def inverter(x, y, a, out, wp, wn, ngp, note):
    s.mos("p", f"MP{out}", x, y, out, a, "vdd", "vdd", wp, 0.13, ng=ngp)
    s.mos("n", f"MN{out}", x, y + 100, out, a, "vss", "vss", wn, 0.13)
    s.text(x - 60, y - 70, note)
inverter(-600, -150, "sel_r1", "g1", 1, 0.5, 1, "R1 select, static")
inverter(-400, -150, "r2_in", "g2", 4, 2, 2, "R2 bit, 0.15 ns edges")
inverter(-200, -150, "sel_r3", "g3", 1, 0.5, 1, "R3 select, static")
s.ptap("T1", -600, 150, "vss")
s.text(-560, 140, "substrate tie")

# string, top to bottom: R1 rhigh, R2 rhigh, R2 rppd, R1 rppd, R3 rsil
s.text(0, -470, "R2 sits high in the string so that its off switches see negative Vgs when hot")
s.res("rhigh", "R1", 0, -300, "v_f", "n1", 2, R1_RHIGH_L, note="R1 rhigh 1.3 kOhm")
s.mos("n", "M1", 200, -300, "v_f", "g1", "n1", "vss", 1, 0.13, note="static, small for low leakage")
s.res("rhigh", "R2", 0, -100, "n1", "n2", 2, R2_RHIGH_L, note="R2 rhigh 1.0 kOhm")
s.mos("n", "M2", 200, -100, "n1", "g2", "n2", "vss", 40, 0.13, ng=4,
      note="40 um: 51 Ohm with 0.9 V of drive")

def chain(prefix, x0, y0, first, last, count, note):
    for i in range(count):
        top = first if i == 0 else f"{prefix}_{i}"
        bottom = last if i == count - 1 else f"{prefix}_{i + 1}"
        x = x0 + 120 * (i % 12)
        y = y0 + 200 * (i // 12)
        s.res("rppd", f"R{prefix[1:].upper()}{i + 1}", x, y, top, bottom, 0.5, UNIT_L)
    s.text(x0, y0 - 80, note)
chain("r2u", 600, -300, "n2", "n3", R2_UNITS, "R2 rppd, 18 units of 1.56 kOhm")
s.mos("n", "M3", 200, 100, "n2", "g2", "n3", "vss", 40, 0.13, ng=4, note="same as M2")
chain("r1u", 600, 200, "n3", "n4", R1_UNITS, "R1 rppd, 23 units of 1.56 kOhm")
s.mos("n", "M4", 200, 300, "n3", "g1", "n3s", "vss", 1, 0.13,
      note="stacked pair, its source sits at vss so a single device leaks 0.5 nA hot at ff")
s.mos("n", "M5", 200, 400, "n3s", "g1", "n4", "vss", 1, 0.13)
s.text(0, 660, "contact heads are 9% of each rppd chain, which holds the tempco steady across corners")
s.res("rsil", "R3", 0, 600, "n4", "vss", 1, 28, note="R3 rsil 0.2 kOhm, +12 ppm/K of R_REF")
s.mos("n", "M6", 200, 600, "n4", "g3", "vss", "vss", 10, 0.13, ng=2)
s.write(sys.argv[1])
