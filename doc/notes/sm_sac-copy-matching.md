# sm_sac: matching of the signal copies

A unit's gain on 8 (h(a) - h(a0)) is set by the margin sinks XMA1 to XMA3 and XMR1 to XMR3 and by the gain-8 copy XMH, all on S. The shape of h(a) is also set by the input diode XPA and its copies XPA1 to XPA3. Under the kit's mismatch each of these bends the unit's curve, and because the start-up trim is found at one input point only, the error grows with the pixel current and shows as the output move with every weight at code 0.

The change below was not kept in the product. Alone it lowered the sigma of the output move from 37.4 to 32.7 mV over 20 seeds, about what its share predicts, at 31 ns more on the pixel step and with the MAC drift and power close to their limits, and together with the other two copy changes the grid on mismatch seeds did not improve at its worst seed (note on the MAC error on mismatch samples). The netlist keeps the lvt sinks.

## Block bench

The scratch deck `build/h2/sac_mc.sp` holds one unit with its own 125 nA IB and its own NC, as the `sac` bench does. For each seed it prints the output current 8 h(a) - 8 h(0.25 uA) at a = 0.5, 0.75 and 1.0 uA, which is compared with the nominal run in %. It was run with `signoff sim build/h2/sac_NAME.toml sacmc --corner tt --samples 20 -j 1`. Device groups were switched off by giving them `mult=10000` (the kit scales only the mismatch by `mult`, and the draws keep their order).

Share of each group at a = 0.5 uA, today's unit, sigma of the 20 seeds:

| Group | Devices | Sigma |
|---|---|---|
| Input diode | XPA | 4.4% |
| Input copies | XPA1 to XPA3 | 2.1% |
| Margin sinks | XMA1 to XMA3, XMR1 to XMR3 | 2.9% (3.9% on 80 seeds) |
| Gain-8 copy | XMH | 1.7% |
| Bias diode | XPB | 2.5% |
| C reference copy | XPC | 1.3% |
| Reference branches | XPR1 to XPR3 | 1.0% |
| C sink, reference slice, standing sink, offsets | XNC, XNCR, XNA, XNO2, XNO3 | under 0.5% each |

XPB, XPC and XNCR sit on the lines that all sixteen units share in the array, so there their error is averaged and common to every unit. The "own" figures below leave those three out.

The diode XPA is the largest single term. Its threshold error moves all three copies alike, which is a gain error on a, and since h is close to a square the error on 8 (h(a) - h(0.25 uA)) is about 2.7 times the copy error at a = 0.5 uA.

## Headroom of the regular-Vt sinks

The sinks were lvt for headroom at ss_cold. The operating point at ss_cold (1.62 V, -20 C) with a = 1 uA, from `build/h2/sac_op.sp`:

| Unit | V(S) | V(NA1) | XPA1 Vsd | XPA1 Vdsat | XPA1 current |
|---|---|---|---|---|---|
| Today (lvt W=1 sinks) | 0.624 V | 1.282 V | 0.337 V | 0.211 V | 1075 nA |
| Regular Vt, same sizes | 0.734 V | 1.406 V | 0.214 V | 0.211 V | 1037 nA |
| Regular Vt W=2, rectifiers W=4 | 0.682 V | 1.280 V | 0.340 V | 0.211 V | 1075 nA |

A plain swap to regular Vt raises S by 0.11 V and leaves the input copies on the edge of saturation, 5% under the diode's 1090 nA, so the comment was right. Doubling the sink width takes back 50 mV on S, and widening the three input rectifiers from W=1 to W=4 takes back the rest on the branch nodes. The reference branch copies XPR1 to XPR3 keep about 0.7 V of Vsd in every case.

## Change tried

- XMA1 to XMA3 and XMR1 to XMR3 are nfet_01v8 W=2 L=3 (1.5 mV of threshold sigma, against 3.15 mV for the lvt W=1 L=3).
- XMH is nfet_01v8 W=15.76 L=3 in 8 fingers. At its lower Vds the regular copy carries a larger share of h than the lvt one did (7.60 against 7.43 sink currents with 2 um fingers at tt, a = 0.25 uA), which put the `power` bench at 261.14 uW. Fingers of 1.97 um restore the unit's output within 0.1% and the supply current with it.
- XDA1 to XDA3 are W=4 L=0.5. The reference rectifiers XDR1 to XDR3 are unchanged, since their branches have ample headroom.

