# MAC error on mismatch samples

The start-up search sets the trim with every pixel at 0 A and every weight at code 0, so it removes the offset at that one point. On a mismatch sample the offset also moves with the pixel current, and the search cannot see that part. The row `mac_error_seeds` holds the `mac` bench's mean error on the 81-point grid to 6% of full scale on each of 20 seeds at tt, each seed after its own search by the bench. The nominal corners read about 1%.

## Cause

Each multiplier takes `h(W+ + X+) + h(W- + X-)` from OUTN and `h(W+ + X-) + h(W- + X+)` from OUTP, and each of X+, X-, W+ and W- reaches its two units through two separate copies. With every weight at code 0 both sides see the same inputs and cancel, but a gain difference between the two copies of X+ leaves about `8 R_L h'(a) (e1 - e2) X+` in `V_OD`, which grows with the pixel current. A constant difference between two copies also counts, because the slope `h'` that it meets changes with the pixel. The same holds for X-, for the two copies of each weight current and for the gain of each unit's own curve. Every one of these copies runs at tens to hundreds of nA in weak or moderate inversion, where a current error is its threshold error times a gm/I of 15 to 28 per volt, and the input stage's loop mirror used lvt devices of 1 um2 (7.3 mV of threshold sigma).

## Proxy

`V_OD` with every weight at code 0, at pixels of 2 uA less pixels of 0 A, at trim code 16 (a scratch deck cut from the `mac` deck, not committed). Its magnitude over full scale follows the grid error seed by seed: on the 20 seeds of the design before the change, a least-squares line gives a grid error of 2.8% plus 0.37 times the move in % (correlation 0.86). The part that the line does not explain depends on the weight (the copies' gain and the DAC's levels), which the move at code 0 cannot show.

## Attempts

The kit draws mismatch in netlist order, and a new extraction of the array numbers its devices afresh, so two designs compare as spreads and not seed by seed unless the other blocks' draws are held (each block note says how its share was paired). A sigma from 20 seeds is good to about 16%.

| Attempt | Move over 20 seeds, sigma / worst | Grid on mismatch seeds |
|---|---|---|
| Before any change | 37.4 mV / 24.5% of full scale | 12.22% worst of 20, 11 over 6% |
| 1. `sm_input` loop mirror lvt W=0.8 L=4.8, difference mirror regular Vt W=1 L=6 | 18.5 mV / 12.6% | 8.72% worst of 20, 3 over 6%, mean 4.28% |
| 2. and the units' margin sinks and gain-8 copy regular Vt | 21.6 mV / 15.2% | not run alone |
| 3. and the weight DAC's core sinks and output copies regular Vt W=2 L=8 | 28.2 mV / 31.7% | 15.04% worst of the 14 seeds that finished, 6 over 6%, mean 5.8% |

The moves come from `signoff sim` of the scratch deck on 20 seeds at tt with the array's extraction. The grid before any change is `signoff sim signoff/skymargin.toml mac --corner tt --samples 20` on 57546eb. Attempt 3's grid comes from a clean-clone CI run at 7d09229 that was stopped during the `mac` seeds, and the same run read a nominal MAC drift of 3.47% at tt (1.83% before) and a worst nominal grid point of 4.38% at ff_hot. Attempt 1's grid is the CI run on a clean clone at 8d6fa50, the design as it stands. Attempt 1 alone was kept, because the units' change cost 31 ns on the pixel step for a small part of the move and the DAC's W=2 devices doubled the load on its core lines.

## Why sizing alone falls short

For a mirror in weak inversion the current error is sigma(V_T) times gm/I, and the node's time constant is C n U_T / I, so at a given current halving a copy's error costs four times its gate area and its settling time. In `sm_input` the loop mirror's gate sets the regulated input's crossing, and the unit of 4 um2 already takes the phase margin from 55 to 48.5 degrees and the input's time constant from 10.0 to 12.6 ns. The copies would need another two to three times less error, about five to ten times their gate, on nodes that set the `settling` tail (the units' A lines, the input loop and the weight DAC's cores), and the power row leaves no current to raise their inversion level. The unit's input diode XPA, whose error moves all three of its copies, is the largest term of the unit, and the weight DAC's steered sources set its level error.

## Result

With attempt 1 the grid on mismatch seeds reads 8.72% on its worst seed and is over 6% on seeds 5, 6 and 15 (8.32, 6.73 and 8.72%), so the row stands in signoff/pending. The same run kept every row that was met: the phase margin went from 54.1 to 48.5 degrees at the least, start-up at ss_cold from 9.97 to 9.98 us, the residual offset's worst seed from 1.41 to 2.48%, full scale at tt from 273.6 to 272.9 mV, and power from 259.34 to 259.09 uW.
