.subckt sm_sac VDD VSS A IB NC OUT

* BIAS REFERENCE
XPB IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 125 nA reference, 8 unit fingers of 15.6 nA

* INPUT COPIES
XPA A A VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a up to 1 uA plus the standing sink, L=4 because its error moves all three copies alike
XPA1 NA1 A VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ spline 1 copy of a
XPA2 NA2 A VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ spline 2 copy of a
XPA3 NA3 A VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ spline 3 copy of a
* A diode that carries nothing discharges hyperbolically and holds h up for microseconds,
* so A keeps a 94 nA standing sink, taken off again in the input branches below.
XNA A NC VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=4 nf=6 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ 6 units of the C reference

* SPLINE OFFSETS
* The input copies carry a plus the standing sink, so an input branch whose offset equals
* the standing sink needs no source of its own.
* The levels were refitted about 7 units under the first fit, which halves h(0). A shift
* common to every branch cancels in the quarter-square sum.
XNO2 NA2 NC VSS VSS sky130_fd_pr__nfet_01v8 W=7 L=4 nf=7 ad=2.03 as=2.03 pd=14.6 ps=14.6 $ O2 = 7 units under the standing sink
XNO3 NA3 NC VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ O3 = 8 units under the standing sink
XPR1 NR1 IB VDD VDD sky130_fd_pr__pfet_01v8 W=30 L=2 nf=30 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ r + O1 = 30 units
XPR2 NR2 IB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 nf=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ r + O2 = 16 units
XPR3 NR3 IB VDD VDD sky130_fd_pr__pfet_01v8 W=19 L=2 nf=19 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ r + O3 = 19 units

* MARGIN LOOP
XMA1 NA1 S VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks h, lvt for headroom at ss_cold, L=3 for match within the S time budget
XMA2 NA2 S VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA3 NA3 S VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR1 NR1 S VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 NR2 S VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3 NR3 S VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDA1 NA1 NA1 S VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rectifier, short L for a fast turn-on
XDA2 NA2 NA2 S VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDA3 NA3 NA3 S VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDR1 NR1 NR1 S VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDR2 NR2 NR2 S VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDR3 NR3 NR3 S VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BRANCH CLAMPS
* Each clamp holds its node a little under the rectifier's turn-on, so a branch that turns
* off swings by about half a volt instead of falling to VSS. The step still couples into IB,
* NC and A through the gate-drain capacitance of its sources. The shared lines spread it over
* sixteen units but recover with the time constant of one unit's diode and gate, since every
* unit adds both in the same ratio. On the drawn array every branch node carries about 45 fF
* of wiring, so the clamp level sets how much charge a branch must move when it turns on or off.
XCA1 VDD VG NA1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum gate on VG
XCA2 VDD VG NA2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCA3 VDD VG NA3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCR1 VDD VG NR1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCR2 VDD VG NR2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCR3 VDD VG NR3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CLAMP GATE
* VG is a clamp and a rectifier stacked on S, each eight fingers wide for a quarter unit a
* finger, so a clamp that carries its branch's deficit holds the node just under the
* rectifier's turn-on at every corner and every h. The stack's two units lower C by about 4%,
* alike in every unit.
XPG VG IB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, so VG charges and follows S quickly
XGC VG VG NG VSS sky130_fd_pr__nfet_01v8_lvt W=3.36 L=0.5 nf=8 ad=0.97 as=0.97 pd=7.3 ps=7.3 $ copy of a clamp
XGD NG NG S VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of a rectifier

* HYPER-PARAMETER C
* NC is one line for the whole array. Each unit keeps its own slice of the reference diode
* beside its C sink, so C is set against the unit's own VSS.
XPC NC IB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 125 nA into the shared C reference
XNCR NC NC VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ reference diode slice, 8 unit fingers
XNC S NC VSS VSS sky130_fd_pr__nfet_01v8 W=45 L=4 nf=45 ad=13.1 as=13.1 pd=90.6 ps=90.6 $ C = 45 units, 703 nA

* AFFINE REMOVAL AND OUTPUT COPY x8
* The gain-8 copy hangs on S itself and the affine part is taken off below the cascode, so h
* passes one matched copy on its way to OUT and no slow mirror node sits in the signal path.
XMH OC S VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=3 nf=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 h, same finger as the branch sinks
XPT OC IB VDD VDD sky130_fd_pr__pfet_01v8 W=34 L=2 nf=34 ad=9.86 as=9.86 pd=68.58 ps=68.58 $ 34 units, 8 h(0) less about 300 nA left standing
XNK OUT VC OC VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output cascode, holds OC against a 0.6 V load swing

* CASCODE BIAS
XPK VC IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 62 nA
XNK1 VC VC VK VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two diodes put OC near 0.25 V above a saturated copy
XNK2 VK VK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends
