# hulrc

hulrc is a 16 MHz RC clock for IHP SG13G2 at 1.2 V that needs no crystal. A
ring VCO is locked to the time constant of an on-chip resistor and a switched
capacitor, so the frequency follows R_REF·C_S and not the transistors. One
segment of the reference resistor (R2) is switched in and out by a 12-bit
first-order delta-sigma bitstream, which gives 4096 fine trim steps without a
switch matrix. After one trim at 27 C the clock is meant to hold ±0.5% from
-40 to 85 C and move by at most 0.1% over a 1.08 to 1.32 V supply.

```
  v_c  +----------+  clk_out  +-------+  clk_sc  +------------+ phi1/2
 ----->| VCO and  |---------->| div 4 |--------->| non-overlap|--------+
       | buffer   |     |     +-------+    |     +------------+        |
       +----------+     +--> clk_out       v 4 MHz                     v
                              trim[11:0] ->+-------------+  r2_in  +----------------+
                                           | delta-sigma,|-------->| R_REF          |
                                           | chop count  |         | R1, R2 (PDM),  |
                                           +-------------+         | R3 to vss      |
   vdd --[ switched capacitor, 2 x C_S ]--+-- v_f ----------------+----------------+
                                          |
                                         C_F     +-------+
                                          |  v_f->|- OTA  |-- v_c --+
   vdd --[ rppd x3 ]-- v_ref --[ rppd ]--------->|+ (Gm) |         C_int
                                                 +-------+          |
```

The divided clock charges a capacitor to vdd in one phase and shares it onto
v_f in the next, while R_REF discharges v_f. The OTA integrates V_REF - v_f
(V_REF = VDD/4) onto C_int, which sets the VCO's control voltage. At lock the
mean of v_f equals V_REF, so both sides of the comparison are fractions of the
same supply.

## Results

The corners are typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, res and cap
wcs) and fast (ff, 1.32 V, 85 C, res and cap bcs).

Every figure below is from one `.ci/run` on a clean clone of commit f0c1e9b
with an empty HOME. The loop benches (loop, startup, drift, supply, confirm),
the OTA decks and the loop-gain bench simulate the drawn core from its
extraction (capacitance, fingers merged) with every other block from its
schematic, which the table marks "extracted". The model rows come from the
real-number model, whose parameters come from block runs of the same
netlists at the same corner. The phases and bias start-up decks hold no part
of the core and are marked "schematic". The supply, trim_range, trim_confirm
and model_agreement rows run at 27 C with each corner's process, supply and
passives.

