# sm_array: wiring capacitance on OUTP and OUTN

The settling budget in the architecture allows at most 0.1 pF of array and wiring on each output, and the schematic carried 40 fF as its estimate. The extracted array holds more than that. Every figure below is the sum of the extracted capacitors on the net in `build/signoff/sm_array/netlists/sm_array.spice`, after `make layout` and `signoff run signoff/sm_array.toml` (capacitance only, no corner applies).

| attempt | change | OUTP | OUTN | OUTP to OUTN |
|---|---|---|---|---|
| 1 | metal3 trunks at the left edge, unit ports at the top | 401 fF | 414 fF | 42 fF |
| 2 | output trunks on metal4 in a wider gap between the middle columns | 196 fF | 194 fF | not read |
| 3 | output cascode in the unit's bottom right corner, unit ports at the bottom, right half mirrored | 138 fF | 154 fF | 19 fF |
| 4 | output tracks on metal4 at the top of each channel, load bank below the middle of the array | 126 fF | 130 fF | 21 fF |
| 5 | output trunks 10 um apart instead of 6 um | 126 fF | 131 fF | 18 fF |
| 8 | rows flush at the right (after the netlist gained 16 devices a unit) | 127 fF | 130 fF | 16 fF |
| 9 | rows of 70 um instead of 100 um, so a narrower and taller unit | 116 fF | 119 fF | 17 fF |

A sixth try put two free tracks instead of one between the output tracks (125 fF, 129 fF, 16 fF), which was not kept, because it made the array 10 um taller for 2 fF. A seventh tried a 0.8 um track pitch, which cut the area by 12% but left the outputs unchanged (150 fF, 154 fF against 150 fF, 154 fF at 1 um on the same netlist), so the 1 um pitch stays.

When the unit gained its branch clamps and its 84-finger XPT, the outputs rose to 150 fF and 154 fF, because the row of the output cascode ended 28 um short of the spines. Every row now ends flush at the right, which gives 127 fF and 130 fF, with 16 fF between them. Rows of 70 um then took the outputs to 116 fF and 119 fF and the area from 285,650 to 253,400 um2. Rows of 55 um gave the same outputs (116 fF, 120 fF) in an array twice as tall as it is wide, so attempt 9 is the design we keep. On the netlist frozen at 00:45 it reads 117 fF on OUTP and 120 fF on OUTN, with 18 fF between them. The extra 80 fF over the schematic's estimate adds about 3 ns to the output pole at tt (39 kOhm), on top of a settling row that is already open.

Next steps: metal5 for the output runs, which has less capacitance to the substrate per micron than metal4, and a shield between the two output tracks in each channel.
