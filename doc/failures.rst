Design failures
===============

Each failure met while designing hulrc, with its cause and the fix. Figures
are from schematic runs at the corner named.

Loop
----

Kit cells wired output first
   The kit's buffers list their output first (``X A VDD VSS``). The clk_out
   load and the R2 driver were first wired input first, so the load's buf_4
   drove clk_out and the VCO's output sat at 0.13 V (a fight), and the ring
   looked stuck. Both instances now follow the kit's port order.

OTA came up slowly after power-up
   In the first loop runs v_c stayed near 0 V for 5 to 8 us after the supply
   ramp, and up to 20 us at ss. The start-up kick biased the tails within
   100 ns, but the 0.5 uA sink replica took microseconds to charge the sink
   gates, so the tails filled the fold nodes to 0.93 V and pushed the input
   pair into triode. The replica now runs at 2 uA and a follower from the
   start-up node precharges the sink gate. v_c now crosses vdd/2 within 2.6 us
   of a 1 us ramp at every corner.

Gear integration three times slower
   The loop ran at about 100 s of CPU per microsecond with gear and reltol of
   1e-4, and at about 35 s with the default trapezoidal rule and reltol of
   1e-3. Runs at reltol 2e-3 and 3e-3 stopped early on time step, so the loop
   decks keep the defaults.

Near-lock runs held in reset
   The first near-lock runs kept rst_n low for 1.5 us like the power-up run.
   With the divider stopped, v_f decayed and the OTA drove v_c to the rail,
   so the run started at 70 MHz instead of near lock. Near-lock runs now
   release rst_n at 20 ns.

VCO and phases
--------------

Ring far too fast
   With device capacitance only (about 1 fF a node) the ring ran at about
   550 MHz. A 6.6 fF cap_cmim on each ring node sets the frequency per uA.

V-to-I transistor in triode
   A 37 kOhm trial resistor gave 8 uA and pushed M1 into triode. R1 is now
   about 104 kOhm with a 2/1 um PMOS diode.

Tuning range too narrow with a wide M1
   A 10/1 um M1 had too little V_GS, so ff at 85 C ran well above 8 MHz at
   v_c = 0.25 V. M1 is now 1/2 um.

ss missed 32 MHz
   With 8.6 fF a node the ring reached exactly 32.0 MHz at vdd - 0.25 V at
   ss. 6.6 fF gives 38.3 MHz.

Time step too small with the divider flop on clk
   The VCO bench stopped at tt and ss with the flop as load. The VCO and
   phases benches use gear with reltol of 1e-4 and a 0.2 ns largest step,
   which gives the same period as a 0.1 ns step to 0.02%.

Phases bench operating point failed at ss
   The flops and cross-coupled NOR gates gave no operating point at ss. The
   bench ramps both supplies over 40 ns and runs with uic.

Tuning curve off by 15% in the VCO bench
   The step source of the gain run left +30 mV on v_c in the other runs. The
   step is now a parameter that is zero outside the gain run.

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
   The first 4 um dump switch put 2.9 fF on the plate, 0.39% of C_S. It was
   cut to 3/0.2 um, and the charge PMOS to 0.3 um, for 2.1 fF (0.29%).

Supply row missed at ss and ff (first and second attempts)
   The first loop moved -0.101% from 1.08 to 1.32 V at ss and at ff (27 C),
   against 0.1%, and -0.052% at tt. Doubling the dump switch to 6/0.2 um gave
   -0.068% at ss and -0.017% at tt but -0.110% at ff, and doubling the R2
   switches to 80 um gave -0.095% at ss (run at ss only).

Phase gap set a supply coefficient (third attempt)
   We split the charge transfer with a fixed-clock bench (the switched
   capacitor, R_REF, V_REF and the OTA with its output held, ff at 27 C,
   R2 shorted, lock taken where the mean of v_f equals V_REF), taking one
   term away at a time. The whole block moved -0.155% from 1.08 to 1.32 V.
   Ideal switches and capacitors with ideal phases and a fixed 3 ns gap gave
   +0.023%, and the same with the real gaps (1.52 ns at 1.08 V, 1.15 ns at
   1.32 V) gave -0.054%. While neither C_S is on v_f, R_REF discharges C_F
   alone, and each nanosecond of gap moves the lock by about 0.2% at that
   frequency, so a gap that shrinks with vdd is a supply coefficient. The
   dump phases now hand v_f over with a gap of a few gate delays (0.09 to
   0.24 ns), and the clock is delayed ahead of the latch so that the charge
   phases keep their margin. The same bench then gave -0.073%. Junction
   areas and the OTA's input were each worth under 0.01%.

