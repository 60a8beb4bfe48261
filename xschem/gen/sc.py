import sys
from schgen import Sheet
s = Sheet()
s.ports(-400, -300, [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "phi1"), ("ipin", "phi1_b"),
                     ("ipin", "phi2"), ("ipin", "phi2_b"), ("iopin", "v_f")])
s.text(-420, -360, "ping-pong pair of sampling capacitors")
# capacitor A
s.mos("p", "M1", 0, -200, "top_a", "phi1_b", "vdd", "vdd", 0.3, 0.13,
      note="0.3 um: 8 kOhm at ss, 20 tau in the phase")
s.mos("n", "M2", 0, 0, "top_a", "phi2", "v_f", "vss", 3, 0.2, ng=2,
      note="3/0.2 um: 0.8 kOhm at ss with v_f 0.3 V")
s.cap("C1", 300, -100, "top_a", "vss", 22.3, 22.3, note="C_S 0.75 pF")
# capacitor B
s.mos("p", "M3", 700, -200, "top_b", "phi2_b", "vdd", "vdd", 0.3, 0.13,
      note="same as M1")
s.mos("n", "M4", 700, 0, "top_b", "phi1", "v_f", "vss", 3, 0.2, ng=2,
      note="same as M2")
s.cap("C2", 1000, -100, "top_b", "vss", 22.3, 22.3, note="C_S 0.75 pF")
# filter
s.cap("C3", 1400, -100, "v_f", "vss", 41.8, 41.8, note="C_F 2.63 pF, 3.5 C_S")
s.text(0, 80, "plate junctions and overlap 2.1 fF, under 0.3% of C_S")
s.write(sys.argv[1])
