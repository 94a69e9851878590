.subckt sm_comp VDD VSS INP INN CLKC OUT

* TAIL AND INPUT PAIR
XM0 tail CLKC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small tail keeps the integration slow and the supply charge low
XM1 dp INP tail VSS sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ channel charge sets most of the supply current, 10 um2 leaves room for the latch
XM2 dn INN tail VSS sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* REGENERATIVE LATCH
XM3 lp ln dp VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um2, its mismatch reaches the input before regeneration
XM4 ln lp dn VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 lp ln VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ acts after the nMOS pair has resolved, so it stays small
XM6 ln lp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PRECHARGE
XM7 lp CLKC VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 50 ns of reset is ample
XM8 ln CLKC VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM9 dp CLKC VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM10 dn CLKC VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NAND SR LATCH
XM11 q lp VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic device
XM12 q qb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM13 q qb sq VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM14 sq lp VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM15 qb ln VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM16 qb q VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM17 qb q sqb VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM18 sqb ln VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT BUFFER
XM19 OUT qb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nMOS for even edges
XM20 OUT qb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic device

* WIRE LOADS
Cwdp dp VSS 2f
Cwdn dn VSS 2f
Cwlp lp VSS 3f
Cwln ln VSS 3f
Cwq q VSS 2f
Cwqb qb VSS 2f
Cwout OUT VSS 5f

.ends