Drift regressed with the chopper
   The CI run of commit 38bbf5c (extracted core) gave drift of +0.36% (typ),
   -0.41% (slow) and +1.27% at 85 C and -0.83% at -40 C at fast. The
   fixed-clock bench (make charge, fast process at 1.2 V, schematic) stayed
   within -0.23% from -40 to 85 C, while the near-lock loop at code 4095
   (fast, 1.32 V, schematic) ran 0.87%, 1.32% and 2.27% above the per-period
   law at -40, 27 and 85 C. With the chopper running (benches/chop_residual.sp,
   a diagnostic outside CI) the OTA's offset is +2.0 mV at ff 85 C on the
   schematic, against 0.22 mV in either static state, and +3.07 mV on the
   extracted core. The mirror chopper causes nearly all of it: the
   48/3 um mirror has only 0.27 V of Vgs hot, so the diode-side cascode MPC1
   runs in triode, the two mirror drains sit up to 133 mV apart, and each
   swap moves their charge into the output. The mirror is now 4/4 um, which
   leaves 0.4 V of Vgs and keeps MPC1 saturated at every corner. The running
   offset (row chop_running_offset) fell to +0.114 mV at fast and -0.081 mV
   at slow on the schematic, and to +0.158 mV at fast extracted. Drift with
   the near-lock runs started from the operating point (below) is -0.487% at
   fast and -0.435% at slow (``signoff sim signoff/hulrc.toml drift``,
   schematic).

Supply row after the mirror fix
   On the 48/3 um mirror the supply bench gave -0.084% at fast (schematic,
   near-lock runs from the operating point), on the 4/4 um mirror -0.141%,
   and on the present 10.5/6 um mirror with the noise changes -0.158%,
   against 0.1. The fixed-clock bench (make charge, fast, 27 C) moves by only
   0.016% from 1.08 to 1.32 V with the chopper running, and the OTA's running
   offset moves by 0.046 mV, about 0.02% of frequency. The old mirror's
   running offset, which grew with vdd, hid most of a loop term of about
   -0.14% that neither bench holds. Our guess is the kick at the OTA's real
   inputs, which is partly rectified when the fold and mirror choppers swap
   with the input chopper, since chop_residual drives the inputs from ideal
   sources. This is not traced yet, and the row is listed as missed.

Chopper met v_f's sawtooth
   With the chopper swapping once per clk_sc period the supply row missed at
   fast (-0.137%, extracted, CI run of commit 34d9667). The fixed-clock bench
   then read the OTA's mean output current beside the mean of v_f. The loop,
   which locks where that current is zero, sat 0.97% above the charge
   balance at 1.08 V and 0.91% at 1.32 V (fast, R2 in, 27 C). Each swap
   turns the signal inside the OTA round while it is still settling, so
   every swap leaves a charge, and its share moved with vdd. The chopper now
   swaps once every eight clk_sc periods (three more flops in hulrc_div4),
   which still leaves one whole chop period in each 16-clock window. The
   supply change at fast fell to -0.018% (``signoff sim signoff/hulrc.toml
   supply --corner fast``, extracted core, commit d843dd5). The bench now
   drives R2 from the modulator at the corner's grid code and prints the term
   (``chop_ripple_pct``) at each of its conditions.

