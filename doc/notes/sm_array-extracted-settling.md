# sm_array: settling on the extracted array

On the extracted array the `settling` bench reads 694 ns at ss_cold against the 200 ns row, where the schematic reads 176 ns. After the falling edge the output overshoots to about -380 mV near 400 ns and creeps back to its final -320 mV over the next microsecond. The rising edge mirrors it. Magic's unmerged netlist gives 680 ns, and removing every capacitor on the shared bias line IBU gives 697 ns, so neither the finger merge nor IBU is the cause.

## Cause

The slow tail comes from the wiring capacitance of the six branch nodes of the margin loop in each unit (NA1 to NA3, NR1 to NR3). Each branch node carries about 70 fF of extracted wiring, about 20 fF of it to the rails, 20 fF to the other branch nodes and 10 fF to the quiet lines of the unit (NC, S, VC, OC, IBU and the unit input). When a branch turns on or off, its node swings by about 0.5 V between the clamp level and its working point.

- The coupling into the C reference line NC is the largest single part. Drawn, the NC spine and one channel track of NC lay beside NR2, which put 6.6 fF from NR2 onto NC, against about 1 fF of gate-drain capacitance in the schematic. NC recovers with its own slow time constant.
- The couplings into S, VC, OC, IBU and the input lines add to it, and no one of them matters alone.
- The capacitance to the rails slows the branch nodes themselves. It costs about 200 ns even with every coupling removed.

The 112 fF from NC to VSS, the 82 fF on S, the input lines and the couplings between branch nodes are not the cause.

## Bisection

Each row is one copy of `build/extracted/sm_array_merged.spice` with some capacitors removed, or moved to VSS at both ends where the total wiring had to stay above half of Magic's figure (signoff refuses a netlist below that). Each copy was simulated through a copy of `signoff/skymargin.toml` whose `extracted` key names it, with `signoff sim CONFIG settling --corner ss_cold --out DIR` from the project's root. The seed is the one that signoff sets.

| Copy | Settling at ss_cold |
|---|---|
| as extracted | 694 ns |
| every capacitor between two signal nets removed | 392 ns |
| couplings of NC moved to VSS | 475 ns |
| couplings of VC moved to VSS | 721 ns |
| every capacitor on the 16 input lines removed | 704 ns |
| every capacitor on NC removed | 461 ns |
| every capacitor on S removed | 699 ns |
| NC to S coupling removed | 696 ns |
| NC to VC coupling removed | 713 ns |
| signal couplings and every capacitor on NC removed | 394 ns |
| every capacitor on the branch nodes removed | 207 ns |
| couplings between branch nodes removed | 703 ns |
| signal couplings and every capacitor on the branch nodes removed | 201 ns |
| branch node capacitance to the rails removed | 680 ns |
| branch node to NC couplings removed | 456 ns |
| branch node couplings to NC, S, VC, OC, VK, IBU, inputs and outputs removed | 387 ns |
| branch to NC and branch to S couplings removed | 447 ns |
| branch to NC and branch to VC couplings removed | 439 ns |
| branch to NC, OC, VK, IBU, input and output couplings removed | 411 ns |

With every branch node capacitor removed the array still reads 207 ns, so layout alone cannot bring the row under 200 ns. The remaining 30 ns over the schematic was not bisected further.

## Attempts

Each attempt was drawn with `make layout`, checked with `signoff run signoff/sm_array.toml` and simulated with `signoff sim signoff/skymargin.toml settling --corner CORNER`. Attempts 4 to 7 each add a clamp gate line VG to attempt 2 (below), and every one of them passes the sm_array sign-off.

| Attempt | Change | sm_array sign-off | Settling |
|---|---|---|---|
| 1 | NC, VC and VK set between a VDD and a VSS track in every channel and in the spine field that holds both rails (NC to NR2 falls from 6.6 fF to under 0.7 fF) | PASS | 508 ns ss_cold |
| 2 | attempt 1 with the branch clamps XCA1 to XCR3 as `nfet_01v8_lvt`, whose lower threshold holds a rectified node higher and cuts its swing | PASS | 461 ns ss_cold, 400 ns tt, 352 ns ff_hot |
| 3 | attempt 2 with a 1.5 um track and spine pitch instead of 1 um (area 3.61e5 um2 against 2.63e5 um2) | PASS | 467 ns ss_cold |
| 4 | VG from a 0.25 unit source (W=1 L=8) through a single clamp copy and rectifier copy | PASS, 2.85e5 um2 | 204 ns ss_cold, 253 ns tt |
| 5 | VG from one unit through copies four fingers wide | PASS, 2.89e5 um2 | 207 ns ss_cold, 197 ns tt, 252 ns ff_hot |
| 6 | VG from two units through copies eight fingers wide | PASS, 2.85e5 um2 | 210 ns ss_cold, 205 ns tt, 178 ns ff_hot |
| 7 | VG from one unit through a single clamp copy and rectifier copy | PASS, 2.89e5 um2 | 206 ns ss_cold, 231 ns tt, 196 ns ff_hot |

