skymargin model characterisation of the S-AC unit, the loads and the output node
.include model_setup.spi

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
iref 0 IREF DC 1u
riref IREF 0 100meg
ciref IREF 0 1p
xbias VDD 0 IREF IB_IN0 IB_IN1 IB_IN2 IB_IN3 IB_DAC0 IB_DAC1 IB_DAC2 IB_DAC3 IB_ARR IB_TRIM sm_bias

vhold0 IB_IN0 0 {hold_output}
vhold1 IB_IN1 0 {hold_output}
vhold2 IB_IN2 0 {hold_output}
vhold3 IB_IN3 0 {hold_output}
vhold4 IB_DAC0 0 {hold_output}
vhold5 IB_DAC1 0 {hold_output}
vhold6 IB_DAC2 0 {hold_output}
vhold7 IB_DAC3 0 {hold_output}
vhold8 IB_TRIM 0 {hold_output}

* S-AC UNIT IN THE ARRAY
* Unit 0 (input A0PP, output OUTN) is swept while the other fifteen hold a fixed input, so
* its output is I(OUTN) less 7/8 of I(OUTP). The array carries its own bias chain.
isweep A0PP 0 DC 0
ifix1 A0NN 0 DC {afixed}
ifix2 A0PN 0 DC {afixed}
ifix3 A0NP 0 DC {afixed}
ifix4 A1PP 0 DC {afixed}
ifix5 A1NN 0 DC {afixed}
ifix6 A1PN 0 DC {afixed}
ifix7 A1NP 0 DC {afixed}
ifix8 A2PP 0 DC {afixed}
ifix9 A2NN 0 DC {afixed}
ifix10 A2PN 0 DC {afixed}
ifix11 A2NP 0 DC {afixed}
ifix12 A3PP 0 DC {afixed}
ifix13 A3NN 0 DC {afixed}
ifix14 A3PN 0 DC {afixed}
ifix15 A3NP 0 DC {afixed}
vsacp SACP 0 {hold_output}
vsacn SACN 0 {hold_output}
xarray VDD 0 A0PP A0NN A0PN A0NP A1PP A1NN A1PN A1NP A2PP A2NN A2PN A2NP A3PP A3NN A3PN A3NP IB_ARR SACP SACN model_unit_array

* LOAD AND OUTPUT CAPACITANCE
* One load string carries a swept current. The output node's capacitance is read at
* 1 MHz from the ADC capacitor, a second string and the comparator input in reset.
xrl1 VDD RL1 0 sky130_fd_pr__res_high_po w=1 l=29.6
xrl2 RL1 RL2 0 sky130_fd_pr__res_high_po w=1 l=29.6
xrl3 RL2 RL3 0 sky130_fd_pr__res_high_po w=1 l=29.6
xrl4 RL3 RLB 0 sky130_fd_pr__res_high_po w=1 l=29.6
iload RLB 0 DC 10u
vcap CAPN 0 DC {hold_output} AC 1
vcapm CAPM 0 {hold_output}
xcadc CAPN 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcl1 VDD CL1 0 sky130_fd_pr__res_high_po w=1 l=29.6
xcl2 CL1 CL2 0 sky130_fd_pr__res_high_po w=1 l=29.6
xcl3 CL2 CL3 0 sky130_fd_pr__res_high_po w=1 l=29.6
xcl4 CL3 CAPN 0 sky130_fd_pr__res_high_po w=1 l=29.6
vclkc CLKC 0 0
xcomp VDD 0 CAPN CAPM CLKC COMPOUT sm_comp

.save v(A0PP) i(vsacp) i(vsacn) v(RLB) v(VDD) i(vcap)
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=9
dc isweep 0 $&sac_top $&sac_step
wrdata sac.txt v(A0PP) i(vsacp) i(vsacn)
dc iload 0 $&load_top $&load_step
wrdata loads.txt v(VDD) v(RLB)
ac lin 1 $&cap_frequency $&cap_frequency
wrdata capacitance.txt i(vcap)
.endc
.end
