# skymargin: function and residual offset on the extracted array

The `function` row (`system.mac_error_pct`, at most 6% at every corner) and the `residual_offset` row (`offset.residual_pct`, at most 3% of full scale on 20 seeds at tt) both judge the macro after the drawn array has settled inside a fixed window. The `system` bench holds each MAC point for 300 ns, and the trim search of `sm_cal` decides each bit 100 ns after the code changes. A slow tail on the extracted array therefore shows up in both rows, and both follow the `settling` row (note on settling of the extracted array).

With the first drawn array, whose branch nodes took about 700 ns to settle, function read 5.71% at tt, 8.13% at ss_cold and 4.35% at ff_hot, and one seed of 20 (sample 12) read a residual offset of 3.14%, with the others within 1.53%.

## Figures

Every figure was taken from the project's root of a clone, after `make layout`, with the command named below. Mismatch seeds are the ones that signoff sets for samples 1 to 20.

| Design | Command | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| shielded quiet lines and lvt clamps (attempt 2) | `signoff sim signoff/skymargin.toml system --corner CORNER` | 3.63% | 6.17% | 2.29% |
| clamp gate VG from one unit, a quarter unit a finger (attempt 5) | same | 1.49% | 4.06% | 1.79% |
| clamp gate VG from two units, a quarter unit a finger (attempt 6, kept) | same | 1.80% | 4.07% | 1.59% |
| clamp gate VG from a quarter unit (attempt 4) | `signoff sim signoff/skymargin.toml system --corner ss_cold` | | 4.05% | |

| Design | Command | Residual offset, worst of 20 | Offset before trim, 20 seeds |
|---|---|---|---|
| shielded quiet lines and lvt clamps (attempt 2) | `signoff sim signoff/skymargin.toml offset --corner tt --samples 20 -j 2` | 1.76% (sample 5) | -11.8% to 19.0% |
| clamp gate VG from two units (attempt 6, kept) | `signoff sim signoff/skymargin.toml offset --corner tt --samples 20 -j 2` | 7.19% (sample 14), the other 19 within 1.19% | -15.8% to 24.8% |

The MAC error on the 81-point grid stays well inside its row. `signoff sim signoff/skymargin.toml mac --corner ss_cold` read 1.32% with the shielded lines and lvt clamps (1.55% on the first drawn array) and 1.06% with the kept clamp gate.

With the shielded lines and lvt clamps in, function is met at tt and ff_hot and still missed at ss_cold (6.17%), and every residual offset is met. With the clamp gate VG on top, function is met at every corner, with 1.9 points of margin at ss_cold. Sample 12, which read 3.14%, now reads 0.02%, so that seed had been held off by the slow tail. The offset before trim (a stretch row at 15%) widened to 19.0% on sample 5, although the trim still brings that seed to 1.76%.

The first and third attempts on settling (shielded lines alone, and a 1.5 um pitch) were not rebuilt for these two rows, and attempt 7 (note on settling of the extracted array) was not run on them. At ss_cold attempt 1 settles 47 ns and attempt 3 6 ns slower than attempt 2, so we expect their figures near those of attempt 2 but did not measure them.

## Clamp gate

The kept design gives the branch clamps a gate line of their own (VG, note on settling of the extracted array), which holds an idle branch node 0.1 to 0.2 V nearer its working point. The array then settles in 178 to 210 ns over the corners, and function is met at every corner.

The residual offset is missed on one seed. Sample 14 reads 24.8% before trim, beyond the trim range, so the search ends at code 31 with 7.19% left. `signoff sim signoff/skymargin.toml trim --corner tt` reads that range as 17.6% of full scale, against 18.3% to 18.9% on the first drawn array, because full scale rose to 309 mV (`mac.full_scale_mv` at tt). Seed by seed the offset before trim moved by up to 15 points (sample 14 from 9.9% to 24.8%, sample 5 from 19.0% to 8.5%), far more than the stack's own mismatch can move it. The three devices that each unit gains change the kit's mismatch draws, so the 20 samples are a new draw of the same population. The spread before trim went from a sigma of 7.7% to 9.2% (signed values, 20 seeds), which is within the scatter of a 20-seed estimate. The stack adds little mismatch of its own. Its 31 nA enters S, and a 9% error of XPG (W=2 L=2 in weak inversion) moves that unit's output by about 7.5 nA, or about 0.1% of full scale, and by about 0.4% over sixteen units. We read the missed seed as the offset before trim leaving the trim range, which the design with the lvt clamps alone also came close to on sample 5 (19.0%). The next step is a wider trim range or less offset before trim (note on offset contributors), and a check of the missed seed with the stack's mismatch switched off in a scratch copy.

The stack also adds power. `signoff sim signoff/skymargin.toml power --corner tt` read 293.5 uW against 289.9 uW with the lvt clamps alone. About 0.9 uW is the stack itself, and most of the rest comes from the 4% lower C, which raises h(0) and with it the standing output current of every unit (77 nA a unit at tt). A sink of two C units on S in each unit would return C and that power, at the cost of one more mismatch term.