Gate area on S goes from 42 to 83 um2. The input step of the block deck (`build/h2/tr.sp`, tt) did not slow, as shown below.

| Block step at tt | Today | Kept |
|---|---|---|
| a 0.25 to 1 uA | 130 ns | 132 ns |
| a 1 to 0.25 uA | 119 ns | 121 ns |
| a 0.25 uA to 0 | 540 ns | 455 ns |
| a 0 to 0.25 uA | 280 ns | 263 ns |

## Figures

Block deck, tt, sigma of 20 seeds (sinks and gain copy alone on 80 seeds):

| Seeds | a = 0.5 uA | a = 0.75 uA | a = 1.0 uA |
|---|---|---|---|
| Every device, today | 6.99% | 7.24% | 5.34% |
| Every device, kept | 7.08% | 6.54% | 4.71% |
| Own devices, today | 6.10% | 6.09% | 4.66% |
| Own devices, kept | 5.92% | 5.34% | 3.96% |
| Sinks and XMH alone, today | 4.34% | 3.65% | 2.96% |
| Sinks and XMH alone, kept | 2.62% | 2.42% | 2.01% |

The nominal 8 (h(1 uA) - h(0.25 uA)) moved from 4427 to 4438 nA.

Whole macro on the drawn array, `signoff sim build/scratch/move.toml move --corner tt --samples 20 -j 2` after `make rtl layout`:

| Run | Mean move | Sigma | Worst | Mean full scale |
|---|---|---|---|---|
| Today | 0.5 mV | 37.4 mV | -75.6 mV | 275.9 mV |
| Kept, XMH at W=16 | 5.4 mV | 27.3 mV | -51.9 mV | 279.4 mV |
| Kept, XMH at W=15.76 | 2.6 mV | 32.7 mV | -71.3 mV | 274.1 mV |

Each layout run renumbers the extracted devices, so the three runs draw different seeds, and a sigma from 20 seeds is only good to about 16%. The move falls by roughly a fifth, in line with the share of the sinks and the gain copy, and the unit's input diode and the input block's copies still dominate it.

Macro benches at tt on the drawn array (start-up at ss_cold), each with `signoff sim signoff/skymargin.toml BENCH --corner CORNER -j 2`. The "today" power, start-up and phase margin are the last CI run's figures and were not rerun here.

| Figure | Today | Kept |
|---|---|---|
| `mac` error | 0.97% | 1.06% |
| `mac` full scale | 273.6 mV | 274.4 mV |
| `mac` worst point | 2.64% | 2.76% |
| `mac` drift | 1.83% | 1.91% |
| `settling` pixel step | 356.2 ns | 387.2 ns |
| `settling` weight step | 715.3 ns | 725.6 ns |
| `power` | 259.34 uW | 259.75 uW |
| `startup` at ss_cold | 9.97 us | 9.86 us |
| `stability` least phase margin | 54.09 deg | 55.02 deg (tt) |
| `array_dc` full scale at tt | 280 mV | 280.6 mV |

The pixel step is 31 ns slower, which the block deck's input steps did not show, so the doubled gate on S under the array's wiring is the likely cause. The drift is within 0.1% of its 2% limit, and power within 0.25 uW of its limit.

## Attempt not kept

The input devices XPA to XPA3 at W=2 L=6 on top of the kept change brought the own figures to 4.65%, 4.17% and 3.14%, because the longer channel lowers gm/I at full input. The block step slowed from 132 to 210 ns (rising) and from 263 to 403 ns (from a = 0), V(A) at ss_cold with a = 1 uA fell from 0.303 to 0.245 V, and the copies' margin over Vdsat fell from 126 to 87 mV. The A lines are already the slow tail of `settling`, so this was not kept. The diode XPA remains the largest term of the unit, and matching it better costs gate on A or headroom on A.
