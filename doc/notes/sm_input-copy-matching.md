# sm_input: matching of the signal copies

## Result

The aim was to cut the pixel-dependent offset that the mismatch of `sm_input`'s copies causes by a factor of four or more. The kept change gets 2.8 times on the 20 macro seeds. A factor of four is out of reach under the input loop's limits (see "Why not four times").

| | LOOP mirror unit (XMI x3, XMD, XMXP1, XMXP2, XMZ) | difference mirror (XMN, XMXN1, XMXN2) | XKD |
|---|---|---|---|
| before | lvt W=0.5 L=2 (1 um2) | lvt W=1 L=4 | lvt W=1 L=0.5 |
| kept | lvt W=0.8 L=4.8 (3.84 um2) | nfet_01v8 W=1 L=6 (6 um2) | lvt W=1.6 L=0.5 |

All seven LOOP devices and all three DIFF devices still use one unit each, so the ratios (k = 1/4, 1:1) and the cancelling of the standing current by XPCXP and XPCXN are exact as before. No currents change. XKD now has the copy cascodes' width and density, so the diode unit XMD sits at the copies' Vds: 0.228 V against 0.229 V at ss_cold with 2 uA, where before it was 0.204 V against 0.229 V. That fixes the headroom of the longer unit.

The LOOP unit stays lvt because benches/startup.sp probes `xin*.xmd` as `sky130_fd_pr__nfet_01v8_lvt`. With a regular-Vt XMD that bench cannot run, and benches were outside this change. At equal speed a regular-Vt unit is about 1.3 times better (see the table below). Using it would need a one-line change in the start-up bench's probe lists, which moves `xin*.xmd` to the nfet_01v8 list.

## Block figures, 20 seeds at tt

The deck is `sm_input` alone. Its outputs are held at VDD - 0.8 V as in benches/blk_input.sp, and the pixel current is swept from 0 to 2 uA. All figures are in % of the 0.5 uA span. "Gain" means the change of a difference from 0 to 2 uA, and "at 0" means its value at 0 uA. m0 is the code-0 move per channel (see below). Each cell gives sigma, then the range.

| figure | before | kept |
|---|---|---|
| XP1 - XP2 gain | 3.12 (-5.53 to 5.73) | 1.30 (-2.20 to 2.62) |
| XN1 - XN2 gain | 4.52 (-8.35 to 10.85) | 1.70 (-1.76 to 4.33) |
| X- common error, gain | 3.47 (-4.03 to 9.39) | 1.63 (-1.37 to 5.46) |
| X- common error at 0 | 7.74 | 3.42 |
| XP1 - XP2 at 0 | 5.00 | 2.45 |
| XN1 - XN2 at 0 | 8.51 | 3.01 |
| m0 | 6.56 | 3.11 |

These were run with `signoff sim CONFIG cpy --corner tt --samples 20`. The scratch deck is build/h1/cpy.sp, and its configuration includes signoff/skymargin.toml with a cpy bench.

A constant pair difference is not removed by the trim. At code 0 each pair feeds `h` at a different input, so a constant `d` gives `h'(W + X) d`, and `X` moves with the pixel. For quadratic `h` the code-0 move of one channel, in % of the 0.5 uA span, is

    m0 = 0.75 (XP1 - XP2)(2 uA) - 0.25 (XP1 - XP2)(0) + 0.25 (XN1 - XN2)(2 uA) - 0.75 (XN1 - XN2)(0)

The constant parts of the pairs therefore count about as much as their gains. Most of those constant parts come from the nMOS copies at their standing current, not from the pMOS cancelling sources: per sigma, 0.49 from each XPCXP and 0.35 from each XPCXN, against 5.8 from each XMXP before.

The sigmas of the kit's threshold mismatch are 5.456 mV um / sqrt(WL) for lvt, with no width term. For nfet_01v8 it is 3.356 mV um / sqrt(WL), times (0.008*8/L+0.992)(0.035*7/W+0.965)(0.001*56/(WL)+0.999). A regular-Vt unit narrower than about 1 um therefore gains little over lvt. On the 20 fixed seeds, lvt W=0.5 L=2 measures 7.4 mV, lvt W=1 L=4 measures 2.2 mV and nfet_01v8 W=1 L=4 measures 2.2 mV.

## Macro figures at tt

The move is `signoff sim build/scratch/move.toml move --corner tt --samples 20`: the pixel goes from 0 to 2 uA at code 0, in % of full scale. The share that `sm_input` causes comes from a second run in which its subcircuit holds `.param mismatch_factor=0`, taken seed by seed. That pair must use the same netlist, because a change of device type in `sm_input` reorders the kit's random draws for every later device in the macro. A quiet copy of the old `sm_input` and a quiet copy of the new one gave move rms of 7.0% and 6.4%, and 9.4% for a regular-Vt LOOP variant, on the same 20 seeds.

| | move rms, signed | move, worst seed | sm_input's share, rms | rest, rms |
|---|---|---|---|---|
| before | 13.0% | 24.5% | 9.9% | 7.0% |
| kept | 6.5% | 12.6% | 3.5% (2.8 times less) | 6.4% |
| LOOP nfet_01v8 W=1 L=5, DIFF nfet_01v8 W=1.5 L=6, unit cascodes W=2.4 | 8.9% | 24.2% | 3.9% (2.5 times less) | 9.4% |

