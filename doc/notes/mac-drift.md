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

The row stays as it is, and it stands open in signoff/pending until the weight DAC's standing floor is in. The datasheet tells the host to allow the weight-write time after a weight write.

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
