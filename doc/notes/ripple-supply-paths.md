# ripple: supply paths and their allotments

Supply ripple is a gain change. The `ripple` row puts 50 mV peak-to-peak at 1 MHz on VDD and reads the peak-to-peak change of `V_OD` after two periods, and it reads about a hundred times more at full-scale output than at zero. We split it with an `.ac` copy of the deck, `benches/ripple_ac.sp`, which gives each block of the top level its own supply source and applies AC 1 to one source at a time at 1 MHz. A gain of |H| there is 0.05 |H| peak-to-peak in the transient, which the deck prints as a percentage of its own full scale. It runs outside CI:

```
signoff sim CONFIG ripple_ac --corner ss_cold
```

where CONFIG includes `signoff/skymargin.toml` and adds a `[[bench]]` entry for the deck.

## Split by block

Design 81da5bc, extracted array. Point A is the transient deck's full-scale point (every pixel at 0 A, every weight at -8), point B has every pixel at 2 uA and point Z is zero output (every weight at 0). Each figure is the peak-to-peak `V_OD` as a percentage of full scale with only that block's supply rippling.

| Block under ripple | A, tt | B, tt | Z, tt | A, ss_cold | B, ss_cold | Z, ss_cold |
|---|---|---|---|---|---|---|
| sm_array (units, unit bias, loads) | 1.41 | 1.16 | 0.063 | 1.87 | 1.99 | 0.068 |
| four sm_input | 0.99 | 0.98 | 0.001 | 1.06 | 1.07 | 0.002 |
| four sm_wdac | 0.92 | 0.91 | 0.044 | 0.92 | 0.91 | 0.050 |
| pin buffers and clock gate | 0.051 | 0.024 | 0.043 | 0.060 | 0.033 | 0.052 |
| sm_bias | 0.038 | 0.015 | 0.000 | 0.041 | 0.019 | 0.000 |
| sm_trim | 0.028 | 0.041 | 0.039 | 0.036 | 0.051 | 0.047 |
| sm_comp | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| all | 2.21 | 1.72 | 0.029 | 3.62 | 1.97 | 0.030 |

The parts add as phasors, so the rows do not sum to the last one. With every source rippling, point A agrees with the transient row of the same design (2.24% at tt and 3.70% at ss_cold in the last whole sign-off run) to 0.03 and 0.08 points of full scale.

## Paths inside the input stage and the DAC

A scratch block bench held the four outputs of one `sm_input` and one `sm_wdac` at the levels they see in the macro at point A and ss_cold (0.50, 0.37, 0.31 and 0.37 V), and read the peak-to-peak pin currents for 50 mV of ripple. Since `h` is close to a parabola, a ripple common to `X+` and `X-` (or to `W+` and `W-`) cancels in the quarter-square product, and the output follows their difference. The block-level differences scaled to the macro figures within 15%.

| Pin | Before, ss_cold (nA p-p) | After attempt 1, ss_cold (nA p-p) |
|---|---|---|
| `X+` | 0.77 | 0.15 |
| `X-` | 5.03 | 0.48 |
| `X+ - X-` | 5.77 | 0.53 |
| `W+` (core at h0) | 3.06 | 4.36 |
| `W-` (core at full scale) | 7.07 | 6.24 |
| `W+ - W-` | 5.37 | 2.32 |

