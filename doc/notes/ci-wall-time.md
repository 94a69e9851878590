# CI wall time

CI runs `make check`, which ends in `signoff run` on each configuration. For skymargin, signoff judges the spec rows first and plants the faults last. Within each stage it runs the bench simulations side by side on every core. The faults stage gives each `[[fault]]` its own signoff run with an equal share of the cores, so with three faults on 8 cores each fault gets 2 cores, and each fault reruns its row at the three corners on those 2 cores.

The CI run at c93af24 took 66 min 53 s of wall time and 363 CPU minutes on 8 cores, with a spec stage of 2328 s and a faults stage of 1417 s. The target is 30 minutes.

## Bench run times

Each bench was run once at ss_cold with `signoff sim signoff/skymargin.toml BENCH --corner ss_cold -j 1` on the design of 9907162 (the `offset` run without `-j 1`). Other simulations shared the machine, so the times are those of a loaded machine.

| Bench | Wall (s) | CPU (s) | Notes |
|---|---|---|---|
| model | 368.5 | 467.4 | simulates the `mac` grid again, beside its block runs |
| mac | 358.3 | 357.9 | |
| stability | 342.7 | 339.4 | |
| weights | 276.4 | 275.0 | |
| offset | 216.2 | 1303.0 | 20 samples side by side, about 65 s each |
| trim | 201.9 | 201.1 | before KLU, 148.1 s with it |
| settling | 135.2 | 132.8 | 9.1 us, two pixel and two weight edges |
| comparator | 115.0 | 113.0 | 20 samples one after another |
| power | 70.2 | 69.3 | before KLU, 53.4 s with it |
| system | 69.1 | 68.4 | |
| flow | 63.8 | 66.5 | no corners, one run |
| startup | 52.8 | 51.5 | |
| ripple | 50.5 | 50.1 | |
| trim_unit | 5.1 | 5.3 | |
| logic | 3.0 | 3.3 | no corners, one run |
| wdac | 2.5 | 2.7 | |
| blk_bias | 1.6 | 1.8 | |
| sac | 1.4 | 1.7 | |
| blk_input | 0.9 | 1.1 | |

These runs add up to about 57 CPU minutes at ss_cold alone, and the spec stage repeats them at three corners. The spec stage is therefore set by its total CPU time and not by one long bench. The longest single runs are `model`, `mac` and `stability` at about 6 minutes each, and `settling` is the seventh longest.

## Faults stage

The sm_sac fault was aimed at `model_agreement`, so it reran the `model` bench at three corners on its 2 cores. Each `model` run keeps two ngspice runs busy, so these three runs need at least two rounds of about 6 minutes after `make layout`. The trim fault reruns `trim` (about 200 s) at three corners on 2 cores and the controller fault reruns the logic bench once, so the sm_sac fault set the length of the stage.

The fault bends h(a) in every unit. The mean error of the whole macro stays under the 6% bound of the `function` row, but its worst MAC point moves well past 6% at every corner:

| Corner | `system.mac_worst_pct` clean | with the fault | `system.mac_error_pct` with the fault |
|---|---|---|---|
| tt | 3.8525 | 8.3518 | 3.9320 |
| ss_cold | 3.2666 | 8.3062 | 4.1552 |
| ff_hot | 4.9133 | 9.4183 | 4.2999 |

We tried a row `function_worst`, which bounds `system.mac_worst_pct` at 6% of full scale (the bound of `mac_worst` on the `mac` grid), with the fault aimed at it. The `system` bench takes about 70 to 100 s, a quarter of the `model` bench. The `weights` bench was also tried and does not catch the fault (0.2068 LSB at ss_cold against 0.1263 LSB clean, bound 0.5 LSB).

The fault was checked with signoff's own faults check, `signoff run build/h3/sacfault.toml --only faults -j 2`, on the tree of 8c8047f. That configuration is not committed. It holds the corners of the limits file, the cells, the `system` bench, the `function_worst` row and this one fault, because with the whole configuration `--only faults` first reruns every spec row without the fault. The check passed in 304 s for the clean and the planted runs together, caught by `spec:function_worst` with all three corners outside the bound. The clean column above comes from its clean run, and the fault columns from its planted run.

The change was not kept. The specification's section on sign-off asks that one of the two circuit faults move a figure of the model, and the sm_sac fault is that one, so it stays on `model_agreement` and the faults stage keeps its two rounds of the `model` bench.

