skymargin offset before and after calibration by sm_cal in d_cosim, one mismatch sample
.include $ROOT/spice/sm_array.spice
.include $ROOT/spice/skymargin.spice

* SCHEDULE
* DONE is due about 1.35 us after trelease. The controller's code stays on the pins until
* tselect, then the bench sets code 16 and code 15, and the full-scale points follow.
.param trelease = 1.05u
.param tselect = 2.9u
.param tcode = 500n
.param tfull = 1.5u
.param tplus = {tselect + 2*tcode}
.param tminus = {tplus + tfull}
.param tstop = {tminus + tfull}
.csparam trelease = {trelease}
.csparam tselect = {tselect}
.csparam tcode = {tcode}
.csparam tplus = {tplus}
.csparam tminus = {tminus}
.csparam tstop = {tstop}
.csparam half = {vdd/2}

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
iref 0 IREF DC 1u
riref IREF 0 100meg
ciref IREF 0 1p

* CLOCK AND RESET
* The clock stops after 28 cycles, once DONE is high, so the static windows take few steps.
vclk CLK 0 PULSE(0 {vdd} 0 1n 1n 49n 100n 28)
vrst RST_N 0 PWL(0 0 {trelease} 0 {trelease + 1n} {vdd})

* PIXEL COLUMNS
ipix0 0 IN0 PWL(0 0 {tminus} 0 {tminus + 1n} 2u)
ipix1 0 IN1 PWL(0 0 {tminus} 0 {tminus + 1n} 2u)
ipix2 0 IN2 PWL(0 0 {tminus} 0 {tminus + 1n} 2u)
ipix3 0 IN3 PWL(0 0 {tminus} 0 {tminus + 1n} 2u)
rcol0 IN0 0 50meg
rcol1 IN1 0 50meg
rcol2 IN2 0 50meg
rcol3 IN3 0 50meg
ccol0 IN0 0 1p
ccol1 IN1 0 1p
ccol2 IN2 0 1p
ccol3 IN3 0 1p

* WEIGHT PINS
* Code 0 through calibration and the code windows, then -8 on every channel.
vw0b3 W0B3 0 PWL(0 0 {tplus} 0 {tplus + 1n} {vdd})
vw1b3 W1B3 0 PWL(0 0 {tplus} 0 {tplus + 1n} {vdd})
vw2b3 W2B3 0 PWL(0 0 {tplus} 0 {tplus + 1n} {vdd})
vw3b3 W3B3 0 PWL(0 0 {tplus} 0 {tplus + 1n} {vdd})
vwlow WLOW 0 0

* CONTROLLER
* ivlng delivers an output bit at 1 as unknown on this build, so the output bridge maps
* unknown to the high level. The controller leaves no bit unknown once its reset is seen.
aclockin [CLK RST_N CMP SELECT CODE16] [clock_d reset_d compare_d select_d code16_d] logic_in
acal [clock_d reset_d compare_d] [trim4_d trim3_d trim2_d trim1_d trim0_d enable_d done_d] sm_cal_rtl
.model sm_cal_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sm_cal.vvp"]
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise=1n t_fall=1n

* TRIM PIN SELECTION
* From tselect the bench's code replaces the controller's on T0 to T4 (16 while CODE16 is
* high, 15 after it). DONE stays with the controller and is high by then.
vselect SELECT 0 PWL(0 0 {tselect} 0 {tselect + 1n} {vdd})
vcode16 CODE16 0 PWL(0 0 {tselect} 0 {tselect + 1n} {vdd} {tselect + tcode} {vdd} {tselect + tcode + 1n} 0)
akeep select_d keep_d logic_not
acode15 code16_d code15_d logic_not
akeep4 [trim4_d keep_d] kept4_d logic_and
akeep3 [trim3_d keep_d] kept3_d logic_and
akeep2 [trim2_d keep_d] kept2_d logic_and
akeep1 [trim1_d keep_d] kept1_d logic_and
akeep0 [trim0_d keep_d] kept0_d logic_and
aset4 [code16_d select_d] set4_d logic_and
aset3 [code15_d select_d] set3_d logic_and
apin4 [kept4_d set4_d] pin4_d logic_or
apin3 [kept3_d set3_d] pin3_d logic_or
apin2 [kept2_d set3_d] pin2_d logic_or
apin1 [kept1_d set3_d] pin1_d logic_or
apin0 [kept0_d set3_d] pin0_d logic_or
aout [pin4_d pin3_d pin2_d pin1_d pin0_d enable_d done_d] [T4 T3 T2 T1 T0 CMP_EN DONE] logic_out
aselected [trim4_d trim3_d trim2_d trim1_d trim0_d] [S4 S3 S2 S1 S0] logic_out
.model logic_not d_inverter
.model logic_and d_and
.model logic_or d_or

* MACRO AND ADC LOAD
xdut VDD 0 IREF IN0 IN1 IN2 IN3 WLOW WLOW WLOW W0B3 WLOW WLOW WLOW W1B3 WLOW WLOW WLOW W2B3 WLOW WLOW WLOW W3B3 T0 T1 T2 T3 T4 DONE CLK CMP_EN CMP OUTP OUTN skymargin
xcp OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcn OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

.save v(OUTP) v(OUTN) v(DONE) v(S0) v(S1) v(S2) v(S3) v(S4) v(T0) v(T1) v(T2) v(T3) v(T4)

.options klu

.control
set num_threads=1
tran 10n $&tstop

* SELECTED CODE
* Read from the controller's own outputs at the end of the residual window.
let vod = v(OUTP) - v(OUTN)
meas tran t_done when v(DONE)=$&half rise=1 from=$&trelease
let settled = tselect - 0.5n
let trim_code = 0
foreach bit 4 3 2 1 0
  meas tran level find v(S$bit) at=$&settled
  let trim_code = trim_code + (level gt half) * 2^$bit
end

* STATIC POINTS
* Each window is sampled 0.5 ns before the next edge.
meas tran vod_residual find vod at=$&settled
let sample = tselect + tcode - 0.5n
meas tran vod_16 find vod at=$&sample
meas tran code_16 find v(T4) at=$&sample
let sample = tplus - 0.5n
meas tran vod_15 find vod at=$&sample
meas tran code_15 find v(T3) at=$&sample
let sample = tminus - 0.5n
meas tran vod_plus find vod at=$&sample
meas tran vod_minus find vod at=$&tstop

* FIGURES
* DONE must be high before the residual is read, and the bench's codes must reach the pins.
if (t_done lt settled) and (code_16 gt half) and (code_15 gt half)
  let full_scale = (vod_plus - vod_minus) / 2
  let residual_signed_pct = vod_residual / full_scale * 100
  let pretrim_signed_pct = (vod_15 + vod_16) / 2 / full_scale * 100
  let residual_pct = abs(residual_signed_pct)
  let pretrim_pct = abs(pretrim_signed_pct)
  let msb_step_pct = (vod_15 - vod_16) / full_scale * 100
  let full_scale_mv = full_scale * 1000
  echo "trim_code = $&trim_code"
  echo "full_scale_mv = $&full_scale_mv"
  * The rows bound the offset's size, so the signed values are printed beside it.
  echo "residual_pct = $&residual_pct"
  echo "residual_signed_pct = $&residual_signed_pct"
  echo "pretrim_pct = $&pretrim_pct"
  echo "pretrim_signed_pct = $&pretrim_signed_pct"
  echo "msb_step_pct = $&msb_step_pct"
else
  echo "calibration did not finish before the residual window (DONE at $&t_done)"
end
.endc
.end
