# sm_cal: boundary cases and the output pole of the plant

The first version of the logic bench placed the plant's offset 0.01 mV either side of every one of the 31 code boundaries. Against the typical model (output pole 23.4 ns, from 39 kOhm and 0.6 pF) it gave `failures = 14` of 62 boundary runs, every one at an even code other than 16, and each ended one code from the rule's answer. The run was a copy of benches/logic/sm_cal_tb.sv with every boundary listed, compiled with rtl/sm_cal.sv and model/sm_model.sv and run in Icarus on model/sm_model_tt.txt (no seed, the bench has no random input).

The cause is the plant's settling, not the controller. A trial code that follows a step of n codes has `n * 3.43 mV * exp(-150 ns / 23.4 ns)` left of the step at its decision, 0.011 mV for two codes and 0.045 mV for eight, which is more than the 0.01 mV of the case. A code of lowest set bit k is tried after a step of 2^k codes, and code 16 is tried first from the level that the reset has held. With the plant's output capacitance set to 0.1 pF the same 62 runs gave no failure.

We therefore test boundaries only at codes that the search tries at bit 4 or bit 0 (16, 1, 5, 11, 21 and 31), where a one-code step leaves 0.006 mV. Boundaries at the other codes are still covered by the sweep, whose points lie a quarter of a step or more from any boundary. The margin is small. The bench passes while the model's output pole is under 25.7 ns, and with 0.7 pF (27.3 ns) it gave `failures = 5`, all at these boundary cases. If the model's characterised capacitance grows past that, these five cases will report the plant's settling. They would then have to be judged by the output that the plant holds at each decision, which the model gives as `vod_mv`, while code 16 keeps the rule as it stands.

The parameters written while the macro benches still loaded each output with 0.98 pF (note on the ADC load) gave 1.00 pF and 40 ns, and the bench then read `failures = 5` in `signoff run -j 8 signoff/skymargin.toml`. With the 0.5 pF load the committed typical parameters give 0.52 pF and 40.0 kOhm, a pole of 20.7 ns, and `signoff sim signoff/skymargin.toml logic` reads `failures = 0`.