## Settling split, tried and not kept

We split `settling` into a pixel-step deck (rising edge at 100 ns, falling edge at 1600 ns, 3.1 us) and a weight-write deck (pixel rise at 100 ns, weight edges at 1600 and 4600 ns, 7.6 us), each with the windows and measurement of the old deck. Both were run with `signoff sim ... --corner ss_cold -j 1` from the working tree on 9907162 and were not committed.

| Deck | Simulated | Wall (s) | `time_ns` | `time_ns_edge1` | `time_ns_edge2` | `weight_step_ns` | `weight_step_ns_edge1` | `weight_step_ns_edge2` |
|---|---|---|---|---|---|---|---|---|
| settling, both kinds of edge | 9.1 us | 135.2 | 345.0629 | 343.9835 | 345.0629 | 1217.5398 | 1018.9367 | 1217.5398 |
| pixel step alone | 3.1 us | 69.4 | 343.9835 | 343.9835 | 342.7764 | | | |
| weight write alone | 7.6 us | 133.6 | | | | 1217.5398 | 1018.9367 | 1217.5398 |

The weight write alone gives the same figures to the printed digits, but it takes as long as the whole bench, because the time steps are spent on the slow weight edges. The split would shorten the longest run by 1.6 s and add about 67 s of CPU at each corner, in a stage that is set by its CPU time. The falling pixel edge also reads differently when no weight write precedes it. At ss_cold it sets `time_ns`, which would move from 345.0629 to 343.9835 ns, so the split would change the `settling` row. The `settling` bench is kept as it was.

## Decks solved with KLU

`power` and `trim` had no `option klu`. With it, each was run again at ss_cold (`signoff sim signoff/skymargin.toml BENCH --corner ss_cold -j 1`) and every figure that ngspice and the post command print, and every row value, matched the run without it to the printed digits.

| Bench | Wall without KLU (s) | with KLU (s) | Figures at ss_cold, both runs |
|---|---|---|---|
| power | 70.2 | 53.4 | `total_uw` 225.544, `calibration_uw` 216.666, `mac_minus_uw` 225.235, `vod_plus_mv` 273.417, `vod_minus_mv` -313.959 |
| trim | 201.9 | 148.1 | `range_pct` 20.8532, `max_step_pct` 1.34555, `least_fall_pct` 1.34488, `vod_code0_mv` 61.1888, `vod_code31_mv` -61.1877, `full_scale_mv` 293.424 |

Three more decks were tried and not changed. `startup` moved from 10.479 to 10.509 us with KLU, and `comparator` (20 samples) took 123.4 s against 115.0 s without it. KLU in `model_blocks.sp` gave the same parameter file at ss_cold, but the `model` run took 425.4 s against 368.5 s on the loaded machine, and its length is set by the `mac` grid that runs beside the block runs.

## Expected effect and what is left

With `trim` on KLU, the trim fault's rounds shorten by about a quarter, and the faults stage stays set by the sm_sac fault's rounds of the `model` bench. This estimate comes from the runs above and not from a whole CI run.

The remaining time is in the spec stage, which is limited by CPU time. Its largest parts are the 20 samples of `offset` at three corners (about 65 CPU minutes), the `mac` grid that both `mac` and `model` simulate at each corner (about 36 CPU minutes), `stability` and `weights`. `offset`, `mac` and `weights` already solve with KLU, and no other change to these decks was tried. `stability` takes 340 s at ss_cold, far more than the others of its kind, and is worth a look first.

signoff starts the runs of the spec stage in the order of the rows that first name their benches, and the `model`, `stability` and `weights` runs are named by rows near the end. They therefore start last and keep the stage running on a few cores at its end. This follows from signoff's code and was not measured.

## Whole CI run

`HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone at 539f931, with nothing else running on the machine, took 39 min 48 s (21:47:25 to 22:27:13 UTC). The skymargin spec stage took 1272 s and its faults stage 937 s, against 2328 s and 1417 s at c93af24. The design changed between the two runs as well as the decks, so the gain is not all from KLU in `power` and `trim`. CI stays above the 30-minute aim.

The same command on a clean clone at 522675f, whose design and decks are those of 539f931, took 33 min 16 s (23:22:55 to 23:56:11 UTC), with a spec stage of 1075 s and a faults stage of 780 s. Every value in its spec/values.csv equals the run at 539f931, so the spread of about 6 minutes between the two runs comes from the machine and not from the project.
