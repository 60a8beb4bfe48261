Corner crossings
================

The sign-off corners move process, supply, temperature and the passives
together, slow with slow and fast with fast. The specification's ranges also
allow them to cross, so we ran each block's shortest testbench once at four
crossings before taking the corners as closed. Every figure here comes from the
schematic (no block is drawn yet) and from a run of
``signoff sim CONFIG BENCH --corner X`` on the circuits and testbenches of this
commit. The sign-off corners were run the same way from the same
configuration, so the columns of each table compare directly.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
     - Nearest sign-off corner
     - Differs from it in
   * - X1
     - ff
     - 1.08
     - 85
     - bcs
     - fast
     - supply
   * - X2
     - ss
     - 1.08
     - 85
     - wcs
     - slow
     - temperature
   * - X3
     - ss
     - 1.08
     - -40
     - bcs
     - slow
     - passives
   * - X4
     - ff
     - 1.32
     - 85
     - wcs
     - fast
     - passives
   * - typ
     - tt
     - 1.2
     - 27
     - typ
     -
     -
   * - slow
     - ss
     - 1.08
     - -40
     - wcs
     -
     -
   * - fast
     - ff
     - 1.32
     - 85
     - bcs
     -
     -

The HBT models stay typical at the crossings, because none of these blocks
contains an HBT.

CONFIG is a scratch configuration kept out of the repository
(``build/crossings/crossings.toml``). It is of kind models and holds the seven
corners above, the ``[spice]`` options and cells of the sign-off
configuration, and one bench for each block deck (``vco``, ``phases``,
``rref`` and ``vref``). It has no rows and includes no limits file.
``signoff sim`` runs it as it is, and it was never given to ``signoff run``.
A VCO run takes 5 to 6.5 minutes, a phases run about 1.5 minutes, and the
R_REF and V_REF runs a second each.

VCO
---

The VCO must cover 8 to 32 MHz for v_c from 0.25 V to vdd - 0.25 V, with
16 MHz inside. We take the same window as the range the OTA can drive v_c
over, since no testbench measures the OTA's output swing yet. The testbench
steps v_c and prints the frequency at each level, interpolates the v_c that
gives 16 MHz, holds v_c there for gain and current, and finally ramps v_c
from 0 V to vdd/2 over 8 us.

.. list-table:: VCO testbench, ``signoff sim CONFIG vco --corner X``, schematic
   :header-rows: 1

   * - Figure
     - X1
     - X2
     - X3
     - X4
     - typ
     - slow
     - fast
   * - f at v_c = 0.25 V (MHz)
     - 7.51
     - 2.70
     - 4.72 (a)
     - 4.97
     - 3.19
     - 0.26 (a)
     - 6.07
   * - f at v_c = 0.35 V (MHz)
     - 14.94
     - 7.53
     - 3.72
     - 9.39
     - 7.93
     - 3.05
     - 11.75
   * - f at v_c = vdd - 0.25 V (MHz)
     - 65.3
     - 42.7
     - 49.9
     - 55.8
     - 60.8
     - 38.3
     - 73.6
   * - f at v_c = vdd (MHz)
     - 81.1
     - 53.0
     - 64.2
     - 66.4
     - 73.8
     - 49.6
     - 87.1
   * - v_c for 16 MHz (V)
     - 0.362
     - 0.478
     - 0.495
     - 0.474
     - 0.460
     - 0.542
     - 0.412
   * - f with v_c held there (MHz)
     - 15.93
     - 15.94
     - 15.89
     - 15.95
     - 15.96
     - 15.98
     - 15.89
   * - K_VCO near 16 MHz (MHz/V)
     - 85.0
     - 71.6
     - 96.0
     - 56.6
     - 79.5
     - 75.6
     - 69.4
   * - Supply current near 16 MHz (uA)
     - 5.66
     - 4.44
     - 3.76
     - 8.82
     - 5.54
     - 4.22
     - 8.29
   * - f after the ramp to vdd/2 (MHz)
     - 33.1
     - 20.5
     - 20.3
     - 27.3
     - 27.9
     - 15.8
     - 35.4
   * - Second clk edge of the ramp (us)
     - 2.47
     - 3.58
     - 5.05
     - 2.40
     - 3.43
     - 4.79
     - 2.27

(a) Not a frequency at 0.25 V. See the testbench fault below.

The VCO works at every crossing. It runs below 8 MHz at 0.25 V and above
32 MHz at vdd - 0.25 V, and v_c for 16 MHz lies between 0.362 V and 0.495 V,
well inside the window. The top frequency at the crossings (53 to 81 MHz) is
below the fast corner's 87 MHz, so the divider check at 120 MHz still covers
them.

