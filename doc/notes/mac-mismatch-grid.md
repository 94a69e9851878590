# MAC error on mismatch samples

The start-up search sets the trim with every pixel at 0 A and every weight at code 0, so it removes the offset at that one point. On a mismatch sample the offset also moves with the pixel current, and the search cannot see that part. The row `mac_error_seeds` holds the `mac` bench's mean error on the 81-point grid to 6% of full scale on each of 20 seeds at tt, each seed after its own search by the bench. The nominal corners read about 1%.

## Cause

Each multiplier takes `h(W+ + X+) + h(W- + X-)` from OUTN and `h(W+ + X-) + h(W- + X+)` from OUTP, and each of X+, X-, W+ and W- reaches its two units through two separate copies. With every weight at code 0 both sides see the same inputs and cancel, but a gain difference between the two copies of X+ leaves about `8 R_L h'(a) (e1 - e2) X+` in `V_OD`, which grows with the pixel current. The same holds for X-, for the two copies of each weight current weighted by the units' slope, and for the gain of each unit's own curve. Every one of these copies ran at tens to hundreds of nA in weak or moderate inversion, where a current error is its threshold error times gm/I of 15 to 28 per volt, and the input stage's loop mirror used lvt devices of 1 um2 (7.3 mV of threshold sigma).

## Proxy

`V_OD` with every weight at code 0, at pixels of 2 uA less pixels of 0 A, at trim code 16 (a scratch deck cut from the `mac` deck, not committed). Its magnitude over full scale follows the grid error seed by seed: on the 20 seeds of the design before the change, a least-squares line gives a grid error of 2.8% plus 0.37 times the move in % (correlation 0.86). The part of the grid error that the line does not explain depends on the weight (the copies' gain and the DAC's levels), which the move at code 0 cannot show.

## Attempts

Each was run with `signoff sim` on 20 seeds at tt with the array's extraction. The kit draws mismatch in netlist order and a new extraction numbers its devices afresh, so two runs compare as spreads and not seed by seed, and a sigma from 20 seeds is good to about 16%.

| Design | `move_mv` sigma | Worst move | Run |
|---|---|---|---|
| Before the change | 37.4 mV | 24.5% of full scale | build/h2/move_base |
| 1. `sm_input` loop mirror lvt W=0.8 L=4.8, difference mirror regular Vt W=1 L=6 | 18.5 mV | 12.6% | build/h1/move_f1 |
| 2. and `sm_sac` sinks and gain-8 copy regular Vt (XMA, XMR W=2 L=3) | 21.6 mV | 15.2% | build/runs/move_f1h2 |
| 3. and `sm_wdac` core sinks and output copies regular Vt W=2 L=8 | 28.2 mV | 31.7% | build/runs/move_all |

Alone, the unit change took the sigma to 32.7 mV and the weight DAC change to 25.8 mV (notes on the unit's and the weight DAC's copy matching). The third run has one seed at 31.7% and is otherwise in line with the second, but no run brought the worst seed near the move that a 6% grid error allows (about 8% by the line above). The block notes give each change's own figures and costs.

## Why sizing alone falls short

For a mirror in weak inversion the current error is sigma(V_T) times gm/I, and the node's time constant is C n U_T / I, so at a given current halving a copy's error costs four times its gate area and its settling time. The copies that carry the signal would need three to four times less error, about ten times their gate, on nodes that already set the `settling` tail (the units' A lines, the input loop and the weight DAC's cores), and the power row leaves no current to raise their inversion level. The unit's input diode XPA, whose error moves all three of its copies, is now the largest term of the unit.
