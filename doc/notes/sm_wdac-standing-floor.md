# sm_wdac: standing floor of h

Each core of the weight DAC settles `h` through its margin loop, whose gain scales with `h` itself. At the bottom of a core's range the loop runs at its floor: the positive core at `h0` = 2 u0 at code -8 and the negative core at 3 u0 at code +7. A step out of either end code still moves the pins by several percent of the step 300 ns after the write, which is the largest share of the weight DAC in the `mac` drift (note on MAC drift). Raising a floor by one unit costs 9 u0 a core, 3 u0 in the standing sources and 3 u0 in each of the two pedestals, or 0.675 uW at tt for one core of each of the four DACs.

## DAC alone

A scratch deck ran `sm_wdac` of 84b409b and its variants at ss_cold with an ideal 0.5 uA into `IB` and every pin held at 0.45 V. The code was stepped at 1 us with 1 ns edges. The tail is the change of `W+ - W-` on one pin pair between 300 and 598 ns after the step, and the write time is the time until `W+ - W-` stays within 1% of a full -8 to +7 step. The variants change the number of units in the standing sources (`XBP`, `XBN`), the pedestals (`XEP`, `XEN`) and the C sinks (`XCP`, `XCN`), and in one row the C reference (`XCR`, `XCD`), so no device is added and the mismatch draws keep their order.

| Floors, positive / negative (u0) | Excess a branch (u0) | Supply a DAC (nA) | Tail -8 to -6 (nA) | Tail -6 to -8 (nA) | Tail +7 to +6 (nA) | Tail 0 to +2 (nA) | Write up / down (ns) |
|---|---|---|---|---|---|---|---|
| 2 / 3 (84b409b) | 3 | 1729 | 8.41 | -7.95 | -3.11 | 0.48 | 803 / 1227 |
| 3 / 3 | 3 | 1823 | 4.46 | -5.31 | -3.12 | 0.41 | 845 / 1145 |
| 3 / 4 | 3 | 1917 | 4.47 | -5.32 | -1.72 | 0.29 | 807 / 1119 |
| 3 / 4 | 2 | 1854 | 4.26 | -4.68 | -1.56 | -0.20 | 995 / 1255 |
| 3 / 3, with C and its reference at 6 u0 | 2 | 1729 | 4.25 | -4.64 | -3.03 | -0.16 | 1049 / 1273 |
| 3 / 4 | 1 | 1792 | 3.36 | -3.68 | -1.22 | -4.81 | 1457 / 1689 |
| 4 / 5 | 3 | 2104 | 2.45 | -3.33 | -0.91 | | 757 / 1007 |
| 5 / 6 | 3 | 2292 | 1.37 | -2.02 | -0.43 | | 699 / 851 |

The step of -8 to -6 is 124 nA and +7 to +6 is 62 nA. Each unit of floor cuts the end-code tail by about 45%. A smaller excess (C/3, the rectifier current of a branch) would pay for the floor, but the falling core's gate line is discharged by C alone, so the weight write slows by up to 250 ns, and at 1 u0 of excess a mid-range step rectifies.

Scaling the 0.6 MHz that the note on the DAC's settling gives at 2 u0 with h, the loops cross well above 1 MHz at every code only with a floor of about 5 u0. That costs 560 nA a DAC, about 4 uW at tt, against 0.66 uW of margin on the power row. We did not measure the crossover itself.

## Attempt on 97b0921

The second row of the table was tried in the macro: the positive core's floor at 3 u0, so that both cores bottom out at 3 u0, with 0.094 uA a DAC at ss_cold. sm_bias paid part of it, because its cascode bias PD branch was cut from about 0.4 to 0.2 uA (XMP0 at L=8, XMP1 at W=1.5). In a scratch operating point of sm_bias alone with every output held at VDD - 0.7 V, this saves 0.224 uA at tt, lowers NC by 7 to 9 mV and its current from 0.40 to 0.35 uA, and moves the bias outputs by under 0.02%. Each figure is from `signoff sim signoff/skymargin.toml BENCH --corner CORNER -j 1`. The figures before the change are from the same command on 84b409b where a corner is named, otherwise from the CI run at 539f931, whose netlists are the same.

| Row or figure | Corner | Before | 97b0921 |
|---|---|---|---|
| `mac.drift_pct` (at most 2%) | ss_cold | 2.84 | 2.87 |
| `mac.drift_pct` | tt | 1.83 | 1.87 |
| `mac.drift_pct` | ff_hot | 1.93 | 1.92 |
| `mac.worst_pct` (at most 6%) | tt | 2.64 | 3.74 |
| `mac.worst_pct` | ff_hot | 2.96 | 4.50 |
| `power.total_uw` (at most 260 uW) | tt | 259.34 | 259.64 |
| `settling.weight_step_ns` (at most 1171 ns) | ss_cold | 780 (CI) | 788.2 |
| `settling.time_ns` | ss_cold | 345.5 (CI) | 345.0 |
| `supply_ripple` (`ripple.output_pct`) | ss_cold | 1.93 (CI) | 1.85 |
| `startup.time_us` (at most 10 us) | ss_cold | 9.966 | 9.982 |
| `weights.level_error_lsb` (at most 0.5) | tt | 0.21 (CI) | 0.188 |
| `wdac` level error (% of 0.5 uA) | tt | 0.342 | 0.436 |

The worst point rose at tt because the trim search stopped at code 15 instead of 16, which moves every point by about one trim step (1.2% of full scale). The DAC's own levels moved by under 0.5 nA (W+ at code -8 reads 2.65 nA against 2.18 nA in the `wdac` bench at tt), and the offset at the calibration point lies close enough to a decision threshold that this is enough to change the code. At ff_hot the search also stopped at code 15, against 16 on 84b409b.

The points that leave code -8 came down as expected (for example 5.10 to 2.09 mV and 6.21 to 3.23 mV on lines 5 and 13 of mac_points.txt at ss_cold), but the largest drifts are not set by the DAC and did not move. The change was therefore reverted in 40e0887. The floor would still lower the end-code share of the ripple and speed the falling edge of the weight write, so it stays a candidate once the units' tail is fixed, together with a source of about 0.7 uW in the power row.