## Clamp gate

Attempt 2 clamps every idle branch node from VC, the cascode bias, and an idle node then sits 0.35 V (tt) to 0.47 V (ss_cold) under its working point. VG is made in each unit as a stack on S of one copy of a clamp and one copy of a rectifier, fed from IB. A clamp that carries its branch's deficit then holds the node just under the rectifier's turn-on, and the level follows S and the corner. On one unit at DC (scratch deck of `sm_sac` alone with 125 nA on IB, a from 0 to 1 uA), attempt 6 raised the idle level by 0.1 to 0.2 V at tt and ss_cold and by up to 0.11 V at ff_hot. The stack's current lowers C by about 4%, which moves the unit's output by a constant (77 nA at tt) and its slope by under 1%.

In attempts 4 to 6 the copies run at a quarter unit a finger, so that by our estimate an idle branch leaks well under 1 nA through its rectifier into S. Attempt 7 runs them at a whole unit a finger, which holds an idle node about 0.09 V higher at tt and ff_hot. At ss_cold the stack reaches the supply and the idle level is set by VDD, which is why all four attempts read between 204 and 210 ns there. At tt and ff_hot the figures spread more. We take the current of the stack to set how fast VG follows S after a step (a quarter unit in attempt 4, two units in attempt 6), and the denser copies of attempt 7 to let idle nodes leak into S at tt, but neither was probed node by node. Two units at a quarter unit a finger (attempt 6) gave the lowest worst case.

Attempt 2 with attempt 6 on top is kept. It costs two units (31 nA) in every unit and 8% of array area (2.85e5 um2), and it leaves the row missed by 10 ns at ss_cold and 5 ns at tt. Each figure below is from `signoff sim signoff/skymargin.toml BENCH --corner CORNER` on the kept design, and the offset row from `--samples 20 -j 2` at tt.

| Figure | Attempt 2 | Kept |
|---|---|---|
| `settling.time_ns` | 400 ns tt, 461 ns ss_cold, 352 ns ff_hot | 205 ns tt, 210 ns ss_cold, 178 ns ff_hot |
| `system.mac_error_pct` (function) | 3.63% tt, 6.17% ss_cold, 2.29% ff_hot | 1.80% tt, 4.07% ss_cold, 1.59% ff_hot |
| `offset.residual_pct`, worst of 20 | 1.76% | 7.19% (sample 14, 24.8% before trim) |
| `mac.error_pct` at ss_cold | 1.32% | 1.06% |
| `mac.error_pct` and `mac.full_scale_mv` at tt | | 0.84%, 309.4 mV |
| `stability.phase_margin_deg` at tt | | 54.98 degrees |
| `weights.level_error_lsb` at tt | | 0.097 LSB |
| `trim.range_pct` and `trim.max_step_pct` at tt | | 17.6%, 1.14% |
| `power.total_uw` at tt | 289.9 uW | 293.5 uW |
| `startup.time_us` at ss_cold | 14.1 us | 14.1 us |

The missed residual seed lies beyond the trim range before trim, and the note on function and residual offset on the extracted array discusses it with the power cost.

## Next step

The row is now missed by 5% at ss_cold and tt. At ss_cold the clamp level is held down by the supply, since an nMOS follower from VDD cannot hold an idle node higher than VDD less its own gate drive. Two paths remain:

- A wider clamp (W=0.84 instead of 0.42), which holds an idle node about 25 mV higher at the same gate, at the cost of more leakage at tt and ff_hot.
- More current in the branch sources, which speeds every branch node but adds to `power`.

## With the 0.5 pF ADC load

