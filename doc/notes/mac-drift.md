# mac: points still moving at the end of their 600 ns windows

The `mac` bench compares each point with a sample 300 ns earlier in the same window (note on the DC convergence of the MAC grid). On the present design the largest change is above the 2% row `mac_drift` at every corner, while the mean and the worst point are inside their rows. The mean, full scale and worst point match run R at each corner.

| Corner | `mac.error_pct` | `mac.worst_pct` (row at most 6) | `mac.drift_pct` (row at most 2) | `mac.drift_mv` | `mac.full_scale_mv` |
|---|---|---|---|---|---|
| tt | 0.91 | 2.93 | 2.26 | 6.99 | 309.0 |
| ss_cold | 1.30 | 4.18 | 2.08 | 6.74 | 324.8 |
| ff_hot | 1.10 | 3.53 | 2.35 | 6.38 | 271.8 |

Each figure comes from `signoff sim signoff/skymargin.toml mac --corner X` on the design of 81da5bc, with the bench of 3a4d98b at tt and of ca38215 at ss_cold and ff_hot (the same stimulus, with the grid taken from its generated include).

## Cause

At tt and ff_hot the three largest drifts (6.2 to 7.0 mV) follow the grid's first step of one index, from level 0 to level 1, which moves a pair of channels from weight -8 to -6 and the other pair from 0 to 0.25 uA, while the unchanged inputs sit at a range end (0 or 2 uA, weight -8 or +7). At ss_cold that step comes second (6.73 mV), behind a step of one pair from weight +2 to 0 with its pixels from 1.25 to 1 uA (6.74 mV). At code -8 one core of each weight DAC carries no steered unit, and leaving that code is the slow edge of the weight write as well (1000 ns from -8 to +7 against 447 ns back at tt, note on weight-write settling). We have not bisected it further. It agrees with V1 in the review table, which gives both DAC cores a standing floor of `h` so that their loops stay fast at every code.

## Fix

The row stays as it is and stands open in signoff/pending (see the sections below for the attempts). The datasheet tells the host to allow the weight-write time after a weight write.

## After the DAC's branch clamps

The branch clamps take the weight DAC's slow recovery out of the weight write (782 ns against 1218 ns at ss_cold), but `signoff sim signoff/skymargin.toml mac --corner ss_cold` on b587d9a still reads 2.84% for `mac.drift_pct` (8.33 mV), against 2.82% in the CI run at c93af24. The largest drifts in that run are not at the DAC's floor:

| Point (line of mac_points.txt) | Pixels (uA) | Weights | Drift (mV) |
|---|---|---|---|
| 9 | 0, 1.25, 0, 1.25 | 2, -8, 2, -8 | 8.33 |
| 17 | 0.25, 1, 0.25, 1 | 0, -6, 0, -6 | 7.84 |
| 8 | 0, 1, 0, 1 | 0, -8, 0, -8 | 7.63 |
| 71 | 1.75, 1, 1.75, 1 | 0, 6, 0, 6 | 7.56 |
| 80 | 2, 1, 2, 1 | 0, 7, 0, 7 | 6.88 |
| 5 | 0, 0.25, 0, 0.25 | -6, -8, -6, -8 | 5.10 |

Each of the five largest has channels 1 and 3 at a pixel of 1 or 1.25 uA, near the input stage's mid-scale, with channels 0 and 2 at weight 0 or 2. The first step of the grid, which leaves weight -8, now comes sixth. The slow element is therefore in the input stage or the S-AC units near a pixel of 1 uA, not in the weight DAC. We have not bisected it further.

## Split of the drift at ss_cold on 539f931

Three scratch copies of the `mac` deck were run at ss_cold on the design of 539f931 with `signoff sim CONFIG mac --corner ss_cold -j 1`, where CONFIG is a copy of `signoff/skymargin.toml` that points the bench at the copy. They were not committed. Within a row of the grid a step moves the weights of channels 0 and 2 by two codes and the pixels of channels 1 and 3 by 0.25 uA, and at a row's end the other two inputs move instead.

| Copy | `drift_mv` | Largest drift and its step |
|---|---|---|
| the bench as it is (CI run at 539f931) | 8.35 | both kinds of step at once (point 8) |
| weights of channels 0 and 2 held at code 0, so the pixel steps act alone within a row | 7.57 | weight -8 to -6 of channels 1 and 3 at a row's end, pixel at 2 uA |
| pixels of channels 1 and 3 held at 1 uA (x = 0), so the weight steps act alone within a row | 7.22 | weight -8 to -6 of channels 0 and 2, pixel at 0 A |
| windows of 1200 ns instead of 600 ns | 0.26 | |

- A weight step that leaves code -8 still gives the largest single tail, about 7 mV of a 37 mV step in the last 300 ns, so the weight DAC's floor is still part of the drift after the branch clamps. A 0.25 uA pixel step at weight -8 gives about 4.8 mV, since the units then run at a small `a` (`W+` is zero at code -8). The worst points of the whole grid carry both tails at once.
- The tail is over by about 900 ns. With 1200 ns windows the drift over the last 300 ns is 0.09% of full scale and the worst point 2.56%, against 2.84% and 2.85% with 600 ns windows. The weight-write time of the datasheet (780 ns at ss_cold) is also longer than the grid's 600 ns window.
- The copy of the array from the third ripple attempt (XNK2 widened, output cascodes in saturation at ss_cold) read 2.83% with 600 ns windows, so the cascodes' headroom is not the cause.

