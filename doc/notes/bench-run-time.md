# Bench run time

The `mac` bench and the `model` bench both simulate the 81-point MAC grid in one transient of 54.2 us (a 2 us trim search, then 87 windows of 600 ns), so the grid runs three times in each of the two benches of the spec stage and three more times in the sm_sac fault's rounds of the `model` bench. The `model` bench's length is set by its grid run, which ends well after the block runs beside it (434 s against about 145 s at ss_cold in the CI run at 522675f). We looked at where the grid transient spends its time and kept a rewrite of its decoding functions, which gives the same points byte for byte and takes about half the CPU time. One option in the `trim` deck saves a further 9% of that bench's iterations with the same sweep values.

## Where the grid run spends its time

The deck calls `tran 10n` without a TMAX, so ngspice caps the step at TSTEP (10 ns). A copy of the ss_cold deck with `rusage all` and a dump of the time points, run with `ngspice -b` on the tree of 84b409b, gave:

| Quantity | Value |
|---|---|
| Time points accepted | 5463 (237 in the trim search, about 60 in each window) |
| Time points rejected | 10 |
| Steps at the 10 ns cap | 5404 |
| Newton iterations | 19132, of which 1118 for the operating point |
| Analysis time | 374.6 s, of which 285.1 s loading the matrix and 11.6 s factoring it |

The step is at its cap almost everywhere, and the 1 ns edge at the start of each window falls inside one step (5 of the 5463 points lie in the first 5 ns of a window). The load time is large for about 3.3 iterations per point. The same stimulus without the macro (only the WINDOW, pixel and weight sources, 54.2 us at the same cap) took 106.4 s, so the behavioural sources that drive the pins were about a quarter of the run.

ngspice expands every `.func` call in place. The weight pins called the grid functions through several layers that each use their argument more than once (the code table uses it eight times, the serpentine column about twelve, the sign fold and the bit functions twice each), and a weight pin on the serpentine column came to about 4700 reads of `v(WINDOW)`.

## Kept: decoding functions that use their arguments fewer times

The serpentine column is now min(s, 17 - s) with s = (point - 3) mod 18, and the bits are taken from the code plus 16, which has the same four low bits as the unsigned code, so the sign fold goes (24f9d51). `ga` and `gb` also lost their test for the points below 3, because `pix` and `cw`, their only readers, ignore them there (6bc8922). A weight pin on the serpentine column now reads `v(WINDOW)` 818 times, and on the other column 242 times instead of 866. The functions give the same values at every point and the matrix keeps its size, so the run takes exactly the same steps (5463 accepted, 10 rejected, 19132 iterations at ss_cold for 24f9d51), and `mac_points.txt` is the same file byte for byte at every corner.

Each figure below comes from `signoff sim signoff/skymargin.toml mac --corner C -j 1` with the `mac` deck of the commit named in the column. Two other workers shared the machine, more heavily during the runs on 24f9d51 and the ss_cold run on 84b409b than during the others, so the times compare only roughly.

| Corner | CPU on 84b409b (s) | CPU on 24f9d51 (s) | CPU on 6bc8922 (s) | Wall on 6bc8922 (s) | `error_pct` | `full_scale_mv` | `worst_pct` | `drift_pct` | `drift_mv` |
|---|---|---|---|---|---|---|---|---|---|
| tt | 358.5 | 269.5 | 179.9 | 181.7 | 0.9687 | 273.6105 | 2.6385 | 1.8281 | 5.0020 |
| ss_cold | 414.1 | 243.9 | 192.8 | 194.9 | 1.0029 | 293.6830 | 2.8491 | 2.8421 | 8.3469 |
| ff_hot | 374.2 | 254.7 | 212.0 | 212.9 | 1.2046 | 239.6895 | 2.9616 | 1.9283 | 4.6220 |

The figures are the same on all three commits and equal those of the CI run at 522675f (`.ci/run` on a clean clone), whose design and decks are those of 84b409b.

