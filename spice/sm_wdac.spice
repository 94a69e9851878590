.subckt sm_wdac VDD VSS B0 B1 B2 B3 IB WP1 WP2 WN1 WN2

* Every MP branch stays active, so h = (sum of branch currents - C)/3 is linear in the
* currents, and bit i adds 2^i units to each of the three spline branches alike so that
* none rectifies. The compressive region is left unused because the multiplier needs W linear.

* BIT COMPLEMENTS
* Minimum devices throughout the logic, since the bits are static.
XI0P B0N B0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI0N B0N B0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P B1N B1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1N B1N B1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P B2N B2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2N B2N B2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3P B3N B3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3N B3N B3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SWITCH DRIVERS
* The drivers pull low only to PC, so an on switch works as the cascode of its source and
* every source sees the same drain voltage as the reference, whatever the branch node does.
* Each switch has the density of the reference cascode XREFC, one finger per source unit.
XDP0P GP0 B0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP0N GP0 B0 PC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN0P GN0 B0N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN0N GN0 B0N PC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP1P GP1 B1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP1N GP1 B1 PC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN1P GN1 B1N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN1N GN1 B1N PC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP2P GP2 B2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP2N GP2 B2 PC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN2P GN2 B2N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN2N GN2 B2N PC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP3P GP3 B3N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP3N GP3 B3N PC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN3P GN3 B3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN3N GN3 B3 PC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* REFERENCE
XREF XR IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 m=48 mult=48 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 48 units at 0.5 uA for u0 = 10.4 nA, W*L for 4% unit match
XREFC IB PC XR VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 m=48 mult=48 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode, same density as every switch

* CASCODE GATE PC
* A long, narrow diode runs at over ten times the reference's inversion level, which puts PC
* near IB - 0.2 V and leaves the unit sources 0.2 V of drain voltage at every corner.
XPCD PC PC VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W/L 1/38 at 3 u0, sets 0.2 V below IB
XPCS PC CREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 u0 from the C reference

* The diode holds PC through about 1 MOhm, so the wire load to VSS alone would move PC by
* 8 mV against VDD at 1 MHz of supply ripple and modulate every unit's 0.2 V of drain voltage.
XCPC VDD PC sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ about 0.2 pF, PC follows VDD

* START-UP
* Every current into PC's sink passes a PC-gated cascode, so a dead block holds PC high.
* SUG rises while C carries nothing and XSU pulls PC down until the C reference conducts.
XSUP SUG IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 u0 once biased, so the kick lasts until C reaches 2/3
XSUN SUG CREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 u0 once C conducts, outpulls XSUP by half
XSU PC SUG VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off below 0.1 V on its gate
* CREF carries 1.2 pF of gate, so SUG also lifts it directly and the reference only trims it.
XSC VDD SUG CREF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ follower, off once SUG falls
* NCAS carries the gates of every nMOS cascode and clamp and is otherwise charged by 2 u0
* alone, so the same kick lifts it while SUG is high.
XSK VDD SUG NCAS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ follower, off once SUG falls