| row | limit | typ | slow | fast | netlist |
|---|---|---|---|---|---|
| function: locked frequency against 16 MHz, grid code (%) | ±3 | -0.525 | +0.691 | +1.622 | extracted |
| lock: worst window from 12 us against the one ending at 28 us (%) | 0.1 | 0.00077 | 0.01211 | 0.01237 | extracted |
| startup: the same with v_c starting at vdd (%) | 0.1 | 0.00755 | 0.01467 | 0.00148 | extracted |
| drift: -40 C and 85 C against 27 C, fixed code (%) | ±0.5 | -0.240 (85 C) | -0.247 (-40 C) | -0.170 (85 C) | extracted |
| drift at -40 C and at 85 C (%) | | -0.097, -0.240 | -0.247, -0.182 | -0.088, -0.170 | extracted |
| supply: 1.32 V against 1.08 V, 27 C (%) | ±0.1 | -0.0045 | +0.0790 | -0.0732 | extracted |
| trim_range: spare beyond 16 MHz at code 0 and code 4095, smaller (%) | 3 min | 22.79 | 13.63 | 5.63 | model |
| trim_confirm: 16 MHz inside the two grid codes around the trim (%) | 0 min | 0.524 | 0.941 | 1.797 | extracted |
| model_agreement: model against transistors, worse code (%) | ±0.2 | -0.184 | -0.190 | +0.065 | model, extracted |
| stability: loop phase margin, worst of -40, 27 and 85 C (deg) | 45 min | 52.40 | 61.25 | 47.18 | model |
| drift_model: -40 C and 85 C at the trimmed code, stretch (%) | ±0.15 | -0.214 (missed) | -0.245 (missed) | -0.214 (missed) | model |
| model drift at -40 C and at 85 C (%) | | -0.214, -0.125 | -0.245, -0.155 | -0.214, -0.124 | model |
| ota_noise: 10 Hz to 100 kHz, input-referred (uVrms) | 30 | 22.39 | 20.25 | 23.75 | extracted |
| ota_noise_slow_hot: slow at 85 C (uVrms) | 30 | | 27.80 | | extracted |
| freq_noise: estimate from the OTA's .noise (ppm) | reported | 99.4 | 99.9 | 95.9 | extracted |
| ota_offset: sigma of 30 seeds, raw (mV) | 2 | 0.555 | | | extracted |
| ota_residual: mean ± 3 sigma of 30 seeds, chopped (mV) | ±0.2 | -0.144 to +0.163 | | | extracted |
| chop_running_offset (mV) | ±0.2 | +0.009 | -0.055 | +0.058 | extracted |
| supply_current at 1.2 V, logic excluded (uA) | 100 | 46.1 | | | extracted |
| charge_start_margin (ns) | 0.3 min | 0.514 | 0.718 | 0.416 | schematic |
| charge_end_margin (ns) | 0.5 min | 1.590 | 2.060 | 1.350 | schematic |
| booster1_phase_margin, booster on MC1 (deg) | 60 min | 64.16 | 65.34 | 65.18 | extracted |
| booster1_gain_margin (dB) | 10 min | 26.48 | 24.01 | 27.33 | extracted |
| booster2_phase_margin, booster on MC2 (deg) | 60 min | 65.10 | 65.04 | 66.31 | extracted |
| booster2_gain_margin (dB) | 10 min | 21.22 | 19.84 | 22.80 | extracted |
| mirror_phase_margin, mirror diode through MPC1 (deg) | 60 min | 79.81 | 74.30 | 83.96 | extracted |
| mirror_gain_margin (dB) | 10 min | 16.80 | 14.75 | 18.32 | extracted |
| bias_loop_gain, constant-gm loop, largest over frequency | 0.5 max | 0.371 | 0.348 | 0.390 | extracted |
| bias_startup_leak, MS3 and MS4 against the core branch (%) | 1 max | 0.016 | 0.0002 | 0.59 | extracted |
| bias_startup_slow, from 5 us after a 100 us ramp (%) | 20 max | 0.007 | 0.022 | 0.003 | schematic |
| bias_startup_fast, from 5 us after a 1 us ramp (%) | 20 max | 0.74 | 11.9 | 4.15 | schematic |
| logic_bench: failures of the modulator and chop count | 0 | 0 | | | RTL |
| logic_reset: unknown output bits in reset | 0 | 0 | | | RTL |
| logic_slack: worst setup or hold slack, slow and fast (ns) | 0 min | 0.105 | | | routed |
| logic_route: violations after detailed routing | 0 | 0 | | | routed |
| model's trimmed code and grid code | | 2516, 2560 | 1091, 1024 | 3711, 3584 | model |
| confirm codes, model and transistors (MHz) | | 2304: 16.4730, 16.4615; 2560: 15.8869, 15.9162 | 1024: 16.1197, 16.1505; 1280: 15.6388, 15.6575 | 3584: 16.2980, 16.2874; 3840: 15.6823, 15.6850 | model, extracted |
| measured phase margin on the model, -40, 27, 85 C (deg) | | 52.21, 54.72, 57.09 | 61.16, 62.12, 63.26 | 47.07, 49.81, 52.43 | model |
| loop crossing on the model, -40, 27, 85 C (kHz) | | 477, 435, 397 | 344, 330, 314 | 574, 521, 473 | model |
| locked frequency from power-up (MHz) | | 15.9160 | 16.1106 | 16.2595 | extracted |
| time to stay within 0.1%, from power-up (us) | | 5.63 | 8.26 | 6.47 | extracted |
| time to stay within 0.1%, from v_c at vdd (us) | | 6.01 | 6.47 | 7.79 | extracted |
| clk_out periods after 12 us, rms and extremes against their mean (%) | | 6.22, -10.3 to +11.0 | 3.30, -5.3 to +4.9 | 17.20, -23.8 to +25.9 | extracted |
| shortest clk_out period after 12 us (ns) | | 56.38 | 58.80 | 46.95 | extracted |
| lowest v_f after 12 us (V) | | 0.195 | 0.199 | 0.177 | extracted |
| segment weights R1, R2, R3 at 27 C (kOhm) | | 35.43, 29.08, 0.154 | 38.34, 31.84, 0.170 | 32.21, 26.33, 0.132 | model's block runs |
| switch leakage at 85 C, summed over R_REF's switches (pA) | | 204 | 23 | 824 | model's block runs |
| model's 1 ms record at the trimmed code: worst 16-clock window (%) | | 1.14 | 0.94 | 2.81 | model |
| timing error over a UART frame and over 1 ms against 16 MHz (ns) | | 77, 67 | 56, 85 | 152, 138 | model |

