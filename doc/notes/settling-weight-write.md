# settling: weight writes are four times slower than the pixel step

The `settling` bench now steps every weight from -8 to +7 at 1600 ns and back at 4600 ns, with every pixel held at 2 uA, between its two pixel edges (100 ns and 7600 ns). Each weight edge gets a 3 us window, because the measurement accepts an edge only when the output then holds its band for as long as it took to enter it. The pixel edges keep their 1.5 us windows and their final values, so `settling.time_ns` reads as before. The weight edges are judged apart and printed as `weight_step_ns` (the slower edge) and `weight_overshoot_mv`. Every edge also prints its overshoot past the final value, and the pixel edges give `overshoot_mv`.

| Corner | `time_ns` | `overshoot_mv` | `weight_step_ns` (-8 to +7, +7 to -8) | `weight_overshoot_mv` |
|---|---|---|---|---|
| tt | 244.3 | 24.7 | 1000.5 (1000.5, 446.9) | 25.1 |
| ss_cold | 303.7 | 42.4 | 1170.6 (1008.7, 1170.6) | 43.5 |
| ff_hot | 253.1 | 30.4 | 948.2 (948.2, 464.6) | 19.4 |

Each figure comes from `signoff sim signoff/skymargin.toml settling --corner X` on the design of 81da5bc with the bench of 3a4d98b. The tt and ss_cold runs were started before the post command named the weight edges, so their figures were taken with `python3 -m meas.settling settling_wave.txt --edges 100e-9,7600e-9 --weight-edges 1600e-9,4600e-9` on their waveforms. The pixel-step figures match run R (244 / 304 / 253 ns).

The weight write is slow because the DAC cores run on units of about 10 nA through long devices. The row `weight_step` bounds it at 1171 ns, the first measured worst (ss_cold), and the bound is only lowered from here on. The datasheet tells the host to allow this time after a weight write and that the 200 ns `settling` row is judged on the pixel step.

The bench now simulates 9.1 us instead of 3.1 us. Each of these runs took about 4 minutes of wall time, with a second simulation sharing the machine.

## Branch clamps

The slow part of the weight write was the core whose code falls, whose branch nodes collapse while its gate line is discharged by C alone (note on the weight DAC's branch clamps). With a clamp on each branch node, `signoff sim signoff/skymargin.toml settling --corner ss_cold` on b587d9a reads 782.2 ns for `weight_step_ns` (767.6 ns from -8 to +7 and 782.2 ns back), against 1218 ns in the CI run at c93af24. The pixel step is unchanged at 345.1 ns and `weight_overshoot_mv` reads 30.6 mV. The other corners were run on d949f47, which adds only start-up devices that are off in operation:

| Corner | `weight_step_ns` (-8 to +7, +7 to -8) | `weight_overshoot_mv` | `time_ns` |
|---|---|---|---|
| tt | 715.3 (715.3, 446.6) | 19.8 | 356.2 |
| ss_cold (b587d9a) | 782.2 (767.6, 782.2) | 30.6 | 345.1 |
| ff_hot | 645.4 (645.4, 477.8) | 10.6 | 369.8 |