- `sm_input`: the drains of the long W=4 L=4 pMOS sources sit in the n-well at VDD and inject about 1.7 fF each of displacement current into VSS-referenced nodes. Sixteen units inject into LOOP, which the copies share out by k, and the four cancelling units at each `X+` pin take back the same amount, so `X+` was already balanced. DIFF takes eleven units, less the four that XMZ copies out of LOOP, and passes them to `X-`, where only the two cancelling units push back. A pMOS cascode between XPZ and DIFF had not helped (1.96% against 2.35% in the first round), because its source node does not follow VDD and the long device's injection still flows through it. The same injection into LOOP and VBC moved `IN` by 0.53 mV peak-to-peak, which the column's 1 pF turns into 3.3 nA.
- `sm_wdac`: taking every pMOS junction out of the scratch DAC (ad, as, pd and ps at zero) left 1.8 nA of `W+ - W-`, so the junctions are not the whole path. The overlap capacitance of the switches and cascodes, whose gates sit at VDD or at PC, injects into the branch nodes of both cores alike, and the core at the low end of its range (h = 2 u0, loop crossover near 0.6 MHz) follows less of it than the other. PC followed VDD to only 94% at 1 MHz with 0.2 pF, and an ideally stiff PC removed about a third of `W+ - W-`. A 0.2 pF decoupling capacitor from IB or NCAS to its rail made no difference.

## Paths inside the array

Design 9907162, extracted array, point A, every figure a peak-to-peak `V_OD` in percent of full scale from the `.ac` deck. With every source rippling the deck reads 1.71% at tt, 1.84% at ss_cold and 1.56% at ff_hot, against 1.72, 1.95 and 1.56% from the transient row on the same design. By block, sm_array alone gives 3.24, 2.49 and 3.13%, sm_input 0.85, 0.71 and 0.84%, and sm_wdac 0.94, 0.73 and 0.91%. The array's term lies 100 to 180 degrees away from the other two, so the blocks partly cancel.

The array was split in a scratch copy of the deck's run folder, where the extraction of sm_array takes its own supply source for each group of devices. Each pMOS keeps its source and well on the same source, so no body effect enters.

| Group under ripple, rest of the macro quiet | tt | ss_cold |
|---|---|---|
| input copies: the XPA diodes and XPA1 to XPA3 of every unit | 4.35 | 4.13 |
| IBU and its copies: the XPB slices, XPR1 to XPR3, XPC, XPT, XPK, XPG and XSUP | 4.58 | 4.64 |
| extracted wiring capacitance to VDD | 2.39 | 2.96 |
| loads | 0.17 | 1.60 |
| array bias: XPB and XPC on IB | 0.13 | 0.16 |
| nMOS drains on VDD: the clamps and XSUC | 0.015 | 0.018 |
| whole array | 3.24 | 2.49 |

These terms are large and nearly cancel, because a group that ripples alone moves its gate line against wiring and devices that stay still. They show where the array is sensitive but not what to change, so we held one line at a time instead, with 1 uF from the line to its rail and every source rippling.

| Line held | tt | ss_cold |
|---|---|---|
| none | 1.71 | 1.84 |
| IBU to VDD | 2.15 | 1.15 |
| the sixteen A lines to VDD | 2.46 | 3.69 |
| IBU and the A lines | 0.35 | 2.73 |
| array bias, IB to VDD and NB to VSS | 1.64 | 1.72 |
| NC to VSS | 3.43 | 4.23 |

Setting `ad`, `as`, `pd` and `ps` of every pMOS in the array to zero moved the array's term from 2.49 to 2.43% and the macro from 1.84 to 1.75% at ss_cold. Unlike in the DAC, the n-well junctions are not the array's path.

- IBU follows VDD to only 92% at 1 MHz at tt and at ss_cold, so the source-gate voltage of every IBU copy moves by about 4 mV peak-to-peak. Its sixteen diode slices carry the 2 uA of XNS, and the line has about 1.3 pF of extracted wiring to nets that do not follow VDD (815 fF to VSS, 144 fF to the OC nodes, 136 fF to the NR nodes and 121 fF to NC), besides the gate-drain overlap of about 1800 um of pMOS copies. The reference branches, the offset sources, XPT and, through XPC and NC, the C sinks all take this ripple. NC moves by 1.9 mV peak-to-peak at ss_cold.
- The A lines of channel 0 follow VDD to 85 to 97% through the XPA diodes, and they pass the pin ripple of sm_input and sm_wdac to the input copies.
- The output keeps what is left of the IBU term against the rest. As phasors, the IBU term is 2.97% at ss_cold and 2.38% at tt, and the rest is 1.15% and 2.15%, 171 and 136 degrees away. Holding NC alone raises the figure, since C then no longer follows the IBU ripple of the reference branches.
- Holding both IBU and the A lines leaves 0.35% at tt but 2.73% at ss_cold, so one more term appears at ss_cold. It enters at the loads and is located below.