The supply bench trims at 1.2 V, so at fast its grid code is 3840 (trim
3713), while the loop, drift and confirm benches trim at 1.32 V and run
3584 (trim 3711). Both codes lie within two codes of the midpoint between
the grid codes. The function row follows the grid. The trimmed code lies
within half a grid step (128 codes, about 1.6%) of the grid code, and the
loop then moves by the drift from 27 C to the corner's temperature. At typ
the loop from power-up (15.9160 MHz at 2560) is within 0.002% of the confirm
run at the same code and temperature (15.9162 MHz).

The stretch row drift_model is missed at every corner and gates nothing.
The model's drift puts its cold end at -0.21 to -0.24%, while the drift bench
on transistors puts the cold end at -0.09 to -0.25% and the hot end lower,
so the model's temperature law does not yet follow the transistors'. The
model's agreement with the transistors at 27 C is within the row at every
corner, but at -0.184% (typ) and -0.190% (slow) it is far from the plan's
0.05%, and runs with the chopper held static put most of it in the chopper
term (Design failures, model against transistors). Both are listed in
`signoff/pending`.

The whole `.ci/run` took 5553 s of wall time on 8 cores and about 38,030 s
of CPU (631 minutes user, 2.6 minutes system), with nothing else running on
the machine. That is within the CI's limit of 120 minutes but over the
specification's 30-minute aim and the plan's 60 minutes, and is listed in
`signoff/pending`. The sign-off's spec check took 4346 s and its faults
1135 s, most of that the planted R2 fault, which reruns the model bench at
each corner one after another. Read from that run's bench logs, the CPU goes
to the power-up runs (loop and startup, 1440 to 1860 s a run, six runs), the
21 near-lock runs of the drift, supply and confirm benches (510 to 660 s a
run), the model's trim in each of the fifteen transistor bench-corners (one
fixed-clock run of 250 to 290 s, a VCO ramp of 65 to 95 s and the block runs),
and the model bench (about 1080 s of ngspice CPU a corner).

The drawn core on its own (`signoff run signoff/hulrc_core.toml`, same CI
run, extracted): zero DRC errors, LVS match, 64275 um2, 2573 fF of wiring,
OTA noise 22.39, 20.25 and 23.75 uVrms at typ, slow and fast, and the
planted layout fault caught by LVS.

Each of the IP's local feedback loops is broken at one gate by Middlebrook's
double injection (`hulrc/loopgain.py`), with every other loop closed, the
OTA's output servoed to the v_c at which the VCO runs at 16 MHz, and its
real loads (fold chopper, C_int, the VCO, wire loads). The two boosters are
not symmetric, since MC1 drains into the mirror diode and MC2 into v_c, so
both are run, each in both static chop states, and the worse state is kept.
V_REF is a resistor divider and the VCO's V-to-I is an open-loop degenerated
transistor, so the IP holds no other feedback amplifier, and since the VCO's
current follows v_c, hulrc_ota_bias is the only self-biased block.

The boosters first had 38 to 48 degrees, and fref now has a 0.7 pF
capacitor (Design failures, gain boosters short of phase margin). After a
1 us ramp at ss the start-up kick overshoots and the bias comes back over a
few microseconds. Read from 1 us after the ramp, the error was 42.0% at
slow and 22.2% at fast, so the rows are read from 5 us after the ramp, well
ahead of the 12 us from which the loop's lock is judged.