X1 is the tightest case at the low end. With the fast process at 1.08 V the
ring is faster for a given v_c than at 1.32 V (14.9 against 11.7 MHz at
0.35 V), which fits the smaller swing of each ring node. It reaches 7.51 MHz
at 0.25 V, 0.49 MHz short of the 8 MHz bound, and v_c for 16 MHz falls to
0.362 V, 50 mV below the fast corner and 112 mV above the bottom of the
window.

The VCO gain spreads further at the crossings, from 56.6 MHz/V at X4 to
96.0 MHz/V at X3, against 69.4 to 79.5 MHz/V at the sign-off corners. The loop
gain is proportional to it, so X3 has 1.27 times the slow corner's VCO gain
and X4 0.82 times the fast corner's. Whether lock time and phase margin still
hold there will only be known from the loop runs at the crossings, which have
not been made.

Testbench fault at ss and -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the slow corner and at X3 the printed ``f_vc0p25`` is not a frequency at
0.25 V. The first transient starts from the ring's operating point, where every
ring node sits at 0.616 V. At X3 the ring stays there through the whole
0.25 V step (1 to 10 us), so the measure takes its two clk edges after the
step to 0.35 V and prints the first period at 0.35 V (4.72 MHz). At the slow
corner the ring leaves its operating point near 4 us and makes one clk edge at
6.2 us, and 0.26 MHz is the time from that edge to the first edge at 0.35 V.
We found this with copies of the two run decks that write v(clk) and one ring
node, run directly in ngspice and not through signoff. A further copy of the
X3 deck that holds v_c at 0.35 V for the first 0.5 us, to start the ring,
gave a clk period of about 4.2 us at 0.25 V (0.24 MHz). The VCO therefore meets
its low end at both corners, but the figure the testbench prints there is
wrong.

The smallest fix is in the deck. It should time the second edge as well and
print 0 when that edge falls after the step at 10 us::

   meas tran t0end when v(clk)=0.5 rise=2 td=1u
   let f_vc0p25 = 1e-6 / p0
   if t0end > 10u
     let f_vc0p25 = 0
   end

These lines are now in the VCO testbench. They were tried on a small deck with
known edges, both ways, and the VCO testbench has not been run again at slow
and X3 since.

Note also that the operating point of the ramp run fails at the slow corner
and at X3 (v_c at 0 V), and ngspice starts that run from its transient
operating point. The second-edge time at those two corners depends on that
starting state.

Divider and phases
------------------

The divider must divide by exactly 4 up to the VCO's top frequency, and the
two phases and their complements must never overlap. The testbench drives the
divider through a kit buffer at 16 MHz and at 120 MHz, which is above the VCO
at v_c = vdd in every corner and crossing. The smallest gap is the least of
the four gaps between one phase turning off and the other turning on.

.. list-table:: Phases testbench, ``signoff sim CONFIG phases --corner X``, schematic
   :header-rows: 1

   * - Figure
     - X1
     - X2
     - X3
     - X4
     - typ
     - slow
     - fast
   * - Division ratio at 16 MHz
     - 4
     - 4
     - 4
     - 4
     - 4
     - 4
     - 4
   * - Division ratio at 120 MHz
     - 4
     - 4
     - 4
     - 4
     - 4
     - 4
     - 4
   * - Smallest gap at 16 MHz (ns)
     - 1.76
     - 2.45
     - 2.06
     - 1.34
     - 1.59
     - 2.10
     - 1.33
   * - Smallest gap at 120 MHz (ns)
     - 1.76
     - 2.45
     - 2.06
     - 1.34
     - 1.59
     - 2.10
     - 1.33
   * - phi1 high time at 16 MHz (ns)
     - 123.3
     - 122.6
     - 122.9
     - 123.7
     - 123.4
     - 122.9
     - 123.7
   * - Supply current at 16 MHz (uA)
     - 2.66
     - 2.36
     - 2.29
     - 3.44
     - 2.70
     - 2.34
     - 3.38

The divider divides by 4 and the phases keep their gaps at every crossing.
The gaps stay between 1.34 ns and 2.45 ns. X2 gives the widest, because the
slow process at 85 C lengthens the delay cells more than at -40 C. The passives
reach this testbench only through its wire loads, so X3 and X4 follow the
slow and fast corners closely.

R_REF
-----