The weight DAC's and units' mismatch now sets most of the move.

| bench | corner | before | kept |
|---|---|---|---|
| stability, `input_regulation_deg` (the least loop) | tt | 55.02 | 48.54 |
| stability | ss_cold, ff_hot | | 48.45, 48.68 |
| settling, `time_ns` (open row) | tt | 356.2 ns | 364.6 ns |
| power, `total_uw` | tt | 259.34 | 259.09 |
| blk_input, `split_error_pct` | tt | 1.99% | 2.15% |
| startup, `time_us` (slowest probe `xrep_nc` in both) | ss_cold | 9.9655 us | 9.9813 us |
| offset, `residual_pct`, 20 seeds | tt | 1.41% (CI run at cc2a0c3) | 2.48% (sample 13: pretrim 6.0%, code 18) |
| offset, `pretrim_pct`, 20 seeds (stretch) | tt | 20.1% (-20.1 to 17.6, CI) | 19.7% (-19.7 to 10.0) |

The residual offset's worst seed is not an outer seed of the trim range: its pretrim offset is 6.0%. Because the draws are reordered, the rest of the macro, the comparator included, is another sample, and I did not trace which block sets that seed. The start-up time grows by 16 ns with the same slowest probe, and I did not trace why. It leaves 19 ns of the row's 10 us.

## Input loop

The block deck breaks LOOP the way the stability bench does, and its phase margin tracks the macro's: 54.9 against 55.02 degrees before, 48.5 against 48.54 now. The column's time constant is taken as 1/(2 pi f3dB) of the small-signal transfer from pixel current to an `X+` copy, which includes the slow LOOP mode. It was 10.0 ns at tt and is now 12.6 ns, within the 15 ns limit. The loop's crossing falls from 17.3 to 8.9 MHz. `R_in` times 1 pF (8.4 to 12.6 ns) does not depend on the gate on LOOP. After a 0.1 uA step an `X+` copy takes about 135 ns to come within 2%, against 55 ns before, and an `X-` copy takes 115 ns against 98 ns.

## Why not four times

The crossing of the input loop is about `g_md / (2 pi C_LOOP)`. `C_LOOP` was 33 fF of the seven units' gate plus 31 fF of other capacitance, 23.6 fF of it the drain junction of the sixteen XPY units. The copy error goes as `gm sigma_Vt`, about `omega (C_gate + C_other) A_vt / sqrt(C_gate)` at a fixed crossing, and that is least at `C_gate = C_other`, which is where the old unit was. At a given crossing only three things help:

- a lower `A_vt`, from regular Vt (about 1.3 times at W of 1 um);
- a lower crossing;
- less capacitance on LOOP besides the gates.

Headroom sets the least W/L: at ss_cold with 2 uA the copies have 0.229 V of Vds.

Frontier from the block deck at tt (m0 per sigma, from threshold sensitivities times the kit's sigmas; PM and tau as above; headroom margin Vds - Vdsat at ss_cold, 2 uA):

| LOOP unit | DIFF unit | m0 XP each, XN each, total | PM | crossing | tau | headroom |
|---|---|---|---|---|---|---|
| lvt 0.5/2 (before) | lvt 1/4 | 5.79, 2.76, 9.11 | 54.9 | 17.3 MHz | 10.0 ns | 52 mV |
| nfet 0.7/3.5 | nfet 1.5/6 | 2.73, 1.34, 4.39 | 49.0 | 11.2 MHz | 11.3 ns | 32 mV |
| lvt 0.8/4.8 (kept) | nfet 1/6 | 2.37, 1.40, 4.00 | 48.5 | 8.9 MHz | 12.6 ns | 53 mV |
| nfet 1/5, XKD 1.6 | nfet 1/6 | 1.76, 1.40, 3.31 | 47.8 | 8.1 MHz | 14.2 ns | 58 mV |
| nfet 2/8, XKD 1.6 | nfet 2/12 | 1.03, 0.65, 1.93 | 47.4 | 4.4 MHz | 22.5 ns | 86 mV |
| nfet 0.42/4 | lvt 1/4 | 1.18 (XP) | | | 11.3 ns | -22 mV |

Four times (a total near 2.3) needs about 16 um2 of unit. That puts the copies at a time constant of 22 ns and a 2% settling time of 250 to 460 ns. Above about twice the old gate area the phase margin stays between 46.5 and 49 degrees at every size tried, because its minimum comes where the crossing meets the column pole. The levers left are outside the copies: less junction capacitance on LOOP from XPY (its shared drains in the layout, or a cascode), more standing current (the power row has 0.7 uW left), or compensation of the input loop.

## Reproducing

The scratch decks are in build/h1 and are not committed:

- `cpy.sp`: the block 20-seed deck.
- `sens.py`: threshold sensitivities per device.
- `dyn.py`: loop gain, time constant and steps.
- `variant.py`, `scan2.sh`: size sweeps.
- `mkcfg.sh`, `mkquiet.sh`: scratch configurations, with and without `sm_input` mismatch.
- `seeds.py`: seed-by-seed differences.
