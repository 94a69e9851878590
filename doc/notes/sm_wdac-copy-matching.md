# sm_wdac: matching of the weight copies

Each weight DAC gives two copies of W+ (WP1, WP2) and two of W- (WN1, WN2), taken from the gate lines SP and SN of its two MP cores. The core sinks (XMP, XMN) set the gate voltage for h, and the output copies (XOP, XON, three sink units each) repeat it into the pins. The start-up trim finds the offset at code 0 with every pixel at 0 A, so it cannot see an error of W+ - W- at code 0 or a difference between the two copies, because both are multiplied by the pixel current in the quarter-square sum and show as a move of the output with the pixels.

The change below makes the sinks and copies `nfet_01v8` at W=1 L=8 instead of `nfet_01v8_lvt` at the same size, with the rectifiers, cascodes and clamps left lvt. It was not kept in the product. On its own it took the DAC's share of the output move from 6.3 to 4.0 mV rms, a small part of the whole, at 135 ns more weight write at ss_cold, and the W=2 version that went into the combined grid run raised the nominal MAC drift (note on the MAC error on mismatch samples). The netlist keeps the lvt devices.

## Where the error was

We used a scratch deck of sm_wdac alone with an ideal 0.5 uA into IB, every pin held at VDD - 0.7 V (as in the `wdac` bench) and a DC sweep of the 16 codes. For each sample it prints the worst |WP1 - WP2| and |WN1 - WN2| over the codes and the worst level error of W+ - W- (the mean of the two copy pairs) against the line through the end codes, each in % of 0.5 uA. It also prints the error of W+ - W- at code 0 and the copy differences at code 0 in nA. It runs as `signoff sim CONFIG wdac_mm --corner tt --samples N -j 2` from a scratch configuration.

To find the groups, each scratch copy raised `mult` alone to 10000 times its value on one group. This scales that group's threshold mismatch away and leaves every current as it was, so the draws keep their order and the seeds can be compared one by one. The table gives the RMS over 20 seeds of the change that each group made to a figure.

| Group scaled away | W+ - W- at code 0 (nA) | WP1 - WP2 at code 0 (nA) | WN1 - WN2 at code 0 (nA) | Level error (%) |
|---|---|---|---|---|
| Core sinks XMP, XMN | 9.0 | 0.1 | 0.1 | 0.21 |
| Output copies XOP, XON | 5.6 | 6.4 | 9.5 | 0.08 |
| Steered sources XS | 2.4 | 0.0 | 0.0 | 0.62 |
| Standing sources XBP, XBN and their cascodes | 1.7 | 0.0 | 0.0 | 0.13 |
| C sinks and their reference | 1.7 | 0.0 | 0.0 | 0.08 |
| Pedestals XEP, XEN and their cascodes | 0.9 | 1.0 | 1.2 | 0.01 |
| Cascodes, rectifiers, clamps, switches, NCAS | 0.3 | 0.2 | 0.3 | 0.01 |
| Every device | 10.0 | 6.7 | 9.3 | 0.76 |

The sinks and copies on SP and SN carry nearly all of the code-0 error and all of the copy difference. Both are mirrors at about 100 nA a W=1 L=8 unit, in moderate inversion (gm/Id 17.3 /V for lvt and 17.1 /V for regular-Vt at tt). The steered sources set most of the level error, which is a gain and shape error of the product and does not move with the pixels.

Note that the kit scales the threshold mismatch of `nfet_01v8` by its width and length factor (1.22 at W=1, 1.09 at W=2, close to 1 in L at L=8), but not that of `nfet_01v8_lvt`. At W=1 L=8 a regular-Vt unit is therefore only 1.34 times better than an lvt one (0.83 mV against 1.11 mV at mult=3). At W=2 it is 1.9 times better.

## Headroom

The higher threshold lifts SP, SN and the branch nodes by about 0.11 V. At ss_cold the source-drain voltage of the bit-3 switch, which is the cascode of its source, falls from 0.22 V to 0.10 V at its worst code. The nominal levels did not suffer. In scratch copies of the `wdac` bench the worst level error went from 0.416% to 0.339% at ss_cold and from 0.342% to 0.267% at tt, and the compliance shift from 0.097% to 0.043% at ss_cold, because the regular device has less DIBL.

## Attempt at W=2

Regular-Vt sinks and copies at W=2 L=8 (0.15 V on the switch at ss_cold) matched better, but they double the gate load on SP and SN, which slows the core at its floor. On the macro the MAC drift at tt went to 3.49% (`mac` at tt), against 1.83% in the CI run at cc2a0c3 and 1.98% with W=1, and the weight write at ss_cold to 999 ns against 780 ns. The drift row is already open, so W=2 was not kept. At the macro it bought little, as the move figures show: the output move differed from that with W=1 by 1.0 mV RMS over the 20 seeds (the same draws).

## Figures

Block level, from the scratch deck above on 60 seeds, of which the first 20 are the 20-seed figures. The devices changed type, so the draws are not the same samples before and after.

