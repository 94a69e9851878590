skymargin calibration with I_REF absent at reset release and arriving afterwards
.include $ROOT/spice/sm_array.spice
.include $ROOT/spice/skymargin.spice

* SCHEDULE
* The host's reference steps on at tarrive, after DONE. The bias then needs the late-reference
* start-up time, so the calibration point is held until tlate, and full scale is taken in
* two windows of twindow after it.
.param trelease = 1.05u
.param tarrive = 5u
.param tlate = 21u
.param twindow = 1.5u
.param tstop = {tlate + 2*twindow}
.csparam trelease = {trelease}
.csparam tarrive = {tarrive}
.csparam tlate = {tlate}
.csparam twindow = {twindow}
.csparam tstop = {tstop}
.csparam half = {vdd/2}

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
iref 0 IREF PWL(0 0 {tarrive} 0 {tarrive + 1n} 1u)
riref IREF 0 100meg
ciref IREF 0 1p

* CLOCK AND RESET
vclk CLK 0 PULSE(0 {vdd} 0 1n 1n 49n 100n)
vrst RST_N 0 PWL(0 0 {trelease} 0 {trelease + 1n} {vdd})

* PIXEL COLUMNS
* At 0 A until the -4 window, which puts every pixel at 2 uA.
ipix0 0 IN0 PWL(0 0 {tlate + twindow} 0 {tlate + twindow + 1n} 2u)
ipix1 0 IN1 PWL(0 0 {tlate + twindow} 0 {tlate + twindow + 1n} 2u)
ipix2 0 IN2 PWL(0 0 {tlate + twindow} 0 {tlate + twindow + 1n} 2u)
ipix3 0 IN3 PWL(0 0 {tlate + twindow} 0 {tlate + twindow + 1n} 2u)
rcol0 IN0 0 50meg
rcol1 IN1 0 50meg
rcol2 IN2 0 50meg
rcol3 IN3 0 50meg
ccol0 IN0 0 1p
ccol1 IN1 0 1p
ccol2 IN2 0 1p
ccol3 IN3 0 1p

* WEIGHT PINS
* Code 0 up to tlate, then -8 (1000) on every channel.
vlow LOW 0 0
vsign SIGN 0 PWL(0 0 {tlate} 0 {tlate + 1n} {vdd})

* CONTROLLER
* ivlng delivers an output bit at 1 as unknown on this build, so the output bridge maps
* unknown to the high level.
aclockin [CLK RST_N CMP] [clock_d reset_d compare_d] logic_in
acal [clock_d reset_d compare_d] [trim4_d trim3_d trim2_d trim1_d trim0_d enable_d done_d] sm_cal_rtl
aout [trim4_d trim3_d trim2_d trim1_d trim0_d enable_d done_d] [T4 T3 T2 T1 T0 CMP_EN DONE] logic_out
.model sm_cal_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sm_cal.vvp"]
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise=1n t_fall=1n

* MACRO AND ADC LOAD
xdut VDD 0 IREF IN0 IN1 IN2 IN3 LOW LOW LOW SIGN LOW LOW LOW SIGN LOW LOW LOW SIGN LOW LOW LOW SIGN T0 T1 T2 T3 T4 DONE CLK CMP_EN CMP OUTP OUTN skymargin
xcp OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcn OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

.save v(OUTP) v(OUTN) v(DONE) v(T0) v(T1) v(T2) v(T3) v(T4)
.options klu

.control
set num_threads=1
tran 5n $&tstop

* SEARCH END
* DONE must rise before I_REF arrives, or the run does not show the case.
let t_done = 1
meas tran t_done when v(DONE)=$&half rise=1 from=$&trelease
if t_done gt tarrive
  echo "error: DONE did not rise before I_REF arrived"
  quit 1
end
let cal_cycles = floor((t_done - trelease)/100n) + 1
let settled = tarrive - 10n
let trim_code = 0
foreach bit 4 3 2 1 0
  let level = 1000
  meas tran level find v(T$bit) at=$&settled
  let trim_code = trim_code + (level gt half) * 2^$bit
end

* OUTPUT AFTER ARRIVAL
* The calibration point is sampled at the end of its hold and 1 us earlier, then the +4
* and -4 points at the end of their windows. A failed meas keeps its old value, so every
* sample starts from a 1 kV mark that no output can reach. A result named like a node
* (outp) would hide v(OUTP) from later measures.
let vod = v(OUTP) - v(OUTN)
let outp_absent = 1000
let outn_absent = 1000
let hold = 1000
let hold_early = 3000
let plus = 1000
let minus = 1000
let sample = tarrive - 2n
meas tran outp_absent find v(OUTP) at=$&sample
meas tran outn_absent find v(OUTN) at=$&sample
let sample = tlate - 2n
meas tran hold find vod at=$&sample
let sample = tlate - 1u
meas tran hold_early find vod at=$&sample
let sample = tlate + twindow - 2n
meas tran plus find vod at=$&sample
let sample = tlate + 2*twindow - 2n
meas tran minus find vod at=$&sample
let largest = abs(outp_absent)
foreach value outn_absent hold hold_early plus minus
  if abs($value) gt largest
    let largest = abs($value)
  end
end
if largest gt 10
  echo "error: a sample was not taken"
  quit 1
end

* FIGURES
let t_done_us = 1e6*(t_done - trelease)
let fs_mv = 1000*(plus - minus)/2
let offset_mv = 1000*hold
let offset_pct = 100*offset_mv/fs_mv
let drift_mv = 1000*abs(hold - hold_early)
echo "done_after_us = $&t_done_us"
echo "cal_cycles = $&cal_cycles"
echo "trim_code = $&trim_code"
echo "outp_absent_v = $&outp_absent"
echo "outn_absent_v = $&outn_absent"
echo "offset_mv = $&offset_mv"
echo "offset_pct = $&offset_pct"
echo "full_scale_mv = $&fs_mv"
echo "drift_mv = $&drift_mv"
.endc
.end
