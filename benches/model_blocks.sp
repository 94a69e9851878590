skymargin model characterisation of the bias, input, weight DAC and trim blocks
.include model_setup.spi

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
iref 0 IREF DC 1u
riref IREF 0 100meg
ciref IREF 0 1p
xbias VDD 0 IREF IB_IN0 IB_IN1 IB_IN2 IB_IN3 IB_DAC0 IB_DAC1 IB_DAC2 IB_DAC3 IB_ARR IB_TRIM sm_bias

* SWEEP INDEX
* Index k sets the trim code k, the pixel current 2 uA * k/31 and the weight code
* (k + 8) mod 16 - 8, so that one sweep visits every code of both DACs twice.
vindex INDEX 0 0
rindex INDEX 0 1meg
bweight WCODE 0 V = v(INDEX) - 16*floor((v(INDEX) + 8.5)/16)
rweight WCODE 0 1meg
bw0 B0 0 V = {vdd}*(floor((v(WCODE) + 16*(v(WCODE) < -0.5) + 0.5)/1) - 2*floor((v(WCODE) + 16*(v(WCODE) < -0.5) + 0.5)/2))
bw1 B1 0 V = {vdd}*(floor((v(WCODE) + 16*(v(WCODE) < -0.5) + 0.5)/2) - 2*floor((v(WCODE) + 16*(v(WCODE) < -0.5) + 0.5)/4))
bw2 B2 0 V = {vdd}*(floor((v(WCODE) + 16*(v(WCODE) < -0.5) + 0.5)/4) - 2*floor((v(WCODE) + 16*(v(WCODE) < -0.5) + 0.5)/8))
bw3 B3 0 V = {vdd}*(floor((v(WCODE) + 16*(v(WCODE) < -0.5) + 0.5)/8) - 2*floor((v(WCODE) + 16*(v(WCODE) < -0.5) + 0.5)/16))
bt0 T0 0 V = {vdd}*(floor((v(INDEX) + 0.5)/1) - 2*floor((v(INDEX) + 0.5)/2))
bt1 T1 0 V = {vdd}*(floor((v(INDEX) + 0.5)/2) - 2*floor((v(INDEX) + 0.5)/4))
bt2 T2 0 V = {vdd}*(floor((v(INDEX) + 0.5)/4) - 2*floor((v(INDEX) + 0.5)/8))
bt3 T3 0 V = {vdd}*(floor((v(INDEX) + 0.5)/8) - 2*floor((v(INDEX) + 0.5)/16))
bt4 T4 0 V = {vdd}*(floor((v(INDEX) + 0.5)/16) - 2*floor((v(INDEX) + 0.5)/32))
vdone DONE 0 {vdd}

* INPUT STAGES AND WEIGHT DACS, OUTPUTS HELD AT THE UNIT INPUT VOLTAGE
bpix0 0 IN0 I = 2e-6*v(INDEX)/31
rcol0 IN0 0 50meg
ccol0 IN0 0 1p
xin0 VDD 0 IN0 IB_IN0 XP1_0 XP2_0 XN1_0 XN2_0 sm_input
xdac0 VDD 0 B0 B1 B2 B3 IB_DAC0 WP1_0 WP2_0 WN1_0 WN2_0 sm_wdac
vxp1_0 XP1_0 0 {unit_input}
vxp2_0 XP2_0 0 {unit_input}
vxn1_0 XN1_0 0 {unit_input}
vxn2_0 XN2_0 0 {unit_input}
vwp1_0 WP1_0 0 {unit_input}
vwp2_0 WP2_0 0 {unit_input}
vwn1_0 WN1_0 0 {unit_input}
vwn2_0 WN2_0 0 {unit_input}
bpix1 0 IN1 I = 2e-6*v(INDEX)/31
rcol1 IN1 0 50meg
ccol1 IN1 0 1p
xin1 VDD 0 IN1 IB_IN1 XP1_1 XP2_1 XN1_1 XN2_1 sm_input
xdac1 VDD 0 B0 B1 B2 B3 IB_DAC1 WP1_1 WP2_1 WN1_1 WN2_1 sm_wdac
vxp1_1 XP1_1 0 {unit_input}
vxp2_1 XP2_1 0 {unit_input}
vxn1_1 XN1_1 0 {unit_input}
vxn2_1 XN2_1 0 {unit_input}
vwp1_1 WP1_1 0 {unit_input}
vwp2_1 WP2_1 0 {unit_input}
vwn1_1 WN1_1 0 {unit_input}
vwn2_1 WN2_1 0 {unit_input}
bpix2 0 IN2 I = 2e-6*v(INDEX)/31
rcol2 IN2 0 50meg
ccol2 IN2 0 1p
xin2 VDD 0 IN2 IB_IN2 XP1_2 XP2_2 XN1_2 XN2_2 sm_input
xdac2 VDD 0 B0 B1 B2 B3 IB_DAC2 WP1_2 WP2_2 WN1_2 WN2_2 sm_wdac
vxp1_2 XP1_2 0 {unit_input}
vxp2_2 XP2_2 0 {unit_input}
vxn1_2 XN1_2 0 {unit_input}
vxn2_2 XN2_2 0 {unit_input}
vwp1_2 WP1_2 0 {unit_input}
vwp2_2 WP2_2 0 {unit_input}
vwn1_2 WN1_2 0 {unit_input}
vwn2_2 WN2_2 0 {unit_input}
bpix3 0 IN3 I = 2e-6*v(INDEX)/31
rcol3 IN3 0 50meg
ccol3 IN3 0 1p
xin3 VDD 0 IN3 IB_IN3 XP1_3 XP2_3 XN1_3 XN2_3 sm_input
xdac3 VDD 0 B0 B1 B2 B3 IB_DAC3 WP1_3 WP2_3 WN1_3 WN2_3 sm_wdac
vxp1_3 XP1_3 0 {unit_input}
vxp2_3 XP2_3 0 {unit_input}
vxn1_3 XN1_3 0 {unit_input}
vxn2_3 XN2_3 0 {unit_input}
vwp1_3 WP1_3 0 {unit_input}
vwp2_3 WP2_3 0 {unit_input}
vwn1_3 WN1_3 0 {unit_input}
vwn2_3 WN2_3 0 {unit_input}