The testbench holds v_f at vdd/4, drives the selects through kit buffers and
reads the groups by operating point at the corner's own temperature, then at
-40 C, 27 C and 85 C. Only that first pass is at the crossing's temperature.
The other passes keep the crossing's process, supply and passives. Leakage is
the power in the off switches as a share of the power in R_REF.

.. list-table:: R_REF testbench, ``signoff sim CONFIG rref --corner X``, schematic
   :header-rows: 1

   * - Figure
     - X1
     - X2
     - X3
     - X4
     - typ
     - slow
     - fast
   * - R_REF, all groups in, at the corner (kOhm)
     - 60.23
     - 73.03
     - 60.27
     - 73.03
     - 66.55
     - 73.12
     - 60.23
   * - R2 at the corner (kOhm)
     - 26.28
     - 31.86
     - 26.32
     - 31.87
     - 29.08
     - 31.94
     - 26.29
   * - R_REF at -40 C against 27 C (%)
     - +0.194
     - +0.233
     - +0.193
     - +0.233
     - +0.215
     - +0.233
     - +0.194
   * - R_REF at 85 C against 27 C (%)
     - +0.121
     - +0.114
     - +0.130
     - +0.108
     - +0.120
     - +0.114
     - +0.126
   * - R2 switch on-resistance at 27 C (Ohm)
     - 57.2
     - 78.0
     - 78.2
     - 39.9
     - 51.5
     - 78.0
     - 39.9
   * - R2 switch on-resistance at the corner (Ohm)
     - 60.6
     - 80.3
     - 80.3
     - 44.0
     - 51.5
     - 79.7
     - 43.9
   * - Switch leakage at 27 C (ppm)
     - 6.8
     - 0.05
     - 0.04
     - 4.4
     - 0.78
     - 0.05
     - 3.6
   * - Switch leakage at 85 C (ppm)
     - 104.7
     - 2.1
     - 1.7
     - 64.5
     - 16.2
     - 2.1
     - 52.7

The values and their temperature coefficients follow the resistor corner and
hardly anything else. At the same temperature X1 and X3 match the fast corner
and X2 and X4 match the slow corner to within 0.01%, and R_REF moves by +0.19 to +0.23% from 27 C to
-40 C and by +0.11 to +0.13% from 27 C to 85 C at every corner and crossing.
X2 repeats the slow run's 85 C pass to the last digit, as it must.

What the crossings do move is the switches. At X1 the leakage at 85 C is
105 ppm, twice the fast corner's 53 ppm and the most seen anywhere. Its rise
from 27 C (about 0.01% of R_REF) is small against the drift row, but it is the
largest leakage term and it grows as the supply falls. With the fast process
at 27 C the R2 switch falls from 57.2 Ohm at 1.08 V to 39.9 Ohm at 1.32 V.
That change is about 0.05% of R_REF while the bitstream shorts R2, which at
the fast corner's grid code (3584) is one clock in eight, so it raises the
frequency at 1.32 V by roughly 0.006%. At X3 the switch runs at 80 Ohm like at
the slow corner, since the slow process at 1.08 V sets it.

V_REF
-----

.. list-table:: V_REF testbench, ``signoff sim CONFIG vref --corner X``, schematic
   :header-rows: 1

   * - Figure
     - X1
     - X2
     - X3
     - X4
     - typ
     - slow
     - fast
   * - V_REF (V)
     - 0.270
     - 0.270
     - 0.270
     - 0.330
     - 0.300
     - 0.270
     - 0.330
   * - V_REF / vdd against 1/4 (ppm)
     - -1.28
     - -1.28
     - -1.28
     - -1.57
     - -1.42
     - -1.28
     - -1.56
   * - Supply current (uA)
     - 5.94
     - 4.86
     - 6.06
     - 5.94
     - 6.00
     - 4.96
     - 7.25

V_REF stays at vdd/4 within 1.6 ppm at every crossing. The ratio depends on
the supply alone (-1.28 ppm at 1.08 V and -1.57 ppm at 1.32 V) and not on
temperature or the resistor corner. The current follows the sheet resistance
and the supply, from 4.86 uA at X2 to 7.25 uA at the fast corner.

Not run at the crossings yet
----------------------------

The OTA (``ota_noise.sp``), the switched capacitor (``sc.sp``) and the
near-lock loop are being changed, so none of them has been run at the
crossings. The same configuration takes them once they settle, the two decks
as plain benches and the loop as its command bench with its cells. Until then
the crossings are closed only for the VCO, the divider and phases, R_REF and
V_REF. For the OTA, the input pair headroom (43 mV at the slow corner) is the
figure to watch at X3. For the loop, X3 and X4 carry the widest spread of VCO
gain shown above.
