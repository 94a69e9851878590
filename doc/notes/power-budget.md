# Power budget: where the supply current goes

The `power` row reads 289.9 uW at tt on the extracted array, against 260 uW. The architecture's budget expected about 112 uA (200 uW at 1.8 V). We measured 161.1 uA at the +4 full-scale point, and nearly all of the extra 49 uA sits in the S-AC units. Outside the array, the input stages are 4 uA over their share of the specification's split and the other blocks are under theirs.

## Measurement

We ran `signoff sim signoff/skymargin.toml power --corner tt` (seed 1, no mismatch) and took the deck and netlist it wrote. In a scratch copy every block instance of `skymargin` got its own supply node, fed from VDD through a 0 V source. Inside the blocks, each group of devices with a drain or source on VDD got its own source in the same way. The extracted `sm_array` was split by the nets its devices connect (for example, every pMOS from `ibu` to a unit's `nr1` node is a reference branch 1), so the split holds exactly the merged devices that the bench simulates. The scratch deck ran in plain ngspice with the settings that signoff puts in its start-up file, and its total agreed with the bench to 0.001 uW. Each current is the average over the bench's windows: calibration (cycles 2 to 12) and the +4 point (the last five periods of its 1.5 us, every weight at -8, every pixel at 0 A).

## Split by block

| Block | Calibration (uA) | +4 point (uA) | +4 point, attempt 1 (uA) |
|---|---|---|---|
| sm_bias | 1.14 | 1.14 | 0.79 |
| sm_input, four | 20.36 | 20.35 | 18.33 |
| sm_wdac, four | 8.89 | 8.90 | 6.90 |
| sm_array (units, unit bias and loads) | 121.37 | 128.82 | 128.65 |
| sm_trim | 1.60 | 1.64 | 1.12 |
| sm_comp | 0.89 | 0.00 | 0.00 |
| clock gate and logic buffers | 0.40 | 0.21 | 0.21 |
| total | 154.66 | 161.07 | 156.00 |
| total power at 1.8 V (uW) | 278.4 | 289.9 | 280.8 |

The four input stages and four DACs are alike to within 1 nA, so one channel is a quarter of each row. The sm_array row includes the loads, which carry the units' output currents and the trim DAC's current.

## Split inside sm_array

| Group | Devices in each unit | Calibration (uA) | +4 point (uA) |
|---|---|---|---|
| input diodes, a plus the standing sink | XPA | 9.56 | 9.56 |
| input copies, three of a plus the standing sink | XPA1 to XPA3 | 28.55 | 28.57 |
| reference branches, r + O_j | XPR1, XPR2, XPR3 | 21.97 | 21.88 |
| affine removal | XPT | 21.56 | 21.49 |
| clamps | XCA1 to XCR3 | 2.09 | 5.44 |
| unit bias diodes | XPB | 2.04 | 2.04 |
| C references | XPC | 2.06 | 2.05 |
| cascode bias | XPK | 1.02 | 1.01 |
| O1 sources | XPO1 | 0.51 | 0.51 |
| array bias (XPB and XPC of sm_array) | | 2.00 | 2.00 |
| load on OUTP | | 15.21 | 13.58 |
| load on OUTN | | 14.82 | 20.71 |

The trim DAC sinks 1.41 uA (calibration) and 1.36 uA (+4 point) of the load current. The gain-8 output copies XMH, measured at their sources in the same run of attempt 1, sink 50.1 uA and 54.3 uA, which is XPT plus the loads less the trim, a mean h of 0.42 uA a unit at the +4 point. The standing sinks XNA carry 1.56 uA in all, and since the input diode and all three copies carry it, they cost 6.2 uA of supply current.

The architecture gave the array 48 uA for its units (`3a + 3r + 2*sum(O_j)`) and 16 to 24 uA for the loads, and it carries about 57 uA more. The gain-8 output copies take 54 uA from VDD, about 30 uA above the load estimate, because XPT supplies their affine part from VDD as well (removing it below the cascode moves current between XPT and the loads but does not save any). The rest is the fourth copy of every input, since the diode XPA carries `a` too (8 uA), the standing sink on four devices in each unit (6 uA), the clamps (5.4 uA at the +4 point) and the unit bias and reference devices (7 uA). The blocks outside the array are about 7 uA under their shares in all, so the macro as a whole is 49 uA over the budget.

## Split inside the other blocks

| Block | Group | +4 point (uA) |
|---|---|---|
| sm_input | loop standing current, XPY | 6.39 |
| sm_input | difference sources, XPZ | 4.39 |
| sm_input | IB diode, XPD | 3.99 |
| sm_input | X+ standing cancel, XPCXP | 3.19 |
| sm_input | X- standing cancel, XPCXN | 1.60 |
| sm_input | cascode bias, XPB | 0.80 |
| sm_wdac | reference, XREF | 3.99 |
| sm_wdac | steered offsets, XS | 1.87 |
| sm_wdac | standing sources, XB | 1.37 |
| sm_wdac | pedestals, XE | 1.00 |
| sm_wdac | C sources, XCR | 0.37 |
| sm_wdac | PC bias, start-up path and NCAS bias | 0.28 |
| sm_trim | IB diode | 1.00 |
| sm_trim | reference and cascode bias | 0.60 |
| sm_trim | search unit parked on VDD after DONE | 0.04 |
| sm_bias | cascode bias pair, XMP1 and XMP2 | 1.14 |

The sm_input and sm_wdac rows are the sum of four blocks. The comparator draws 0.89 uA while it is clocked during calibration and nothing at the MAC points. The clock buffer and the CMP_EN buffer take most of the 0.3 uA of logic current.

The input stage's standing current cannot go much lower. At 2 uA of pixel current the input cascode XMC carries three quarters of the mirror current less the pixel, 0.7 uA with 1.6 uA of standing current, and its gm sets the column's time constant.

## Attempts

Every figure below is from `signoff sim signoff/skymargin.toml BENCH --corner tt` (seed 1) on the extracted array. The mac, ripple and start-up figures before the changes were measured on this revision with a scratch copy of the configuration that points the four changed cells at their previous netlists. The stability figure before is the one recorded for this revision and was not rerun.

| | Change | power.total_uw | Other figures at tt |
|---|---|---|---|
| before | | 289.93 (calibration 278.38) | mac 1.22%, full scale 297.7 mV, weights 0.123 LSB, trim 18.32% and 1.18%, settling 400.2 ns, ripple 2.34%, start-up 12.34 us, stability 54 to 57 degrees |
| 1 (kept) | bias currents halved, see below | 280.81 (calibration 269.17) | mac 1.24%, full scale 297.3 mV, weights 0.120 LSB, trim 17.67% and 1.14%, settling 398.5 ns, ripple 2.22%, start-up 12.27 us, stability 55.0 degrees |
| 2 | attempt 1 and the S-AC standing sink at 4 units | 278.15 (calibration 266.58) | mac 1.22%, weights 0.122 LSB, trim 17.64% and 1.14%, settling 392.2 ns, ripple 2.35%, start-up 11.99 us, stability 55.0 degrees |
| 3 | attempt 2, the DAC reference at 0.25 uA and one input cascode bias unit | 269.15 | full scale 247 mV, ripple 2.50%, start-up 15 us (not settled) |

Attempt 1 cuts the bias currents that only feed a diode, keeping every unit density, so no ratio in the signal path moves:

- sm_bias gives 0.5 uA to each sm_input, sm_wdac and sm_trim (one finger of the reference, with cascodes of half width), and its cascode bias branch runs at about 0.4 uA.
- sm_input keeps five of its ten IB diode units.
- sm_wdac keeps 48 of its 96 reference units, so u0 stays 10.4 nA.
- sm_trim keeps 12.5 of its 25 IB diode units (the last one at half width).

It saved 9.1 uW. The trim range fell by 0.65 points, because the half-width diode unit carries a little more than half a unit, and is still 2.7 points above its limit.

Attempt 2 added the S-AC standing sink XNA at 4 units instead of 6 (62 nA), with the input-branch offsets moved to match (XPO1 4 units, XNO2 a sink of 2, XNO3 a sink of 1), and saved another 2.7 uW. Settling and start-up improved, but ripple read 2.348% against 2.338% before the changes (and 2.217% with attempt 1), so it was not kept. The change in the S-AC units reached the sm_array configuration's DRC, LVS and extraction, which passed, and its `array_dc` runs at tt and ff_hot were killed (exit code -9) before they gave a value.

Attempt 3 halved the weight DAC reference again and ran the input stage's cascode bias from one unit (XDB at L=8 to keep its density). The DAC lines came up at 0.232 uA instead of 0.25 uA (the half-finger mirror), the full scale fell to 247 mV, under its 270 mV row, and the DAC lines had not settled at the end of the start-up window. It was dropped without further runs.

The kept design (attempt 1) at the other corners, each from `signoff sim signoff/skymargin.toml BENCH --corner CORNER`:

| Row | ss_cold | ff_hot |
|---|---|---|
| `mac.error_pct` (limit 6%) | 1.63% | 1.31% |
| `weights.level_error_lsb` (limit 0.5) | 0.116 | 0.108 |
| `trim.range_pct` (at least 15%) | 17.69% | 18.30% |
| `trim.max_step_pct` (limit 1.5%) | 1.14% | 1.18% |

The `mac` bench also prints 318.9 mV of full scale at ss_cold and 261.0 mV at ff_hot, and the full-scale row is judged at tt alone.

## Branch clamps

We measured the clamps in a scratch copy of the power deck of attempt 1, editing the extracted array only. With every clamp removed, the +4 point read 271.06 uW (9.75 uW less) and calibration read 265.55 uW. With the clamps on a gate line of their own 150 mV below VC, the +4 point read 280.42 uW, only 0.4 uW less. A clamp supplies the deficit of a rectified branch while the branch sink stays saturated, so a lower gate saves little until the node falls far enough to starve the sink, which is the step the clamps were added to prevent. These runs give power only, and settling without the clamps was not measured.

## Next steps

The kept design misses the row by 20.8 uW at tt. Nothing left in the bias blocks comes near that, so the next step is the unit scale. Halving `a` and `r` together (the input copy factor k, the DAC's u0 and the unit bias line from IB_ARR) halves the input copies, the reference branches, the standing sink and the unit references, about 34 uA, or 61 uW. It also halves h, and with it the output copies and the full scale, unless the gain-8 copy goes to 16, which returns the output current to what it is now. Settling and offset, which the architecture's budget gives as the cost of that step, must then be rerun. Removing the clamps (9.75 uW) does not close the gap alone.

## Lower standing level

The revised S-AC unit runs every branch about 7 units lower, so `h(0)` falls from 207 nA to 105 nA and the removal source `XPT` shrinks from 84 to 34 units. The reference branches fall from 86 to 65 units and the O1 source goes away. By the netlist this saves about 75 units a unit, 18.8 uA over the array. The shared C line adds a start-up path of 2 units standing current (31 nA).

`signoff sim signoff/skymargin.toml power --corner tt` on the extracted revised array (commit 18bb1e7) reads 259.71 uW at the +4 point, 259.01 uW at the -4 point and 250.09 uW during calibration, against the limit of 260 uW. The row is met, with 0.29 uW of margin, which leaves no room for more branch current to speed settling. The half-scale unit with a gain-16 copy would save more, but it settles in 499 ns at ss_cold and was not adopted (settling note).
