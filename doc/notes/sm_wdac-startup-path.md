# sm_wdac: start-up path for the PC line, and the start-up row

## The dead state

Every current that reaches PC's sink XPCS passes a PC-gated cascode (XCRC into the C reference), so a DAC whose PC sits high stays dead, with IB pulled to VSS by its sm_bias output and 0.27 nA in every branch. We added a start-up path to each DAC:

- XSUP, a 2 u0 copy of IB, pulls SUG up. While the block is dead IB sits low and XSUP is strong.
- XSU pulls PC down and XSC, a follower from VDD, lifts CREF while SUG is high.
- XSUN, a 1:3 copy of the C reference, pulls SUG down once CREF carries 2/3 of its current. In operation it outpulls XSUP by half, SUG sits a few tens of millivolts above VSS and both start-up devices are off.

The path costs 2 u0 (21 nA) a DAC.

CREF carries 1.2 pF of gate. With the first path (XSUP at 1 u0, the C reference at 3 u0 mirrored 1:3 to C) the kick stopped at a third of CREF's current and CREF then crept in with a time constant of 1.2 us, so C was within 2% only 10.7 us after a late IREF at tt. The C reference now carries 9 u0 into a diode of three units that mirrors 1:1 to C, which by estimate cuts the time constant to about 0.3 us, for 6 u0 (62 nA) more a DAC. After this change the DAC no longer set the row's time at any corner.

## The bench's reference

Two faults of the `startup` bench hid the DAC's behaviour once it started:

- The whole macro's operating point needs gmin stepping, which drops every nodeset, and leaves the comparator's NAND latch at its midpoint with 21.6 uA flowing at tt. The supply current was held against that reference, so it read 12% off even after a clean start. The comparator's pMOS currents are now taken off the reference (21.57 uA at tt, 1.10 uA at ss_cold, 0.04 uA at ff_hot), since in reset it draws leakage alone.
- After IREF stepped on at 15 us, the currents of the decoupling capacitors rang under trapezoidal integration and the block currents wandered by 10% to the end of the run. The bench now integrates by Gear's method.

## Figures before the array's shared bias line

`signoff sim signoff/skymargin.toml startup --corner CORNER`, no mismatch:

| Corner | VDD ramp (us) | IREF last (us) | Slowest current in the IREF case |
|---|---|---|---|
| tt | 5.75 | 10.04 | C reference of an sm_sac unit (xarr.xu1.xncr) |
| ss_cold | 8.52 | 11.73 | C reference of an sm_sac unit (xarr.xu0.xncr) |
| ff_hot | 3.48 | 8.70 | C reference of an sm_sac unit (xarr.xu1.xncr) |

The sm_bias decoupling on IREF and on its cascode line went from 0.8 pF to 0.2 pF each, which brought every output of sm_bias up 0.3 us sooner after a late IREF.

## Attempts on the row

Each was run at tt with `signoff sim signoff/skymargin.toml startup --corner tt`, after the two bench faults above were mended.

| Change | VDD ramp (us) | IREF last (us) | Slowest in the IREF case |
|---|---|---|---|
| Start-up path with XSUP at 1 u0 | 5.78 | 10.67 | CREF of DAC 0 |
| XSUP at 2 u0 | 5.79 | 10.64 | CREF of DAC 0 |
| C reference at 9 u0, 1:1 to C | 5.78 | 10.29 | C reference of an sm_sac unit |
| sm_bias decoupling at 0.2 pF | 5.75 | 10.04 | C reference of an sm_sac unit |

## Open

The S-AC units' bias in sm_array moved to one shared line while this work went on, and the row now reads, with `signoff sim signoff/skymargin.toml startup --corner CORNER`:

| Corner | VDD ramp (us) | IREF last (us) | Slowest |
|---|---|---|---|
| tt | 7.01 | 11.35 | C reference of sm_sac unit 0 (xarr.xu0.xncr) |
| ss_cold | 9.20 | 12.52 | C reference of an sm_sac unit |
| ff_hot | 4.92 | 10.16 | C reference of an sm_sac unit |

A scratch copy of the bench that judges only the currents of sm_bias, sm_wdac and sm_trim gave 10.02 us at tt, 11.45 us at ss_cold and 8.50 us at ff_hot, all in the IREF-last case and all set by the trim's cascode bias (xtrim.xcb). Printing the nodes every 0.5 us at tt showed why. sm_trim is settled 4 us after IREF steps on, but from 6.5 us to 9.5 us after it the S-AC units start and hold OUTP between 0.05 V and 0.22 V. The trim's steering tails follow the outputs down and kick its cascode line, which then needs another 0.5 us. A run of the same kind showed unit 0's C reference NC at 25 mV until 6 us after IREF and at its final 0.50 V only 11 us after it, while IB_ARR and the array's NB line were settled 1.5 us after IREF. The units' shared bias line is pulled down by 2 uA for sixteen units' pMOS gates, 125 nA a unit, and each NC is then charged by 125 nA through XPC into about 260 um2 of gate, 180 um2 of it on XNC.

