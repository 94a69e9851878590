# sm_wdac: matching of the weight copies

Each weight DAC gives two copies of W+ (WP1, WP2) and two of W- (WN1, WN2), taken from the gate lines SP and SN of its two MP cores. The core sinks (XMP, XMN) set the gate voltage for h, and the output copies (XOP, XON, three sink units each) repeat it into the pins. The start-up trim finds the offset at code 0 with every pixel at 0 A, so it cannot see an error of W+ - W- at code 0 or a difference between the two copies, because both are multiplied by the pixel current in the quarter-square sum and show as a move of the output with the pixels.

The sinks and copies are now `nfet_01v8` at W=2 L=8 instead of `nfet_01v8_lvt` at W=1 L=8. The rectifiers, cascodes and clamps stay lvt.

## Where the error was

We used a scratch deck of sm_wdac alone with an ideal 0.5 uA into IB, every pin held at VDD - 0.7 V (as in the `wdac` bench) and a DC sweep of the 16 codes. Per sample it prints the worst |WP1 - WP2| and |WN1 - WN2| over the codes and the worst level error of W+ - W- (the mean of the two copy pairs) against the line through the end codes, each in % of 0.5 uA, and the error of W+ - W- at code 0 and the copy differences at code 0 in nA. It runs as `signoff sim CONFIG wdac_mm --corner tt --samples N -j 2` from a scratch configuration.

To find the groups, each scratch copy raised `mult` alone to 10000 times its value on one group, which scales that group's threshold mismatch away and leaves every current as it was, so the draws keep their order and the seeds can be compared one by one. The table gives the RMS over 20 seeds of the change that each group made to a figure.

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

The sinks and copies on SP and SN carry nearly all of the code-0 error and all of the copy difference. Both are mirrors at about 100 nA a W=1 L=8 unit, in moderate inversion (gm/Id 17.3 /V at tt in both device types). The steered sources set most of the level error, which is a gain and shape error of the product and does not move with the pixels.

Note that the kit scales the threshold mismatch of `nfet_01v8` by its width and length factor (1.22 at W=1, 1.09 at W=2, about 1.0 in L at L=8), but not that of `nfet_01v8_lvt`. At W=1 L=8 a regular-Vt unit is therefore 1.34 times better than an lvt one (0.83 mV against 1.11 mV at mult=3), not 1.6. At W=2 it is 1.9 times better, and gm/Id rises only a little.

## Change and headroom

The higher threshold lifts SP, SN and the branch nodes by about 0.1 V. At ss_cold the source-drain voltage of the bit-3 switch, which is the cascode of its source, falls from 0.22 V to 0.15 V at its worst code at W=2 (0.10 V at W=1). The nominal `wdac` levels did not suffer. In scratch copies of the `wdac` bench the worst level error went from 0.416% to 0.296% at ss_cold, and the compliance shift from 0.097% to 0.047%, because the regular device has less DIBL.

The cost is the gate load on SP and SN, which doubles, so the core settles more slowly at its floor. The weight write at ss_cold went from 780 to 999 ns. The standing currents and the start-up path are unchanged.

## Figures

Block level, from the scratch deck above on the same 20 seeds as the first 20 of a 60-seed run (`--samples 60`). The devices changed type, so the draws are not the same samples before and after.

| Figure | Before, 20 seeds | After, 20 seeds | Before, 60 seeds | After, 60 seeds |
|---|---|---|---|---|
| Worst WP1 - WP2 over the codes, mean / worst (%) | 1.55 / 4.85 | 1.35 / 3.23 | 1.64 / 4.90 | 1.25 / 5.50 |
| Worst WN1 - WN2 over the codes, mean / worst (%) | 2.07 / 6.94 | 1.22 / 3.55 | 2.02 / 6.94 | 1.17 / 3.55 |
| Level error of W+ - W-, mean / worst (%) | 0.82 / 1.47 | 0.77 / 1.64 | 0.79 / 1.47 | 0.73 / 1.64 |
| W+ - W- at code 0, standard deviation / worst (nA) | 10.0 / 18.6 | 5.4 / 13.0 | 10.3 / 27.0 | 6.1 / 18.4 |
| WP1 - WP2 at code 0, standard deviation (nA) | 6.7 | 5.3 | 7.4 | 5.3 |
| WN1 - WN2 at code 0, standard deviation (nA) | 9.3 | 4.9 | 8.6 | 4.3 |
| Gain of W+ - W-, standard deviation (%) | 1.46 | 0.57 | 1.54 | 1.00 |

A first step with regular-Vt at W=1 L=8 read 7.6 nA for the code-0 error and 7.0 and 5.7 nA for the copy differences on 60 seeds, with the same gate load as before.

Whole macro, output move with every weight at code 0 as every pixel goes from 0 to 2 uA, from `signoff sim build/scratch/move.toml move --corner tt --samples 20 -j 2` (the array's extraction, the other blocks from their schematics). The move deck itself was not changed.

| Figure | Before | After |
|---|---|---|
| `move_mv`, mean (mV) | 0.5 | 13.3 |
| `move_mv`, standard deviation (mV) | 36.5 | 25.8 |
| `move_mv`, worst (mV) | -75.6 | 55.9 |
| Magnitude of `move_mv`, mean (mV) | 31.1 | 24.6 |
| `full_scale_mv`, mean / standard deviation (mV) | 275.9 / 17.3 | 268.3 / 12.7 |
| `full_scale_mv`, range (mV) | 244.9 to 308.4 | 245.3 to 297.1 |

The means of the move and of the full scale shifted with the new draws. Without mismatch (`--samples 0`) the same deck reads a move of 0.0015 mV and a full scale of 273.9 mV after the change.

Macro checks, each from `signoff sim signoff/skymargin.toml BENCH --corner CORNER -j 2` on the extracted array, before and after the change.

| Figure | Corner | Before | After |
|---|---|---|---|
| `power.total_uw` (at most 260) | tt | 259.34 | 259.25 |
| `settling.time_ns` (open, at most 200) | tt | 356.2 | 357.7 |
| `settling.time_ns` | ss_cold | 345.5 | 346.7 |
| `settling.weight_step_ns` (at most 1171) | tt | 715.3 | 785.7 |
| `settling.weight_step_ns` | ss_cold | 780.4 | 999.0 |
| `stability.phase_margin_deg` (at least 45) | tt | 55.02 | 55.02 |
| `stability.wdac_positive_deg` / `wdac_negative_deg` | tt | 72.9 / 72.4 | 75.7 / 75.2 |
| `startup.time_us` (at most 10) | ss_cold | 9.966 | 9.942 |
| `weights.level_error_lsb` (at most 0.5) | tt | 0.21 (CI run at cc2a0c3) | 0.282 |
MACROW

Not run on this change: the `offset` row on 20 seeds, the MAC grid on 20 seeds, `ripple`, `trim`, and the other corners of `power`, `weights` and `mac`. The change of device type redraws every seed after sm_wdac in the netlist, so the residual offset on 20 seeds can move for that reason alone (note on the offset draws of sm_wdac).
