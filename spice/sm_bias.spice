.subckt sm_bias VDD VSS IREF IB_IN0 IB_IN1 IB_IN2 IB_IN3 IB_DAC0 IB_DAC1 IB_DAC2 IB_DAC3 IB_ARR IB_TRIM

* REFERENCE BRANCH
* IREF is the mirror gate line, so V(IREF) is one lvt Vgs at 1 uA
XMR0 NR IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt W/L=4 in weak inversion keeps V(IREF) near 0.51 V at ss_cold
XMC0 IREF NC NR VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same cascode as the outputs, so every mirror device sees the same Vds

* CASCODE BIAS
XMP0 PD IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger at twice the length, about 0.4 uA
XMP1 PD PD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for low Vsg at ss_cold
XMP2 NC PD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy into the cascode bias diode
* The regular-Vt diode sits about 0.19 V above the lvt cascode Vgs at every corner, which sets the mirror Vds.
XMD0 NC NC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same current density as a W=1 L=1 diode at 1 uA

* DECOUPLING
XCG IREF VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ about 0.2 pF, a larger one delays every output when IREF arrives last
XCC NC VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ about 0.2 pF, charged by 0.4 uA within 0.6 us
XCP VDD PD sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ about 0.2 pF on the pMOS line
CWG IREF VSS 10f $ wire load, gate line to ten outputs
CWC NC VSS 10f $ wire load, cascode line to ten outputs
CWP PD VSS 2f $ wire load

* OUTPUT MIRRORS
XM1 N1 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger of the reference, 0.5 uA
XC1 IB_IN0 NC N1 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode at the density of the full ones
XM2 N2 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2 IB_IN1 NC N2 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 N3 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC3 IB_IN2 NC N3 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 N4 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC4 IB_IN3 NC N4 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 N5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC5 IB_DAC0 NC N5 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 N6 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC6 IB_DAC1 NC N6 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7 N7 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC7 IB_DAC2 NC N7 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 N8 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC8 IB_DAC3 NC N8 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9 N9 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 with the reference
XC9 IB_ARR NC N9 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, output down to 0.3 V
XM10 N10 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC10 IB_TRIM NC N10 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DAC LINE PULL-DOWN
* Each DAC line carries about 1300 um2 of pMOS gate, which the 0.5 uA output alone pulls
* from VDD to its level in about 7 us after a late IREF. A detector of eight DAC units holds
* KD high once the line is biased. Until then KD sits low and XKS adds 1 uA of IREF's copy
* to the line. The extra path is off in operation and costs the detectors' 20 nA each.
XKD0 KD0 IB_DAC0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight DAC units, about 80 nA once the line is biased
XKP0 KD0 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=6 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 20 nA
XKS0 KB0 KD0 IB_DAC0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKM0 KB0 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA while the switch is on
XKD1 KD1 IB_DAC1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKP1 KD1 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=6 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XKS1 KB1 KD1 IB_DAC1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKM1 KB1 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKD2 KD2 IB_DAC2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKP2 KD2 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=6 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XKS2 KB2 KD2 IB_DAC2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKM2 KB2 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKD3 KD3 IB_DAC3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKP3 KD3 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=6 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XKS3 KB3 KD3 IB_DAC3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKM3 KB3 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends sm_bias