Chopper term over temperature
   After the change the term moves by 0.006% (fast), 0.017% (slow) and
   -0.010% (typ) from 1.08 to 1.32 V, within the 0.02% budget, but by
   0.048%, 0.065% and 0.1125% from -40 to 85 C against 0.05% (``make charge``
   at each corner, commit d843dd5). We took one group of choppers away at a
   time on the same bench (typ, 1.2 V, code 2560, scratch copies of the bench
   on commit d843dd5). With the mirror chopper held the term read 0.258,
   0.316 and 0.371% at -40, 27 and 85 C, with the input and fold choppers
   held 0.081, 0.069 and 0.068%, and with all of them running 0.261, 0.323
   and 0.374%. The input and fold choppers make the term and nearly all of
   its change. A 5 pF capacitor on V_REF left it as it was (0.263, 0.329 and
   0.387%), so the gate settling through the divider's 37.5 kOhm is not the
   cause. A C_F 1.5 times larger (a 2.6 pF MIM added to v_f in the bench,
   slow corner) cut the term at 27 C from 0.208 to 0.133% but its change
   over temperature only from 0.065 to 0.052%, so it was not drawn. The
   term grows with temperature at every corner, which points at a settling
   time inside the pair and fold path, but that is a guess until a run
   shows it.

   If the term came from a settling time alone, a swap made while v_f is
   still above its mean would cancel part of it. We moved the chop flop to
   the falling edge of clk that follows the phase start, 31 ns into the
   125 ns phase (an inverter on clk, scratch copy with the R2 dummies of
   the next entry, typ, 1.2 V). The term rose to 0.302, 0.359 and 0.395% at
   -40, 27 and 85 C, and its change fell only to 0.092%. The earlier swap
   added 0.041% at -40 C and 0.021% at 85 C, so a later one would widen
   the change, and the swap stays mid-phase. That is the third recorded
   attempt.

   The fourth came with the kick's fix (Chopper kick over temperature), and
   showed that guess wrong. The swap 94 ns into the phase cut the term to
   0.137, 0.187 and 0.241% at -40, 27 and 85 C, a change of 0.104% (typ,
   scratch copy of commit b080140 with only the retiming). With the wider
   V_REF divider as well, commit 42b312a gave a change of 0.099% at typ,
   0.039% at slow and 0.011% at fast (``make charge CORNER=...``), so typ
   still missed, and that design did not land. The item stays listed.

Supply row at slow after the slower chopper
   With the eight-period chopper the supply row reads +0.116% at slow, where
   the bench trims at 1.2 V to code 1149 and runs grid code 1024
   (``signoff sim signoff/hulrc.toml supply --corner slow``, commit d843dd5).
   On the same bench the old chopper gave +0.0053% and the chopper held in
   one static state +0.119% (scratch configurations that only swap the
   divider, same commit). So the term is in the loop without any chopping,
   and the old chopper's own ripple term, which fell with vdd, cancelled it.
   The fixed-clock bench at code 1024 moves the OTA's lock by +0.044% (the
   charge balance +0.019%), so about +0.07% arises in the loop itself. With
   the chopper held, the loop moved +0.125% at code 1280 and +0.031% at
   code 0, where R2 never switches (scratch runs of the supply bench at a
   fixed code, same commit). So most of the term is the loop's response to
   the bitstream, which the fixed clock of that bench leaves out.

   The R2 switches were the cause. With M2 and M3 replaced by ideal
   voltage-controlled switches of 25 Ohm, the same bench gave +0.019% at
   slow (grid code 1024, scratch netlist of commit 87e3a99). The loop still
   modulated its clk_sc periods by ±4 to 5% in step with the bitstream, so
   the loop's response to the bitstream stayed, and it hardly changes with
   vdd. What changes is the channel charge of the two 40/0.13 um switches,
   which goes onto n1 to n3 at every bit edge and reaches
   v_f through the 1.3 kOhm of R1's rhigh. It scales with vdd minus the
   threshold, while the charge that C_S brings scales with vdd. Dummy
   switches of half the width on each node, driven by an inverter from g2,
   now take that charge back. The slow corner then trims to code 1157 and
   runs grid code 1280, and the row reads +0.060% (the same bench on the
   drawn schematic, against +0.125% at that code before). The CI run of
   commit 6a759dc gave -0.0049% at typ (+0.069% before), +0.060% at slow
   and -0.072% at fast (-0.018% before), so the fast corner, where R2 is
   shorted in one clock of 16, moved the other way and is now the nearest
   to the limit.

Loop-gain bench on the extracted core
   The loop_gain bench broke its loops by the schematic's instance names
   (xmc1 in hulrc_ota), and the CI run of commit 34d9667 stopped it at every
   corner, since the merged extraction is flat. It now finds the devices by
   their gate net and model (xota_bo1 and so on) and moves their fringe
   capacitors with them. On the extracted core the boosters keep 64.2 to
   66.3 degrees and the mirror 74.3 to 84.0 (``signoff sim signoff/hulrc.toml
   loop_gain``, three corners).

