Corner crossings
================

The sign-off corners move process, supply, temperature and the passives
together, slow with slow and fast with fast. The specification's ranges also
allow them to cross, so we ran each block's shortest testbench once at four
crossings before taking the corners as closed. Every figure here comes from a
run of ``signoff sim CONFIG BENCH --corner X --schematic``, so the drawn core
is simulated from its schematic here. The VCO, R_REF and V_REF figures were
made on the circuits of commit 3bacce0, which have not changed since, and the
phases, OTA, switched capacitor and loop figures on the chopped OTA with its
final sizes (commit 38bbf5c). The sign-off corners were run the same way from
the same configuration, so the columns of each table compare directly.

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

The divider must divide by exactly 4 up to the VCO's top frequency. The dump
phases hand v_f from one C_S to the other with a short gap, and each charge
phase must start after its own capacitor's dump phase has ended and end
before it starts again (``charge_start_margin`` at least 0.3 ns and
``charge_end_margin`` at least 0.5 ns, rows of the project's configuration).

.. list-table:: Phases testbench, ``signoff sim CONFIG phases --corner X``, schematic
   :header-rows: 1

   * - Figure
     - X1
     - X2
     - X3
     - X4
     - slow
     - fast
   * - Divide ratio at 16 MHz and at 120 MHz
     - 4, 4
     - 4, 4
     - 4, 4
     - 4, 4
     - 4, 4
     - 4, 4
   * - Dump gap (ns)
     - 0.140
     - 0.239
     - 0.232
     - 0.094
     - 0.241
     - 0.091
   * - Charge start margin (ns)
     - 0.546
     - 0.802
     - 0.693
     - 0.428
     - 0.718
     - 0.415
   * - Charge end margin (ns)
     - 1.764
     - 2.412
     - 2.061
     - 1.353
     - 2.064
     - 1.351

The divider divides by 4 and both margins hold at every crossing. The
typical corner was not run with this testbench outside the sign-off run.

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

OTA
---

The OTA testbench holds the chopper in one state and the switched
capacitor's phases off, and runs the core's OTA in unity feedback. The
specification's noise limit is 30 uVrms from 10 Hz to 100 kHz.

.. list-table:: OTA testbench, ``signoff sim CONFIG ota_noise --corner X --schematic``
   :header-rows: 1

   * - Figure
     - X1
     - X2
     - X3
     - X4
   * - Noise, 10 Hz to 100 kHz (uVrms)
     - 28.3
     - 33.4
     - 22.3
     - 30.8
   * - Gm (uS)
     - 26.1
     - 22.0
     - 27.6
     - 22.0
   * - Systematic offset (mV)
     - 0.279
     - 0.932
     - 0.011
     - 0.213
   * - Input pair headroom (mV)
     - 164
     - 48
     - 63
     - 316
   * - Supply current, OTA and bias (uA)
     - 25.7
     - 24.0
     - 21.7
     - 25.2

On that OTA the noise limit was missed at the two hot crossings with slow
resistors, X2 (33.4 uVrms) and X4 (30.8 uVrms). The resistors' thermal noise
(sink, degeneration and tail resistors) grows with temperature and with the
sheet resistance, and the sign-off corners pair hot with fast resistors. X2
also has the largest systematic offset, 0.93 mV, which the chopper removes in
the loop. The OTA has since been mended as described below.

Noise at the hot crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~

The mirror MP1/MP2 then went from 48/3 to 4/4 um (commit 8c8ae22), which
raised the noise further. We reran ``ota_noise`` on that design from a
scratch configuration (``build/crossings/crossings.toml``, the seven corners of the
table above, schematic). It gave 27.6, 24.8 and 28.9 uVrms at typ, slow and
fast, and 29.1, 34.6, 23.1 and 31.9 uVrms at X1 to X4 (``signoff sim
build/crossings/crossings.toml ota_noise --corner X --schematic`` on commit 8c8ae22).

The breakdown below comes from the X2 run's deck with ``.noise`` printing
each device's contribution. Each output density was divided by the OTA's
gain at its frequency and integrated from 10 Hz to 100 kHz, on the
schematic of commit 8c8ae22 for the 4/4 um mirror and of commit 025b407 for
the final design. Pairs of devices are summed, and the totals come within 1%
of the bench's own.

.. list-table:: Noise contributions at X2, schematic (uVrms)
   :header-rows: 1

   * - Devices
     - 4/4 um mirror
     - Share
     - Final design
     - Share
   * - RN1, RN2 (sink resistors)
     - 17.3
     - 25%
     - 14.1
     - 26%
   * - MP1, MP2 (mirror), 1/f mostly
     - 13.3
     - 15%
     - 8.8
     - 10%
   * - Bias generator, all devices
     - 13.2
     - 15%
     - 10.4
     - 14%
   * - RD (degeneration)
     - 12.4
     - 13%
     - 10.7
     - 15%
   * - RT1, RT2 (tail resistors)
     - 11.6
     - 11%
     - 8.7
     - 10%
   * - MI1, MI2 (pair)
     - 8.7
     - 6%
     - 8.7
     - 10%
   * - MN1, MN2 (sinks)
     - 8.2
     - 6%
     - 6.7
     - 6%
   * - RP1, RP2, MT1, MT2, boosters and the rest
     - 10.1
     - 9%
     - 8.6
     - 10%
   * - Total
     - 34.3
     -
     - 27.7
     -

The resistors' thermal noise is about half of the total, and all of it
except RD's own comes in as current. Referred to the input it falls with the
square of Gm, and at X2 the hot, slow RD holds Gm at 22 uS. The 4/4 um
mirror adds 1/f noise that the 48/3 um mirror did not have. The OTA was
therefore mended with a shorter RD for more Gm, with C_int grown in step so
that Gm/C and the loop gain stay as they were, and with a larger mirror at
the same gate drive.

.. list-table:: Attempts, ``ota_noise`` on the schematic (uVrms)
   :header-rows: 1

   * - Attempt
     - X2
     - X4
     - typ
     - slow
     - fast
     - Result
   * - 1: RD 215.4 um (55.7 kOhm), mirror 8/8 um, C_int 2 x 57 um
     - 28.1
     - 25.8
     - 22.4
     - 20.4
     - 23.7
     - Rejected, see Design failures (Gm collapsed for inputs 100 mV apart)
   * - 2: RD 202 um (52.2 kOhm), sinks 9.6 uA, cascode branches 2.8 uA, mirror 13/8 um, C_int 2 x 58.4 um
     - 28.3
     - 26.4
     - 22.8
     - 20.8
     - 24.3
     - Failed chop_running_offset at slow, see Design failures
   * - 3: as 2 with sinks 9.0 uA, branches 2.2 uA, mirror 10.5/6 um
     - 27.9
     - 25.8
     - 22.4
     - 20.2
     - 23.7
     - Kept

Each attempt was run with ``signoff sim build/crossings/crossings.toml ota_noise
--corner X --schematic``. Attempts 1 and 2 were never committed. They are the
circuits of commit 8c8ae22 with the sizes in the table, and attempt 3 is
commit 025b407. In attempt 3 the sinks are 170/6 um over 108.6 um of rppd,
and the mirror is 10.5/6 um over 131.9 um. The mirror's length was chosen on
the running chop offset. At 10.5/8 um it read -0.146 mV at slow and Gm fell
by 19% at X2 and by 26% at X3 for inputs 100 mV apart (``chop_residual`` and
``ota_noise`` on commit 025b407 with the mirror at 8 um, which was never
committed). At 10.5/4 um it read +0.193 mV at fast. At 6 um both ends sit
near the values of the 4/4 um design.

.. list-table:: Final OTA of commit 025b407, ``signoff sim build/crossings/crossings.toml ota_noise chop_residual --corner X --schematic``
   :header-rows: 1

   * - Figure
     - X1
     - X2
     - X3
     - X4
     - typ
     - slow
     - fast
   * - Noise, 10 Hz to 100 kHz (uVrms)
     - 24.0
     - 27.9
     - 18.7
     - 25.8
     - 22.4
     - 20.2
     - 23.7
   * - Gm (uS)
     - 33.0
     - 27.8
     - 35.1
     - 27.9
     - 31.2
     - 29.5
     - 33.2
   * - Gm change, inn 100 mV below inp (%)
     - -1.5
     - -2.6
     - -2.1
     - -0.9
     - -1.1
     - -41.2
     - -1.1
   * - Running chop offset (mV)
     - +0.002
     - -0.031
     - -0.021
     - +0.091
     - +0.012
     - -0.090
     - +0.112
   * - Supply current, OTA and bias (uA)
     - 27.0
     - 25.3
     - 22.9
     - 26.4
     - 25.1
     - 22.0
     - 28.4

The 4/4 um design read -1.5, -15.6, -11.6, -0.6, -0.7, -42.3 and -0.9% of Gm
change and +0.114 mV of running offset at fast, -0.081 mV at slow. The Gm
loss at slow for inputs 100 mV apart belongs to the 4/4 um mirror and is not
changed here. The offset sigma is 0.594 mV and the chopped residual +0.007
± 0.124 mV (3 sigma) over 30 seeds at typ, against 0.722 mV and +0.010 ±
0.141 mV before. These are the 30 samples of the ota_residual row, from
``signoff sim signoff/hulrc.toml ota_offset --corner typ`` on commit 025b407.
The OTA and its bias draw 1.2 uA more at typ.

On the extracted core of commit 025b407, ``signoff run
signoff/hulrc_core.toml`` gives 22.4, 20.2 and 23.8 uVrms at typ, slow and
fast, and ``signoff sim signoff/hulrc_core.toml ota_noise --corner slow --at
temp=85`` gives 27.9 uVrms at X2. The row
``ota_noise_slow_hot`` in ``signoff/hulrc.toml`` holds X2 on the schematic,
as the slow corner at 85 C. No row key can give the fast process slow
passives, so X4 is held by no row and its figure is the one above.

Switched capacitor
------------------

The switched-capacitor testbench drives hulrc_sc at 4 MHz into 50 kOhm from
its own phase generator and checks that the charge taken from the supply in
a period equals the charge into the load.

.. list-table:: Switched-capacitor testbench, ``signoff sim CONFIG sc --corner X --schematic``
   :header-rows: 1

   * - Figure
     - X1
     - X2
     - X3
     - X4
   * - Mean v_f (V)
     - 0.243
     - 0.282
     - 0.243
     - 0.345
   * - v_f ripple (mV)
     - 112
     - 104
     - 110
     - 130
   * - Charge a period, supply and load (fC)
     - 1215, 1215
     - 1410, 1410
     - 1214, 1214
     - 1726, 1726

The charge balances to 0.1 fC at every crossing, so no charge leaks past the
switches.

Loop near lock
--------------

The near-lock testbench trims at 27 C on the per-period law, then starts the
loop near lock at the crossing's own temperature and supply, at the grid code,
and runs 16 us (``benches/near_lock.py``). The main function row allows ±3%.

.. list-table:: Near-lock loop, ``signoff sim CONFIG near_lock --corner X --schematic``
   :header-rows: 1

   * - Figure
     - X1
     - X2
     - X3
     - X4
   * - Trimmed and grid code
     - 3812, 3840
     - 1158, 1280
     - 3816, 3840
     - 1154, 1280
   * - Locked frequency (MHz)
     - 16.375
     - 16.049
     - 16.096
     - 16.135
   * - Against 16 MHz (%)
     - +2.34
     - +0.31
     - +0.60
     - +0.85
   * - Last windows' agreement (%)
     - 0.0072
     - 0.0006
     - 0.0118
     - 0.0066
   * - v_c (V)
     - 0.401
     - 0.483
     - 0.490
     - 0.470
   * - Lowest v_f (V)
     - 0.135
     - 0.187
     - 0.138
     - 0.226
   * - Shortest clk_out period (ns)
     - 47.7
     - 57.8
     - 46.5
     - 57.9
   * - RMS period deviation (%)
     - 10.6
     - 2.8
     - 11.3
     - 2.6
   * - CPU time (s)
     - 806
     - 782
     - 837
     - 851

The loop locks at every crossing and stays within the ±3% of the main
function row. With fast resistors (X1, X3) the trimmed code is above 3800,
close to the end of the code range, and the grid code 3840 leaves R2 out for
one clock in sixteen, which gives the widest period spread. X1 is the tightest
case for the function row at +2.34%.

Local loops and bias start-up
-----------------------------

The loop-gain testbench breaks each gain booster, the OTA's mirror diode and
the constant-gm bias loop at one gate by double injection, with the OTA's
output servoed to the v_c of 16 MHz (``benches/loop_gain.py``). The start-up
deck ramps the supply of the bias and its OTA in 100 us and in 1 us
(``benches/bias_startup.sp``). These runs were made on the circuits of the
commit that added both testbenches, with fref held by 0.7 pF, from a scratch
configuration of the same crossings, without ``--schematic`` since neither
testbench uses the drawn core's layout.

.. list-table:: Local loops and bias start-up, ``signoff sim CONFIG loop_gain bias_startup --corner X``, schematic
   :header-rows: 1

   * - Figure
     - X1
     - X2
     - X3
     - X4
   * - Booster on MC1, phase margin (deg)
     - 63.89
     - 64.01
     - 61.72
     - 66.25
   * - Booster on MC2, phase margin (deg)
     - 66.62
     - 65.95
     - 64.03
     - 68.31
   * - Boosters, least gain margin (dB)
     - 27.09
     - 25.30
     - 22.49
     - 25.67
   * - Mirror diode, phase margin (deg)
     - 83.90
     - 82.54
     - 78.81
     - 80.46
   * - Mirror diode, gain margin (dB)
     - 17.63
     - 16.77
     - 16.03
     - 16.62
   * - Bias loop gain
     - 0.393
     - 0.379
     - 0.363
     - 0.373
   * - Start-up devices against the core branch (%)
     - 0.48
     - 0.028
     - 0.0001
     - 0.83
   * - Bias cell current (uA)
     - 6.92
     - 5.85
     - 5.34
     - 6.43
   * - Bias error from 5 us after a 100 us ramp (%)
     - 0.012
     - 0.054
     - 0.012
     - 0.031
   * - Bias error from 5 us after a 1 us ramp (%)
     - 5.09
     - 3.28
     - 4.79
     - 5.63

Every row holds at every crossing. X3, the slow process at -40 C with fast
passives, gives the least booster margin (61.7 degrees), and X4, the fast
process at 85 C with slow passives, the most start-up leakage (0.83% against
the row's 1%), which is subthreshold current of MS3 with its gate 17 mV
above vss.
