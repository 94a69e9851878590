skymargin calibration by sm_cal in d_cosim, then full-scale and MAC points
.include $ROOT/spice/sm_array.spice
.include $ROOT/spice/skymargin.spice

* SCHEDULE
* Reset is released at trelease, DONE is due 14 clock edges later (about 2.4 us), and the
* six input windows of twindow begin at tstart1 to tstart6.
.param trelease = 1.05u
.param twindow = 300n
.param tstart1 = 2.6u
.param tstart2 = {tstart1 + twindow}
.param tstart3 = {tstart1 + 2*twindow}
.param tstart4 = {tstart1 + 3*twindow}
.param tstart5 = {tstart1 + 4*twindow}
.param tstart6 = {tstart1 + 5*twindow}
.param tstop = {tstart1 + 6*twindow}
.csparam trelease = {trelease}
.csparam twindow = {twindow}
.csparam tstart1 = {tstart1}
.csparam tstop = {tstop}
.csparam half = {vdd/2}

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
iref 0 IREF DC 1u
riref IREF 0 100meg
ciref IREF 0 1p

* CLOCK AND RESET
vclk CLK 0 PULSE(0 {vdd} 0 1n 1n 49n 100n)
vrst RST_N 0 PWL(0 0 {trelease} 0 {trelease + 1n} {vdd})

* PIXEL COLUMNS
* Windows: +4 full scale, -4 full scale, then four MAC points, the second with every weight at 6.
ipix0 0 IN0 PWL(0 0 {tstart2} 0 {tstart2 + 1n} 2u {tstart3} 2u {tstart3 + 1n} 0.25u {tstart4} 0.25u {tstart4 + 1n} 1.5u {tstart5} 1.5u {tstart5 + 1n} 2u {tstart6} 2u {tstart6 + 1n} 0.75u)
ipix1 0 IN1 PWL(0 0 {tstart2} 0 {tstart2 + 1n} 2u {tstart3} 2u {tstart3 + 1n} 1.75u {tstart4} 1.75u {tstart4 + 1n} 2u {tstart5} 2u {tstart5 + 1n} 0 {tstart6} 0 {tstart6 + 1n} 1.25u)
ipix2 0 IN2 PWL(0 0 {tstart2} 0 {tstart2 + 1n} 2u {tstart3} 2u {tstart3 + 1n} 0.5u {tstart4} 0.5u {tstart4 + 1n} 1.75u {tstart5} 1.75u {tstart5 + 1n} 1.25u {tstart6} 1.25u {tstart6 + 1n} 0)
ipix3 0 IN3 PWL(0 0 {tstart2} 0 {tstart2 + 1n} 2u {tstart4} 2u {tstart4 + 1n} 0.75u {tstart5} 0.75u {tstart5 + 1n} 0.5u {tstart6} 0.5u {tstart6 + 1n} 1.5u)
rcol0 IN0 0 50meg
rcol1 IN1 0 50meg
rcol2 IN2 0 50meg
rcol3 IN3 0 50meg
ccol0 IN0 0 1p
ccol1 IN1 0 1p
ccol2 IN2 0 1p
ccol3 IN3 0 1p

* WEIGHT PINS
* Codes by window: channel 0 -8 -8 -6 6 3 7, channel 1 -8 -8 5 6 -4 -8,
* channel 2 -8 -8 -8 6 -2 2, channel 3 -8 -8 7 6 4 -5.
vw0b0 W0B0 0 PWL(0 0 {tstart5} 0 {tstart5 + 1n} {vdd})
vw0b1 W0B1 0 PWL(0 0 {tstart3} 0 {tstart3 + 1n} {vdd})
vw0b2 W0B2 0 PWL(0 0 {tstart4} 0 {tstart4 + 1n} {vdd} {tstart5} {vdd} {tstart5 + 1n} 0 {tstart6} 0 {tstart6 + 1n} {vdd})
vw0b3 W0B3 0 PWL(0 0 {tstart1} 0 {tstart1 + 1n} {vdd} {tstart4} {vdd} {tstart4 + 1n} 0)
vw1b0 W1B0 0 PWL(0 0 {tstart3} 0 {tstart3 + 1n} {vdd} {tstart4} {vdd} {tstart4 + 1n} 0)
vw1b1 W1B1 0 PWL(0 0 {tstart4} 0 {tstart4 + 1n} {vdd} {tstart5} {vdd} {tstart5 + 1n} 0)
vw1b2 W1B2 0 PWL(0 0 {tstart3} 0 {tstart3 + 1n} {vdd} {tstart6} {vdd} {tstart6 + 1n} 0)
vw1b3 W1B3 0 PWL(0 0 {tstart1} 0 {tstart1 + 1n} {vdd} {tstart3} {vdd} {tstart3 + 1n} 0 {tstart5} 0 {tstart5 + 1n} {vdd})
vw2b0 W2B0 0 0
vw2b1 W2B1 0 PWL(0 0 {tstart4} 0 {tstart4 + 1n} {vdd})
vw2b2 W2B2 0 PWL(0 0 {tstart4} 0 {tstart4 + 1n} {vdd} {tstart6} {vdd} {tstart6 + 1n} 0)
vw2b3 W2B3 0 PWL(0 0 {tstart1} 0 {tstart1 + 1n} {vdd} {tstart4} {vdd} {tstart4 + 1n} 0 {tstart5} 0 {tstart5 + 1n} {vdd} {tstart6} {vdd} {tstart6 + 1n} 0)
vw3b0 W3B0 0 PWL(0 0 {tstart3} 0 {tstart3 + 1n} {vdd} {tstart4} {vdd} {tstart4 + 1n} 0 {tstart6} 0 {tstart6 + 1n} {vdd})
vw3b1 W3B1 0 PWL(0 0 {tstart3} 0 {tstart3 + 1n} {vdd} {tstart5} {vdd} {tstart5 + 1n} 0 {tstart6} 0 {tstart6 + 1n} {vdd})
vw3b2 W3B2 0 PWL(0 0 {tstart3} 0 {tstart3 + 1n} {vdd} {tstart6} {vdd} {tstart6 + 1n} 0)
vw3b3 W3B3 0 PWL(0 0 {tstart1} 0 {tstart1 + 1n} {vdd} {tstart3} {vdd} {tstart3 + 1n} 0 {tstart6} 0 {tstart6 + 1n} {vdd})

