Design review
=============

Before any circuit was drawn, the plan was worked through concrete cases at
the worst corner, from the specification and the plan alone, and every fault
that could be shown with a failing case was recorded. A second pass over the
plan added cases 9 to 11, and a review of the landed loop, read as waveforms,
netlists and testbenches, added cases 12 to 21, and a review of the change
that followed the drawn core added cases 25 to 29, and a review of the plan
for the model, the trim and the logic added cases 30 to 33. The table keeps each case,
how bad it was, what the design does about it, and the run or test that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - R_REF of single-material segments (R1 rsil, R2 rppd, R3 rhigh) drifts
       0.53 to 0.9% at slow -40 C and fast 85 C once trimmed, because the
       trimmed share of R2 moves by about 0.17 between process corners.
     - serious
     - R1 and R2 are both rppd with rhigh in series, in the same proportion,
       so the temperature coefficient does not depend on the code. The rppd
       is cut into short units whose contact heads carry a fixed negative
       coefficient that does not spread with the sheet corner, which keeps
       the coefficient flat across corners too. R3 is a small rsil strip.
     - ``drift`` bench at every corner; ``rref.sp`` prints the groups over
       temperature
   * - 2
     - The drift-optimal single-material split needs R2 of 1.2 to 1.3 times
       R_REF, so one 256-code step is 7.6 to 27% of frequency, the fast
       corner's trimmed code has no upper grid code, and v_f collapses when
       R2 is shorted.
     - serious
     - R1 is about 37 kOhm and R2 about 29 kOhm, so one grid step is about
       3.5% of frequency. The lowest v_f in lock is 0.10 V at typ and fast
       and 0.16 V at slow, a little under the plan's 0.13 V at two corners.
     - ``loop`` prints the trimmed and grid codes and the lowest v_f
   * - 3
     - With C_F = 3.5 C_S the steady-v_f law f = 2/(3 R C_S) is 9.7% high,
       because each capacitor delivers charge set by v_f at the end of its
       phase. Every capacitance on v_f is part of the law.
     - serious
     - The trim uses the per-period law with C_S and C_F measured on the
       transistors at the same corner, OTA input and R_REF switches included.
     - ``tests/test_trim.py`` (the 14.44 MHz case); ``function_typ`` row
   * - 4
     - The dump switch carries current for the whole phase, so its error is
       linear in R_on (2.4% at R_on C_S = 10 ns, -1% from 1.08 to 1.32 V).
     - serious
     - Dump switch 3/0.2 um, 782 Ohm at the slow corner; plate parasitics
       0.29% of C_S.
     - ``supply`` and ``drift`` benches; ``sc.sp``
   * - 5
     - 1 mV of systematic OTA offset alone moves frequency 0.09% from 1.08 to
       1.32 V, nearly the whole supply row.
     - serious
     - Systematic offset held to 0.3 mV at every corner and printed by
       ``ota_noise``.
     - ``supply`` row; ``ota_noise`` prints ``offset_sys_mv``
   * - 6
     - The loop partly follows the R2 bitstream, so periods with R2 in last
       longer and the mean frequency shifts 0.13 to 0.2%, moving with VCO
       gain and OTA gm.
     - serious
     - VCO V-to-I and OTA gm are set by resistors. The model that steps the
       loop period by period is not built yet.
     - ``drift`` and ``supply`` rows; the model is pending
   * - 7
     - 27 loop runs of 30 us would take 81 to 135 minutes of CPU.
     - serious
     - Only ``loop`` and ``startup`` run 30 us from power-up. ``drift`` and
       ``supply`` start near lock and run 12 us, side by side. One 30 us loop
       run takes about 1100 s of CPU, and the whole CI run 35 minutes on
       8 cores.
     - CPU time of one loop run and CI wall time, in the README
   * - 8
     - Headroom above the PMOS input pair at ss, -40 C, 1.08 V with the input
       at 0.37 V could not be shown from the plan.
     - minor
     - The OTA bench prints the tail headroom at every corner.
     - ``ota_noise`` prints ``headroom_mv``
   * - 9
     - An OTA offset of sigma 2 mV is trimmed out at one supply only, and a
       die with 2 mV moves 0.18% from 1.08 to 1.32 V, so more than half of
       all dies would miss the supply row. The supply bench runs without
       mismatch.
     - serious
     - The OTA is chopped at its input, its fold nodes and its PMOS mirror,
       once every eight clk_sc periods, so the offset is modulated and
       averages out in each 16-clock window. What is left comes from the
       boosters.
     - ``ota_residual`` row (30 seeds, extracted); ``ota_offset`` keeps the
       raw offset; the supply bench at the seed with the largest raw offset
       (1.37 mV) moved +0.0006% (README, chopper)
   * - 10
     - In lock the loop follows the R2 bitstream, and single clk_out periods
       come out up to about 15% short, while every row takes the mean over
       16 modulator clocks. Logic closed at 62.5 ns could fail.
     - serious
     - The loop bench prints the shortest locked clk_out period
       (``min_period_ns``), and the ports table gives the period that the
       user's logic must meet.
     - ``loop`` at every corner
   * - 11
     - While rst_n is low the divider stops, v_f decays, the OTA drives v_c
       to the top rail and clk_out runs at the VCO's top frequency, above
       32 MHz, until the loop has pulled in again after release.
     - serious
     - The ports table states the clk_out frequency during reset and the
       time to relock from the top rail, which the startup bench measures
       (``settle_us``). The user must gate clk_out until then.
     - ``startup`` at every corner
   * - 12
     - The loop at code 0, where R2 never switches, moves -0.128% from 1.08 to
       1.32 V at ff while the per-period law moves -0.009%, so the supply term
       lies in the charge transfer.
     - serious
     - Split term by term on the fixed-clock bench. The phase gap and the
       dump switch's lag were the causes. The dump phases now hand over with
       a gap of a few gate delays and the dump switch is 6/0.13 um, and with
       the chopper's kick in hand (case 14) the row is met at every corner
       (-0.010%, +0.003%, -0.035%, extracted).
     - ``charge`` bench (``make charge``); ``supply`` row; ``phases`` margins
   * - 13
     - Single clk_out periods in lock spread -9.4% to +25.8% of their mean at
       typ and -23.9% to +20.1% at ff, because v_c follows the R2 bitstream.
     - serious
     - C_F is twice as large (5.2 pF), which halves the ripple on v_f that
       the OTA integrates, and the loop keeps its speed. A C_int 1.5 times
       larger was tried first and left the near-lock runs unsettled at 12 us.
       The loop bench prints the rms period deviation and its extremes.
     - ``loop`` prints ``period_rms_pct``, ``period_low_pct``,
       ``period_high_pct``
   * - 14
     - Each chopper swap carries the OTA's input capacitance across v_f minus
       V_REF. At a phase boundary that is a kick of 2.4 to 4.8% of the branch
       current, and it sags V_REF through its divider.
     - serious
     - The swap comes from the first divider stage, mid-phase, where v_f is
       near V_REF. With 1 um input switches the kick was still 0.44% of
       frequency (ff, 1.08 V) and changed by -0.057% from 1.08 to 1.32 V.
       4 um switches and a doubled C_F bring the change to -0.007% (ff).
     - ``charge`` bench prints ``kick_pct`` per supply and temperature
   * - 15
     - Input and fold choppers leave the PMOS mirror unchopped, and its
       mismatch alone can exceed the residual budget.
     - serious
     - The mirror is chopped at its drains, ahead of the PMOS cascodes.
     - ``ota_residual`` row
   * - 16
     - The leaf schematics were grids of symbols with a label on every pin.
     - minor
     - Every leaf is drawn with the kit's symbols, in its topology, with
       wires and a reason beside each device.
     - rendered and read before commit
   * - 17
     - ``make test`` on a fresh machine stopped at a missing pytest.
     - minor
     - The Makefile installs ``requirements.txt`` when a package is missing.
     - ``make test`` in a fresh clone
   * - 18
     - The offset bench held v_c at 0.3 V in unity feedback, while the loop
       holds it at 0.47 V (typ) and 0.38 V (ff).
     - minor
     - The offset is now the input at which the output current is zero with
       the output held at the loop's v_c for the corner.
     - ``ota_offset``
   * - 19
     - Loop runs were ended after a fixed number of seconds, which can fail
       a good run on a busy machine.
     - minor
     - Runs have no wall-clock limit of their own. signoff ends a bench past
       its minutes.
     - ``hulrc/sim.py``
   * - 20
     - Two near-lock runs at one supply side by side wrote the same VCO ramp
       folder.
     - minor
     - Every run folder carries the name of the run it serves.
     - ``hulrc/loop.py``
   * - 21
     - Plain decks set ``vdd`` after the header that signoff writes, so they
       ran at 1.2 V at every corner.
     - serious
     - The decks take vdd from signoff.
     - every plain deck

   * - 22
     - The static chop states miss the charge that each swap moves between
       the mirror drains. With the 48/3 um mirror the cascode MPC1 ran in
       triode hot, the drains sat up to 133 mV apart, and the running offset
       reached +2.0 mV at ff 85 C, so drift missed at fast.
     - serious
     - The mirror runs at W/L below 2 (10.5/6 um), which keeps MPC1
       saturated at every corner. The running offset is a row of its own.
     - ``chop_running_offset``, ``drift``
   * - 23
     - Near-lock runs from a supply step spent 3 us settling the bias and
       the boosters at slow, which pulled v_c far from lock.
     - minor
     - Near-lock runs start from the operating point, with a nodeset from a
       warmer run where Newton finds none.
     - ``drift``, ``supply``
   * - 24
     - Each gain booster takes fref from a 465 kOhm string, and its tail
       moves fref through the booster pair's gate, which left 38 to 48
       degrees of phase margin.
     - serious
     - fref is held by 0.7 pF in the bias cell.
     - ``booster1_phase_margin``, ``booster2_phase_margin``
   * - 25
     - Three times C_F lowers the v_f pole from about 3.9e6/s to 1.5e6/s.
       The loop already decays at half that pole, so the fast corner's lock
       would move from about 7.5 us to near 14 us, past the 12 us from which
       the lock row counts, while the chopper term would still be 0.36%.
     - serious
     - C_F stays as drawn and the chopper swaps less often (case 26). A C_F
       1.5 times larger was tried on the fixed-clock bench only (Design
       failures, chopper term over temperature).
     - ``lock`` and ``startup`` at every corner
   * - 26
     - Blanking the OTA's output around each swap removes only the part of
       the error that falls inside the blank, which depends on the OTA's
       inner delay and on where the window falls, much as the error does.
     - serious
     - The error is a charge per swap, so the chopper swaps once every eight
       clk_sc periods, one whole chop period in every 16-clock window. A
       4-bit count of clk_sc in the logic gives the chop bit, and the chop
       flop in hulrc_div4 still moves it mid-phase on the first divider stage.
     - ``charge`` bench (``chop_ripple_pct_*``, ``chop_ripple_supply_pct``);
       ``supply`` row at every corner
   * - 27
     - A C_F three times larger makes the loop run about 3.4% faster at the
       same code, so the fast corner's trimmed code would leave 2.1% below
       16 MHz at code 4095 and no grid code above it.
     - serious
     - With C_F unchanged the codes stay where they were. The loop bench
       prints the law's spare at code 0 and code 4095 beside the trimmed and
       grid codes, so a later change of C_F, C_S or R1 shows there.
     - ``loop`` prints ``law_spare_code0_pct`` and
       ``law_spare_code4095_pct``; ``function`` row
   * - 28
     - If the model locked where the mean of v_f equals V_REF, the chopper
       term alone would use the 0.2% agreement row.
     - serious
     - The fixed-clock bench prints the term at each condition, and the model
       will take it as an OTA offset at its corner, so only the term's
       changes with supply and temperature are budgeted.
     - ``charge`` bench; ``model_agreement`` row (listed until the model is
       built)
   * - 29
     - The fixed-clock bench held R2 in circuit. At the slow corner's grid
       code 1280 R2 is shorted in 11 of 16 clocks, and v_f's sawtooth is up
       to 1.8 times steeper than the bench showed.
     - serious
     - The bench drives R2 from the RTL modulator at the corner's grid code,
       clocked by clk_sc through d_cosim as in the loop, and it reads both
       lock points over one whole bitstream and chop period.
     - ``charge`` bench at every corner; ``drift`` row
   * - 30
     - CI time. Each transistor bench must compute the model's trim itself,
       since benches share no results, and a fixed-clock run of the length
       that ``make charge`` uses costs about 420 s of CPU. Fifteen such trims
       and the model bench's runs at three temperatures would add about 105
       minutes to a CI that already took 51 minutes.
     - serious
     - The fixed-clock run is cut to the bias settling (2 us) and one
       16-clock window and is read on the per-period law's slope, so one run
       serves a condition. The trim needs the 27 C run only. The confirm
       runs start at the model's lock point.
     - CI wall and CPU time in the README
   * - 31
     - At typ the transistors gave -0.028% at grid code 2560, so 16 MHz lay
       about two codes below it. A model 0.03% high would trim to 2562, and
       both grid codes around it would then lie below 16 MHz.
     - serious
     - R1 is 0.65% longer (rppd units of 2.82 um, its rhigh strip 1.73 um),
       which moved the transistors' 16 MHz at typ to about code 2521, 0.52%
       of frequency from grid code 2560.
     - ``trim_confirm`` row at every corner (``bracket_margin_pct``)
   * - 32
     - A 40 us model run holds 160 modulator clocks, so a code that is not a
       multiple of 256 is read off its density by up to 1/160, about 0.4% of
       frequency. From reset, codes 2535 to 2559 all give 99 ones in 160
       clocks, and the search could end 19 codes off.
     - serious
     - Every trial code is read over whole pattern periods after the model
       locks (up to 4096 modulator clocks), twice, and the two reads must
       agree.
     - ``model`` bench's trimmed code; ``tests/test_model.py``; ``trim_confirm``
   * - 33
     - The chopper term is measured at one code, but the swaps fall on
       pattern clocks 8 and 16, and R2 is out in clock 8 at grid codes 256,
       768, 1280 and 1792 and in at the others. At slow the confirm pair is
       1024 and 1280, so the model would read one of them about 0.06% off.
     - minor
     - The model applies the term as a charge at each swap, scaled by v_f's
       slope in that clock (R2 in or out).
     - ``model_agreement`` row at each confirm code