The rows that are not met, and every part of the specification that is not
built yet, are listed in `signoff/pending`, which CI prints.

## Blocks

| cell | source | contents |
|---|---|---|
| hulrc_vco | xschem/hulrc_vco.sch | five-stage current-starved ring with an rppd-defined V-to-I, level-restoring buffer |
| hulrc_div4 | spice/hulrc_div4.spice | ripple divider of two sg13g2_dfrbp_1, and the chop flop that retimes the logic's chop count mid-phase, reset by rst_n |
| hulrc_nonoverlap | spice/hulrc_nonoverlap.spice | dump phases from a NOR latch on a delayed clock, charge phases gated inside them |
| hulrc_sc | xschem/hulrc_sc.sch | two C_S of 0.75 pF (cap_cmim), their switches, C_F of 5.2 pF |
| hulrc_rref | xschem/hulrc_rref.sch | R1, R2 and R3 strips, each shunted by its own switch, half-width dummies beside R2's switches, and the select inverters |
| hulrc_vref | xschem/hulrc_vref.sch | four matched rppd units and dummies, V_REF = VDD/4 |
| hulrc_ota | xschem/hulrc_ota.sch | folded cascode chopped at its input, fold nodes and PMOS mirror, degenerated PMOS pair, gain-boosted cascodes, C_int of 10.3 pF |
| hulrc_ota_bias | xschem/hulrc_ota_bias.sch | constant-gm bias with start-up, and the nsink, pcas and fref branches for hulrc_ota, fref held by 0.7 pF |
| hulrc_dsm | rtl/hulrc_dsm.sv | 12-bit first-order delta-sigma modulator |
| hulrc_logic | rtl/hulrc_logic.sv | the logic clocked by clk_sc: hulrc_dsm and the 4-bit chop count |
| hulrc_model | model/hulrc_model.sv | real-number model of the loop around hulrc_logic, one step a VCO period |
| hulrc_core | spice/hulrc_core.spice, layout/hulrc_core.tcl | hulrc_ota and hulrc_sc, drawn and extracted |
| hulrc_top | spice/hulrc_top.spice | the loop, with cparasitic wire loads on the nets between blocks |

The leaf schematics are drawn in xschem and are the sources of those cells.
`make netlist` writes their netlists to `build/netlist`. The logic (the
modulator and the chop count) runs in ngspice through d_cosim with a library
that Verilator builds (`make cosim`), and each of its outputs drives its load
through a kit buffer.

hulrc_core is drawn by `layout/hulrc_core.tcl`, which places the kit's Magic
device generators and draws every wire (`make layout`, into
`build/gds/hulrc_core.gds`). The input pair is split into eight units in a
common-centroid pair of rows with dummies, the tails and sinks are
interdigitated, the two C_S sit side by side in one orientation, and the
choppers are mirrored about the pair. `signoff/hulrc_core.toml` signs the
cell off on its own (DRC, LVS, capacitance extraction and the OTA noise row).
`make layout-plot` draws `doc/plots/hulrc_core_layout.png`.

Every bench of `signoff/hulrc.toml` simulates the core from Magic's
extraction (capacitance only) with its parallel fingers merged. Magic writes
each finger as a device of its own, and the PSP evaluations made the loop
runs too slow for CI. `make extracted` runs `signoff extract` and then
`layout/merge_fingers.py`, which writes `build/extracted/hulrc_core_merged.spice`.
Fingers with the same nets (drain and source either way round), length and
finger width become one device, with w, ng and the junction areas and
perimeters summed, and every capacitor of the extraction stays in. PSP
computes one finger and multiplies it by ng, so the merge is exact once two
details of the kit's cards are put back: a finger whose as is zero gets the
junction values that the kit's subcircuit would give it, and the outer fringe
capacitance, which the cards divide by ng, returns as a gate-drain and a
gate-source capacitor on each merged device. Without the fringe term C_F came
out 0.38% low. The kit's gate tunnelling term also scales with the whole
width, which moves a merged device's gate current by up to 0.54%, too little
to show in the frequency below.

