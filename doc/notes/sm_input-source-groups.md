# sm_input: source groups and composite sources

## Groups as single devices

Each group of identical pMOS sources in `sm_input` is one instance with `m` and an equal `mult`, so that the kit scales its mismatch by the group's total area, as the separate copies did. The IB diode (five units), the cascode bias feed (two), the standing current into LOOP (sixteen), the difference node's sources (eleven), the cancelling sources at the outputs (four at each `X+`, two at each `X-`) and the three mirror units on IN are drawn this way. At a corner without mismatch the netlist is unchanged. With mismatch each group now takes one draw of the group's sigma where it took one draw per copy, so the seeds give other samples of the same spread.

## Composite sources

The drains of the long W=4 L=4 sources sit in the n-well at VDD. With 50 mV of ripple at 1 MHz their junctions inject displacement current into LOOP, DIFF and VBC, and DIFF passes it on to the `X-` pins, which was the input stage's share of the supply ripple (doc/notes/ripple-supply-paths.md). Every source is now a composite of the long device and a W=0.42 L=0.15 top device on the same gate, the IB diode included, so the mirror ratios hold. The long device's drain then follows VDD and only the top device's small junction injects. The long device keeps 0.34 V of drain voltage at tt with its output at 1.0 V, and IB stays at 0.51 V at ss_cold as before.

DIFF still takes the injection of eleven top devices and passes it to `X-`, where the cancelling sources push back only two. An off pMOS of fourteen minimum units on each `X-` pin, gate and source on VDD, gives back the difference through its own drain junction.

## Figures

| Bench | Corner | Commit | Figures |
|---|---|---|---|
| `blk_input` | tt | df25662 (groups only) | split error 1.99%, supply 3.59 uA |
| `blk_input` | tt | 3ff387e | split error 1.62%, supply 3.60 uA |
| `blk_input` | ss_cold | 3ff387e | split error 1.49% |
| `blk_input` | ff_hot | 3ff387e | split error 1.80% |

Each was run with `signoff sim signoff/skymargin.toml blk_input --corner CORNER`.

The composite sources were not kept, because attempt 1 failed the residual offset on 20 seeds (doc/notes/ripple-supply-paths.md). The groups as single devices stay.
