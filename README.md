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
                                           | delta-sigma |-------->| R_REF          |
                                           | (d_cosim)   |         | R1, R2 (PDM),  |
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

Every figure below is from the schematic (no block is drawn yet), run by
`signoff sim signoff/hulrc.toml BENCH --corner CORNER` or by the CI's
`signoff run`. The corners are typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V,
-40 C, res and cap wcs) and fast (ff, 1.32 V, 85 C, res and cap bcs).

RESULTS_TABLE

The rows that are not met, and every part of the specification that is not
built yet, are listed in `signoff/pending`, which CI prints.

## Blocks

| cell | source | contents |
|---|---|---|
| hulrc_vco | xschem/hulrc_vco.sch | five-stage current-starved ring with an rppd-defined V-to-I, level-restoring buffer |
| hulrc_div4 | spice/hulrc_div4.spice | ripple divider of two sg13g2_dfrbp_1, reset by rst_n |
| hulrc_nonoverlap | spice/hulrc_nonoverlap.spice | cross-coupled sg13g2_nor2_1 with delay cells, two phases and their complements |
| hulrc_sc | xschem/hulrc_sc.sch | two C_S of 0.75 pF (cap_cmim), their switches, C_F of 2.63 pF |
| hulrc_rref | xschem/hulrc_rref.sch | R1, R2 and R3 strips, each shunted by its own switch, and the select inverters |
| hulrc_vref | xschem/hulrc_vref.sch | four matched rppd units and dummies, V_REF = VDD/4 |
| hulrc_ota | xschem/hulrc_ota.sch | folded cascode, degenerated PMOS pair, gain-boosted cascodes, C_int of 8.06 pF |
| hulrc_dsm | rtl/hulrc_dsm.sv | 12-bit first-order delta-sigma modulator |
| hulrc_core | spice/hulrc_core.spice | OTA and switched capacitor, the block to be drawn |
| hulrc_top | spice/hulrc_top.spice | the loop, with cparasitic wire loads on every net |

The leaf schematics are written by the scripts in `xschem/gen` (`make
schematics`), and a test checks that the committed files match them. The
modulator runs in ngspice through d_cosim with a library that Verilator builds
(`make cosim`).

## Ports

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| rst_n | input | active-low reset of the divider and the modulator |
| trim[11:0] | input | R2 code, static after trim |
| sel_r1, sel_r3 | input | segment selects, 1 = in circuit, held at 1 |
| clk_out | output | 16 MHz |

## Trim

The code is trimmed at 27 C. Until the model exists, `hulrc/trim.py`
binary-searches the code on the per-period law of the loop, with R_REF (R2 in
and out), C_S, C_F and V_REF taken from a block run at the same corner inside
the bench. Transistor runs use the grid code, the multiple of 256 nearest the
trimmed code, whose bitstream repeats every 16 modulator clocks. Frequency is
the mean over such a 16-clock (4 us) window.

## Set-up and use

The machine needs ngspice 45 with d_cosim, Verilator, xschem, the IHP SG13G2
kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and the `signoff`
command. `signoff` is the project's sign-off tool. It runs the benches at the
corners and holds every figure to the specification, and only its last line
`SIGNOFF PASS` means signed off. `.ci/run` installs the Python packages, builds
everything from source, runs the tests and then `signoff run` on each
configuration in `signoff/`.

The loop at the typical corner, from power-up, printing its frequency:

    make loop

The tests:

    make test

`make loop CORNER=slow` runs another corner. `signoff sim signoff/hulrc.toml
BENCH --corner CORNER` runs any one bench.

## Documents

- `doc/design_review.rst`: the cases found by reviewing the plan, and what covers each.
- `doc/failures.rst`: the design failures met, with cause and fix.