The `model` bench copies the `mac` deck for its grid run, so it takes the change with it. Each `model` run below is `signoff sim signoff/skymargin.toml model --corner C -j 1` on the commit named in the column, and in every run the grid points and every printed figure (`agreement_pct`, `error_pct`, `worst_agreement_pct`, `transistor_error_pct` and the other fifteen) are those of the CI run at 522675f. On 6bc8922 the grid run still ends last, 157 to 200 s after the bench starts, against 84 to 95 s for the block runs.

| Corner | Wall in the CI run at 522675f (s) | Wall on 24f9d51 (s) | Wall on 6bc8922 (s) | CPU on 6bc8922 (s), both ngspice runs | `agreement_pct` | `error_pct` | `transistor_error_pct` |
|---|---|---|---|---|---|---|---|
| tt | 439 | 227.1 | 221.5 | 311.8 | 0.3679 | 1.3675 | 0.9687 |
| ss_cold | 434 | 223.6 | 176.4 | 266.5 | 0.5708 | 1.2492 | 1.0029 |
| ff_hot | 455 | 214.3 | 182.2 | 284.5 | 0.5119 | 1.5293 | 1.2046 |

The sm_sac fault's two rounds of the `model` bench on 2 cores should shorten in proportion, by about 3 to 4 minutes each. This is an estimate from the runs above and not from a CI run.

## Tried and not kept

Each trial was a copy of the ss_cold grid deck, run with `ngspice -b` on the tree of 84b409b, and compared with the deck as it was. None of them gives the same figures.

| Trial | CPU (s) | Points accepted | `error_pct` | `worst_pct` | `drift_pct` | `drift_mv` | Largest change of a V_OD (mV) |
|---|---|---|---|---|---|---|---|
| deck as it was | 379.0 | 5463 | 1.0029 | 2.8491 | 2.8421 | 8.3469 | |
| TMAX 50 ns | 189.6 | 1247 | 1.4661 | 4.5989 | 6.2707 | 17.8579 | 17.80 |
| breakpoints, TMAX 50 ns | 198.6 | 2940 | 1.0055 | 2.8624 | 3.1423 | 9.2285 | 0.31 |
| breakpoints, TMAX 20 ns | 263.8 | 4427 | 1.0058 | 2.8571 | 2.8527 | 8.3780 | 0.29 |
| breakpoints, TMAX 10 ns | 398.3 | 7032 | 1.0058 | 2.8575 | 2.8105 | 8.2539 | 0.28 |
| decoded pin inputs on their own nodes | 145.2 | 5475 | 0.9950 | 2.8796 | 2.8302 | 8.3115 | 3.82 |

The breakpoints came from a pulse source on a spare node with corners at each window's edge (0 and 1 ns) and at both sample times (298 and 598 ns), so the 1 ns edges are resolved and the samples fall on time points. Without them a TMAX of 50 ns steps over the edges and the points are tens of millivolts off.

The drift is sensitive to the step. With the edges resolved, `drift_mv` rises with the square of TMAX (8.25, 8.38 and 9.23 mV at 10, 20 and 50 ns), which extrapolates to about 8.21 mV at a vanishing step. Resolving the edges alone moves single points by up to 0.28 mV and `worst_pct` by 0.008. No TMAX above 10 ns keeps `drift_mv` within 0.01 mV of the present figure, so the step is left at its cap.

Decoding the previous and present inputs once, on eight extra nodes driven by behavioural sources, made the run 2.6 times faster, but the extra nodes changed the path of the operating point. The comparator's latch came out set (q at 1.62 V, qb at 0 V) instead of balanced at 0.758 V, V_OD at the operating point moved by 20 uV, the trim search took code 15 instead of 16, and every V_OD moved by 3.8 mV.

We did not shorten or share the trim search of the `model` bench's grid run. It holds 237 of the 5463 time points, and its first decision is made on a V_OD of about 1 uV (next section), so any change to it risks a different trim code.

## Trim decision at code 16

The first trial of the search (code 16, half-step unit on) reads a V_OD of 2.7 uV at tt, 0.96 uV at ss_cold and 2.0 uV at ff_hot in the CI run at 522675f, against a trim step of about 3.8 mV. On the symmetric schematic this decision is set by the numerical residue of the operating point, as the trial with extra nodes shows. A code of 15 in place of 16 moves every V_OD of the grid by one trim step and `mac.worst_pct` by 0.03 at ss_cold.

