import sys
from schgen import Sheet
HALF_L = 97       # half unit, 1 um wide rppd, 25 kOhm
s = Sheet()
s.ports(-300, -300, [("iopin", "vdd"), ("iopin", "vss"), ("opin", "v_ref")])
s.text(-20, -250, "row order as placed: D A1 B A2 A3 A3 A2 B A1 D")
# halves in row order; each entry is (name, top net, bottom net)
row = [
    ("RD1", "vss", "vss"),
    ("RA1A", "vdd", "a1"),
    ("RBA", "v_ref", "b1"),
    ("RA2A", "a2", "a3"),
    ("RA3A", "a4", "a5"),
    ("RA3B", "a5", "v_ref"),
    ("RA2B", "a3", "a4"),
    ("RBB", "b1", "vss"),
    ("RA1B", "a1", "a2"),
    ("RD2", "vss", "vss"),
]
for i, (name, top, bottom) in enumerate(row):
    s.res("rppd", name, 120 * i, -100, top, bottom, 1, HALF_L)
s.text(-20, 0, "unit 50 kOhm as two 25 kOhm halves, 6 uA at 1.2 V")
s.text(-20, 30, "three units vdd to v_ref, one v_ref to vss, dummies tied to vss")
s.write(sys.argv[1])
