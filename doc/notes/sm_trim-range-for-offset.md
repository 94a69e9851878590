# sm_trim: trim range against the offset before trim

The `residual_offset` row (at most 3% of full scale on each of 20 seeds at tt) needs every seed's offset before trim to lie inside the trim range. The architecture's budget gave the offset before trim a sigma of 5% against a range of 17%. On the drawn array the sigma is about 8.5% (signed values of 20 seeds), so the worst of 20 seeds reaches 20% and the search saturates.

## Runs

Each residual figure is from `signoff sim signoff/skymargin.toml offset --corner tt --samples 20`, with the seeds that signoff sets, and each range and step from `signoff sim signoff/skymargin.toml trim` at tt, ss_cold and ff_hot.

| Design | Trim range (smaller side) | Largest step | Worst residual of 20 | Worst offset before trim |
|---|---|---|---|---|
| first drawn array, I_T of 44 nA | 18.3% | 1.22% | 3.14% (sample 12) | 13.6% |
| clamp gate VG and the halved bias lines, I_T of 42 nA | 17.0% | 1.13% | 6.03% (sample 16, code 31) | 19.7% (sample 16) |
| the same with I_T of 54 nA (13.5 reference copies) | 21.5% | 1.43% (ss_cold) | 2.43% (sample 16, code 31) | 19.7% (sample 16) |

- On the first drawn array the miss came from the slow settling of the branch nodes under the search's 100 ns decisions, and the clamp gate removed it (sample 12 now reads under 1%).
- With the clamp gate, sample 16 lay 2.7 points beyond the range and the search ended at code 31.
- Every device that the clamp gate adds changes the kit's mismatch draws, so the 20 seeds are a new draw of the same population. Sample 16 is not a new mechanism.

## Fix

The reference of sm_trim takes 13.5 of its 12.5 diode units instead of 11, so I_T is about 54 nA. The range grows to 21.5% at tt and the largest step to 1.43% at ss_cold, against its limit of 1.5%. Every seed now meets the residual row. Sample 16 still ends at code 31, with 2.43% left, so the range has no margin on that seed, and the step has 5% of margin at ss_cold. One more reference copy would take the step past its limit.

## Next step

Both margins are thin because the offset before trim is larger than budgeted. The lasting fix is a smaller sigma before trim, from the units' output copies and the input split (note on offset contributors), not a wider trim.

## Lower full scale of the shared-C-line array

The refit of the S-AC units for the shared C line flattened `h` and lowered full scale by about 11% (309.0 to 273.6 mV at tt). The trim step is `2 * I_T * R_L` against that full scale, so it rose with it, and the whole sign-off run on the revised array read `trim.max_step_pct` of 1.56, 1.58 and 1.61% at tt, ss_cold and ff_hot against 1.5%.

The reference of `sm_trim` now takes 12 of the IB diode's 12.5 units instead of 13.5 (XPR12 and XPR13 removed), so `I_T` is 48 nA. `signoff sim signoff/skymargin.toml trim -j 3` then reads a largest step of 1.35, 1.35 and 1.40% and a range of 21.7, 20.9 and 20.9% at tt, ss_cold and ff_hot. In the same sign-off run the worst offset before trim over 20 seeds was 22.2% (sample 9), just outside the new range, so that seed saturates at the end code and keeps about 1% more residual than before. The residual row on 20 seeds is judged in the CI run of this design.

## Merged devices

The twelve unit copies of the IB diode, the twelve reference copies and the ten reference sinks are now single multi-finger devices (XPD, XPR and XR with `nf`), and the four cascode-bias copies are XPC. The kit scales each device's mismatch as 1/sqrt(l*w*mult), so a device of twelve fingers draws the same spread as twelve unit devices in parallel, but the seeds fall on other draws. With `signoff sim signoff/skymargin.toml offset --corner tt --samples 20 -j 2` the worst residual is 1.67% (sample 11) against 1.71% in the CI run at c93af24, and the worst offset before trim is again 22.2% (sample 9). `signoff sim signoff/skymargin.toml trim --corner tt` reads a range of 20.86% and a largest step of 1.35%.

The `startup` bench saves the current of the trim's first reference sink by its instance name, and after the merge `signoff sim signoff/skymargin.toml startup --corner ss_cold` stopped with ngspice rejecting `@m.xdut.xtrim.xr0...[id]`. The bench now probes XR, whose current is ten units' worth. The row judges each probe against its own final value, so the scale does not matter, and the run on d596011 read 9.97 us at ss_cold.
