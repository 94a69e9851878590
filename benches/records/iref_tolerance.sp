skymargin full-scale points at I_REF of 1, 1.2 and 0.8 uA after one calibration
.include $ROOT/spice/sm_array.spice
.include $ROOT/spice/skymargin.spice

* SCHEDULE
* Calibration runs at 1 uA with zero inputs and code-0 weights. From tstart1 on, every
* weight is at -8 and the windows alternate between the +4 point (pixels at 0 A) and the
* -4 point (pixels at 2 uA), two windows at each reference current. A change of I_REF moves
* every bias line of the macro, so each window is 1.5 us long.
.param trelease = 1.05u
.param twindow = 1.5u
.param tstart1 = 2.6u
.param tstart3 = {tstart1 + 2*twindow}
.param tstart5 = {tstart1 + 4*twindow}
.param tstop = {tstart1 + 6*twindow}
.csparam trelease = {trelease}
.csparam twindow = {twindow}
.csparam tstart1 = {tstart1}
.csparam tstop = {tstop}
.csparam half = {vdd/2}

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
iref 0 IREF PWL(0 1u {tstart3} 1u {tstart3 + 1n} 1.2u {tstart5} 1.2u {tstart5 + 1n} 0.8u)
riref IREF 0 100meg
ciref IREF 0 1p

* CLOCK AND RESET
vclk CLK 0 PULSE(0 {vdd} 0 1n 1n 49n 100n)
vrst RST_N 0 PWL(0 0 {trelease} 0 {trelease + 1n} {vdd})

* PIXEL COLUMNS
ipix0 0 IN0 PWL(0 0 {tstart1 + twindow} 0 {tstart1 + twindow + 1n} 2u {tstart3} 2u {tstart3 + 1n} 0 {tstart3 + twindow} 0 {tstart3 + twindow + 1n} 2u {tstart5} 2u {tstart5 + 1n} 0 {tstart5 + twindow} 0 {tstart5 + twindow + 1n} 2u)
ipix1 0 IN1 PWL(0 0 {tstart1 + twindow} 0 {tstart1 + twindow + 1n} 2u {tstart3} 2u {tstart3 + 1n} 0 {tstart3 + twindow} 0 {tstart3 + twindow + 1n} 2u {tstart5} 2u {tstart5 + 1n} 0 {tstart5 + twindow} 0 {tstart5 + twindow + 1n} 2u)
ipix2 0 IN2 PWL(0 0 {tstart1 + twindow} 0 {tstart1 + twindow + 1n} 2u {tstart3} 2u {tstart3 + 1n} 0 {tstart3 + twindow} 0 {tstart3 + twindow + 1n} 2u {tstart5} 2u {tstart5 + 1n} 0 {tstart5 + twindow} 0 {tstart5 + twindow + 1n} 2u)
ipix3 0 IN3 PWL(0 0 {tstart1 + twindow} 0 {tstart1 + twindow + 1n} 2u {tstart3} 2u {tstart3 + 1n} 0 {tstart3 + twindow} 0 {tstart3 + twindow + 1n} 2u {tstart5} 2u {tstart5 + 1n} 0 {tstart5 + twindow} 0 {tstart5 + twindow + 1n} 2u)
rcol0 IN0 0 50meg
rcol1 IN1 0 50meg
rcol2 IN2 0 50meg
rcol3 IN3 0 50meg
ccol0 IN0 0 1p
ccol1 IN1 0 1p
ccol2 IN2 0 1p
ccol3 IN3 0 1p

* WEIGHT PINS
* Code 0 during calibration, then -8 (1000) on every channel.
vlow LOW 0 0
vsign SIGN 0 PWL(0 0 {tstart1} 0 {tstart1 + 1n} {vdd})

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

* SELECTED CODE
meas tran t_done when v(DONE)=$&half rise=1 from=$&trelease
let settled = tstart1 - 10n
let trim_code = 0
foreach bit 4 3 2 1 0
  meas tran level find v(T$bit) at=$&settled
  let trim_code = trim_code + (level gt half) * 2^$bit
end
echo "trim_code = $&trim_code"

* WINDOW ENDS
* Each window is sampled 2 ns before it ends and 300 ns earlier. A failed meas keeps its
* old value, so every sample starts from a 1 kV mark that no output can reach.
let vod = v(OUTP) - v(OUTN)
let ends = vector(6)
let drift = 0
let window = 0
while window lt 6
  let sample = tstart1 + (window + 1)*twindow - 2n
  let early = sample - 300n
  let vod_end = 1000
  let vod_early = 3000
  meas tran vod_end find vod at=$&sample
  meas tran vod_early find vod at=$&early
  let ends[window] = vod_end
  if abs(vod_end - vod_early) gt drift
    let drift = abs(vod_end - vod_early)
  end
  let window = window + 1
end

* FIGURES
* Full scale is half the span between the +4 and -4 points, the midpoint their mean.
if (vecmax(abs(ends)) gt 10) or (drift gt 10)
  echo "error: a window sample was not taken"
  quit 1
end
let fs_mv = 1000*(ends[0] - ends[1])/2
let fs_high_pct = 100*(1000*(ends[2] - ends[3])/2/fs_mv - 1)
let fs_low_pct = 100*(1000*(ends[4] - ends[5])/2/fs_mv - 1)
let middle_mv = 1000*(ends[0] + ends[1])/2
let shift_high_mv = 1000*(ends[2] + ends[3])/2 - middle_mv
let shift_low_mv = 1000*(ends[4] + ends[5])/2 - middle_mv
let shift_per_pct = (shift_high_mv - shift_low_mv)/40/fs_mv*100
let drift_mv = 1000*drift
let t_done_us = 1e6*t_done
echo "t_done_us = $&t_done_us"
echo "full_scale_mv = $&fs_mv"
echo "full_scale_high_pct = $&fs_high_pct"
echo "full_scale_low_pct = $&fs_low_pct"
echo "middle_mv = $&middle_mv"
echo "shift_high_mv = $&shift_high_mv"
echo "shift_low_mv = $&shift_low_mv"
echo "shift_per_pct = $&shift_per_pct"
echo "drift_mv = $&drift_mv"
.endc
.end