* ARRAY BIAS
* A copy of the array's bias diode carries IB_ARR.
xparr IB_ARR IB_ARR VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=8 ad=2.32 as=2.32 pd=16.6 ps=16.6

* TRIM, OUTPUTS HELD AT THE CALIBRATION COMMON MODE
xtrim VDD 0 T0 T1 T2 T3 T4 DONE IB_TRIM TRIMP TRIMN sm_trim
vtrimp TRIMP 0 {common_mode}
vtrimn TRIMN 0 {common_mode}

.save v(INDEX) v(WCODE) i(vtrimp) i(vtrimn) i(vxp1_0) i(vxp2_0) i(vxn1_0) i(vxn2_0) i(vwp1_0) i(vwp2_0) i(vwn1_0) i(vwn2_0) i(vxp1_1) i(vxp2_1) i(vxn1_1) i(vxn2_1) i(vwp1_1) i(vwp2_1) i(vwn1_1) i(vwn2_1) i(vxp1_2) i(vxp2_2) i(vxn1_2) i(vxn2_2) i(vwp1_2) i(vwp2_2) i(vwn1_2) i(vwn2_2) i(vxp1_3) i(vxp2_3) i(vxn1_3) i(vxn2_3) i(vwp1_3) i(vwp2_3) i(vwn1_3) i(vwn2_3)
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=9
dc vindex 0 31 1
wrdata blocks_done.txt v(INDEX) v(WCODE) i(vtrimp) i(vtrimn) i(vxp1_0) i(vxp2_0) i(vxn1_0) i(vxn2_0) i(vwp1_0) i(vwp2_0) i(vwn1_0) i(vwn2_0) i(vxp1_1) i(vxp2_1) i(vxn1_1) i(vxn2_1) i(vwp1_1) i(vwp2_1) i(vwn1_1) i(vwn2_1) i(vxp1_2) i(vxp2_2) i(vxn1_2) i(vxn2_2) i(vwp1_2) i(vwp2_2) i(vwn1_2) i(vwn2_2) i(vxp1_3) i(vxp2_3) i(vxn1_3) i(vxn2_3) i(vwp1_3) i(vwp2_3) i(vwn1_3) i(vwn2_3)
alter vdone dc = 0
dc vindex 0 31 1
wrdata blocks_search.txt v(INDEX) v(WCODE) i(vtrimp) i(vtrimn) i(vxp1_0) i(vxp2_0) i(vxn1_0) i(vxn2_0) i(vwp1_0) i(vwp2_0) i(vwn1_0) i(vwn2_0) i(vxp1_1) i(vxp2_1) i(vxn1_1) i(vxn2_1) i(vwp1_1) i(vwp2_1) i(vwn1_1) i(vwn2_1) i(vxp1_2) i(vxp2_2) i(vxn1_2) i(vxn2_2) i(vwp1_2) i(vwp2_2) i(vwn1_2) i(vwn2_2) i(vxp1_3) i(vxp2_3) i(vxn1_3) i(vxn2_3) i(vwp1_3) i(vwp2_3) i(vwn1_3) i(vwn2_3)
.endc
.end
