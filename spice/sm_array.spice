.subckt sm_array VDD VSS A0PP A0NN A0PN A0NP A1PP A1NN A1PN A1NP A2PP A2NN A2PN A2NP A3PP A3NN A3PN A3NP IB OUTP OUTN

* UNIT BIAS
XPB IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 1 uA in 8 fingers of 125 nA
XPC NB IB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 1 uA copy into the nMOS reference
XNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 8 unit fingers against the 16 of XNS
XNS IBU NB VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=16 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ 2 uA into the shared unit bias line, 125 nA a unit

* C LINE START-UP
* NC carries about 4700 um2 of gate and charges from 2 uA alone. While the line is low
* XSUP holds SUG high and the follower XSUC lifts NC. XSUN, a copy of half a diode slice,
* outpulls XSUP once NC carries about half its current, and SUG then sits near VSS.
XSUP SUG IBU VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units
XSUN SUG NC VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=4 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ four units in operation
XSUC VDD SUG NC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 10 uA of kick

* MULTIPLIERS
* Every unit's bias diode and C reference slice sit on the shared lines IBU and NC, so a
* node that swings in one unit is held by the gate capacitance and diodes of all sixteen.
* channel 0
XU0 VDD VSS A0PP IBU NC OUTN sm_sac
XU1 VDD VSS A0NN IBU NC OUTN sm_sac
XU2 VDD VSS A0PN IBU NC OUTP sm_sac
XU3 VDD VSS A0NP IBU NC OUTP sm_sac
* channel 1
XU4 VDD VSS A1PP IBU NC OUTN sm_sac
XU5 VDD VSS A1NN IBU NC OUTN sm_sac
XU6 VDD VSS A1PN IBU NC OUTP sm_sac
XU7 VDD VSS A1NP IBU NC OUTP sm_sac
* channel 2
XU8 VDD VSS A2PP IBU NC OUTN sm_sac
XU9 VDD VSS A2NN IBU NC OUTN sm_sac
XU10 VDD VSS A2PN IBU NC OUTP sm_sac
XU11 VDD VSS A2NP IBU NC OUTP sm_sac
* channel 3
XU12 VDD VSS A3PP IBU NC OUTN sm_sac
XU13 VDD VSS A3NN IBU NC OUTN sm_sac
XU14 VDD VSS A3PN IBU NC OUTP sm_sac
XU15 VDD VSS A3NP IBU NC OUTP sm_sac

* LOADS
XRP1 VDD RP1 VSS sky130_fd_pr__res_high_po w=1 l=29.6 $ four segments of about 9.8 kOhm, R_L = 39 kOhm for 280 mV of full scale
XRP2 RP1 RP2 VSS sky130_fd_pr__res_high_po w=1 l=29.6
XRP3 RP2 RP3 VSS sky130_fd_pr__res_high_po w=1 l=29.6
XRP4 RP3 OUTP VSS sky130_fd_pr__res_high_po w=1 l=29.6
XRN1 VDD RN1 VSS sky130_fd_pr__res_high_po w=1 l=29.6 $ matched to the OUTP load
XRN2 RN1 RN2 VSS sky130_fd_pr__res_high_po w=1 l=29.6
XRN3 RN2 RN3 VSS sky130_fd_pr__res_high_po w=1 l=29.6
XRN4 RN3 OUTN VSS sky130_fd_pr__res_high_po w=1 l=29.6

.ends