The three netlists of the core were compared on one near-lock loop run at
typ (`hulrc.loop.run_near_lock` stopping at 10 us, grid code 2560, the
16-clock window ending at 10 us, one thread, 4/4 um mirror of commit
8c8ae22). These were scratch runs and are not part of CI.

| core netlist | MOS | equations | time points (rejected) | CPU (s) | locked frequency (MHz) |
|---|---|---|---|---|---|
| schematic | 38 | 1582 | 59783 (20321) | 455 | 16.326573 |
| Magic's extraction | 174 | 2566 | 59578 (20387) | 750 | 16.131023 |
| merged extraction | 39 | 2161 | 59779 (20401) | 537 | 16.131011 |

The merged netlist is 0.00007% off Magic's, and the schematic, which has none
of the layout's capacitance, runs 1.2% fast. From power-up Sparse picked its
pivots at the 0 V operating point and left 12031 fill-ins on the merged
netlist against 2803 near lock, so the loop deck runs KLU (3095 fill-ins).
On KLU the loop bench at typ took 1433 s of CPU on the merged netlist
against 2469 s on Sparse, and its frequency moved by 0.0002%. The loop deck
has no .noise, which KLU would break.

A merged device takes one mismatch draw where its fingers took one each. The
variance is the same, but the samples are other dies, so sampled rows agree
with Magic's netlist only within their sampling error. Over 100 seeds at typ
the raw OTA offset was 0.62 mV sigma merged and 0.75 mV on Magic's netlist.

![hulrc_core layout](doc/plots/hulrc_core_layout.png)

## Chopper

The OTA is chopped once every eight clk_sc periods, so a chop period is 16
clk_sc periods long and every 16-clock window holds exactly one. A 4-bit
count of clk_sc in the logic (rtl/hulrc_logic.sv) gives the chop bit, and the
chop flop in hulrc_div4 moves it to
the next rising edge of the first divider stage, which falls in the middle
of an SC phase, where v_f sits near V_REF, and can never change order with
the phases. The input chopper swaps the pair's gates, the fold chopper swaps
the pair and sink drains between the two cascodes, and the mirror chopper
swaps the PMOS mirror's drains between its cascodes. The offset of the pair,
the sinks and the mirror is then a square wave that the window mean cancels.
What stays is the gain boosters' offset, which moves the fold nodes (the
``ota_residual`` row).

Each swap leaves a charge, because it turns the signal inside the OTA round
while it is still settling and moves charge between v_f, V_REF and the
pair's gates. Chopping once per clk_sc period made this term about 1% of
frequency at fast and moved it with vdd, which failed the supply row there
(Design failures, chopper met v_f's sawtooth). Swapping eight times less
often cuts it to about 0.2 to 0.3%. The term is trimmed out with the rest,
and only its changes matter. The fixed-clock bench `benches/charge.py`
(`make charge CORNER=...`, outside CI) prints them. It runs the switched
capacitor, R_REF, V_REF and the chopped OTA of the extracted core with the
OTA's output held at the loop's v_c and R2 driven by the modulator at the
corner's grid code, and reads two lock points from each run and a 0.4%
frequency step: the charge balance, where the mean of v_f equals V_REF, and
the OTA's own lock, where its mean output current is zero. The term
(`chop_ripple_pct`) is the second against the first, and the kick
(`kick_pct`) is the balance with the chopper running against the mean of
its two static states. Commit d843dd5 gave:

| figure (%) | budget | typ (2560) | slow (1280) | fast (3840) |
|---|---|---|---|---|
| chop_ripple_pct at 1.08, 1.2, 1.32 V, 27 C | | 0.327, 0.323, 0.317 | 0.195, 0.208, 0.212 | 0.184, 0.190, 0.190 |
| chop_ripple_pct at -40, 85 C, 1.2 V | | 0.261, 0.374 | 0.167, 0.232 | 0.173, 0.221 |
| chop_ripple_supply_pct | ±0.02 | -0.010 | +0.017 | +0.006 |
| chop_ripple_temp_pct | 0.05 | 0.1125 (missed) | 0.065 (missed) | 0.048 |
| kick_supply_pct | ±0.02 | -0.007 | -0.007 | -0.002 |
| kick_temp_pct | 0.02 | 0.029 (missed) | 0.016 | 0.013 |
| OTA lock, 1.08 to 1.32 V | | +0.012 | +0.035 | -0.023 |
| charge balance, 1.08 to 1.32 V | | +0.022 | +0.018 | -0.030 |

The term's change over temperature misses its budget at typ and slow and is
listed in `signoff/pending` (Design failures, chopper term over temperature).
The drift row still holds it (Results). These figures predate the dummy
switches beside R2 (commit 6a759dc). On that commit the bench at typ gave a
term of 0.317, 0.314 and 0.304% at 1.08, 1.2 and 1.32 V and 0.250 and
0.372% at -40 and 85 C, so chop_ripple_supply_pct -0.013 and
chop_ripple_temp_pct 0.122, and a kick_supply_pct of -0.003 and
kick_temp_pct of 0.032 (`make charge CORNER=typ`, 8448 s of CPU). The slow
and fast corners were not run on that commit. A swap moved 31 ns earlier in the phase, tried on a scratch copy
with the dummies, gave 0.302, 0.359 and 0.395% at -40, 27 and 85 C at typ.

The kick's change over temperature is listed too. Runs with one term taken
away at a time show that it is not the switches, the chop flop or the fold
and mirror choppers. It follows the charge that each swap moves between
v_f, V_REF and the pair's gates while v_f sits about 32 mV above V_REF, and
an ideal V_REF halved it. A swap 94 ns into the phase, near v_f's crossing
of V_REF, with a V_REF divider four strips wide met the kick's budget at
every corner (commit 42b312a). It was backed out in commit 26d878e on a wrong
reading of its simulation cost, which is about 15% above the present
design's, and waits until the specification is built (Design failures,
chopper kick over temperature).