Dump switch lag
   With the gap gone the dump switch carried the rest, since an ideal dump
   switch gave +0.030% and the real one -0.072% (ff, R2 shorted). C_S follows
   v_f through the switch's on-resistance, which doubles from 1.32 to 1.08 V
   with only about 0.3 V of drive. 6/0.13 um gave -0.038% (R2 shorted) and
   -0.059% (R2 in) at ff and -0.083% at ss (R2 in), against -0.109% for 3/0.2
   um. 12/0.13 um moved the other way at ss (+0.128%), through the overlap
   below.

Charge switch could overlap its dump switch
   In the first short-gap generator the charge phase started two gate delays
   after its dump phase fell through vdd/2. With the slow edge of a 12 um dump
   switch the two conducted together and the supply change jumped to +0.22%
   (ff, R2 in). A delay cell now waits before each charge phase, and the
   phases bench prints both margins, which are rows.

Chopper kick
   With the chopped OTA in the loop the supply bench gave -0.17% at ff
   (schematic, 16 us near lock). The fixed-clock bench showed why: each swap
   of the input chopper moves charge between v_f, V_REF and the pair's
   gates, which lifts the mean of V_REF by 0.37 mV and pulls v_f down, worth
   about 0.44% of frequency at 1.08 V and 0.38% at 1.32 V (ff, R2 in). The
   kick's change with supply, -0.057%, is nearly three times the 0.02%
   budget. Smaller input switches (0.3 um) made it worse (-0.089%), so the
   change comes from how fast the gates settle after a swap, through the
   switches' on-resistance, which rises as vdd falls. 4 um input switches
   cut it to -0.030%. A C_F twice as large (5.2 pF) halves the ripple on v_f
   and with it the kick, and with both the kick is 0.35% of frequency and
   changes by -0.007% from 1.08 to 1.32 V (ff, R2 in, ``charge`` bench on the
   schematic). C_int went back to 8.1 pF, since the smaller ripple also
   narrows the period spread. With these sizes the supply row is met on the
   extracted core: -0.010% (typ), +0.003% (slow) and -0.035% (fast), from the
   CI run of commit 38bbf5c with 16 us near-lock runs.

Chopper kick over temperature
   On the design with the slower chopper and the R2 dummies the kick reads
   0.2457, 0.2656 and 0.2778% at -40, 27 and 85 C (typ, 1.2 V, code 2560),
   so it changes by 0.032% against the 0.02% budget (``make charge``, commit
   6a759dc). We took one term away at a time on scratch copies of the bench
   (commit 572f679, typ, 1.2 V, -40 and 85 C). The change read 0.031% with
   ideal switches in place of the input chopper's four NMOS, 0.031% with
   the chop edges from ideal sources at the same instants, and 0.032% with
   ideal fold and mirror choppers, so neither the switches' channel charge
   nor the chop flop's delay carries it. With V_REF from an ideal source the
   kick fell to 0.106 and 0.122% and its change to 0.016%.

   The swap lands where v_f sits about 32 mV above V_REF, since it always
   falls on the same cycle of the bitstream pattern. Each swap then moves
   about 13 fC onto v_f and 14 fC onto V_REF (from the waveforms of the
   baseline run), and V_REF's share drains only through the divider's
   37.5 kOhm. The charge per millivolt of v_f - V_REF grows about 13% from
   -40 to 85 C, while v_f - V_REF at the swap moves only 2%. We guess that
   this is the pair's input capacitance, which no run has isolated yet.
   With the swap moved by ideal edges to 110 ns after clk_sc rises, where
   v_f crosses V_REF at this code, the kick fell to -0.007 and +0.014% and
   its change to 0.021%, and with an ideal V_REF as well to 0.006%. The fix
   is therefore a swap instant near the crossing, or a V_REF that holds its
   charge. The crossing depends on the cycle of the pattern that the swap
   meets, so it must be checked at every grid code.

   Both were tried on scratch copies of commit b080140, with the bench cut
   to its three temperatures at 1.2 V (typ, code 2560). A second chop flop
   on the falling edge of clk, 94 ns into the 125 ns phase (the clk edge
   nearest the crossing that stays clear of the next phase), gave a kick of
   0.081, 0.098 and 0.108% at -40, 27 and 85 C, a change of 0.028%. A
   capacitor on V_REF was not tried, since the mean shift is the net charge
   per chop period times the divider's resistance, whatever holds it in
   between. The divider made four strips wide (each resistor m=4, 9.4 kOhm
   at v_ref, 24 uA) gave 0.141, 0.154 and 0.163%, a change of 0.022%. With
   both the kick read 0.034, 0.041 and 0.047%, a change of 0.013%. Both
   were drawn in commit 42b312a, where ``make charge``
   at each corner gave a kick change of 0.0129, 0.0039 and 0.0022% over
   temperature and -0.0039, -0.0026 and -0.0007% over supply at typ, slow
   and fast, all within budget. The chopper term's change over temperature
   fell to 0.099, 0.039 and 0.011%, but its change with supply at slow rose
   to +0.025%.

   That design was backed out before it landed, on a wrong reading of its
   cost. In the clean-clone CI of commit e1651fa the typ loop run had
   reached 23.9 us after about 2750 s of CPU, which we set against the 1472
   s of a whole loop run in the CI of commit 755bbb8, made on another day.
   The clean-clone CI of the backed-out state, run the same evening at the
   same load, had its typ loop run at 19.0 us after about 1900 s. So the
   later swap costs about 15% more CPU per simulated microsecond (115
   against 100 s), not twice as much, and the machine itself ran slower
   that day. Commit 42b312a and its back-out, commit 26d878e, are both in
   main's history. The kick is an aim of the plan and not a row of the
   specification, so the change waits until the specification is built.
   One attempt is recorded, and the item stays listed.