* CONTROLLER
* ivlng delivers an output bit at 1 as unknown on this build, so the output bridge maps
* unknown to the high level. The controller leaves no bit unknown once its reset is seen.
aclockin [CLK RST_N CMP] [clock_d reset_d compare_d] logic_in
acal [clock_d reset_d compare_d] [trim4_d trim3_d trim2_d trim1_d trim0_d enable_d done_d] sm_cal_rtl
aout [trim4_d trim3_d trim2_d trim1_d trim0_d enable_d done_d] [T4 T3 T2 T1 T0 CMP_EN DONE] logic_out
.model sm_cal_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sm_cal.vvp"]
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise=1n t_fall=1n

* MACRO AND ADC LOAD
xdut VDD 0 IREF IN0 IN1 IN2 IN3 W0B0 W0B1 W0B2 W0B3 W1B0 W1B1 W1B2 W1B3 W2B0 W2B1 W2B2 W2B3 W3B0 W3B1 W3B2 W3B3 T0 T1 T2 T3 T4 DONE CLK CMP_EN CMP OUTP OUTN skymargin
xcp OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcn OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

.save v(OUTP) v(OUTN) v(CLK) v(RST_N) v(DONE) v(T0) v(T1) v(T2) v(T3) v(T4)
.save v(W0B0) v(W0B1) v(W0B2) v(W0B3) v(W1B0) v(W1B1) v(W1B2) v(W1B3)
.save v(W2B0) v(W2B1) v(W2B2) v(W2B3) v(W3B0) v(W3B1) v(W3B2) v(W3B3)
.save @ipix0[current] @ipix1[current] @ipix2[current] @ipix3[current]

.options klu

.control
set num_threads=1
tran 5n $&tstop

* CALIBRATION CYCLES
* Rising CLK edges after the release of RST_N, up to and including the edge that raised DONE.
meas tran t_done when v(DONE)=$&half rise=1 from=$&trelease
let clock_high = v(CLK) gt half
let last = length(clock_high) - 1
let before = last - 1
let rising = (clock_high[1,$&last] - clock_high[0,$&before]) gt 0.5
let inside = (time[1,$&last] gt trelease) * (time[1,$&last] le t_done)
let cal_cycles = mean(rising * inside) * length(rising)
echo "cal_cycles = $&cal_cycles"

* SELECTED CODE
let settled = tstart1 - 10n
let trim_code = 0
foreach bit 4 3 2 1 0
  meas tran level find v(T$bit) at=$&settled
  let trim_code = trim_code + (level gt half) * 2^$bit
end
echo "trim_code = $&trim_code"

* POINTS
* Each window is sampled 0.5 ns before the next edge. Weights are read back from the pins.
let vod = v(OUTP) - v(OUTN)
let source0 = @ipix0[current]
let source1 = @ipix1[current]
let source2 = @ipix2[current]
let source3 = @ipix3[current]
let weight0 = (v(W0B0) gt half) + 2*(v(W0B1) gt half) + 4*(v(W0B2) gt half) - 8*(v(W0B3) gt half)
let weight1 = (v(W1B0) gt half) + 2*(v(W1B1) gt half) + 4*(v(W1B2) gt half) - 8*(v(W1B3) gt half)
let weight2 = (v(W2B0) gt half) + 2*(v(W2B1) gt half) + 4*(v(W2B2) gt half) - 8*(v(W2B3) gt half)
let weight3 = (v(W3B0) gt half) + 2*(v(W3B1) gt half) + 4*(v(W3B2) gt half) - 8*(v(W3B3) gt half)

* DONE must rise before the first window, or the points would be taken during calibration.
if t_done lt tstart1
  echo "role i0 i1 i2 i3 w0 w1 w2 w3 vod" > system_points.txt
else
  echo "DONE rose at $&t_done, after the first input window"
end
let window = 0
while (window lt 6) and (t_done lt tstart1)
  let sample = tstart1 + (window + 1) * twindow - 0.5n
  let role = (window eq 0) - (window eq 1)
  set row = "$&role"
  foreach channel 0 1 2 3
    meas tran pixel find source$channel at=$&sample
    set row = "$row $&pixel"
  end
  foreach channel 0 1 2 3
    meas tran code find weight$channel at=$&sample
    set row = "$row $&code"
  end
  meas tran vod_end find vod at=$&sample
  echo "$row $&vod_end" >> system_points.txt
  let window = window + 1
end
.endc
.end