Four units now feed the trim's cascode bias instead of one (120 nA more), which brought its recovery 1.7 us sooner. The row cannot be met from the blocks of this note alone. The next step lies in sm_sac or sm_array: a start-up path in each unit that lifts NC while it is low and turns off once NC conducts, in the way that XSUP, XSUN and XSC serve the DAC, and a look at why the starting units pull OUTP to VSS.

## Start-up of the shared C line

The S-AC units now share one `NC` line, and each unit keeps its 8-finger slice of the reference diode on it. The line carries about 4700 um2 of gate, and the sixteen 125 nA feeds alone would charge it as slowly as each unit's own line charged before. It therefore has one start-up path in `sm_array`, built like the DAC's:

- XSUP, two units from the unit bias line `IBU`, pulls SUG up once `IBU` is alive.
- XSUC, a follower from VDD (W=0.42 L=4), lifts `NC` while SUG is high, with about 10 uA by hand estimate.
- XSUN, four fingers on `NC`, outpulls XSUP once the line carries about half its current, and SUG then sits near VSS with the follower off.

The path costs 31 nA of standing current. The `startup` bench still names each unit's own `NC` net (`xdut.xarr.xu0_nc` and so on), which no longer exists in the extraction, so we ran a scratch copy of the bench whose sixteen replicas all read the shared net `xdut.xarr.nc`, through a copy of the configuration, with `signoff sim CONFIG startup --corner CORNER` on commit 18bb1e7:

| Corner | VDD ramp (us) | IREF last (us) | Slowest in the IREF case | Slowest in the VDD case |
|---|---|---|---|---|
| tt | 3.86 | 8.97 | sm_wdac 0, XPCS | C line replica |
| ss_cold | 6.47 | 10.50 | sm_wdac 0, XKB | C line replica |
| ff_hot | 2.88 | 8.66 | sm_wdac 0, XCD | C line replica |

Before the shared line the row read 12.3, 14.0 and 10.6 us, with a unit's C reference last at every corner. The C line now settles well inside the row in both cases, and the row at ss_cold is set by the weight DAC's bias, 0.5 us over the limit. The bench's replicas must be pointed at the shared net before the row can be judged by CI.

## Attempts on the revised design

Each row is the `startup` row from `signoff sim signoff/skymargin.toml startup --corner CORNER` (extracted array), in us. Every time shown is the IREF-last case, which is the larger at every corner.

| Attempt | Commit | tt | ss_cold | ff_hot | Slowest in the IREF case |
|---|---|---|---|---|---|
| 1: start-up path of the shared C line | 18bb1e7 (scratch bench) | 8.97 | 10.50 | 8.66 | sm_wdac 0 (XPCS, XKB, XCD) |
| CI run | c93af24 | 8.96 | 10.48 | 8.66 | sm_wdac 0 (XPCS, XKB, XCD) |
| 2: the DAC's kick also lifts NCAS (XSK) | 750dc39 | 8.72 | 10.15 | | sm_wdac 0, XKB at ss_cold |
| 3: pull-down on each DAC line in sm_bias | d949f47 | 7.94 | 9.95 | 7.60 | C line replica (xrep_nc) |

Attempt 2 gained only 0.3 us. Printing the nodes of DAC 0 every 0.5 us after IREF stepped on at ss_cold (a scratch copy of the bench's deck that runs the IREF case alone) showed why. IREF was settled within 1 us, but IB_DAC0 fell from VDD (1.62 V) to its level of 0.57 V only 7.5 us after IREF, at about 0.15 V/us. The line carries 163 DAC units of W=1 L=8 pMOS gate (about 1300 um2), and only the 0.5 uA output of sm_bias pulls it down. While IB sits at VDD, XSUP is off, so the DAC's own start-up path cannot act before the line arrives. CREF, PC and NCAS then settled within 2.5 us.

Attempt 3 adds a pull-down to each DAC line in sm_bias. A detector of eight DAC units (gate on the line) pulls its node KD up once the line is near its level, and an IREF copy of about 20 nA pulls KD down before that. While KD is low, a small pMOS switch from the line passes another 1 uA from a copy of IREF. The path is off in operation and costs the four detectors about 0.11 uA (`blk_bias` at tt reads 0.90 uA of own supply current against 0.79 uA, with the same output error of 0.47%), and `power` at tt reads 259.34 uW against 259.14 uW. With IREF absent the pull-down carries no current, so a missing reference still leaves the DACs off.

The row is now met at every corner, with 0.05 us of margin at ss_cold, where the array's C line replica is last. The weight DAC no longer sets it at any corner.
