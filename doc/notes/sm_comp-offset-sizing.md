# sm_comp: offset sigma of 3.70 mV against the 3 mV row

The `comparator` bench gave an offset sigma of 3.70 mV at tt on 20 seeds (-7.03 to 8.21 mV) with the latch at W=1 L=0.5 and the input pair at W=6 L=2. The bench's average supply current was 1.91 uA against the comparator's 2 uA share. Almost all of that current is charge that the precharge devices return to the input pair's channel and to the four internal nodes in every cycle, so it grows with the area of the pair and of the latch alike. Every size was therefore judged by its offset sigma and its current together.

We ran each variant with `signoff sim` on the comparator bench, 20 seeds at tt.

| Pair | Latch nMOS | Latch pMOS | Tail | Sigma (mV) | Current (uA) |
|---|---|---|---|---|---|
| W=6 L=2 | W=1 L=0.5 | W=1 L=0.5 | W=1 L=0.3 | 3.70 | 1.91 |
| W=6 L=2 | W=1 L=1 | W=1 L=1 | W=1 L=0.3 | 3.23 | 2.07 |
| W=12 L=2 | W=1 L=0.5 | W=1 L=0.5 | W=1 L=0.3 | 2.05 | 3.38 |
| W=6 L=2 | W=2 L=1 | W=2 L=1 | W=1 L=0.3 | 2.04 | 2.37 |
| W=6 L=2 | W=1 L=0.5 | W=1 L=0.5 | W=0.42 L=1 | 16.8 | 1.89 |
| W=5 L=2 | W=2 L=1 | W=2 L=1 | W=1 L=0.3 | 2.34 | 2.13 |
| W=4 L=2 | W=2 L=1 | W=2 L=1 | W=1 L=0.3 | 2.83 | 1.89 |
| W=5 L=2 | W=2 L=1 | W=1 L=1 | W=1 L=0.3 | 2.31 | 2.03 |
| W=5 L=2 | W=2 L=1 | W=1 L=0.5 | W=1 L=0.3 | 2.37 | 1.95 |
| W=5 L=2 | W=3 L=1 | W=1 L=0.5 | W=1 L=0.3 | 2.11 | 2.14 |

The nMOS half of the latch was the larger term, since its mismatch acts while the pair is still integrating. The pMOS half acts only once the nMOS pair has resolved, and enlarging it bought almost nothing. The weaker tail left the decision unfinished within the 50 ns evaluation on some seeds and was dropped.

We kept the pair at W=5 L=2 with the nMOS latch at W=2 L=1 and the rest unchanged. With 20 seeds it gives:

| Corner | Sigma (mV) | Range (mV) | Current (uA) |
|---|---|---|---|
| tt | 2.37 | -3.73 to 6.13 | 1.94 to 1.95 |
| ss_cold | 1.96 | -2.52 to 4.44 | 1.38 |
| ff_hot | 2.72 | -4.56 to 6.98 | 2.58 to 2.62 |

Commands: `signoff sim signoff/skymargin.toml comparator --corner CORNER`, with `--samples 20` at ss_cold and ff_hot. The current at ff_hot is above 2 uA, as it was before the change (the charge scales with the 1.98 V supply), and the comparator only runs during calibration.
