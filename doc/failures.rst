Design failures
===============

Each failure met while designing hulrc, with its cause and the fix. Figures
are from schematic runs at the corner named.

R_REF
-----

Plan split made the coefficient follow the code
   With 5.5% rhigh in R1 and 11.5% in R2 (by resistance), the kit's
   coefficients give R1 +34 ppm/K and R2 -114 ppm/K, so the trimmed
   coefficient depended on the code. Both groups now use one composition.

Coefficient moved with the process corner
   Long strips with 6.8% rhigh cancel at typical, but rhigh spreads +-25%
   against rppd's +-10%, which left -19 to +23 ppm/K between the wcs and bcs
   corners (about -0.33% drift at ss -40 C and ff 85 C). The rppd is now built
   of 0.5 um x 2.8 um units whose contact heads (35 Ohm um per end, -950 ppm/K,
   no corner spread in the kit) balance the rhigh at every corner.

R2 switches leaked at the bottom of the string
   With their sources at vss and zero gate-source voltage the R2 switches
   leaked 0.5 nA/um at ff 85 C, 0.2 to 0.6% of R_REF. R2 now sits above R1's
   rppd chain, where its off switches see about -0.17 V of gate-source voltage.

R1 switch leaked hot
   A single R1 switch with its source at vss leaked about 100 ppm of R_REF at
   ff 85 C. It is now a stacked pair.

R3 tilted the drift toward 85 C
   R3 of 270 Ohm gave too much positive coefficient. 200 Ohm balances -40 and
   85 C.

Switched capacitor
------------------

Dump switch loaded the plate
   The first 4 um dump switch put 2.9 fF on the plate, 0.39% of C_S. It is
   now 3/0.2 um, and the charge PMOS 0.3 um, for 2.1 fF (0.29%).

OTA
---

Low DC gain from plain cascodes
   Plain NMOS cascodes gave a DC gain of about 500, 1.1 mV of systematic
   offset and 3% Gm compression, because signal current leaked into the low
   sink impedance. The cascodes are now gain-boosted.

Cascode mirror in triode
   The PMOS cascode bias was too high and MP1 left saturation at large
   signal (3% Gm loss). The bias diode is now 1/16 density with a larger
   resistor.

Booster noise
   4/1 booster inputs added 13 uV each. They are now 16/4 with 4/8 loads.

Fold level left the sinks in triode at ff
   A fold reference proportional to temperature pushed the sinks out of
   saturation at ff 85 C (1 mV offset at v_c = 0.3 V, high noise). The
   reference is now rppd plus rhigh.

Gm compressed at cold
   A fully PTAT tail current fell to 3.7 uA at -40 C, giving 1.5% Gm error at
   ss. The bias core's PMOS degeneration is now rhigh, for a flatter current.

Headroom at ss
   A 0.14 V drop across the tail resistors left 33 mV of headroom at ss with
   the input at 0.37 V. The drop is now 0.12 V.

Noise bench operating point
   A 1 GOhm feedback resistor let gate leakage move the DC point at 85 C, and
   noise read 45 uV instead of 37. The bench now uses 10 MOhm.

Noise integration
   ``.noise`` at 10 points a decade read 36.5 uV against 33.2 uV at 200
   points a decade. The bench uses 100 points a decade.

Pole from the PMOS loads
   48/4 loads put a pole near 1 MHz, 10 degrees of lag at 400 kHz. They are
   now 32/2.

Resistor mismatch dominated the offset
   Offset sigma was 1.0 mV at first. Wider sink, tail and load resistors
   brought it to 0.6 mV.
