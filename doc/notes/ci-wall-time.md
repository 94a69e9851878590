# CI wall time

CI runs `make check`, which ends in `signoff run` on each configuration. For skymargin, signoff judges the spec rows first and plants the faults last. Within each stage it runs the bench simulations side by side on every core. The faults stage gives each `[[fault]]` its own signoff run with an equal share of the cores, so with three faults on 8 cores each fault gets 2 cores, and each fault reruns its row at the three corners on those 2 cores. The target is 30 minutes.

## Whole CI runs

| Commit | Command | Wall | Spec stage (s) | Faults stage (s) |
|---|---|---|---|---|
| c93af24 | CI | 66 min 53 s | 2328 | 1417 |
| 539f931 | `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone | 39 min 48 s | 1272 | 937 |
| 522675f | the same command on a clean clone | 33 min 16 s | 1075 | 780 |
| cc2a0c3 | `HOME=$(mktemp -d) bash .ci/run` on a clean clone | 21 min 50 s | 773 | 415 |
| f91f05f | the same command on a clean clone | 23 min 26 s | 868 | 408 |
| 8d6fa50 | `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone | 62 min 43 s | 2722 | 780 |

The run at c93af24 used 363 CPU minutes on 8 cores, and the run at 539f931 had nothing else running on the machine. The design changed between c93af24 and 539f931 as well as the decks, so the gain is not all from KLU in `power` and `trim`. The design and decks of 522675f are those of 539f931, and every value in its spec/values.csv equals the run at 539f931, so the spread of about 6 minutes between these two runs comes from the machine and not from the project.

The run at 8d6fa50 adds the 20 mismatch seeds of the `mac` grid, about 20 runs of 225 to 400 s, and shared the machine with other simulations for its first ten minutes. The run at cc2a0c3 (02:48:52 to 03:10:42 UTC on 2026-12-24, nothing else running) has the design of 539f931 with the faster `stability`, `mac`, `model` and `trim` decks described below and in the note on bench run time. Its spec/values.csv is the same file as that of the run at 539f931, so every figure is unchanged, and CI is within the 30-minute aim. The run at f91f05f (03:17:18 to 03:40:44 UTC), whose later commits change only text, gave the same spec/values.csv again.

## Spec stage at cc2a0c3

The times come from the run folders of that run, counted from the start of the stage, as for 522675f below.

| Bench | Runs | First start (s) | Wall per run (s) | Last end (s) |
|---|---|---|---|---|
| mac | 3 | 0 | 224 to 225 | 225 |
| offset | 20 at tt | 0 | 52 to 102 | 310 |
| system | 3 | 0 | 90 to 108 | 108 |
| comparator | 20 at tt | 286 | 5 to 6 | 309 |
| ripple | 3 | 305 | 27 to 34 | 340 |
| trim | 3 | 305 | 95 to 115 | 420 |
| settling | 3 | 309 | 86 to 103 | 419 |
| power | 1 | 336 | 41 | 377 |
| stability | 3 | 340 | 227 to 239 | 633 |
| startup | 3 | 403 | 35 to 45 | 454 |
| model | 3 | 419 | 237 to 241 | 675 |
| logic | 1 | 451 | 4 | 455 |
| flow | 1 | 454 | 122 | 576 |
| weights | 3 | 455 | 186 to 249 | 773 |

`weights` now sets the end of the stage, since its runs start last. The faults stage took 415 s against 780 s, as the `model` runs of the sm_sac fault are about half as long.

## Spec stage at 522675f

The times below come from the modification times of the run folders that the CI run at 522675f left under build/signoff/skymargin/spec. The stage is counted from the start of its first run.

| Bench | Runs | First start (s) | Wall per run (s) | Last end (s) |
|---|---|---|---|---|
| system | 3 | 0 | 68 to 77 | 77 |
| mac | 3 | 0 | 382 to 405 | 405 |
| offset | 20 at tt | 0 | 57 to 80 | 353 |
| comparator | 20 at tt | 280 | 6 to 9 | 347 |
| trim | 3 | 340 | 149 to 158 | 504 |
| ripple | 3 | 347 | 39 to 51 | 427 |
| settling | 3 | 386 | 117 to 126 | 523 |
| power | 1 | 405 | 51 | 456 |
| stability | 3 | 427 | 377 to 433 | 884 |
| startup | 3 | 496 | 37 to 58 | 560 |
| model | 3 | 512 | 434 to 455 | 992 |
| logic | 1 | 542 | 2 | 544 |
| flow | 1 | 544 | 109 | 654 |
| weights | 3 | 560 | 230 to 266 | 1056 |