## Weights

`weights` holds each of its 144 windows in one transient of 86.4 us with the same pin structure. Its weight pins read `v(WINDOW)` 146 times each, against thousands in the MAC grid. Decoding the pins' inputs on their own nodes gave `level_error_lsb` 0.126513, `drift_lsb` 0.042652 and `lsb_min_mv` 9.1358 at ss_cold, against 0.126343, 0.0425309 and 9.13637, in 236.4 s of CPU against 221.8 s for the deck as it was (both `signoff sim signoff/skymargin.toml weights --corner ss_cold -j 1`, on the working tree of 84b409b and on 24f9d51, whose `weights` deck is that of 84b409b). The sources are not what sets its time, and the deck was left as it was.

## Trim

`trim` sweeps 34 points at DC, and at every corner each point fails its Newton iterations (at least 100 in ngspice) and goes on to dynamic gmin stepping (34 of 34 in the CI run at 522675f). Before the gmin stepping, ngspice's operating-point routine makes a second plain attempt of up to 100 iterations, and the gmin stepping clears the node voltages and device states before it starts, so that attempt only costs time. `option noopiter` skips it. The sweep then prints the same `trim_mv` vector to the eleven digits of the log, and the same figures, at every corner.

A copy of the ss_cold deck that `signoff sim` wrote on 84b409b, with `rusage all` added and run with `ngspice -b` while the machine was nearly idle, took 38309 iterations and 122.4 s of CPU as it was, and 34875 iterations and 114.4 s with the option. Each figure below comes from `signoff sim signoff/skymargin.toml trim --corner C -j 1`, before on 84b409b and after on the working tree of 24f9d51 that became f81f392. The tt and ff_hot entries of the earlier column are the wall times of the CI run at 522675f.

| Corner | CPU before (s) | CPU after (s) | `range_pct` | `max_step_pct` | `least_fall_pct` | `vod_code0_mv` | `vod_code31_mv` | `full_scale_mv` | `common_mode_v` |
|---|---|---|---|---|---|---|---|---|---|
| tt | (149 wall in CI) | 124.6 | 20.8637 | 1.34624 | 1.34535 | 57.0631 | -57.0613 | 273.501 | 1.09456 |
| ss_cold | 164.5 | 150.0 | 19.9217 | 1.28544 | 1.28479 | 58.4636 | -58.4626 | 293.465 | 0.868824 |
| ff_hot | (157 wall in CI) | 107.0 | 22.5004 | 1.45189 | 1.45064 | 53.9112 | -53.9088 | 239.596 | 1.34968 |

The figures equal those of the CI run at 522675f. The iteration count falls by 9%, and the times above were taken on a loaded machine, so the CPU gain in CI should be near 9% rather than the larger differences of the table.

We also tried `option itl2=200` in place of the default (50, which ngspice raises to 100), so that more points might converge without gmin stepping. The first 23 points still needed it and the run was slower, so we stopped it.

The sweeps of `model_unit.sp` and `model_blocks.sp` look alike in the CI run at 522675f (all 106 unit points and all 64 block points through gmin stepping at ss_cold and ff_hot, none of the unit points and 60 of the 64 block points at tt). With the option in both decks, `signoff sim signoff/skymargin.toml model --corner tt -j 1` on the working tree of f81f392 printed the same figures, but sac.txt and the block sweeps differed by up to 2e-7 of their values, so some plain attempts had converged without a note in the log. The fit of the S-AC unit magnified this into offsets 1.4 nA higher (`sac_offset 1` 0.2261413 against 0.2247385 uA) and a removal 10 nA higher, which cancel in the unit's output. The block runs do not set the length of the `model` bench, so the option was taken out of both decks again.

## Expected effect on CI

The spec stage runs the grid six times (`mac` and `model` at three corners), and each run now takes about 170 s less CPU time, so the stage should need about 17 CPU minutes less out of roughly 140 (1075 s on 8 cores at 522675f). The `trim` option saves about 10 s at each corner. These are estimates from single runs on a shared machine, and only a whole CI run will show the new wall time.
