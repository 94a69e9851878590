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
| `sm_trim` | spice/sm_trim.spice | 5-bit trim DAC, 44 nA unit, half-step unit while DONE is low |
| `sm_comp` | spice/sm_comp.spice | StrongARM comparator with NAND SR latch |
| `skymargin` | spice/skymargin.spice | transistor top: every block, the comparator clock gate and the kit buffers at the logic pins |
| `sm_cal` | rtl/sm_cal.sv | successive-approximation controller, DONE 13 cycles after reset release |

The weight DAC keeps every margin-propagation branch conducting, so its 16 levels are linear in the code and the compressive region of the log-sum-exp form is not used. The quarter-square multiplier needs `W+ - W-` linear in the code, and a compressive DAC would put its curvature straight into the product.

## Results

The array `sm_array` is drawn (doc/sm_array_layout.png, 414 by 636 um, clean in DRC and LVS in `signoff run signoff/sm_array.toml`). Every macro bench simulates its Magic extraction (capacitance only), with each drawn finger merged back into the schematic's multi-finger device by layout/merge_fingers.py, because the per-finger netlist runs about seven times slower. The merged and the per-finger netlists gave the same power (289.51 and 289.50 uW at tt) and settling within 2% (694.7 and 680.5 ns at ss_cold). The other blocks run from their schematics.

Every figure below comes from one whole sign-off run, `signoff run -j 4 signoff/skymargin.toml`, on the commit that added the drawn array, and start-up from the CI run of the same landing, after its probes inside the array were moved to replica devices. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low), and mismatch rows use 20 fixed seeds at tt. Only SIGNOFF PASS is signed off, and this landing ends in SIGNOFF OPEN.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Function, `system.mac_error_pct` | ≤ 6% | 5.71% | 8.13% | 4.35% | open at ss_cold |
| Calibration, `system.cal_cycles` | ≤ 40 | 14 | 14 | 14 | met |
| MAC error on the 81-point grid, `mac.error_pct` | ≤ 6% (stretch 4% at tt) | 1.39% | 1.55% | 1.57% | met |
| Full scale, `mac.full_scale_mv` | 270 to 330 mV at tt | 298.2 mV | | | met |
| Trim range, `trim.range_pct` | ≥ 15% | 18.3% to 18.9% over the corners | | | met |
| Trim step, `trim.max_step_pct` | ≤ 1.5% | 1.18% to 1.22% over the corners | | | met |
| Residual offset, `offset.residual_pct`, 20 seeds | ≤ 3% | 19 seeds within 1.53%, one at 3.14% | | | open |
| Offset before trim, `offset.pretrim_pct`, 20 seeds | ≤ 15% (stretch) | -8.1% to 13.6% | | | met |
| Comparator offset sigma, 20 seeds | ≤ 3 mV | 2.37 mV | | | met |
| Weight levels, `weights.level_error_lsb` | ≤ 0.5 LSB | 0.157 to 0.200 over the corners | | | met |
| Supply ripple, `ripple.output_pct` | ≤ 0.5% | 1.86% | 3.19% | 1.88% | open |
| Settling, `settling.time_ns` | ≤ 200 ns (stretch 100 ns at tt) | 572 ns | 695 ns | 475 ns | open |
| Power, `power.total_uw` | ≤ 260 uW at tt | 289.5 uW | | | open |
| Phase margin, `stability.phase_margin_deg` | ≥ 45 degrees | 54.0 to 56.6 over the corners | | | met |
| Start-up, `startup.time_us` | ≤ 10 us | 12.3 us | 14.1 us | 10.7 us | open |
| Model agreement, logic bench, reset test, OpenROAD flow | | | | | not built |

On the schematic of the array, settling reads 155, 176 and 137 ns, and every function and residual-offset point is met (doc/notes/sm_sac-bias-line-coupling.md, doc/notes/skymargin-offset-contributors.md). The drawn array adds about 70 fF to each margin-loop branch node, and the loop then settles in about 700 ns. Three attempts on the layout and the clamps are in doc/notes/sm_array-extracted-settling.md. Every open row stands in signoff/pending with its reason, and so do the parts not built yet.

The crossings of the corners (slow and cold, fast and hot at low supply, and passives against transistors) run outside CI with `make crossings`, and their table is in doc/crossings.rst.

## Running

The project needs the machine's ngspice (with XSPICE and the ivlng library for d_cosim), Icarus Verilog, the sky130A PDK under `PDK_ROOT`, and the `signoff` command, which is the project's sign-off. Python 3.11 runs the measurement code, and `make setup` installs pytest from `requirements.txt`.

```
make system         # the main job: the whole macro at typical with sm_cal in d_cosim, printing its figures
make check          # the tests: measurement tests, then signoff run on every configuration in signoff/
```

`.ci/run` installs the system packages and calls `make check`. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. `make layout` draws the array with Magic and extracts it, and `make check` runs it first.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block |
| rtl/ | the calibration controller |
| benches/ | ngspice decks, one a row group, and the stability script |
| meas/ | the MAC-error and settling measurements, run after the decks |
| tests/ | tests of the measurements; their inputs in tests/cases/ |
| layout/ | the array's Magic script, the finger merge and the layout plot |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the design review table and the design notes |