Every figure above was taken while the macro benches loaded each output with 0.98 pF, twice the ADC's 0.5 pF (note on the ADC load). With the load corrected, `signoff run -j 8 signoff/skymargin.toml` reads settling 244 ns at tt, 304 ns at ss_cold and 253 ns at ff_hot, slower than with the larger load. At ss_cold the falling edge at 100 ns still reads 267 mV at 150 ns, passes its final -326 mV near 240 ns, overshoots to -359 mV at 300 ns and is back inside the 2% band (13 mV) only near 400 ns. The output pole of R_L and 0.98 pF had filtered this overshoot of the array's own currents, which comes from the branch nodes and S after a full-scale step. The next step is to damp it inside the unit, for example by slowing the clamp gate VG less than S or by more current in the branch sources, and to repeat the bisection above with the correct load.

Three attempts were made with the correct load, each in a clone of the project drawn with `make layout` and simulated with `signoff sim signoff/skymargin.toml settling --corner ss_cold`. None was kept.

| Attempt | Change from the kept design | Settling at ss_cold | Least `V_OD` after the falling edge (final value) |
|---|---|---|---|
| kept | VG from two units, copies eight fingers wide | 304 ns | -359 mV near 300 ns (-326 mV) |
| 8 | VG from one unit, copies four fingers wide (attempt 5) | 307 ns | -359 mV at 314 ns (-323 mV) |
| 9 | branch clamps W=0.84 instead of 0.42 | 302 ns | -361 mV at 317 ns (-326 mV) |
| 10 | clamps on VC again, without VG (attempt 2) | 412 ns | -381 mV at 298 ns (-320 mV) |

The clamp gate still halves the overshoot against attempt 2, and neither its drive nor the clamp width moves the figure by more than 5 ns, so the overshoot does not come from the clamp level. On the schematic of the array (`signoff sim signoff/skymargin.toml settling --corner ss_cold --schematic`, same load) the bench reads 128 ns, so the overshoot comes from the drawn array's wiring. Its source must be found by the same bisection as above, now with the correct load, before the next change.

## Bisection with the 0.5 pF load

We repeated the bisection on the committed design (kept design above, 0.5 pF on each output) with the same method: each row is one copy of `build/extracted/sm_array_merged.spice` with the capacitors of some nets removed, simulated through a copy of `signoff/skymargin.toml` whose `extracted` key names it, with `signoff sim CONFIG settling --corner ss_cold`. Every copy keeps at least 80% of Magic's wiring capacitance. The overshoot is read from `settling_wave.txt` of the same run, as the largest excursion past the value at the end of the window, and the last column gives how far `V_OD` still is from its final value 200 ns after the edge.

| Copy | Settling | Overshoot, falling edge | Overshoot, rising edge | Off at 200 ns (falling, rising) |
|---|---|---|---|---|
| as extracted | 303.7 ns | 35.7 mV at 217 ns | 42.0 mV at 193 ns | 33.3, 41.5 mV |
| every capacitor on S removed | 302.4 ns | 42.5 mV | 51.6 mV | 42.4, 47.7 mV |
| every capacitor on NC removed | 279.9 ns | 30.3 mV | 36.1 mV | 28.3, 35.4 mV |
| every capacitor on OC, VC and VK removed | 288.2 ns | 28.1 mV | 29.3 mV | 23.9, 29.3 mV |
| every capacitor on the six branch nodes removed | 158.1 ns | 6.3 mV | 8.5 mV | 5.7, 8.3 mV |
| branch node capacitance to the rails removed | 246.4 ns | 14.4 mV | 15.2 mV | 12.6, 13.8 mV |
| branch node couplings to other signal nets removed | 263.3 ns | 34.1 mV | 39.7 mV | 31.8, 32.0 mV |
| every capacitor on the input branch nodes NA1 to NA3 removed | 285.6 ns | 35.2 mV | 34.7 mV | 35.2, 34.0 mV |
| every capacitor on the reference branch nodes NR1 to NR3 removed | 269.9 ns | 25.8 mV | 36.5 mV | 24.0, 31.9 mV |

The overshoot is held by the wiring capacitance of the six branch nodes. Without it the array settles in 158 ns with less than 9 mV of overshoot, close to the schematic's 128 ns, and no other net comes near that. About two thirds of the effect is the branch nodes' capacitance to the rails and one third their couplings to other nets. Neither the input branches nor the reference branches alone account for it, so every branch node of the unit matters. The S node damps the step: removing its wiring raises the overshoot. The NC line and the cascode nets add a tail of 15 to 25 ns each but do not make the overshoot.

