# skymargin

skymargin is a near-memory analog multiply-accumulate macro for a SKY130 image-sensor chip. It forms the signed sum of four products of a pixel-column current (0 to 2 uA) and a 4-bit two's-complement weight, and presents it as a differential voltage of ±300 mV full scale across two res_high_po loads, which drive the next ADC's 0.5 pF sampling capacitors. A 5-bit trim DAC, set at start-up by a successive-approximation controller through a StrongARM comparator, removes the offset.

The computation is shape-based analog computing (S-AC). Each S-AC unit solves the margin-propagation proto-function with three splines, `sum_j ([a + O_j - h]+ + [r + O_j - h]+) = C`, for the input current `a` against a constant reference `r`. Its affine part is removed inside the unit, so only the convex part, close to `a^2/(2 uA)`, is copied to the loads with gain 8. Four units form a quarter-square multiplier, `h(W+ + X+) + h(W- + X-)` against `h(W+ + X-) + h(W- + X+)`, and the four multipliers sum by Kirchhoff's law on the load nodes.

## Block diagram

```
 IREF ──> sm_bias ──> a cascoded 1 uA reference for every block
 IN[i] ─> sm_input[i] ──> X+ X- (two copies each) ─┐
 W[i] ──> sm_wdac[i]  ──> W+ W- (two copies each) ─┼─> sm_array: 4 multipliers of 4 sm_sac ──> OUTP OUTN ──> ADC, 0.5 pF each
                                                   │      res_high_po loads to VDD              │
 TRIM[4:0], DONE ─> sm_trim ─────────────────────────────> current steered from OUTP or OUTN    │
 CLK, CMP_EN ─> clock gate ─> sm_comp <──────────────────────────────────────────────────────────┘
 sm_comp ─> CMP ─> sm_cal (SystemVerilog) ─> TRIM[4:0], CMP_EN, DONE
```

| Cell | File | Function |
|---|---|---|
| `sm_bias` | spice/sm_bias.spice | cascoded mirror of IREF, one 1 uA line per block |
| `sm_input` | spice/sm_input.spice | regulated input at 0.3 V, splits the pixel current into `X+ = I/4` and `X- = (2 uA - I)/4` |
| `sm_wdac` | spice/sm_wdac.spice | weight DAC in margin-propagation form, `W+` and `W-` from 0 to 0.5 uA |
| `sm_sac` | spice/sm_sac.spice | S-AC unit with three splines, affine part removed, output gain 8 |
| `sm_array` | spice/sm_array.spice, layout/sm_array.tcl | 16 units in common centroid with dummies, and the two interdigitated 39 kOhm loads |
| `sm_trim` | spice/sm_trim.spice | 5-bit trim DAC, 54 nA unit, half-step unit while DONE is low |
| `sm_comp` | spice/sm_comp.spice | StrongARM comparator with NAND SR latch |
| `skymargin` | spice/skymargin.spice | transistor top: every block, the comparator clock gate and the kit buffers at the logic pins |
| `sm_cal` | rtl/sm_cal.sv | successive-approximation controller, DONE 13 cycles after reset release |

The weight DAC keeps every margin-propagation branch conducting, so its 16 levels are linear in the code and the compressive region of the log-sum-exp form is not used. The quarter-square multiplier needs `W+ - W-` linear in the code, and a compressive DAC would put its curvature straight into the product.

## Results

The array `sm_array` is drawn (doc/sm_array_layout.png, 422 by 675 um, clean in DRC and LVS in `signoff run signoff/sm_array.toml`). Every macro bench simulates its Magic extraction (capacitance only), with each drawn finger merged back into the schematic's multi-finger device by layout/merge_fingers.py, because the per-finger netlist runs about seven times slower. On the first drawn array the merged and the per-finger netlists gave the same power (289.51 and 289.50 uW at tt) and settling within 2% (694.7 and 680.5 ns at ss_cold). The other blocks run from their schematics.