The raw offset now shows in single periods as a slow square wave. A
near-lock loop run at typ with mismatch on every device, at the seed whose
raw OTA offset is the largest of 200 (seed 33, -1.18 mV, 2.3 sigma of the
0.505 mV of that run), stayed within 0.0003% from 6 us and gave a period
spread of 6.49% rms (-11.0% to +12.5%) and a shortest period of 55.93 ns,
against 6.23% rms (-10.1% to +11.3%) and 56.02 ns without mismatch. Both are
`benches/near_lock.py` on commit d843dd5, the nominal one through
`signoff sim benches/diagnostics.toml near_lock --corner typ` and the seeded
one by hand with the same netlist and the kit's mismatch sections at seed 33.

## Ports

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| rst_n | input | active-low reset of the divider and the modulator |
| trim[11:0] | input | R2 code, static after trim |
| sel_r1, sel_r3 | input | segment selects, 1 = in circuit, held at 1 |
| clk_out | output | 16 MHz mean over 16 modulator clocks; single periods are as short as 46.5 ns (crossing X3), so logic on clk_out must close at 46 ns |

While rst_n is low the divider stops, v_f decays and the OTA drives v_c to the
top rail, so clk_out runs at the VCO's top frequency (74 MHz at typ and 87 MHz
at fast, from the VCO bench `benches/vco.sp`). After release the loop pulls in
from the rail. The startup bench starts from a supply step with v_c at vdd
and releases rst_n at 1.5 us, and the loop stays within 0.1% of its final
frequency from 4.5 us (typ), 5.0 us (slow) and 6.3 us (fast) after the
release (CI run of commit f0c1e9b, extracted core). Logic on clk_out must be
held off until then.

## Trim

The code is trimmed once at 27 C. `hulrc/trim.py` and `hulrc/model.py`
binary-search the 12-bit code on the real-number model below, with every
parameter taken from block runs at the bench's own corner and supply, and
each trial code is read over whole periods of its bitstream after the model
locks (up to 4096 modulator clocks, since a code that is not a multiple of 256
repeats only every 4096/gcd(code, 4096) clocks). Each transistor bench (loop,
startup, drift, supply, confirm) makes its own trim in this way and runs the
grid code nearest it, the multiple of 256 whose bitstream repeats every 16
modulator clocks. Frequency is the mean over such a 16-clock (4 us) window.