* STEERED OFFSETS
XS01 T01 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 0, 1 u0 into branch 1
XS02 T02 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 0, 1 u0 into branch 2
XS03 T03 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 0, 1 u0 into branch 3
XS11 T11 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 1, 2 u0 into branch 1
XS12 T12 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 1, 2 u0 into branch 2
XS13 T13 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 1, 2 u0 into branch 3
XS21 T21 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 2, 4 u0 into branch 1
XS22 T22 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 2, 4 u0 into branch 2
XS23 T23 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 2, 4 u0 into branch 3
XS31 T31 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 3, 8 u0 into branch 1
XS32 T32 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 3, 8 u0 into branch 2
XS33 T33 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 3, 8 u0 into branch 3
XWP01 NP1 GP0 T01 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWN01 NN1 GN0 T01 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWP02 NP2 GP0 T02 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWN02 NN2 GN0 T02 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWP03 NP3 GP0 T03 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWN03 NN3 GN0 T03 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWP11 NP1 GP1 T11 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWN11 NN1 GN1 T11 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWP12 NP2 GP1 T12 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWN12 NN2 GN1 T12 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWP13 NP3 GP1 T13 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWN13 NN3 GN1 T13 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWP21 NP1 GP2 T21 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWN21 NN1 GN2 T21 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWP22 NP2 GP2 T22 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWN22 NN2 GN2 T22 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWP23 NP3 GP2 T23 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWN23 NN3 GN2 T23 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWP31 NP1 GP3 T31 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWN31 NN1 GN3 T31 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWP32 NP2 GP3 T32 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWN32 NN2 GN3 T32 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWP33 NP3 GP3 T33 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWN33 NN3 GN3 T33 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STANDING CURRENTS
* The negative core gets one unit more a branch, so it sees 16 - u against the positive
* core's u and both cores hold equal totals at code 0.
XBP1 AP1 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 u0: h0 = 2 u0 with 3 u0 of excess
XCP1 NP1 PC AP1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 m=5 mult=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode
XBP2 AP2 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP2 NP2 PC AP2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 m=5 mult=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBP3 AP3 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP3 NP3 PC AP3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 m=5 mult=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBN1 AN1 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 6 u0: 5 standing and the extra unit
XCN1 NN1 PC AN1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 m=6 mult=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBN2 AN2 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCN2 NN2 PC AN2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 m=6 mult=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBN3 AN3 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCN3 NN3 PC AN3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 m=6 mult=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HYPER-PARAMETER C
XCR CRA IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 m=9 mult=9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 9 u0, so CREF settles in 0.5 us after start-up
XCRC CREF PC CRA VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 m=9 mult=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCD CREF CREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=16 for match and low DIBL against the sinks, 1:1 with C
XCP SP CREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ C of the positive core, 9 u0
XCN SN CREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ C of the negative core, 9 u0

* NMOS CASCODE GATE
XKR NCAS IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 u0, bias only
XKT NCAS NCAS KMID VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ density near the cascodes' own
XKB KMID KMID VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L=8 lifts KMID and so the sink drains

* POSITIVE MP CORE
XMP1 KP1 SP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks h, lvt for headroom at ss_cold, L=8 for match
XMP2 KP2 SP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 KP3 SP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQP1 NP1 NCAS KP1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ cascode, matches the copies' drain voltage
XQP2 NP2 NCAS KP2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XQP3 NP3 NCAS KP3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRP1 NP1 NP1 SP VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ rectifier, lvt for headroom at ss_cold
XRP2 NP2 NP2 SP VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRP3 NP3 NP3 SP VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NEGATIVE MP CORE
* Same devices as the positive core.
XMN1 KN1 SN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 KN2 SN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 KN3 SN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQN1 NN1 NCAS KN1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XQN2 NN2 NCAS KN2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XQN3 NN3 NCAS KN3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRN1 NN1 NN1 SN VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRN2 NN2 NN2 SN VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRN3 NN3 NN3 SN VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BRANCH CLAMPS
* A core whose code falls by many units cuts its rectifiers off, and its sinks then pull the
* branch nodes to VSS. Each clamp holds its node about one lvt Vgs below NCAS until h has
* followed, so the rectifiers take over at once instead of after a slow recharge. It is off
* in steady state.
XZP1 VDD NCAS NP1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XZP2 VDD NCAS NP2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XZP3 VDD NCAS NP3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XZN1 VDD NCAS NN1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XZN2 VDD NCAS NN2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XZN3 VDD NCAS NN3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT COPIES
* Each copy sinks 3h and a pedestal source returns 3 h0 = 6 u0, so its pin sinks 3(h - h0).
XOP1 QP1 SP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gain 3, same unit as the branch sinks
XEP1 EP1 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pedestal 3 h0 = 6 u0
XFP1 QP1 PC EP1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 m=6 mult=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP1 WP1 NCAS QP1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 nf=1 m=3 mult=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ output cascode, three branch cascodes
XOP2 QP2 SP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEP2 EP2 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFP2 QP2 PC EP2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 m=6 mult=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP2 WP2 NCAS QP2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 nf=1 m=3 mult=3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XON1 QN1 SN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEN1 EN1 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFN1 QN1 PC EN1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 m=6 mult=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN1 WN1 NCAS QN1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 nf=1 m=3 mult=3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XON2 QN2 SN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEN2 EN2 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFN2 QN2 PC EN2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 m=6 mult=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN2 WN2 NCAS QN2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 nf=1 m=3 mult=3 ad=0.145 as=0.145 pd=1.58 ps=1.58

* WIRE LOADS
CWSP SP VSS 5f $ gate line of nine sinks
CWSN SN VSS 5f $ gate line of nine sinks
CWIB IB VSS 10f $ bias line across the block
CWPC PC VSS 10f $ cascode line across the block
CWNC NCAS VSS 5f
.ends