Model and trim
--------------

Phase margin with a sampling delay
   The first phase margin formula took the loop as the OTA's integrator, the
   VCO's gain, the divider, dV_f/df from the per-period law and v_f's pole,
   with half a clk_sc period (125 ns) of delay for the hold of a sample. On
   block runs at typ it gave 30.7, 35.1 and 39.2 degrees at -40, 27 and 85 C.
   The loop gain measured on the model with the loop broken at v_c (a 0.1 mV
   sine on v_c, the fundamental of the OTA's current over whole periods of
   the sine and the bitstream) matched the integrator with v_f's pole alone
   within 0.3 degrees and 0.11% from 60 kHz to 1.1 MHz. Every charge sharing
   follows a VCO edge, so the charge into v_f follows the VCO's frequency at
   once and there is no hold. The delay is gone from the formula, which now
   gives 52.4, 54.9 and 57.2 degrees at typ and 47.2 degrees at fast and
   -40 C, the worst (clean-clone CI of commit 0d68b11), and the model bench
   prints the measured margin beside it.

OTA parameter run failed its operating point at ss -40 C
   The model bench's OTA run (DC sweeps of the core's OTA with the output
   held) found no operating point at slow and -40 C. Newton, gmin and source
   stepping failed and ngspice fell back to a transient operating point at
   every sweep point, which ran past 700 s of CPU. The extracted resistor
   joints need a shunt at -40 C, as the OTA offset and noise decks already
   found, so the deck sets rshunt to 1e12. The run then took 6.7 s of CPU at
   slow and -40 C in the clean-clone CI of commit 0d68b11. The bench also
   refuses a log whose fallback did not finish.

Block run in gmin stepping when hot
   The block run holds two cores with their outputs and chopper nodes
   left open, and at 85 C the singular matrix sent its operating point into
   dynamic gmin stepping for 197 s of CPU at typ, in every drift and model
   bench and in the planted R2 fault. The deck now sets rshunt to 1e12. In
   `signoff sim signoff/hulrc.toml model --corner typ` on commit 79e6a7d
   with this change, the run took 5 s and R_REF, V_REF and the capacitances
   read within 3 ppm of the clean-clone CI of commit 0d68b11, whose trim
   code (2516), code range and phase margin the bench repeated.

Flow without yaml in a bare environment
   A clean-clone ``.ci/run`` of commit b47f0dc under ``env -i`` (no
   PYTHON_EXE) installed KLayout's module into build/venv and exported that
   venv's Python as PYTHON_EXE. The OpenROAD flow reads PYTHON_EXE as well,
   and its defaults script stopped on a missing yaml module, so the flow
   bench gave no slack and no route figure. ``.ci/run`` now hands the
   layout scripts their Python as KLAYOUT_PYTHON, leaves PYTHON_EXE unset
   for the flow's /usr/bin/python3, and installs python3-yaml from apt. The
   flow bench then met both rows in that clone with PYTHON_EXE unset
   (``signoff sim signoff/hulrc.toml flow``, slack 0.1047 ns, no
   violations).

