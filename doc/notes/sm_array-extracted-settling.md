# sm_array: settling on the extracted array

On the extracted array the `settling` bench reads 694 ns at ss_cold against the 200 ns row, where the schematic reads 176 ns. After the falling edge the output overshoots to about -380 mV near 400 ns and creeps back to its final -320 mV over the next microsecond. The rising edge mirrors it. Magic's unmerged netlist gives 680 ns, and removing every capacitor on the shared bias line IBU gives 697 ns, so neither the finger merge nor IBU is the cause.

## Cause

The slow tail comes from the wiring capacitance of the six branch nodes of the margin loop in each unit (NA1 to NA3, NR1 to NR3). Each branch node carries about 70 fF of extracted wiring, about 20 fF of it to the rails, 20 fF to the other branch nodes and 10 fF to the quiet lines of the unit (NC, S, VC, OC, IBU and the unit input). When a branch turns on or off, its node swings by about 0.5 V between the clamp level and its working point.

- The coupling into the C reference line NC is the largest single part. Drawn, the NC spine and one channel track of NC lay beside NR2, which put 6.6 fF from NR2 onto NC, against about 1 fF of gate-drain capacitance in the schematic. NC recovers with its own slow time constant.
- The couplings into S, VC, OC, IBU and the input lines add to it, and no one of them matters alone.
- The capacitance to the rails slows the branch nodes themselves. It costs about 200 ns even with every coupling removed.

The 112 fF from NC to VSS, the 82 fF on S, the input lines and the couplings between branch nodes are not the cause.

## Bisection

Each row is one copy of `build/extracted/sm_array_merged.spice` with some capacitors removed, or moved to VSS at both ends where the total wiring had to stay above half of Magic's figure (signoff refuses a netlist below that). Each copy was simulated through a copy of `signoff/skymargin.toml` whose `extracted` key names it, with `signoff sim CONFIG settling --corner ss_cold --out DIR` from the project's root. The seed is the one that signoff sets.

| Copy | Settling at ss_cold |
|---|---|
| as extracted | 694 ns |
| every capacitor between two signal nets removed | 392 ns |
| couplings of NC moved to VSS | 475 ns |
| couplings of VC moved to VSS | 721 ns |
| every capacitor on the 16 input lines removed | 704 ns |
| every capacitor on NC removed | 461 ns |
| every capacitor on S removed | 699 ns |
| NC to S coupling removed | 696 ns |
| NC to VC coupling removed | 713 ns |
| signal couplings and every capacitor on NC removed | 394 ns |
| every capacitor on the branch nodes removed | 207 ns |
| couplings between branch nodes removed | 703 ns |
| signal couplings and every capacitor on the branch nodes removed | 201 ns |
| branch node capacitance to the rails removed | 680 ns |
| branch node to NC couplings removed | 456 ns |
| branch node couplings to NC, S, VC, OC, VK, IBU, inputs and outputs removed | 387 ns |
| branch to NC and branch to S couplings removed | 447 ns |
| branch to NC and branch to VC couplings removed | 439 ns |
| branch to NC, OC, VK, IBU, input and output couplings removed | 411 ns |

With every branch node capacitor removed the array still reads 207 ns, so layout alone cannot bring the row under 200 ns. The remaining 30 ns over the schematic was not bisected further.

## Attempts

Each attempt was drawn with `make layout`, checked with `signoff run signoff/sm_array.toml` and simulated with `signoff sim signoff/skymargin.toml settling --corner CORNER`.

| Attempt | Change | sm_array sign-off | Settling |
|---|---|---|---|
| 1 | NC, VC and VK set between a VDD and a VSS track in every channel and in the spine field that holds both rails (NC to NR2 falls from 6.6 fF to under 0.7 fF) | PASS | 508 ns ss_cold |
| 2 | attempt 1 with the branch clamps XCA1 to XCR3 as `nfet_01v8_lvt`, whose lower threshold holds a rectified node higher and cuts its swing | PASS | 461 ns ss_cold, 400 ns tt |
| 3 | attempt 2 with a 1.5 um track and spine pitch instead of 1 um (area 3.61e5 um2 against 2.63e5 um2) | PASS | 467 ns ss_cold |

No attempt met the row. Attempt 2 is kept, because it costs no area and halves the tail: drawn from it, the array passes `signoff run signoff/sm_array.toml`, and `signoff sim signoff/skymargin.toml BENCH --corner tt` reads settling 400.2 ns, `mac.error_pct` 1.22% and power 289.9 uW at tt.

## Next step

The margin loop must tolerate about 20 fF more on every branch node. Wider spacing no longer helps (attempt 3), and most of what is left is capacitance to the rails, which spacing does not remove. Two paths remain:

- A smaller branch swing, with a clamp gate line of its own set closer to the branch working point at every corner, so that the coupled charge and the charge that the branch current must supply both fall.
- More current in the branch sources, which speeds every branch node but adds to `power`. That bench read 289.7 uW at tt against its 260 uW row in the note on the bias line coupling.

Either is tried on top of attempt 2.
