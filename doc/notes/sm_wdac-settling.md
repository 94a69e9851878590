# sm_wdac: slow fall after upsizing for mismatch

Sizing the branch sinks and output copies at W=1 L=16 for matching pushed the MP loop's crossover down to 300 kHz at the lowest h, and W+ then took 1.1 us to fall within 0.5% of its final value after a code change from 7 to -8. The gate capacitance on S grew four times while the loop's transconductance at h = 2 u0 stayed the same. We settled on W=1 L=8, which gives 0.6 MHz of crossover, 0.5 us of settling and about 1.4 times the mismatch of the larger size.

## Weight write

A write of every weight from -8 to +7 with every pixel at 2 uA is a full-scale step of the output. Its slow part is the DAC core that starts at the low end of its range, where h sits at the standing floor h0 and the margin loop crosses lowest. We measured it with a scratch copy of the `settling` deck in which every pixel is held at 2 uA and the weight pins step from -8 to +7 at 100 ns and back at 3100 ns (1 ns edges), read by `meas.settling` with a band of 1% of the step, which is 2% of full scale. Windows of 3 us leave room for the slow tail.

| Design | Corner | -8 to +7 (ns) | +7 to -8 (ns) | Overshoot on the rising edge (% of full scale) |
|---|---|---|---|---|
| 81da5bc | tt | 1129.5 | 769.7 | 8.8 |
| 3ff387e | tt | 487.6 | 346.5 | 12.5 |
| 81da5bc | ss_cold | 1166.2 | 1404.3 | |
| 3ff387e | ss_cold | 489.8 | 535.5 | |

In 3ff387e the branch sinks and output copies are L=4 instead of L=8, which halves the gate load on SP and SN, and h0 rises from 2 u0 to 3 u0, so the loop at the floor crosses about three times higher. The same change takes most of the DAC's share out of the supply ripple (doc/notes/ripple-supply-paths.md). The overshoot grew with the faster core.

The change of 3ff387e was not kept, because it failed the residual offset on 20 seeds together with the input stage's composite sources and added 0.75 uA against the power row (doc/notes/ripple-supply-paths.md). The weight write therefore stands at the figures of the `weight_step` row.
