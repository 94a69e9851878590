# sm_wdac: offset at the starved output

With the branch sinks and output copies at L=4, W+ read about 2.7 nA at code -8 where it should be zero. At the low codes the output cascode carries only 3(h - h0), so its source rises above the branch cascode's and the copy gains drain voltage and current. Lengthening the sinks and copies to L=8 cut the offset to 1.6 nA and took the worst level error under 0.5%.

## Back to L=4 with a higher floor

The supply ripple and the weight write both need a faster core at the low end of the range (doc/notes/ripple-supply-paths.md, doc/notes/sm_wdac-settling.md), so the sinks and copies are L=4 again, now with h0 at 3 u0 instead of 2 u0, which gives the output cascode more current at the low codes. The `wdac` bench (`signoff sim signoff/skymargin.toml wdac --corner CORNER`) reads a worst level error of 0.42%, 0.50% and 0.37% at tt, ss_cold and ff_hot on 3ff387e, against 0.34% and 0.42% at tt and ss_cold before the change. At ss_cold this sits on the 0.5% that this note set as its aim, and the locked `weights` row reads 0.087 and 0.099 LSB at tt and ss_cold, against its limit of 0.5 LSB.

The return to L=4 was not kept (doc/notes/ripple-supply-paths.md, attempt 1), so the DAC is at L=8 with h0 at 2 u0 again.
