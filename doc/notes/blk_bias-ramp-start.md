# blk_bias: the ramp began from full bias

The `blk_bias` deck gave VDD, IREF and the compliance source a DC value beside their PWL ramps. The transient's operating point takes the DC value, so the run began with sm_bias fully biased and never tested its start. The host's reference was also an ideal current source, which drives IREF far above the supply while the reference branch is still off (see the `startup` bench's note on reference compliance).

The sources now carry the ramp alone, and the host's 1 uA enters through a pMOS mirror on VDD. The compliance sweep that follows the transient first sets the supply and the host's current to their final values with `alter`. The host's two branches are taken off the block's own current.

With `signoff sim signoff/skymargin.toml blk_bias --corner CORNER`:

| Corner | startup_us | ib_error_pct | own_ua | compliance_pct |
|---|---|---|---|---|
| tt | 0.99 | 0.32 | 1.14 | 0.44 |
| ss_cold | 1.00 | 0.58 | 1.08 | 0.59 |
| ff_hot | 1.00 | 0.11 | 1.19 | 0.29 |

The host's reference ramps with VDD and reaches 1 uA at 10 us, so every output follows it to the end of its ramp and `startup_us` reads about 1 us at every corner. The block's own start, with IREF arriving after VDD, is timed by the `startup` bench on the whole macro.
