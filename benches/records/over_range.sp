skymargin one pixel at 3 uA: cross-talk, gain past full scale and recovery
.include $ROOT/spice/sm_array.spice
.include $ROOT/spice/skymargin.spice

* SCHEDULE
* Untrimmed (code 16 with DONE high), windows of 1.5 us, 1 ns edges.
*   0 to 3 us: channel 0 at weight 0, the others at -8 with 2 uA, and pixel 0 goes from 1 to
*   3 uA at 1.5 us, so any change of V_OD is cross-talk into the other channels.
*   3 to 10.5 us: every weight at -8 and pixels 1 to 3 at 1 uA (x = 0). Pixel 0 steps to 2 uA
*   and back, then to 3 uA and back, at 4.5, 6, 7.5 and 9 us.
* The last window runs to 12 us. The return from 3 uA enters its band about 0.8 us after the
* edge, and the measurement needs the band held for as long again.
* The edge times are repeated in the post command.
.csparam half = {vdd/2}

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
iref 0 IREF DC 1u
riref IREF 0 100meg
ciref IREF 0 1p

* PIXEL COLUMNS
ipix0 0 IN0 PWL(0 1u 1.5u 1u 1.501u 3u 3u 3u 3.001u 1u 4.5u 1u 4.501u 2u 6u 2u 6.001u 1u 7.5u 1u 7.501u 3u 9u 3u 9.001u 1u)
ipix1 0 IN1 PWL(0 2u 3u 2u 3.001u 1u)
ipix2 0 IN2 PWL(0 2u 3u 2u 3.001u 1u)
ipix3 0 IN3 PWL(0 2u 3u 2u 3.001u 1u)
rcol0 IN0 0 50meg
rcol1 IN1 0 50meg
rcol2 IN2 0 50meg
rcol3 IN3 0 50meg
ccol0 IN0 0 1p
ccol1 IN1 0 1p
ccol2 IN2 0 1p
ccol3 IN3 0 1p

* WEIGHT AND CONTROL PINS
vlow LOW 0 0
vhigh HIGH 0 {vdd}
vsign SIGN 0 PWL(0 0 3u 0 3.001u {vdd})
vclk CLK 0 {vdd}
ven CMP_EN 0 0

* MACRO AND ADC LOAD
xdut VDD 0 IREF IN0 IN1 IN2 IN3 LOW LOW LOW SIGN LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW LOW HIGH HIGH CLK CMP_EN CMP OUTP OUTN skymargin
xcp OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcn OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

.save v(OUTP) v(OUTN)
.options klu

.control
set num_threads=1
tran 0.2n 12u 0 1n
let vod = v(OUTP) - v(OUTN)
set wr_vecnames
set wr_singlescale
wrdata over_range_wave.txt vod

* WINDOW ENDS
* Sampled 2 ns before each window ends. A failed meas keeps its old value, so every sample
* starts from a 1 kV mark that no output can reach.
let ends = vector(7)
let window = 0
while window lt 7
  let sample = (window + 1)*1.5u - 2n
  let vod_end = 1000
  meas tran vod_end find vod at=$&sample
  let ends[window] = vod_end
  let window = window + 1
end
if vecmax(abs(ends)) gt 10
  echo "error: a window sample was not taken"
  quit 1
end

* FIGURES
* One channel from x = 0 to x = 1 at weight -8 moves V_OD by a quarter of full scale.
let fs_mv = 4000*abs(ends[3] - ends[2])
let crosstalk_pct = 100000*abs(ends[1] - ends[0])/fs_mv
let over_range_gain = (ends[5] - ends[4])/(ends[3] - ends[2])
echo "full_scale_mv = $&fs_mv"
echo "crosstalk_pct = $&crosstalk_pct"
echo "over_range_gain = $&over_range_gain"
.endc
.end