R1 is 0.65% longer than on the first drawn loop (rppd units of 2.82 um), so
that the transistors' 16 MHz lies well away from every grid code and the two
grid codes around the trimmed code bracket it. The confirm bench runs the
model's trim and then both of those grid codes on transistors near lock at
27 C, and prints how far 16 MHz lies inside the pair (`bracket_margin_pct`)
and the model against the transistors at each code (`agreement_pct`).

## Model

`model/hulrc_model.sv` is a real-number model of the loop, which Verilator
builds into `build/model/hulrc_model` (`make model`). It takes one step per
VCO period:

    phase start:   v_f <- (C_F*v_f + C_S*q_s) / (C_F + C_S)
    in the phase:  v_f(t) = v_f0 * exp(-t / (R_REF(bit) * (C_F + C_S)))
    OTA:           C_int * dv_c = Gm * (V_REF + V_os(chop) - v_f(t)) dt
    VCO:           period = 1 / f_vco(v_c at mid-period)

The OTA's current is integrated over the exponential in closed form. The
modulator and the chop count are `rtl/hulrc_logic.sv` itself, clocked by the
model's clk_sc, and the divider and chop flop are written as hulrc_div4 is,
so the swap falls one VCO period into the phase. The raw offset changes sign
with the chop state. The chopper term is a charge on C_int at each swap,
taken from its value as an input offset at the code where it was measured
and scaled by v_f's slope in the swap's clock (R2 in or out).

The parameters (`Params`) come from runs that `hulrc/params.py` makes at the
bench's corner, temperature and supply:

| run | parameters |
|---|---|
| DC and AC of hulrc_rref, hulrc_vref and the core | R_REF with R2 in and out, V_REF, C_S, C_F |
| DC of hulrc_rref with each segment shorted | the weights of R1, R2 and R3, and the off switches' leakage |
| a 4 us ramp of v_c into hulrc_vco with its divider and clk_out load | the VCO's law, clk_out frequency against v_c |
| DC sweeps and AC of the core's OTA with hulrc_ota_bias, output held where the VCO runs at 16 MHz | Gm, C_int (the VCO's input included), the raw offset in each static chop state |
| the fixed-clock arrangement of `make charge`, 2 us of settling and one 16-clock window | q_s and the chopper term |

The fixed-clock run (`hulrc/fixed_clock.py`) is clocked at the per-period
law's frequency f0 at the grid code of the law's own trim, with the OTA's
output held at the v_c that the VCO law gives for f0, and R2 driven by the
modulator. It is read on the law's slope, so one run serves a condition. Its
mean of v_f against V_REF, divided by the law's d mean(v_f)/df, gives the
charge balance, and its mean OTA current, divided by -Gm times the same slope,
gives the OTA's own lock. q_s is the voltage that a C_S must bring for the
law's mean v_f to equal V_REF at the balance, and the chopper term is the
law's mean v_f at the OTA's lock, with that q_s, less V_REF.

The phase margin comes from the same parameters: the OTA's integrator
Gm/(s C_int), the VCO's gain from its law's slope, the divider, dV_f/df from
the per-period law and v_f's pole. There is no sampling delay in the loop,
because every charge sharing follows a VCO edge, so the charge into v_f
follows the VCO's frequency at once. The model bench also measures the loop
gain on the model itself (`model.open_loop`), with v_c driven by its lock
point plus a 0.1 mV sine and the fundamental of the OTA's current taken over
whole periods of the sine and the bitstream, and prints that margin beside the
formula's.

The transistor loop rings longer than the model. Started 33 mV off in v_c at
typ and code 2560, the 16-clock windows ending at 5, 6, 7, 8 and 9 us read
-0.85, +0.14, -0.043, +0.011 and -0.0025% against the one ending at 10 us on
transistors (scratch near-lock runs by hand on commit 9fbf4ab), and -0.40,
+0.059, -0.008, +0.002 and -0.0003% on the model (scratch runs by hand on
commit a097d0f). Some lag that the model
leaves out, in the OTA or the VCO, is the likely cause. At typ, 27 C a
damping reading of the transistor windows suggests a margin nearer 40 to 45
degrees; at the fast process and at -40 C the transistor loop rings longer,
so its margin there is lower. That is an estimate and not a measurement, so
it is listed.

