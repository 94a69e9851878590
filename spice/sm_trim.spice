.subckt sm_trim VDD VSS T0 T1 T2 T3 T4 DONE IB OUTP OUTN

* BIT COMPLEMENTS
* Minimum inverters, since the bits are static during a trial.
XIT0P T0N T0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT0N T0N T0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT1P T1N T1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT1N T1N T1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT2P T2N T2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT2N T2N T2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT3P T3N T3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT3N T3N T3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT4P T4N T4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT4N T4N T4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIDONEP DONEN DONE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIDONEN DONEN DONE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* IB DIODE
* The trim unit I_T is 12/12.5 of IB over 10 reference units, 48 nA, which keeps the step
* under 1.5% of the lower full scale of the shared-C-line array (about 21.5% of range at tt).
* Each 2 um finger of XPR adds 4 nA to I_T.
XPD IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=2 nf=12 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 12 units of 2 um, L=2 for matching
XPDH IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half unit, so IB of 0.5 uA keeps 40 nA a unit

* REFERENCE
XPR NG IB VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=2 nf=12 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 12 of 12.5 units, 0.48 uA into the reference
XR NG NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=8 nf=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ten DAC units share 0.48 uA

* CASCODE BIAS
* A unit diode under a cascode diode puts each unit at Vds = Vgs, the same as the reference.
* As the S-AC units start they hold OUTP and OUTN near VSS for about 3 us, and the steering
* tails kick the cascode line through the cascode gates. Four units feed a diode stack four
* times as wide, at the units' own density, so the line recovers 1.7 us sooner than with one.
XPC NC IB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units, 160 nA
XCC NC NC NB VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four unit cascodes wide
XCB NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four DAC units wide
XCAPG NG VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ about 0.2 pF, holds the unit gates during switching
XCAPC NC VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ about 0.2 pF on the cascode line
CWG NG VSS 5f $ wire load, gate line across 32 units
CWC NC VSS 5f $ wire load, cascode line across 32 units

* UNIT SINKS
XU0_0 A0 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, W*L=8 for about 4% match at 48 nA
XK0_0 TAIL0 NC A0 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, short for headroom
XU1_0 A1 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK1_0 TAIL1 NC A1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU1_1 A2 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK1_1 TAIL1 NC A2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_0 A3 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2_0 TAIL2 NC A3 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_1 A4 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2_1 TAIL2 NC A4 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_2 A5 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2_2 TAIL2 NC A5 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_3 A6 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2_3 TAIL2 NC A6 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_0 A7 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK3_0 TAIL3 NC A7 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_1 A8 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK3_1 TAIL3 NC A8 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_2 A9 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK3_2 TAIL3 NC A9 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_3 A10 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK3_3 TAIL3 NC A10 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_4 A11 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK3_4 TAIL3 NC A11 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_5 A12 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK3_5 TAIL3 NC A12 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_6 A13 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK3_6 TAIL3 NC A13 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_7 A14 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK3_7 TAIL3 NC A14 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_0 A15 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK4_0 TAIL4 NC A15 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_1 A16 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK4_1 TAIL4 NC A16 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_2 A17 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK4_2 TAIL4 NC A17 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_3 A18 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK4_3 TAIL4 NC A18 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_4 A19 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK4_4 TAIL4 NC A19 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_5 A20 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK4_5 TAIL4 NC A20 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_6 A21 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK4_6 TAIL4 NC A21 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_7 A22 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK4_7 TAIL4 NC A22 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_8 A23 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK4_8 TAIL4 NC A23 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_9 A24 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK4_9 TAIL4 NC A24 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_10 A25 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK4_10 TAIL4 NC A25 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_11 A26 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK4_11 TAIL4 NC A26 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_12 A27 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK4_12 TAIL4 NC A27 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_13 A28 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK4_13 TAIL4 NC A28 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_14 A29 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK4_14 TAIL4 NC A29 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_15 A30 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK4_15 TAIL4 NC A30 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUD A31 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKD TAILD NC A31 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STEERING PAIRS
XSP0 OUTP T0 TAIL0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch for 1 units
XSN0 OUTN T0N TAIL0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP1 OUTP T1 TAIL1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch for 2 units
XSN1 OUTN T1N TAIL1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP2 OUTP T2 TAIL2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch for 4 units
XSN2 OUTN T2N TAIL2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP3 OUTP T3 TAIL3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch for 8 units
XSN3 OUTN T3N TAIL3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP4 OUTP T4 TAIL4 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch for 16 units
XSN4 OUTN T4N TAIL4 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The search unit stays steered to VDD after DONE so the gate line does not step.
XSDN OUTN DONEN TAILD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch for one unit
XSDV VDD DONE TAILD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CWP OUTP VSS 5f $ wire load, output bus
CWN OUTN VSS 5f

.ends sm_trim
