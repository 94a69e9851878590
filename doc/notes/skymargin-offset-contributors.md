# skymargin: contributors to the offset before trim

The `offset` bench read a sigma of about 23% of full scale before trim on 20 seeds at tt, against the 5% of the offset budget, and 3 of the 20 seeds ended outside the trim range. Every device in the signal path runs at tens to hundreds of nA, in weak or moderate inversion, so its current error is its threshold error over a few tens of mV and only area or a higher inversion level reduces it.

## Method

Two scratch decks were used, both on the whole macro at DC with the calibration inputs (every pixel at 0 A, every weight at code 0, DONE high) and the bench's own full-scale points.

- A sensitivity deck puts a voltage source in series with the gate of every FET of one `sm_sac` at a = 0.25, one at a = 0.75 and one `sm_input`, steps it by that device's threshold sigma from the kit's mismatch model, and sums the squares of the resulting output steps, weighted by the number of such instances in the macro.
- A Monte Carlo deck runs the same DC points with the kit's mismatch on 20 seeds. Giving every FET of a block `mult=1e8` in a scratch copy removes that block's mismatch without changing the random draws of the others, so a seed's offset can be split by block.

The DC deck agrees with the bench to within a few percent of full scale (19% sigma against the 23% reported).

## Contributors

The sensitivity deck, after the unit's output copy was moved onto S (below), gave these shares of the offset variance at tt:

| Device group | Share |
|---|---|
| `sm_input` XMXN1, XMXN2 (copies of the difference, W=0.5 L=2 lvt) | 47% |
| `sm_sac` XPA, the input diode, in units at a = 0.75 | 19% |
| `sm_sac` margin-loop sinks XMA1 to XMA3 at a = 0.75 | 10% |
| `sm_input` XMXP1, XMXP2 | 6% |
| `sm_sac` XPA1 to XPA3 at a = 0.75 | 6% |
| `sm_sac` output copy XMH at a = 0.75 | 4% |
| `sm_sac` unit bias diode XPB | 2% |
| everything else | 6% |

Units at a = 0.75 dominate because the slope of h is three times higher there than at a = 0.25. The error of the input diode XPA moves all three input copies the same way, so it counts three times where a single copy's error counts once. Block by block on 12 seeds, `sm_wdac` gave a sigma of 2.7% and the array's bias 3.9%.

## Changes

- Output copy. The affine removal went through XMH (W=1 L=2), a pfet mirror (XPP, XPY) and an nfet mirror with gain 8 (XNY, XNO), and each of them carried h at about 10% of mismatch. The gain-8 copy is now one device on S (XMH, 8 fingers of the sink's size) and the affine part is taken off by XPT below the cascode. Sigma fell from 19.4% to 15.6% on the DC deck, and the node P, which took 180 ns, is gone.
- `sm_input` XMN, XMXN1 and XMXN2 from W=0.5 L=2 to W=1 L=4.
- `sm_sac` input diode and copies from W=2 L=2 to W=2 L=4, and the margin-loop sinks with the output copy from L=2 to L=3. L=4 on the sinks gave 7.7% but broke the settling row at ff_hot (note on bias-line coupling).
- One bias line for all sixteen units, so that no unit has a bias error of its own.

After these the DC deck gives a sigma of 8.5% on 20 seeds, with the worst seed at -18.4%. That seed (7) comes from the units alone: the split by block gives -19.0% from `sm_sac`, -1.2% from `sm_input` and -0.5% from `sm_wdac`, with one unit at a = 0.75 carrying 19% more output current than nominal.

## Results

`signoff sim signoff/skymargin.toml offset --corner tt` on its 20 seeds:

| Figure | Least | Greatest | Sigma |
|---|---|---|---|
| `offset.residual_pct` | -1.55% | 1.17% | 0.68% |
| `offset.pretrim_pct` | -18.37% | 17.46% | 8.43% |
| `offset.msb_step_pct` | 0.66% | 1.51% | 0.27% |

Every seed now ends inside the 3% row. Seeds 5 and 7 select codes 31 and 0, so they sit at the ends of the trim range with little to spare, and the sigma before trim is still above the 5% of the offset budget.

## Attempts

| Attempt | Sigma (DC deck, 20 seeds, tt) | Worst seed | Why it was not kept |
|---|---|---|---|
| output copy on S | 15.6% | 33.3% | kept, not enough alone |
| and `sm_input` difference copies at W=1 L=4, clamps, shared bias line | 11.9% | 27.8% | kept, not enough alone |
| and sinks and output copy at L=4, input diode and copies at L=4 | 7.7% | 16.2% | settling 212 ns at ff_hot |
| and sinks and output copy at L=3 | 8.5% | 18.4% | kept |
| and the `sm_input` loop mirror (XMI0 to XMI2, XMD, XMXP1, XMXP2, XMZ) at W=1 L=4 | not run | | settling 209 ns at ff_hot, dropped before its Monte Carlo run |

## Cost

The input diode and its copies at L=4 need about 80 mV more gate voltage, so at ss_cold a unit at a = 1 holds A at 0.31 V instead of 0.38 V. The input-stage and DAC copy cascodes on A then lose their saturation margin and pass more supply ripple: `signoff sim signoff/skymargin.toml ripple` reads 1.89% at tt, 3.49% at ss_cold and 1.88% at ff_hot, against 2.27%, 2.30% and 2.32% before. In the scratch copy of the ripple deck at ss_cold, W=3 L=3 (the old W/L on more area) read 2.64% and W=4 L=4 read 2.81%, but W=4 L=4 put settling at 254 ns (ff_hot) and 269 ns (ss_cold), and W=3 L=3 loses part of the matching that keeps seeds 5 and 7 inside the trim range.

## Next step

The remaining sigma is set by the a = 0.75 units, whose gain from input to output is highest, and by the S node, whose gate load the settling budget limits to about 25 um2. A larger unit scale (more current in every branch) is the lever that improves both matching and speed at once, at a cost in power, which is already over its row.