The model bench (`benches/model.py`) measures the parameters at -40, 27 and
85 C, trims the model at 27 C, and prints the code range, the phase margin,
the drift at the trimmed code, and a 1 ms record at the trimmed code, which
transistor runs cannot reach: the worst 16-clock window against the record's
mean, and the accumulated timing error over a UART frame (10 bits at 115200
baud) and over 1 ms. `make sweep` runs the model from -40 to 85 C in 5 C steps
at each corner (`SWEEP_CORNERS=typ` for one) at the corner's 27 C trimmed code.
Every parameter but two comes from block runs at each temperature, and q_s and
the chopper term are taken on a quadratic in temperature through the three
fixed-clock runs at -40, 27 and 85 C. The curves go to `build/sweep`, and
`benches/plot_sweep.py` draws them into `doc/plots/model_sweep.png`.

The committed plot is from `make sweep SWEEP_CORNERS=typ` on commit 9aa8ac2,
before R1 was lengthened (trimmed code 2550). The curve peaks at +0.001% at
30 C and falls to -0.204% at -40 C and -0.129% at 85 C. At -25 and -30 C
the OTA run reached its operating point only through ngspice's transient
fallback, which finished. At fast (`signoff sim benches/diagnostics.toml sweep
--corner fast` on commit b99345f, trimmed code 3711) the curve peaks at
+0.0001% at 35 C and falls to -0.2135% at -40 C and -0.124% at 85 C, and it
passes -0.054% at -5 C and -0.051% at 65 C. The slow sweep on the same
commit was stopped at its -5, 0 and 5 C points, whose OTA runs fell back to
a transient operating point and had run for over 11 minutes of CPU each, so
the slow corner has no curve yet. The plot holds the typ curve only.

![model sweep at typ](doc/plots/model_sweep.png)

## Logic

The logic (hulrc_logic, the modulator and the chop count) has its own
testbench, reset test and flow run, which signoff runs as the command benches
`dsm` and `flow` (`make dsm`, `make flow`). The testbench runs in Verilator
and compares the RTL clock by clock with a reference accumulator at every grid
code and at 240 other codes, a fixed list near both ends of the range and
around 2560 and then codes from a fixed seed. From reset it checks each bit,
the number of ones after every clock against the floor and ceiling of
n·code/4096, and the density over two whole pattern periods. It also checks
that chop_count is low for the first eight clocks after release and then
toggles every eight clocks, so for a grid code its edges fall on pattern
clocks 8 and 16. The reset test runs in Icarus with rst_n unknown at first
and counts every unknown bit of pdm and chop_count from the moment reset is
asserted. The flow bench takes hulrc_logic through the kit's stock OpenROAD
flow with a 40 ns clock, because clk_sc can reach about 22 MHz before the loop
locks, at the slow and fast corners with a 5% derate, and reads the slack of
the routed design at each corner.

## Set-up and use

The machine needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, xschem,
Magic, KLayout's Python module (under `$PYTHON_EXE`), Yosys and OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3, and the `signoff` command. Both commands below install the Python
packages of `requirements.txt` when one is missing. `signoff` is the project's
sign-off tool. It runs the benches at the
corners and holds every figure to the specification, and only its last line
`SIGNOFF PASS` means signed off. `.ci/run` installs the Python packages (with KLayout's
module from PyPI where `$PYTHON_EXE` is not set, and the flow's `python3-yaml` from apt), builds everything from source, runs the tests and then `signoff run` on each
configuration in `signoff/`.

The loop at the typical corner, from power-up, printing its frequency:

    make loop

The tests:

    make test

`make loop CORNER=slow` runs another corner. `signoff sim signoff/hulrc.toml
BENCH --corner CORNER` runs any one bench, for example `model` or `confirm`.
`make dsm` and `make flow` run the logic's benches, and `make sweep` the
model over temperature.

## Documents

- `doc/design_review.rst`: the cases found by reviewing the plan, and what covers each.
- `doc/failures.rst`: the design failures met, with cause and fix.
- `doc/crossings.rst`: the block testbenches at the crossings of the sign-off corners.