### The term left at ss_cold

With IBU and the A lines held as above, one more line was held at a time at ss_cold. The load ends were held by moving the VDD end of both loads to a supply that does not ripple.

| Held besides IBU and the A lines, ss_cold | `V_OD` (%) |
|---|---|
| nothing more | 2.73 |
| NC to VSS | 2.51 |
| NR1 to NR3 of every unit to VSS | 2.50 |
| VG of every unit to VSS | 2.51 |
| VC of every unit to VSS | 2.64 |
| OC of every unit to VSS | 10.7 |
| S of every unit to VSS | 1.23 |
| load ends | 1.19 |
| S of every unit and the load ends | 0.11 |

Holding OC takes the units' signal current off the outputs, so that row shows only that OC carries the signal. The rest splits into two parts of about 1.2% each, nearly in phase (39 and 41 degrees). One enters at the loads and reaches `V_OD` without passing S, and the other reaches S by a path that holding NC, the NR nodes, VG or VC does not remove. Together with IBU and the A lines they leave 0.11%.

The load path comes from the output cascodes. At point A at ss_cold, OUTN sits at 0.646 V and the OC nodes of the eight OUTN units at 0.628 V, because VC is 1.377 V (two W=0.42 L=2 diodes at 62 nA, each near 0.69 V at -20 C). The cascode XNK of each OUTN unit then has 18 mV across it and works in triode, with 13 uS of output conductance against 0.44 uS on the OUTP side. The ripple that the load passes to OUTN reaches OC unattenuated, and from there the drains of XMH and XPT. At tt OUTN sits at 0.89 V, the cascodes stay saturated and the loads alone give 0.17%, against 1.60% at ss_cold. The note "sm_array: output cascode headroom at ss_cold" describes the cascode bias.

## Allotments at ss_cold

Each path gets a share of point A at ss_cold, added as magnitudes so that any phase is covered.

| Path | Before (%) | Allotment (%) | After attempt 1 (%) |
|---|---|---|---|
| sm_array: IBU copies (reference, offsets, C) against the input copies | 1.87 | 0.12 | 1.95 (not changed here) |
| sm_input: `X-` subtraction and `IN` | 1.06 | 0.07 | 0.16 |
| sm_wdac: core following and pedestals | 0.92 | 0.08 | 0.34 |
| pin buffers and clock gate | 0.060 | 0.03 | 0.056 |
| sm_bias | 0.041 | 0.04 | 0.039 |
| sm_trim | 0.036 | 0.04 | 0.035 |
| sm_comp | 0.000 | 0.01 | 0.000 |
| sum | | 0.39 | |

The pin buffers sit in the top level, and their share is halved by the allotment.

## Changes in attempt 1

- `sm_input`: every pMOS source is a composite of the long W=4 L=4 device and a W=0.42 L=0.15 top device on the same gate, with the IB diode built the same way so that every ratio holds. The long device's drain then follows VDD and only the small top junction injects. The output cascodes and the port levels are unchanged (IB at 0.51 V at ss_cold, as before).
- `sm_input`: an off pMOS of fourteen minimum units on each `X-` pin returns the injection that DIFF passes on, found by a sweep of 4 to 16 units in the block bench at ss_cold and checked at tt and ff_hot (0.43 and 0.41 nA of `X+ - X-`).
- `sm_wdac`: the branch sinks and output copies go from L=8 to L=4, which halves the gate load on SP and SN, and the standing sources rise by one unit a branch (h0 = 3 u0, pedestals 9 u0), so the loop at the low end crosses about three times higher. This adds 0.19 uA a DAC (0.75 uA, 1.4 uW at tt for four).
- `sm_wdac`: PC's decoupling capacitor to VDD goes from 0.2 to 0.5 pF, after which PC follows VDD to 97%.

