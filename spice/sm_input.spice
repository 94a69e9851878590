.subckt sm_input VDD VSS IN IB XP1 XP2 XN1 XN2

* IB DIODE
XPD IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ five units of 0.1 uA, L=4 for low CLM

* CASCODE BIAS
* A long regular-Vt diode sits about 0.3 V above the lvt cascodes, which sets V(IN) and the copy Vds.
XPB VBC IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units, 0.2 uA
XDB VBC VBC VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16.0 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, puts IN near 0.3 V
XCB VBC VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ about 0.2 pF on the cascode line

* REGULATED INPUT
* The mirror unit on LOOP is lvt W=0.8 L=4.8, about 2.8 mV of threshold sigma. Its gate sets the
* input loop's crossing, and at 4 um2 it keeps that near 9 MHz with 48 degrees of margin. It stays
* lvt because the start-up bench probes XMD as an lvt device.
* The standing current enters at the loop node and leaves through the mirror, so every copy
* carries k*(I_pix + 1.6 uA) and the standing part is taken off again at the outputs.
XPY LOOP IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 units, 1.6 uA standing current
XMC LOOP VBC IN VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for gm at 0.4 to 1.2 uA, sets the input conductance
XMI IN LOOP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.8 L=4.8 nf=1 m=3 mult=3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ three of the four mirror units, drain on IN
XKD LOOP VBC DD VSS sky130_fd_pr__nfet_01v8_lvt W=1.6 L=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ cascode at the copy cascode density, holds the diode unit at the copies' Vds
XMD DD LOOP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.8 L=4.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ diode unit, sets the loop gain to 3
CWL LOOP VSS 5f $ wire load, mirror gate line
CWI IN VSS 5f $ wire load, input

* POSITIVE COPIES
XMXP1 SXP1 LOOP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.8 L=4.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ one unit, k = 1/4 of the mirror
XKXP1 XP1 VBC SXP1 VSS sky130_fd_pr__nfet_01v8_lvt W=1.6 L=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ cascode at the input cascode density
XPCXP1 XP1 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 units, cancels k times the standing current
XMXP2 SXP2 LOOP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.8 L=4.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ one unit, k = 1/4 of the mirror
XKXP2 XP2 VBC SXP2 VSS sky130_fd_pr__nfet_01v8_lvt W=1.6 L=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ cascode at the input cascode density
XPCXP2 XP2 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 units, cancels k times the standing current

* NEGATIVE COPIES
* The difference node takes k*(2 uA + 1.6 uA) from VDD and gives the copy of the input to the
* mirror, so its diode carries k*(2 uA - I_pix).
* Two of the eleven units keep 0.2 uA in the difference diode when the pixel reaches 2 uA,
* so the negative copies never start from zero. XPCXN1 and XPCXN2 give that current back.
XPZ DIFF IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 m=11 mult=11 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 9 units for k*(2 uA + 1.6 uA), 2 standing
XMZ SZ LOOP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.8 L=4.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ one unit, k = 1/4 of the mirror
XKZ DIFF VBC SZ VSS sky130_fd_pr__nfet_01v8_lvt W=1.6 L=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ cascode at the input cascode density
XKN DIFF VBC DN VSS sky130_fd_pr__nfet_01v8_lvt W=1.6 L=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ cascode, holds the diode at the copy Vds
XMN DN DIFF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, same unit as its copies, regular Vt at 6 um2
XMXN1 SXN1 DIFF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 copy of the difference, its mismatch goes straight into the unit input
XKXN1 XN1 VBC SXN1 VSS sky130_fd_pr__nfet_01v8_lvt W=1.6 L=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ cascode
XMXN2 SXN2 DIFF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 copy of the difference, its mismatch goes straight into the unit input
XKXN2 XN2 VBC SXN2 VSS sky130_fd_pr__nfet_01v8_lvt W=1.6 L=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ cascode
XPCXN1 XN1 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cancels the standing units
XPCXN2 XN2 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cancels the standing units
CWD DIFF VSS 3f $ wire load

.ends sm_input
