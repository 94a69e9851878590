# sm_sac: rectified branches disturbed the unit's bias lines

The `settling` bench read 489 ns at tt, 481 ns at ss_cold and 520 ns at ff_hot against the 200 ns row. The earlier work on this row is in the note on starved nodes. A node-by-node run of the settling deck at tt showed that every unit's margin loop itself settles within about 100 ns, and that the output then creeps by 25 to 40 mV over a microsecond. The creep follows two gate lines inside each unit:

- NC, the C reference line (about 2.2 pF of gate behind a 125 nA diode, a time constant near 600 ns).
- IB, the unit bias line (about 2 pF of pfet gate behind the unit's own 125 nA diode).

When a branch of the margin loop rectifies off, its node falls from about 1.05 V to within 50 mV of VSS, and when it turns on it returns. The drain-gate capacitance of the branch's sources carries that 1 V step into NC (through XNO2, XNO3 and XNA) and into IB (through XPR1 to XPR3). At tt the step moved IB of a unit going from a = 1 to a = 0.5 by 3.6 mV, about 10% of every pfet source in that unit, and NC by about 1 mV. Both lines then recover with their own slow time constants.

## Attempts

Each attempt was run with the settling deck at tt (scratch copy of `benches/settling.sp` with the kit's corner header, same stimulus and measurement) unless a corner is named.

| Attempt | Change | Settling |
|---|---|---|
| 0 | design as found | 485 ns |
| 1 | gain-8 copy moved onto S, P and Y removed (kept, for offset) | 483 ns |
| 2 | ideal 100 pF on NC and on every IB line, diagnosis only | 119 ns |
| 3 | branch clamps (XCA1 to XCA3, XCR1 to XCR3) | 155 ns tt, 202 ns ss_cold |
| 4 | clamps and one bias line shared by all sixteen units | 150 ns tt, 180 ns ss_cold |
| 5 | attempt 4 with the margin-loop sinks and the output copy at L=4 | 158 ns tt, 177 ns ss_cold, 212 ns ff_hot |
| 6 | attempt 4 with the sinks and output copy at L=3 | 155 ns tt, 176 ns ss_cold, 137 ns ff_hot |

Attempt 2 located the cause: with NC alone held ideal the deck read 130 ns. A clamp is a minimum nfet from VDD to the branch node with its gate on VC. It holds a rectified node about 0.7 V below VC (0.55 V at tt), where the rectifier passes well under 1 nA, and it is off while the branch conducts. The node now swings by 0.5 V instead of 1 V, and it returns from a level close to its working point.

Sharing the bias line (attempt 4) puts the sixteen unit diodes in parallel, so units that turn branches on and units that turn them off disturb the line in opposite directions. It also removes each unit's own bias error from the offset budget.

The longer sinks of attempt 5 doubled the gate load on S. At ff_hot the output then overshot its band by about 1 mV for 200 ns, so L=3 is the longest that keeps S within the settling budget at every corner.

## Results

The design keeps attempt 6. With `signoff sim signoff/skymargin.toml settling --corner CORNER` the bench reads:

| Corner | Settling |
|---|---|
| tt | 154.6 ns |
| ss_cold | 176.4 ns |
| ff_hot | 137.4 ns |

With the macro settled inside its windows, `system` reads 1.83% at tt and 3.18% at ss_cold (was 18.7%), with calibration in 14 cycles.

## Cost

A clamp conducts only while its branch is rectified, and then it carries the difference between h and the branch's own source. At the full-scale MAC points four units sit at a = 1, with their three reference branches off, and four at a = 0, with their input branches off. The clamps then draw about 5.5 uA, and `power` at tt reads 289.7 uW against 280 uW before (limit 260 uW). A clamp level nearer VSS would let the sinks enter triode and draw less, but it gives back most of the swing that the clamp removes.