## Attempts on the row, revised design

Each was run with `signoff sim signoff/skymargin.toml ripple --corner CORNER` on the extracted array, except attempts 2 and 3, which ran through a scratch configuration.

| Attempt | Commit | tt (%) | ss_cold (%) | ff_hot (%) |
|---|---|---|---|---|
| before the revision | 81da5bc | 2.24 | 3.70 | 1.99 |
| 1: the changes above | 3ff387e | 1.71 | 2.28 | 1.55 |
| design as it stands | c93af24 | 1.72 | 1.95 | 1.56 |
| 2: 20 pF from VDD to IBU, scratch extraction | 9907162 | 1.75 | 0.50 | 1.33 |
| design as it stands, after the trim DAC's devices were merged | 35e12b4 | 1.72 | 1.92 | 1.56 |
| 3: XNK2 at W=4 L=0.5 in every unit, scratch extraction | 35e12b4 | 1.73 | 0.82 | 1.58 |

The `.ac` split of attempt 1 at ss_cold reads 2.21% at point A with every source rippling, 0.07 points under the transient. The array, whose copies and C sink are not part of this change, now carries most of what is left.

## Other rows on attempt 1

Each was run once on 3ff387e with `signoff sim signoff/skymargin.toml BENCH --corner CORNER`, extracted array, no mismatch.

| Row | Limit | tt | ss_cold | Last whole sign-off (tt / ss_cold) |
|---|---|---|---|---|
| `weights.level_error_lsb` | at most 0.5 | 0.087 | 0.099 | 0.091 / 0.100 |
| `mac.error_pct` | at most 6% | 0.90% | 1.41% | 0.91% / 1.30% |
| `mac.full_scale_mv` | 270 to 330 mV | 309.05 | 322.69 | 309.0 / |
| `stability.phase_margin_deg` | at least 45 | 58.0 | 57.0 | 55.0 / 54.1 |
| `power.total_uw` | at most 260 uW | 286.5 | | 285.2 / |
| `startup.time_us` | at most 10 us | | 14.05 | 12.3 / 14.0 |

The DAC loops read 65 to 66 degrees at both corners. Power rises by the DAC's higher floor (0.75 uA for four DACs), and start-up is still set outside the input stage and the DAC.

## Before the revision

The `ripple` row reads 2.35% of full scale at tt at full-scale output and 0.03% at zero output, against 0.5%. A ripple that scales with the output is a gain modulation, so we looked for the currents that move with VDD in proportion to the signal.

### Split by block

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

### sm_wdac

With the DAC alone under ripple (outputs held 0.7 V below VDD, code -8), `W+ - W-` moved by 1.57% of its value. The PC cascode line is held by a diode of about 1 MOhm, and its 10 fF of wire load to VSS moved it by 8.1 mV peak-to-peak against VDD, which modulates the 0.2 V of drain voltage that every unit source has. A 0.2 pF capacitor from VDD to PC brought PC to 2.9 mV and the DAC to 1.19%, and PC tied ideally to VDD left 0.97%. We put the rest down to displacement current. The drain junctions of the 20 pMOS switches and sources on each branch node sit in the n-well at VDD, and by their junction areas they inject about 2.4 nA peak-to-peak into VSS-referenced nodes, which matches the 1.8 nA to 2.3 nA that the branch devices carried in the run. Both cores take the same injection, but at code -8 the positive core runs at h = 2 u0 with a loop crossover near 0.6 MHz and follows it less, so `W+` and `W-` move apart.

### sm_input

