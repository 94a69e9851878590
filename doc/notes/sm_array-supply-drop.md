# sm_array: supply drop across the drawn array

The sixteen S-AC units share one C reference line `NC`, and each unit holds a slice of the reference diode beside its own C sink. `NC` then sits one diode drop above the mean VSS of the sixteen slices, and each unit's C follows the difference between its own VSS and that mean. The C sink runs in weak inversion, so C moves by about 4% per mV of that difference. The pMOS sources of the units see the same effect on the VDD side, against the shared gate line `IBU`. The drop spread across the array must stay under 0.1 mV on both rails.

The capacitance-only extraction that the benches simulate cannot show this, so we estimated it by hand from the drawn geometry, outside CI.

## Drawing

- Every top-level routing channel carries VDD and VSS on six tracks each, a 5.44 um metal2 rail.
- A metal5 strap, 3.94 um wide, runs over each rail along the whole channel. The VSS straps meet a 10 um metal5 bar at the left edge of the array, and the VDD straps a bar of the same width at the right edge.
- Each unit's rail tap drops to its strap through four via3 in parallel, a metal4 pad and one via4.
- Inside each unit the VDD and VSS spines are 2.44 um of metal3 instead of 0.44 um.

## Estimate

We took the sheet and contact resistances from the kit's Magic technology file: 125 mOhm/sq for metal2, 47 mOhm/sq for metal3 and metal4, 29 mOhm/sq for metal5, 3.41 Ohm for a via3 and 0.38 Ohm for a via4. The tap positions and strap heights came from the layout script as drawn. The network has one node per unit tap on each strap, joined by the strap and the metal2 rail in parallel (5.6 mOhm/um), the bars (2.9 mOhm/um), 1.33 Ohm for each via stack and 0.39 Ohm for 20 um of the unit's own spine. The supply enters at the bottom of each bar.

The unit currents follow from the netlist: a unit takes `2.17 uA + 4a` from VDD and returns `1.64 uA + 3a + 8h(a)` to VSS, with `h(0)` = 0.105 uA, `h(0.5 uA)` = 0.28 uA and `h(1 uA)` = 0.69 uA. Each unit sits at its drawn place in the common-centroid grid.

| Rail | Operating point | Drop at the units | Spread | Spread, old drawing |
|---|---|---|---|---|
| VSS | calibration (pixels at 0 A, weights at code 0) | 27 to 111 uV | 83 uV | 3.08 mV |
| VSS | full scale (as in `array_dc`) | 44 to 94 uV | 50 uV | 2.16 mV |
| VSS | change from calibration to full scale | | 58 uV | 1.82 mV |
| VDD | calibration | 25 to 75 uV | 50 uV | 2.18 mV |
| VDD | full scale | 26 to 66 uV | 40 uV | 1.46 mV |
| VDD | change from calibration to full scale | | 30 uV | 0.95 mV |

The old drawing ran the rails on single 0.44 um metal2 tracks and a 0.44 um metal3 trunk, with one via2 for each tap. It would have spread VSS by about 3 mV, which a single shared diode could not have tolerated.

The largest figure, 83 uV on VSS at calibration, is within the 0.1 mV budget, and it is trimmed out with the offset. The part that changes with the signal is 58 uV on VSS, about 0.23% of C in the worst unit. The strap and bar carry most of it, and a wider VSS bar is the first lever if the budget tightens.

The estimate leaves out the metal2 tracks inside each unit, which carry the same currents in every unit and differ only by the signal-dependent current of the output copy, and it leaves out the old metal3 trunks at the left edge, which lie in parallel with the bar and only lower the figures.
