# sm_wdac: branch nodes collapse on a falling code

A weight write from -8 to +7 took 1001 ns at tt and the write back 1218 ns at ss_cold in the CI run at c93af24, against the `weight_step` bound of 1171 ns. We reproduced it on the DAC alone and found that the slow part is not the small-signal loop at the floor but the recovery of a core whose code falls.

## Cause

When a core's code falls by many units, its branch currents drop at once while `h` still carries the old level, so every rectifier cuts off. The sinks then pull the three branch nodes from about 1.1 V to 0.15 V, and the core's gate line (SP or SN) is discharged by C alone. Once `h` has fallen to the new branch current, the branch nodes must be recharged by the small excess current before the rectifiers conduct again, and in that time C pulls the gate line about 20 mV below its final level. The pin current of that core undershoots to zero and takes another 0.5 to 1 us to come back. At ss_cold the PC line, kicked by about 85 mV by the switch drivers, also returns slowly, and the C reference follows it by 1.6 mV, which moves the other core's output by about 1% for 2 us.

## Fix

Each of the six branch nodes has a clamp, an lvt nMOS follower from VDD with its gate on NCAS (W=0.5 L=1). In operation the branch nodes sit at or above NCAS, so the clamps are off and take no current. While a core falls they hold the branch nodes near 0.45 V, the sinks stay in saturation, and the rectifiers take over as soon as `h` has followed. The floor `h0` and every device of the signal path are unchanged, so the matching, the levels and the supply current stay as they were.

## DAC alone

A scratch deck held the four pins at VDD - 0.7 V, fed IB with an ideal 0.5 uA and stepped the code from -8 to +7 at 0.5 us and back at 3.5 us (1 ns edges). The figure is the time until `W- - W+` stays within 1% of the step, in ns.

| Variant | tt, rise / fall | ss_cold, rise / fall | ff_hot, rise / fall |
|---|---|---|---|
| design of c93af24 | 1025 / 413 | 1089 / 2203 | 999 / 441 |
| PC held by 20 pF to VDD | 1003 / 511 | 1049 / 1045 | |
| positive floor one unit higher (3 u0) | 1031 / 439 | 1101 / 1847 | |
| clamps, lvt, gate on NCAS (kept) | 715 / 433 | 777 / 419 | 627 / 473 |
| clamps, regular Vt, gate on NCAS | 807 / 425 | 881 / 1271 | |
| clamps and negative floor one unit higher | 691 / 433 | 721 / 419 | |
| clamps and both floors one unit higher | 683 / 381 | 713 / 375 | |

With the clamps in, a higher floor gains only 30 to 60 ns, and it would cost 9 u0 a core (0.67 uW for four DACs at tt), most of the power row's margin. The rising edge that is left is the falling core's gate line, which C discharges by about 100 mV in 0.4 us.

## Rows on the clamped design

Each was run once with `signoff sim signoff/skymargin.toml BENCH --corner CORNER`, extracted array, no mismatch, on b587d9a, except `weights`, which ran on 750dc39 (the same cores with the start-up kick on NCAS, which is off in operation).

| Row | Limit | Corner | Before (c93af24) | With the clamps |
|---|---|---|---|---|
| `wdac` level error (bench figure, % of 0.5 uA) | | tt / ss_cold / ff_hot | 0.342 / 0.416 / 0.302 | 0.342 / 0.416 / 0.303 |
| `weights.level_error_lsb` | at most 0.5 | tt | 0.207 | 0.207 |
| `settling.weight_step_ns` | at most 1171 ns | ss_cold | 1218 | 782.2 (767.6 and 782.2) |
| `settling.time_ns` | | ss_cold | 345.1 | 345.1 |
| `mac.drift_pct` | at most 2% | ss_cold | 2.82 | 2.84 |
| `mac.error_pct` | at most 6% | ss_cold | | 1.02 |
| `power.total_uw` | at most 260 uW | tt | 259.15 | 259.14 |

The `weights` figure before the change is from the same command on c93af24, run here. The mac drift is not set by the DAC (note on MAC drift).

The residual offset on 20 seeds reads 1.13% at worst on d949f47, which also carries the start-up changes. The run in between read 9.63% because the added devices draw the seeds afresh (note on the residual offset's draws).