The runs add up to 7460 s, or 933 s on 8 cores, and the stage ended at 1056 s. From 884 s on, fewer than eight runs were left, and the last 96 s ran on one or two cores, because `model`, `stability` and `weights` started late. The `model` runs also keep a second ngspice run busy beside the one that signoff counts.

## Order of the runs

signoff's help does not say in what order a stage starts its runs. Its source does: the rows of an included limits file come before the configuration's own rows, each row adds the runs of its bench at each of its corners unless an earlier row already named them, and a pool of as many workers as `-j` cores takes them in that order. The start times of the CI run at 522675f follow exactly this order, from `function_tt` at the top of the limits file to `weight_levels` in signoff/skymargin.toml.

Every bench except `weights` is first named by a row of the locked limits file. `weights` is first named by `weight_levels` in signoff/skymargin.toml, and all of that file's rows come after the locked ones, so its runs start last wherever its tables stand. The order of the `[[bench]]` and `[[spec]]` tables in signoff/skymargin.toml therefore moves no run, and the tables were left as they were. Starting the longest runs first would need the locked rows in another order, or signoff ordering runs by their length.

## Faster decks

- `stability` spent almost all its time solving the operating point of the whole macro by gmin stepping before each of its 92 AC runs. It now solves each of its 13 points once and starts the AC runs from nodesets. Its three runs take 565 s of CPU against 1080 s, with every printed line unchanged (note "stability: operating points from nodesets").
- The `mac` grid, which the `model` bench simulates as well, and `trim` are described in the note on bench run time.

## Effect of the faster decks

Before the CI run at cc2a0c3, we replayed the per-run times of the run at 522675f through signoff's order on 8 workers, which gives the observed end of the stage at 1055 s. With each `stability` run scaled by the ratio of its CPU times before and after at its corner (stability note), the replay ended at 991 s. The run at cc2a0c3 also has the `mac` grid of the note on bench run time, which halves the `mac` and `model` runs, and its stage ended at 773 s. With the run times of 522675f taken longest first, the replay ended at 862 s, so the order of the locked rows costs about 130 s of a stage of that length.

## Faults stage

The sm_sac fault was aimed at `model_agreement`, so it reran the `model` bench at three corners on its 2 cores. Each `model` run keeps two ngspice runs busy, so these three runs need at least two rounds of the `model` bench after `make layout` (about 6 minutes each before the change of the `mac` grid, about 4 minutes after it). The trim fault reruns `trim` (about 150 s) at three corners on 2 cores and the controller fault reruns the logic bench once, so the sm_sac fault set the length of the stage.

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

`power` and `trim` had no `option klu`. With it, each was run again at ss_cold (`signoff sim signoff/skymargin.toml BENCH --corner ss_cold -j 1`, on the design of 9907162) and every figure that ngspice and the post command print, and every row value, matched the run without it to the printed digits.

| Bench | Wall without KLU (s) | with KLU (s) | Figures at ss_cold, both runs |
|---|---|---|---|
| power | 70.2 | 53.4 | `total_uw` 225.544, `calibration_uw` 216.666, `mac_minus_uw` 225.235, `vod_plus_mv` 273.417, `vod_minus_mv` -313.959 |
| trim | 201.9 | 148.1 | `range_pct` 20.8532, `max_step_pct` 1.34555, `least_fall_pct` 1.34488, `vod_code0_mv` 61.1888, `vod_code31_mv` -61.1877, `full_scale_mv` 293.424 |

Three more decks were tried and not changed. `startup` moved from 10.479 to 10.509 us with KLU, and `comparator` (20 samples) took 123.4 s against 115.0 s without it. KLU in `model_blocks.sp` gave the same parameter file at ss_cold, but the `model` run took 425.4 s against 368.5 s on the loaded machine, and its length is set by the `mac` grid that runs beside the block runs.

## What is left

- `weights` starts last and sets the end of the spec stage. Its weight pins could take the same rewrite of the grid functions as `mac`, which has not been measured.
- The 20 samples of `offset` (1359 s of run time at cc2a0c3) and the `mac` grid at three corners (674 s) are the largest shares of the stage's CPU. Both already solve with KLU.
- The order of the locked rows starts `model`, `stability` and `weights` late.