The row and its window stay as they are. The next attempt is a faster unit at small `a` together with the DAC's standing floor of `h` (review item V1), which the power row must pay for.

## Bisection of the tail at ss_cold on 84b409b

We took the deck that `signoff sim signoff/skymargin.toml mac --corner ss_cold` writes and cut it down to a single step. The trim code is held at 16 (the code the search finds at ss_cold) with `DONE` high. Every input settles for 2.5 us, one step is made with 1 ns edges, and the deck runs in plain ngspice with the start-up file that signoff writes. Zero-volt sources in series with the four pins of `xdac0` give the pin currents. The tail is the change from 300 ns to 598 ns after the step, the same interval the bench uses. A source's branch current alternates by about 2 nA from one time step to the next (trapezoidal ringing), so pin currents are averaged over two adjacent steps. The scratch decks stay outside the repository.

| Step (every other input held) | Tail of `V_OD` (mV) | Same step, DAC pins replaced by ideal current steps (mV) |
|---|---|---|
| weights of channels 0 and 2 from -8 to -6, pixel at 0 A | -7.20 | +2.19 |
| weights of channels 0 and 2 from 0 to +2, pixel at 0 A | 4.05 | 3.65 |
| pixels of channels 1 and 3 from 1 to 1.25 uA, weight -8 | 4.71 | |
| both of the last two at once (the step into line 9 of mac_points.txt) | 8.56 | |
| pixels of channels 0 and 2 from 1 to 1.25 uA, weight -8 | 4.54 | |
| pixels of channels 0 and 2 from 1 to 1.25 uA, weight +7 | 1.37 | |
| pixels of channels 0 and 2 from 0 to 0.25 uA, weight -8 | 2.15 | |

In the ideal case each of the four pins of `xdac0` and `xdac2` was a current source that steps in 1 ns from the pin current before the step to the one 2.4 us after it.

- The idea that `QP1` floats at code -8 does not hold. At ss_cold the output cascode `XKP1` runs in triode (`NCAS` at 1.115 V, the A nodes at 0.3 to 0.5 V), so `QP1` sits within 0.03 mV of `A0PP` (502.17 against 502.19 mV at code -8) and the unit's input node holds it. This is true at every code at ss_cold, not only at -8.
- Leaving code -8 is slow because of the positive core's margin loop at `h0` = 2 u0. Between 300 and 598 ns `SP` still moves 2.97 mV of its 28.8 mV step, and `W+` on `A0PP` and `A0PN` still moves 9.5 and 9.0 nA of a 61 nA step. `PC` also recovers slowly from the switch drivers' kick (10.7 mV at 300 ns, about 1.2 us time constant), but holding `PC` with 1 uF to VDD in the DAC-alone deck leaves the tail as it was (9.0 nA against 8.4 nA).
- For a step in the middle of the code range the DAC pins are within 0.3 nA of their final values at 300 ns, and ideal pins still leave 3.65 of the 4.05 mV. A pixel step at weight -8 leaves 4.71 mV with every DAC pin constant. In that case the unit on `A1NN` still moves its S node by 0.55 mV (of a 6.7 mV step) after 300 ns while its A node has settled, and `A1PN` still moves by 0.30 mV although the input stage's current into it has settled and the DAC's code is constant.
- The grid's worst points are the mid-range weight step and the pixel step near 1 uA at an end code together (lines 8, 9, 17, 71 and 80 of mac_points.txt). The weight DAC takes part in them only through the mid-range step, where it contributes about 0.4 mV.

The DAC alone (ss_cold, ideal 0.5 uA into `IB`, every pin at 0.45 V) gives the same picture. The tail is the change of `W+ - W-` on one pin pair, in nA:

| Step | -8 to -6 | -6 to -8 | +7 to +6 | +6 to +7 | 0 to +2 | +2 to 0 | -4 to -2 |
|---|---|---|---|---|---|---|---|
| step (nA) | 123.9 | -124.3 | -62.0 | 62.2 | 124.5 | -124.5 | 124.4 |
| tail (nA) | 8.41 | -7.95 | -3.11 | 3.26 | 0.48 | -0.23 | 0.83 |

## Attempt 2: a standing floor of h in the weight DAC

The positive core's floor `h0` was raised from 2 to 3 u0 on 97b0921, so neither core's h falls below 3 u0, with part of its cost paid in sm_bias. The change, the variants compared in the DAC alone, and every row checked are in the note on the weight DAC's standing floor. With `signoff sim signoff/skymargin.toml mac --corner ss_cold -j 1`, `mac.drift_pct` read 2.87% (8.45 mV) against 2.84% (8.35 mV) on 84b409b, `mac.worst_pct` 2.87 against 2.85 and `mac.error_pct` 1.00 on both.