Every figure below comes from one whole sign-off run, `signoff run -j 8 signoff/skymargin.toml`, on the design of the landing that corrected the ADC load of the macro testbenches to 0.5 pF (doc/notes/adc-load-size.md); doc/datasheet.rst gives each figure's netlist and run. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low), and mismatch rows use 20 fixed seeds at tt. Only SIGNOFF PASS is signed off, and this landing ends in SIGNOFF OPEN, with four rows open.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Function, `system.mac_error_pct` | ≤ 6% | 1.26% | 1.73% | 1.65% | met |
| Calibration, `system.cal_cycles` | ≤ 40 | 14 | 14 | 14 | met |
| MAC error on the 81-point grid, `mac.error_pct` | ≤ 6% (stretch 4% at tt) | 0.91% | 1.30% | 1.10% | met |
| Full scale, `mac.full_scale_mv` | 270 to 330 mV at tt | 309.0 mV | | | met |
| Trim range, `trim.range_pct` | ≥ 15% | 21.5% | 22.1% | 22.1% | met |
| Trim step, `trim.max_step_pct` | ≤ 1.5% | 1.39% | 1.43% | 1.43% | met |
| Residual offset, `offset.residual_pct`, 20 seeds | ≤ 3% | worst 2.43% (sample 16, at code 31) | | | met |
| Offset before trim, `offset.pretrim_pct`, 20 seeds | ≤ 15% (stretch) | -14.8% to 19.7% | | | missed (stretch) |
| Comparator offset sigma, 20 seeds | ≤ 3 mV | 2.37 mV | | | met |
| Weight levels, `weights.level_error_lsb` | ≤ 0.5 LSB | 0.091 | 0.100 | 0.097 | met |
| Supply ripple, `ripple.output_pct` | ≤ 0.5% | 2.24% | 3.70% | 1.99% | open |
| Settling, `settling.time_ns` | ≤ 200 ns (stretch 100 ns at tt) | 244 ns | 304 ns | 253 ns | open |
| Power, `power.total_uw` | ≤ 260 uW at tt | 285.2 uW | | | open |
| Phase margin, `stability.phase_margin_deg` | ≥ 45 degrees | 55.0 | 54.1 | 56.6 | met |
| Start-up, `startup.time_us` | ≤ 10 us | 12.3 us | 14.0 us | 10.6 us | open |
| Model agreement, `model.agreement_pct` (model against the extracted array) | ≤ 1.5% | 0.34% | 0.73% | 0.38% | met |
| Model MAC error, `model.error_pct` (own row) | ≤ 6% | 1.03% | 1.26% | 1.21% | met |
| Logic bench, `logic.failures` | 0 | 0 | | | met |
| Reset test, `logic.unknown_outputs` (RTL) and `flow.unknown_outputs` (routed netlist) | 0 | 0 and 0 | | | met |
| OpenROAD flow, `flow.route_violations` | 0 | 0 | | | met |
| Setup and hold slack at the slow and fast corners, 5% derate | ≥ 0 ns | 37.79 ns and 0.18 ns | | | met |

Each unit's branch clamps take their gate from a line of their own, VG, a clamp and a rectifier stacked on S, so an idle branch node waits just under its turn-on (doc/notes/sm_array-extracted-settling.md). With the 0.5 pF load the drawn array's wiring makes the units overshoot after a full-scale step, which the earlier 0.98 pF bench load had filtered, and that overshoot sets the settling figure (the schematic of the array reads 128 ns at ss_cold). The settling, ripple, power and start-up rows stay open, each with three or more recorded attempts in doc/notes/ (sm_array-extracted-settling.md, ripple-supply-paths.md, power-budget.md, sm_wdac-startup-path.md), and each stands in signoff/pending with its reason and best figure. Four planted faults are caught in CI: a trim bit on the wrong side (`trim_step`), a missing via (LVS of the array), a spline offset sized wrong in `sm_sac` (`model_agreement`) and the trial bit kept on the wrong comparator sense (`logic_bench`).

The crossings of the corners (slow and cold, fast and hot at low supply, and passives against transistors) run outside CI with `make crossings`, and their table is in doc/crossings.rst.

## Running

The project needs the machine's ngspice (with XSPICE and the ivlng library for d_cosim), Icarus Verilog, the sky130A PDK under `PDK_ROOT`, and the `signoff` command, which is the project's sign-off. Python 3.11 runs the measurement code, and `make setup` installs pytest and matplotlib from `requirements.txt`. The OpenROAD flow of `sm_cal` uses the machine's OpenROAD-flow-scripts under `FLOW_HOME`.

```
make system         # the main job: the whole macro at typical with sm_cal in d_cosim, printing its figures
make check          # the tests: measurement tests, then signoff run on every configuration in signoff/
```

`make flow` runs the stock OpenROAD flow on `sm_cal`, `make plots` draws the datasheet's curves from a sign-off run, `make model-linearity` and `make model-yield` run the model's long records (doc/model_records.rst), and `make crossings` runs the crossings.

`.ci/run` installs the system packages and calls `make check`. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. `make layout` draws the array with Magic and extracts it, and `make check` runs it first.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block |
| rtl/ | the calibration controller |
| model/ | the real-number model, its typical parameters and its records |
| flow/ | the OpenROAD flow script of sm_cal, its configuration and timing script |
| benches/ | ngspice decks, one a row group, the stability and model scripts, and the controller's testbenches |
| meas/ | the MAC-error and settling measurements, run after the decks |
| tests/ | tests of the measurements; their inputs in tests/cases/ |
| layout/ | the array's Magic script, the finger merge and the layout plot |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet and its plots, the design review table, the crossings, the model records and the design notes |