With the input stage alone (pixel at 0 A, outputs held 0.7 V below VDD), the `X-` pins moved by 6.8 nA peak-to-peak and the `X+` pins by 1.4 nA. `X-` is the difference of a pMOS copy of IB and an nMOS copy of the loop, taken in the diode on DIFF, which moved by 0.9 mV. A pMOS cascode between the XPZ sources and DIFF (scratch) left 6.3 nA, and 2 pF from VDD to IB (scratch) left 6.0 nA, so neither the drain junctions on DIFF nor the IB line is the main path. VBC moved by 1.0 mV and LOOP by 0.43 mV, and these are the next nodes to examine.

### Attempts on the row

Each was run with `signoff sim CONFIG ripple --corner tt`, where CONFIG is `signoff/skymargin.toml` or a scratch copy of it that points one cell at a scratch netlist.

| Change | Where | `ripple.output_pct` at tt |
|---|---|---|
| none | | 2.35 |
| 0.2 pF from VDD to PC (kept) | sm_wdac | 2.05 (ss_cold 2.09, ff_hot 2.10) |
| 1 pF from VDD to PC | scratch sm_wdac | 1.91 |
| pMOS cascode between the XPZ sources and DIFF | scratch sm_input | 1.96 |

With the S-AC units and input stages as they stood at the end of this work, the kept design reads 2.04% at tt, 2.41% at ss_cold and 1.90% at ff_hot.

The 1 pF capacitor was not kept. After the start-up path pulls PC down, PC returns through the 1 MOhm diode, and with 1 pF that takes a time constant of 1 us. The row stays open at about four times its limit.

### Next steps

- sm_wdac: make both cores follow the injected current alike at 1 MHz at the end codes, by a larger standing h in the cores or less gate area on SP and SN. Either costs settling or matching, which the `weights` and `wdac` benches must then show.
- sm_input: find what moves VBC and LOOP, and balance the ripple of `X+` against `X-`, since only their difference reaches `V_OD`.

## Attempt 1 fails the residual offset

`signoff sim signoff/skymargin.toml offset --corner tt --samples 20 -j 2` on 3ff387e reads a worst residual of 15.3% (sample 10, three of 20 seeds over 3%) and offsets before trim of up to 36.6%, against 2.43% and 19.7% in the last whole sign-off run. The full scale spreads from 244 to 350 mV over the seeds. We put this down to the minimum W=0.42 L=0.15 top devices of the composite sources in `sm_input`, whose mismatch now sets the split currents, with the DAC's L=4 sinks adding to it. This was not confirmed by a run. Attempt 1 was therefore not kept. `sm_input` and `sm_wdac` are back at their sizes of df25662 (the source groups as single devices, no change at a corner), and the ripple row stands on the revised array alone (the table of the whole sign-off run in the README).

