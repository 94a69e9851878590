# sm_array: extracted full scale against the schematic at the extreme corners

The `array_dc` bench (every multiplier at its positive full-scale point) was run on the extracted array and on the schematic with `signoff sim signoff/sm_array.toml array_dc --corner CORNER`, with `--schematic` for the schematic.

| corner | first netlist, extracted | first netlist, schematic | shared bias line, extracted | shared bias line, schematic |
|---|---|---|---|---|
| tt | 288.00 mV | 288.01 mV | 302.77 mV | 302.78 mV |
| ss_cold | 305.47 mV | 334.16 mV | 333.84 mV | 334.09 mV |
| ff_hot | 261.08 mV | 239.78 mV | 265.19 mV | 264.80 mV |

With the first netlist the two views parted by about 9% at ss_cold and ff_hot. Magic extracts every finger as its own transistor (w=1, nf=1), while the schematic gives a mirror device its total W with nf, and the kit's model does not treat the two alike. A plain ngspice check with the corner headers that signoff wrote (a W=8 nf=8 reference diode at 1 uA feeding a W=1, L=4 sink at 0.9 V, against eight separate W=1 fingers as the diode) gives these sink currents:

| corner | W=8 nf=8 diode | eight W=1 diodes |
|---|---|---|
| tt | 104.8 nA | 127.7 nA |
| ss_cold | 98.4 nA | 127.5 nA |
| ff_hot | 111.0 nA | 127.9 nA |

One term that moves with the corner is the threshold shift in `sky130_fd_pr__nfet_01v8`, which is scaled by `(0.035*7/w + 0.965)` of the instance's total w. The first netlist fed sixteen single-finger sinks from an nf=8 diode, so its schematic carried this error and the drawn array did not. The shared bias line (an nf=8 diode against one nf=16 sink) has multi-finger devices on both sides, and the two views now agree within 0.4 mV at every corner.

Mirrors elsewhere that pair a multi-finger device with a single-finger one keep this difference between schematic and layout, so rows that move to the extracted array should be rerun at all three corners.
