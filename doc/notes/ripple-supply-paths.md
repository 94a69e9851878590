# ripple: which nodes carry the 1 MHz supply ripple

The `ripple` row reads 2.35% of full scale at tt at full-scale output and 0.03% at zero output, against 0.5%. A ripple that scales with the output is a gain modulation, so we looked for the currents that move with VDD in proportion to the signal.

## Split by block

A scratch copy of `skymargin` gave each block its own supply pin, and a scratch copy of `sm_array` split the loads, the unit bias and the S-AC units. The 25 mV sine was applied to one part at a time, with every weight at -8 and every pixel at 0 A, and the peak-to-peak `V_OD` over the third microsecond was read (tt, before any change):

| Part under ripple | `V_OD` ripple (% of full scale) |
|---|---|
| all | 2.17 |
| four sm_wdac | 1.58 |
| four sm_input | 1.12 |
| sixteen sm_sac | 0.39 |
| loads | 0.09 |
| sm_bias | 0.07 |
| array unit bias (XPB, XPC in sm_array) | 0.02 |
| sm_trim | 0.01 |

The parts add with mixed signs, since the DAC and input terms partly cancel. The loads, the bias lines from sm_bias and the trim DAC are not the path, and the S-AC units, output copy included, give a sixth of it. The last two rows were run later, after other changes to the S-AC units.

## sm_wdac

With the DAC alone under ripple (outputs held 0.7 V below VDD, code -8), `W+ - W-` moved by 1.57% of its value. The PC cascode line is held by a diode of about 1 MOhm, and its 10 fF of wire load to VSS moved it by 8.1 mV peak-to-peak against VDD, which modulates the 0.2 V of drain voltage that every unit source has. A 0.2 pF capacitor from VDD to PC brought PC to 2.9 mV and the DAC to 1.19%, and PC tied ideally to VDD left 0.97%. We put the rest down to displacement current. The drain junctions of the 20 pMOS switches and sources on each branch node sit in the n-well at VDD, and by their junction areas they inject about 2.4 nA peak-to-peak into VSS-referenced nodes, which matches the 1.8 nA to 2.3 nA that the branch devices carried in the run. Both cores take the same injection, but at code -8 the positive core runs at h = 2 u0 with a loop crossover near 0.6 MHz and follows it less, so `W+` and `W-` move apart.

## sm_input

With the input stage alone (pixel at 0 A, outputs held 0.7 V below VDD), the `X-` pins moved by 6.8 nA peak-to-peak and the `X+` pins by 1.4 nA. `X-` is the difference of a pMOS copy of IB and an nMOS copy of the loop, taken in the diode on DIFF, which moved by 0.9 mV. A pMOS cascode between the XPZ sources and DIFF (scratch) left 6.3 nA, and 2 pF from VDD to IB (scratch) left 6.0 nA, so neither the drain junctions on DIFF nor the IB line is the main path. VBC moved by 1.0 mV and LOOP by 0.43 mV, and these are the next nodes to examine.

## Attempts on the row

Each was run with `signoff sim CONFIG ripple --corner tt`, where CONFIG is `signoff/skymargin.toml` or a scratch copy of it that points one cell at a scratch netlist.

| Change | Where | `ripple.output_pct` at tt |
|---|---|---|
| none | | 2.35 |
| 0.2 pF from VDD to PC (kept) | sm_wdac | 2.05 (ss_cold 2.09, ff_hot 2.10) |
| 1 pF from VDD to PC | scratch sm_wdac | 1.91 |
| pMOS cascode between the XPZ sources and DIFF | scratch sm_input | 1.96 |

With the S-AC units and input stages as they stood at the end of this work, the kept design reads 2.04% at tt, 2.41% at ss_cold and 1.90% at ff_hot.

The 1 pF capacitor was not kept. After the start-up path pulls PC down, PC returns through the 1 MOhm diode, and with 1 pF that takes a time constant of 1 us. The row stays open at about four times its limit.

## Next steps

- sm_wdac: make both cores follow the injected current alike at 1 MHz at the end codes, by a larger standing h in the cores or less gate area on SP and SN. Either costs settling or matching, which the `weights` and `wdac` benches must then show.
- sm_input: find what moves VBC and LOOP, and balance the ripple of `X+` against `X-`, since only their difference reaches `V_OD`.