Model against transistors
   The agreement row allows 0.2% and the plan aims at 0.05%. In the confirm
   bench of the clean-clone CI of commit 0d68b11 the model reads 0.070% high
   at code 2304 and 0.184% low at code 2560 at typ, 0.190% and 0.119% low at
   codes 1024 and 1280 at slow, and 0.065% high and 0.018% low at codes 3584
   and 3840 at fast. At typ
   and code 2560 the clk_sc periods over one pattern swing by 5.7% rms in
   the model and 5.8% in the transistors, but four of the eight clocks of
   the half pattern differ by 1.5 to 4.8% of a period.

   A first-order lag on the VCO's control, tried in a scratch copy of the
   model, is not the cause: 50 ns moved code 2560 by +0.10% and code 2304 by
   +0.05%, which leaves the two codes as far apart as before. We then took
   the chopper away on both sides at typ and code 2560. Near-lock transistor
   runs with the chopper held in either static state (scratch runs by hand
   to 10 us from the model's lock point on commit 9a3aa90, with hulrc_top's
   chop nets tied to the rails, not part of CI) gave 15.845309 and 15.845789 MHz, a mean of 15.845549
   MHz, and the model with neither the chopper term nor the raw offset gives
   15.834441 MHz, 0.070% low. With the chopper running the transistors run
   0.447% above their static mean (15.91616 MHz) and the model 0.331% above
   its own (15.88690 MHz). So about 0.12% of the 0.18% comes from the
   chopper term, which is larger in the loop than on the fixed clock, and
   0.07% from the rest of the loop. Our guess for the first is that the
   charge per swap follows v_f - V_REF at the swap instant, which the loop's
   uneven periods move, while the model scales a charge fixed on the fixed
   clock. No run has shown it yet.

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

Noise over the limit
   The first OTA read 32.2 uV at tt and 33.7 uV at ff, set by thermal noise
   of the sink resistors, the degeneration resistor and the tails. Gm was
   raised from 20 to 25 uS with C_int from 6.7 to 8.1 pF, so the loop gain
   is unchanged, and the tails now drop 0.19 V across their resistors.
   Noise is now 26.6 uV at tt and 28.0 uV at ff.

Resistor sinks
   Replacing the NMOS sinks by rppd to ground took noise to 82 uV, because
   the boosters' own noise at the fold node became sink current. The sinks
   stay MOS.

Gm compressed at ss after the current rose
   With the larger currents MP1 ran short of V_SD at ss -40 C, and Gm fell
   1.3 to 3.8% for low inn. A lower cascode bias (540 kOhm) and a wider MPC
   brought it to -0.86%.

Systematic offset at ff
   Lowering the cascode bias put MPC1 in triode at ff and the offset rose to
   0.29 to 0.32 mV. A longer MP with more V_SG and a wider MC brought it to
   0.22 mV.

Mismatch draw moved by netlist order
   Adding the precharge follower in the middle of the netlist shifted every
   later device's mismatch draw and the offset sigma read 0.58 mV instead of
   0.50 mV. The device is netlisted last.

Booster offset left a residual after chopping
   The chopper swaps the pair, the sinks and the mirror, but the boosters
   stay with their fold nodes, and their offset moves the sinks' drains,
   which sit close to triode. With 16/4 um booster pairs and 4/8 um mirrors
   the chopped residual was 0.093 mV sigma (30 seeds, schematic, typ). 32/4
   um pairs and 16/8 um mirrors brought it to 0.058 mV.

Gain boosters short of phase margin
   The first loop-gain runs of the boosters (``loop_gain`` bench, double
   injection at the cascode gates, schematic) gave 39.4 and 42.1 degrees at
   typ, 37.8 and 41.9 at slow and 45.5 and 47.8 at fast, for the boosters on
   MC1 and MC2. fref reaches both boosters from a resistor string of about
   465 kOhm in the bias cell. Each booster's tail follows its fold node and
   drives fref through the gate capacitance of MB21 or MB22, so fref moved
   with the loop and added a pole and zero near the crossover. A 0.7 pF
   cap_cmim from fref to vss in hulrc_ota_bias now holds it still, and the
   margins are 62.7 to 66.0 degrees at the three corners. A capacitor on the
   booster outputs would also have worked (2 pF on bo1 gave 68 degrees at typ,
   with the crossover down from 850 to 320 kHz), but it slows the fold nodes'
   recovery after each chop swap and would change the drawn core.