A branch node moves by a rectifier's gate drive when its branch current changes, and with about 50 fF of wiring each at 15.6 nA units that charge reaches S late, after the output copies have already followed the margin loop. Two changes follow. The shared NC line removes the NC tail, and lowering every branch level trades branch current against the standing level `h(0)`, so its effect on the overshoot must be measured rather than assumed.

## Revised design: shared C line and lower standing level

The revised unit shares one `NC` line across the array and runs every branch about 7 units lower, which halves `h(0)` to 105 nA at every corner (sweep of `sac` at ss_cold, tt and ff_hot). The offsets were refitted against the quarter-square product of the swept `h(a)` at ss_cold and tt: `O2` and `O3` became sinks of 7 and 8 units under the standing sink, the O1 source went away, and the reference branches carry 30, 16 and 19 units. The removal source `XPT` shrank from 84 to 34 units. Full scale falls by about 10%, because the refit curve is slightly flatter.

Each attempt below was drawn with `make layout`, passed DRC and LVS in `signoff run signoff/sm_array.toml --only drc,lvs`, and was simulated with `signoff sim signoff/skymargin.toml settling --corner ss_cold`. The attempts with added capacitance used a copy of the extraction through a copy of the configuration, as in the bisection.

| Attempt | Change | Settling at ss_cold | Overshoot (falling, rising) | Full scale |
|---|---|---|---|---|
| before | kept design with 0.5 pF | 303.7 ns | 35.7, 42.0 mV | 322 mV |
| R1 | shared `NC`, lower level, new rails | 342.9 ns | 44.9, 61.4 mV | 292 mV |
| R2 | R1 with 100 fF more on every S node | 350.3 ns | 45.2, 61.3 mV | 292 mV |
| R2 | R1 with 300 fF more on every S node | 380.1 ns | 45.8, 60.1 mV | 292 mV |
| R3 | half-scale unit: copies of `a` at 1:2, unit bias halved, gain-16 output copy | 499.2 ns | 32.7, 73.7 mV | 226 mV |

R1 at tt reads 259.7 uW in `power` (below), against 285.2 uW before, so the lower level meets the power row. Its settling is 39 ns slower than before, as predicted, because the branch nodes that hold the overshoot now move at lower currents. More capacitance on S does not damp the overshoot and only slows the edge, which confirms that the overshoot is the branch nodes' late charge rather than ringing of the margin loop. The half-scale unit halves every branch current again and is slower still, and at a gain of 16 its full scale falls to 226 mV, so it was not adopted.

We keep R1. The row stays open after three attempts on the revised design, with 342.9 ns at ss_cold as its best figure. By the bisection the way forward is less wiring on the six branch nodes: without it the earlier design settled in 158 ns. That needs a unit layout in which each branch's source, sink, rectifier and clamp sit together on short metal, rather than the row-per-model packing of the layout script. Raising the branch current would also help, but the power row has no margin left for it.

R1 at the other corners, with `signoff sim signoff/skymargin.toml settling --corner CORNER` on commit 18bb1e7, reads 356.2 ns at tt (overshoot 45.3 and 58.2 mV) and 369.8 ns at ff_hot, against 244 and 253 ns before the revision. The lower level costs more at tt and ff_hot than at ss_cold, because the branch units are smaller there against the same wiring.

Other rows on R1, each from one `signoff sim signoff/skymargin.toml BENCH --corner CORNER` on commit 18bb1e7:

| Row | Corner | Figure | Limit |
|---|---|---|---|
| `mac.error_pct` | tt | 1.03% | 6% |
| `mac.full_scale_mv` | tt | 273.6 mV | 270 to 330 mV |
| `mac.error_pct` | ss_cold | 1.08% (full scale 293.5 mV) | 6% |
| `model.agreement_pct` | tt | 0.37% | 1.5% |
| `stability.phase_margin_deg` | ss_cold | 54.1 degrees | 45 degrees |
| `system.mac_error_pct` | ss_cold | 2.77% | 6% |
| `ripple.output_pct` | tt | 1.72% | 0.5% |
| `power.total_uw` | tt | 259.71 uW | 260 uW |

The full scale at tt has 3.6 mV of margin, because the refit `h` is about 10% flatter than the first fit.