The next attempt keeps the composite sources with top devices sized for matching (the long device's area, not the minimum), or drops them and cancels the well injection on `X-` alone. The DAC's faster core with the higher floor also costs 0.75 uA, which the power row, met on the revised array with 0.3 uW to spare, cannot carry without a cut elsewhere.

## Attempt 2: IBU decoupled to VDD

A capacitor from VDD to IBU lets the line follow VDD without drawing its charging current through the diode slices, and it adds no standing current. In the `.ac` deck at ss_cold, 5 pF gave 1.24% and 20 pF gave 0.33%, with 1.75% at tt and 1.34% at ff_hot for 20 pF. The transient row was then run on a copy of the extraction with 20 pF from VDD to IBU, through a scratch copy of `signoff/skymargin.toml` whose sm_array points at it:

```
signoff sim SCRATCH ripple --corner CORNER
```

It read 1.75% at tt, 0.50% at ss_cold and 1.33% at ff_hot. At ss_cold the smaller IBU term happens to cancel the rest, but at tt the rest alone is 2.15%. The capacitor works against the diode slices' transconductance of about 60 uS (2 uA in weak inversion), so below about 10 pF it barely acts at 1 MHz. 20 pF would also take at least 2400 um2 of pMOS gate, and IBU, which starts from the 2 uA of XNS, would take about 8 us to fall by 0.8 V, with the start-up row already over its limit. The attempt was not kept and the design is unchanged.

## Attempt 3: output cascodes kept in saturation

A lower VC keeps XNK saturated on the low output at ss_cold, so the load ripple no longer reaches OC. It costs no standing current, since XPK still sets 62 nA in the diode stack. We lowered it by widening the lower diode XNK2 of every unit, which drops VC by 108 mV at ss_cold, 121 mV at tt and 137 mV at ff_hot, and leaves 0.10 V across the OUTN cascodes at point A at ss_cold. In the `.ac` deck with every source rippling, XNK2 at W=4 L=0.5 gave 0.75% at ss_cold (1.84% before), 1.71% at tt and 1.56% at ff_hot (both unchanged), and W=8 L=0.5 gave 0.74% at ss_cold. Both sizes then went through the transient row on a copy of the extraction with the new XNK2 and a matching scratch schematic of `sm_sac`:

```
signoff sim SCRATCH ripple --corner CORNER
```

| XNK2 | tt (%) | ss_cold (%) | ff_hot (%) | Full scale tt / ss_cold / ff_hot (mV) |
|---|---|---|---|---|
| W=0.42 L=2, as it stands | 1.72 | 1.92 | 1.56 | 273.5 / 293.5 / 239.6 |
| W=4 L=0.5 | 1.73 | 0.82 | 1.58 | 271.8 / 293.0 / 237.0 |
| W=8 L=0.5, nf=2 | 1.74 | 0.79 | 1.60 | 271.2 / 292.6 / 235.6 |

At ss_cold the change cuts the peak-to-peak ripple from 5.64 to 2.39 mV. At tt the ripple stays at 4.71 mV and at ff_hot it moves from 3.74 to 3.75 mV, but the lower OC lowers the full scale by 1.7 mV at tt and 2.6 mV at ff_hot, which we put down to XMH copying h at a lower drain voltage than the branch sinks (OC falls by 100 mV at tt). The row in percent therefore rises at tt and ff_hot, the change does not lower the row at all three corners, and it was not kept. The design is unchanged. It would also take the full scale at tt to 271.8 mV against the lower limit of 270 mV.

### Why the row is out of reach

On the design as it stands the row reads 1.92%, set by ss_cold (35e12b4). The best worst-corner figure on any scratch copy so far is attempt 3 with 1.73% (tt). At tt and ff_hot what remains is the IBU term against the input-copy term, 2.38 and 2.15% as phasors at tt, 136 degrees apart, and the load path gives only 0.17% at tt. Either term alone is four to five times the limit. IBU follows VDD against about 1.3 pF to nets that do not follow it, through diode slices of about 60 uS. Making it follow to 99% at 1 MHz needs either that capacitance under about 0.1 pF or about eight times the transconductance, and the latter means about 16 uA in the slices, about 25 uW more at tt against the 0.85 uW left in the power row. A VDD-referenced capacitor large enough to act (attempt 2) breaks start-up. The A lines follow VDD through the XPA diodes at up to about 1 uA, and a stiffer diode there changes the input copies themselves. We see no change to the array alone that meets the row within the power and start-up margins the design has, so the row stays open.

### Next steps

- Lower the capacitance of IBU to nets that do not follow VDD. Setting IB beside VDD wherever the shielding already holds both rails (a scratch change to `layout/sm_array.tcl`) left 834 fF to VSS against 815 fF, cut OC from 144 to 88 fF and added 53 fF to S, so the capacitance to VSS does not come from neighbouring tracks. Where it does come from is the next thing to find in the drawing. Each change is checked with the `.ac` deck before the transient.
- The IBU and input terms are each several percent and cancel down to about 2%. A balance found at one corner did not hold at the others, so both terms must shrink.
- Keep the output cascodes saturated at ss_cold without lowering OC at tt, for example with a VC stack that tracks XNK across temperature, and keep the full scale at tt above 270 mV.
- Locate the second part of the ss_cold term, which reaches S with IBU, the A lines and the load ends held.