The steps out of code -8 lost about half their tail, as the bisection predicts: the point on line 5 of mac_points.txt fell from 5.10 to 2.09 mV, and those on lines 13 and 77 from 6.2 to 3.2 mV at ss_cold. The worst points did not move, since their tail lies behind the DAC pins, and the one on line 8 grew from 6.89 to 7.94 mV. The change was reverted in 40e0887.

## Where the rest of the tail lies

A third attempt in the weight DAC was not made, because the bisection leaves nothing in it that could bring the worst points under 2%. With ideal DAC pins, a mid-range weight step still leaves 3.65 mV and a pixel step near 1 uA at weight -8 leaves 4.71 mV with the DAC constant, and together they come to about 8.5 mV at ss_cold. With the same zero-volt sources on the four outputs of `xin1` and `xin3`, the input stage's currents in the pixel step are within 0.02 nA of their final values at 300 ns (a step of 62 nA on each output), so both tails sit in the S-AC units. The clearest case is the S node of the unit whose input carries the full W- at weight -8, which still moves after its input current and A node have settled. The next attempt belongs in sm_sac, at the unit's margin loop.

## Bisection inside the array at ss_cold on c95d0bf

We used the single-step decks of the previous bisection with the drawn array's merged extraction of c95d0bf, which is the same as that of 84b409b, and with copies of that extraction changed as listed below. Zero-volt sources on the four pins of `xdac1` give its pin currents. The tail is again the change of `V_OD` from 300 ns to 598 ns after the step. The decks stay outside the repository.

| Copy of the array | Pixel step, channels 1 and 3 from 1 to 1.25 uA at weight -8 (mV) | Weight step, channels 0 and 2 from 0 to +2 (mV) | Both at once, the step into line 9 (mV) |
|---|---|---|---|
| as drawn | 4.71 | 4.05 | 8.56 |
| `IBU` held by 1 uF to VDD, `NC` by 1 uF to VSS | 4.77 | | |
| `VG` of every unit held by 1 uF to VSS | 4.52 | 3.79 | |
| clamp gate replica at one unit a finger (`XGC` and `XGD` with 2 fingers instead of 8) | 4.50 | | |
| wiring capacitance of every branch node (`NA1` to `NR3`) at 50% | 3.00 | 3.78 | 6.58 |
| the same at 25% | 1.72 | 2.78 | 4.39 |
| the same removed | | | 2.53 |

- The shared lines do not hold the tail. As drawn they change by 0.01 mV or less over the window, and holding them with ideal capacitors leaves the tail as it was. The clamp gate and the clamp level take off less than 5%.
- The tail is held by the branch nodes of the units whose branches cross between clamped and rectifying. In the pixel step `NR1` of the unit on `A1NN` rises 146 mV from its clamp level to the rectifier's on level and still moves 32 mV in the window, and `NA3` of the unit on `A1PN` falls 103 mV and still moves 23 mV. Near the crossing such a node is driven only by the small difference between its copy and `h`, through a rectifier or clamp in weak inversion, so it slews. The unit's `S` follows that branch's rectifier current, which is the movement of `S` after its A node has settled.
- On the drawn array a branch node carries 36 to 53 fF of wiring (46.5 fF on average over the 96 nodes). Removing it leaves 2.53 mV on the worst step, which is the share of the DAC pins, the A nodes and the devices' own capacitance.
- We attribute the movement of an A node with settled pin currents (0.30 mV on `A1PN`, 0.22 mV on `A0NP` with ideal DAC pins) to the same nodes. At ss_cold the input copies `XPA2` and `XPA3` run near the edge of triode, so their gate charge follows a slewing drain. This was estimated, not isolated by a run of its own.

The row asks for at most 2% of full scale, about 5.9 mV at ss_cold. Interpolating between the 50% and 25% copies, the worst step meets it with the branch-node wiring at about 40% of its present value, or about 19 fF a node.

## Attempt 3: device order in the unit

The unit's layout places devices in netlist order within each row, and the first devices of a row sit next to the spines. We drew two orders of the unit's netlist with `make layout` and read the average wiring capacitance of a branch node from the merged extraction:

| Order | Wiring a branch node (fF) | Pixel step tail (mV) |
|---|---|---|
| as drawn | 46.5 | 4.71 |
| branch sources, sinks, rectifiers and clamps first in their rows | 44.0 | 4.64 |
| the same, with the C sink at the bottom and `XNA`, `XNO2` and `XNO3` in the nMOS row next to the margin loop | 48.6 | |

Neither order comes near the 60% cut that is needed. The wiring is spread over the unit: the 30 fingers of `XPR1` span a 69 um row whose drain track lies over the n-well (about 16 fF of `NR1` to VDD), every branch node has a track in three channels and a metal3 spine between them, and each track crosses a spine field of about 20 um. A cut of this size needs a new floorplan of the unit's branch nodes, or fewer and narrower devices on each node, which would also move the mismatch draws.

The attempt was not carried to a drawn array, so no sign-off or bench was run on it, and the unit's netlist and the layout script are as they were. The row `mac_drift` stays open with this analysis.