Capacitor inner node under uic
   cap_cmim puts 55 mOhm in series with its plate. Under uic an .ic on v_c
   alone left the inner node at 0 V, which pulled v_c down at once. The
   startup bench sets both.

Gm collapsed with a shorter RD
   To bring the noise at the hot crossings with slow resistors under the
   limit, RD went from 269.2 to 215.4 um of rppd (Gm 25 to 30 uS, C_int grown
   to match) and the mirror from 4/4 to 8/8 um. Noise was met everywhere
   (28.1 uVrms at X2, 25.8 at X4, schematic), but for inputs 100 mV apart Gm
   fell by 40% at X1 and 62% at X3, against 1.5% and 11.6% before. The
   larger signal current was more than each cascode branch carries (1.4 uA
   at X1), so one branch ran dry. The sinks were widened to give the
   branches more current. These sizes were never committed. The figures come
   from ``signoff sim build/crossings.toml ota_noise --corner X --schematic``
   on commit 8c8ae22 with them in place (attempt 1 in Corner crossings,
   Noise at the hot crossings).

Running chop offset at ss with 2.8 uA cascode branches
   With RD at 202 um, 9.6 uA sinks, 2.8 uA branches and a 13/8 um mirror the
   running chop offset at slow read -0.216 mV against the row's 0.2 mV
   (schematic, ``chop_residual`` on commit 8c8ae22 with these sizes, which
   were never committed), while noise met the limit (28.3 uVrms at X2,
   attempt 2 in Corner crossings, Noise at the hot crossings). The offset
   grew with the branch current and fell with a wider mirror, which in turn
   raised it at fast (+0.123 mV at 20/8 um). With the mirror chopper held
   still the slow figure was still -0.15 mV, so most of it comes through the
   input and fold choppers. Branches of 2.2 uA (9.0 uA sinks) with a
   10.5/6 um mirror give -0.090 mV at slow and +0.112 mV at fast.

Benches
-------

Plain decks ran at 1.2 V at every corner
   Each plain deck set ``.param vdd=1.2`` after the header that signoff
   writes, and ngspice takes the last definition, so ota_noise, ota_offset
   and the block decks ran at 1.2 V at the slow and fast corners too. The
   decks now take vdd from signoff. The OTA figures of the first loop's
   results at slow and fast were at 1.2 V.

Near-lock runs not settled
   With C_int 1.5 times larger (tried for the period spread) the near-lock
   runs from the law's start still moved 0.05% between the windows ending at
   12 and 16 us (ff). With C_int back at 8.1 pF they run 12 us again, since
   the extracted core made the 16 us runs too long for CI.

Near-lock start from a supply step
   The near-lock runs used to start from a supply step with only v_c, v_f
   and their capacitor plates set. The bias and the gain boosters then took
   about 3 us to settle at slow (pbias at 0.35 V after 3 us against 0.44 V at
   its operating point), and v_c was pulled from 0.54 to 0.32 V on the way.
   With the 4/4 um mirror the -40 C run at slow had not settled by 12 us
   (3.8% between windows), and at fast the 27 C run stopped on time step 31
   ns after the step. The runs now start from the operating point with the
   same nodes held, so bias and boosters are settled at t = 0, and the
   windows from 6 us agree within 0.001%. The loop and startup benches still
   start from a supply ramp or step.

Layout
------

Via boxes lost their cut
   Via box edges rounded to the 5 nm grid one by one came out 0.195 um wide,
   and Magic wrote no cut, which split the tails in LVS. Each via's centre is
   snapped first.

Resistors missing in LVS
   Magic writes rppd without EXTBlock (111/0). Adding it in the top cell did
   not help, because Magic reads GDS layers cell by cell, so a script adds it
   to each resistor cell.

Guard rings against gate contacts
   The generators' bottom contact row sat 0.21 um from long gate contacts
   (M1.e wants 0.22 um). The rings have side contacts only, and gates leave
   through the top.

