# sm_wdac: residual offset on 20 seeds moves with the netlist

The first 20-seed run after the branch clamps read a worst residual of 9.63% (sample 13, two of 20 over 3%) and offsets before trim of up to 30.5%, against 1.67% and 22.2% from the same command on c93af24. We traced the difference to the mismatch draws, not to the clamps.

## Cause

The kit draws each device's mismatch in netlist order, so every device added to sm_wdac (six clamps and XSK) shifts the draws of every device after it, and the 20 seeds become 20 other samples. A scratch copy of 750dc39 with the clamps and XSK kept as devices but held off (gates on VSS) gave the same residuals as the run with them working, to five or six digits on each of the nine samples it ran before it was stopped (0.6239, 0.9227, 0.3636, 0.1693, 1.2230, 2.0311, 1.7466, 0.7648, 0.3864%).

The spread of the offset before trim is what makes the row depend on the draw. Its standard deviation over 20 seeds is 9.9% on c93af24, 13.1% on 750dc39 and 9.3% on d949f47, against the 5% that the architecture's offset budget allows, and the trim range is about 17% a side.

## Runs

Each is `signoff sim signoff/skymargin.toml offset --corner tt --samples 20 -j 2` (`-j 1` for the last two), transistors.

| Design | Worst residual (%) | Seeds over 3% | Worst before trim (%) | Before trim, standard deviation (%) |
|---|---|---|---|---|
| c93af24 | 1.67 | 0 | 22.2 | 9.9 |
| 750dc39 (clamps and XSK) | 9.63 | 2 | 30.5 | 13.1 |
| 750dc39 with clamps and XSK held off (nine seeds) | 2.03 | 0 of 9 | | |
| d949f47 (and the sm_bias pull-down) | 1.13 | 0 | 20.1 | 9.3 |

## Fix

None in sm_wdac. The row is met on d949f47, and the clamps do not change any offset of their own. Any later change to the netlist order draws the seeds afresh, so the row can fail again until the offset before trim is brought towards its 5% budget, which lies in the array and the input stage rather than in the weight DAC.