| Figure | Before, 20 / 60 seeds | W=1 (kept), 20 / 60 seeds | W=2, 20 / 60 seeds |
|---|---|---|---|
| Worst WP1 - WP2 over the codes, mean (%) | 1.55 / 1.64 | 1.71 / 1.58 | 1.35 / 1.25 |
| Worst WP1 - WP2 over the codes, worst (%) | 4.85 / 4.90 | 4.05 / 6.89 | 3.23 / 5.50 |
| Worst WN1 - WN2 over the codes, mean (%) | 2.07 / 2.02 | 1.54 / 1.47 | 1.22 / 1.17 |
| Worst WN1 - WN2 over the codes, worst (%) | 6.94 / 6.94 | 4.49 / 4.49 | 3.55 / 3.55 |
| Level error of W+ - W-, mean (%) | 0.82 / 0.79 | 0.82 / 0.79 | 0.77 / 0.73 |
| Level error of W+ - W-, worst (%) | 1.47 / 1.47 | 1.72 / 1.72 | 1.64 / 1.64 |
| W+ - W- at code 0, standard deviation (nA) | 10.0 / 10.3 | 6.6 / 7.6 | 5.4 / 6.1 |
| W+ - W- at code 0, worst (nA) | 18.6 / 27.0 | 15.2 / 22.9 | 13.0 / 18.4 |
| WP1 - WP2 at code 0, standard deviation (nA) | 6.7 / 7.4 | 7.1 / 7.0 | 5.3 / 5.3 |
| WN1 - WN2 at code 0, standard deviation (nA) | 9.3 / 8.6 | 6.5 / 5.7 | 4.9 / 4.3 |
| Gain of W+ - W-, standard deviation (%) | 1.46 / 1.54 | 0.67 / 1.13 | 0.57 / 1.00 |

Whole macro, output move with every weight at code 0 as every pixel goes from 0 to 2 uA, from `signoff sim build/scratch/move.toml move --corner tt --samples 20 -j 2` (the array's extraction, the other blocks from their schematics). The change of device type redraws the mismatch of the blocks after the first weight DAC, so the runs before and after are different samples of the whole macro. To compare like with like, each netlist was also run with every FET of sm_wdac at 10000 times its `mult`, which keeps the draws of every other block. The difference per seed between the two runs of a netlist is the share of the weight DAC in the move.

| Figure over 20 seeds | Before | Before, DAC mismatch removed | W=1 (kept) | W=1, DAC mismatch removed | W=2 |
|---|---|---|---|---|---|
| `move_mv`, mean (mV) | 0.5 | -0.6 | 13.5 | 13.0 | 13.3 |
| `move_mv`, standard deviation (mV) | 36.5 | 34.0 | 25.9 | 25.3 | 25.8 |
| `move_mv`, worst (mV) | -75.6 | -68.5 | 57.1 | 55.9 | 55.9 |
| `full_scale_mv`, mean / standard deviation (mV) | 275.9 / 17.3 | 276.4 / 16.9 | 268.6 / 12.9 | 269.2 / 12.2 | 268.3 / 12.7 |
| `full_scale_mv`, range (mV) | 244.9 to 308.4 | 243.0 to 306.8 | 244.8 to 298.1 | 249.3 to 296.2 | 245.3 to 297.1 |
| Share of the DAC in `move_mv`, RMS / worst (mV) | 6.3 / -12.5 | | 4.0 / -7.9 | | |

The DAC's share of the move fell from 6.3 to 4.0 mV RMS on the same draws of the other blocks. The drop of the spread from 36.5 to 25.9 mV between the first and third columns comes mostly from the new draws of the other blocks and is not to be read as the effect of this change. Without mismatch (`--samples 0`) the same deck with W=2 reads a move of 0.0015 mV and a full scale of 273.9 mV, so the shifted means are draws too.

Macro checks, each from `signoff sim signoff/skymargin.toml BENCH --corner CORNER -j 2` (or `-j 1`) on the extracted array. The MAC row is `mac` with `--samples 0`, nominal only.

| Figure | Corner | Before | W=1 (kept) | W=2 |
|---|---|---|---|---|
| `power.total_uw` (at most 260) | tt | 259.34 | 259.12 | 259.25 |
| `settling.time_ns` (open, at most 200) | tt | 356.2 | 356.4 | 357.7 |
| `settling.time_ns` | ss_cold | 345.5 | 343.9 | 346.7 |
| `settling.weight_step_ns` (at most 1171) | tt | 715.3 | 796.6 | 785.7 |
| `settling.weight_step_ns` | ss_cold | 780.4 | 914.6 | 999.0 |
| `stability.phase_margin_deg` (at least 45) | tt | 55.02 | 55.02 | 55.02 |
| `stability.wdac_positive_deg` / `wdac_negative_deg` | tt | 72.9 / 72.4 | 72.9 / 72.3 | 75.7 / 75.2 |
| `startup.time_us` (at most 10) | ss_cold | 9.966 | 9.965 | 9.942 |
| `mac.error_pct` (at most 6) | tt | 0.97 (CI) | 0.95 | 0.97 |
| `mac.full_scale_mv` (270 to 330) | tt | 273.6 (CI) | 274.4 | 274.2 |
| `mac.worst_pct` (at most 6) | tt | 2.64 (CI) | 2.57 | 3.35 |
| `mac.drift_pct` (open, at most 2) | tt | 1.83 (CI) | 1.98 | 3.49 |
| `weights.level_error_lsb` (at most 0.5) | tt | 0.21 (CI) | 0.21 | 0.28 |

The figures marked CI are from the CI run at cc2a0c3, whose netlists are those of the starting point. The rest of the column was run here before the change. The weight write at ss_cold is slower by 134 ns with W=1, although the gate load is about the same. We did not isolate the cause. The likely one is that the branch nodes now sit about 0.11 V further above the clamp level, so a falling core has more to recharge before its rectifiers conduct again.

Not run on the kept change: the `offset` row on 20 seeds, the MAC grid on 20 seeds, `ripple`, `trim`, and the other corners of `power` and `mac`. The change of device type redraws every seed after the first weight DAC in the netlist, so the residual offset on 20 seeds can move for that reason alone (note on the offset draws of sm_wdac).