Wells of the pair units
   Pair units on different source nets need 1.8 um between wells (NW.b1).
   They are 1.9 um apart.

Booster row wider than the OTA
   After the boosters grew, their row was 187 um against a fixed OTA width of
   156 um and covered the lanes, which shorted vdd to pbias. The OTA width
   now follows its widest row, and the dump switches' straps are placed from
   their sizes.

Floating wells on the dummies
   LVS passed, since shorted dummies are dropped, but the extracted netlist
   showed well nets on the lower dummies. Their body jog now joins the drop.

Operating point at -40 C on the extracted core
   The joints between resistor segments left ngspice a singular matrix at
   -40 C, and the transient fallback gave -269 mV of offset. The OTA decks
   add a 1e12 Ohm shunt on every node.

CI time with the extracted core
   Magic extracts every finger as a device of its own (180 MOS in the core
   against 38 in its schematic) plus 1063 coupling capacitors, and a 30 us
   loop run took 3716 s of CPU at typ against about 1350 s on the
   schematic. The CI run of commit 38bbf5c took more than 100 minutes on 8
   cores, and the slow and fast loop benches ran into their 100-minute limit
   at 24.4 us (the machine also carried the crossing runs for its first 30
   minutes). Merging the fingers back into one device each made a 4 us run
   24% faster, but the runs differed by 1.8% in period during pull-in, so it
   was not kept. The whole .ci/run took 1 hour 57 minutes. The loop
   configuration then simulated the core from its schematic, and the
   near-lock runs went back to 12 us.

   The kit's MOS cards divide the outer fringe capacitance by ng (cfrw =
   2e-16/ng on the NMOS), and its subcircuit replaces all four junction
   values of a finger whose as is zero, so a plain merge is not exact. A
   merge without the fringe term gave C_F 0.38% low. ``layout/merge_fingers.py``
   puts both back, and its netlist gives Magic's locked frequency within
   0.0001% in 28% less CPU (README, Blocks). The loop configuration
   simulates that netlist now.

   The clean-clone ``.ci/run`` of commit 6a759dc took 6626 s on 8 cores,
   with 48,300 s of CPU. A 6 us near-lock run alone took 496 s of CPU on
   that commit and 433 s on commit 03a533f (same machine, scratch copies of
   the near_lock bench), so the slower chopper's flops and the R2 dummies
   cost about 15%. We guess that the rest comes from the machine and from
   about twelve runs sharing its eight cores, which no run has shown yet.

   ngspice's own accounting of a 6 us near-lock run at typ (commit 6a759dc,
   ``rusage all``, scratch copy of the CI's drift deck) gave 375 s of CPU,
   330 s of it loading the devices, for 49,900 time points and 178,800
   Newton iterations. The loop holds 421 MOS, and 318 of them are in the
   divider and the non-overlap logic, 136 in the four flops that counted
   clk_sc for the chopper. With those four flops replaced in the scratch
   copy by digital ones, the same run took 276 s and its last window's
   frequency matched within 0.0001%. Raising reltol
   to 3e-4 or 1e-3 is no way out, since both runs stopped on a time step
   too small within 2.5 us. The count now lives in the synthesised logic
   beside the modulator (rtl/hulrc_logic.sv), as a 4-bit counter whose top
   bit the chop flop retimes as before. With it the 6 us run took 265 s,
   the swaps fell 62 to 64 ns after clk_sc rose, every eighth period, and
   the frequency moved by 0.0003%.

   The loop and startup runs now stop at 28.1 us, just after the window
   that ends at 28 us, and the near-lock runs at 10 us. In the 15 near-lock
   runs of the CI of commit 6a759dc, the window ending at 10 us was within
   0.004% of the one ending at 12 us, and the drift and supply figures moved
   by 0.002% at most. The loop bench at typ, run alone on the machine, then
   took 1330 s of CPU (3251 s inside the CI of commit 6a759dc, with about
   twelve runs sharing the cores), locked at -0.0281% against -0.028% and
   settled in 5.613 us as before (``signoff sim signoff/hulrc.toml loop
   --corner typ``, commit 572f679).
   The clean-clone ``.ci/run`` of commit 755bbb8 then took 3061 s on 8 cores
   and about 22,400 s of CPU, and every row in percent moved by 0.01% or
   less from the run of commit 6a759dc.
