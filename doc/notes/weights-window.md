# weights: 400 ns windows left the levels after code 0 unsettled

The first `weights` deck held each code for 400 ns. At ff_hot it gave 0.496 LSB against the 0.5 LSB row, and the points still moved by 0.137 LSB over the last 100 ns of their windows (tt 0.336 LSB with 0.131 LSB of drift, ss_cold 0.380 LSB with 0.140 LSB). The largest errors fell two codes after each walk crossed between -1 and 0, in both directions. That step toggles all four bits, every switch of the DAC changes side, and the core at the low end of h recovers slowly.

The windows are now 600 ns, as in the MAC grid. With them, on `signoff sim signoff/skymargin.toml weights --corner CORNER`:

| Corner | Worst level error (LSB) | Drift over the last 100 ns (LSB) | Smallest LSB (mV) |
|---|---|---|---|
| tt | 0.266 | 0.034 | 8.65 |
| ss_cold | 0.280 | 0.033 | 10.01 |
| ff_hot | 0.464 | 0.039 | 7.11 |

At ff_hot the error is now static. It is a bow of the level against the code around code 0 at a pixel current of 2 uA. The DAC alone places its levels within 0.30% of its range there (0.03 LSB), so the bow lies in the multiplier. This row has the least margin of the three corners and will move with the S-AC unit's sizing.

Later, with the S-AC units and the array as revised since, the same command gave 0.095 LSB at tt, 0.098 LSB at ss_cold and 0.100 LSB at ff_hot, with at most 0.030 LSB of drift, so the bow came from the units' earlier shape.
