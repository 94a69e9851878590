skymargin supply ripple of 50 mV peak-to-peak at 1 MHz
.include $ROOT/spice/sm_array.spice
.include $ROOT/spice/skymargin.spice

* SUPPLY AND REFERENCE
* The sine only acts in the transients; the operating points see the plain supply.
vdd VDD 0 DC {vdd} SIN({vdd} 25m 1meg 0)
iref 0 IREF DC 1u
riref IREF 0 100meg
ciref IREF 0 1p

* PIXEL COLUMNS
ipix0 0 IN0 DC 0
ipix1 0 IN1 DC 0
ipix2 0 IN2 DC 0
ipix3 0 IN3 DC 0
rcol0 IN0 0 50meg
rcol1 IN1 0 50meg
rcol2 IN2 0 50meg
rcol3 IN3 0 50meg
ccol0 IN0 0 1p
ccol1 IN1 0 1p
ccol2 IN2 0 1p
ccol3 IN3 0 1p

* WEIGHT PINS
* Bit 3 alone sets code -8 and clearing it gives code 0. The host's logic supply
* stays clean, so the pins do not carry the ripple.
vlow LOW 0 0
vsign SIGN 0 {vdd}

* TRIM AND CONTROL PINS
vhigh HIGH 0 {vdd}
vdone DONE 0 {vdd}
vclk CLK 0 {vdd}
ven CMP_EN 0 0

* MACRO AND ADC LOAD
xdut VDD 0 IREF IN0 IN1 IN2 IN3 LOW LOW LOW SIGN LOW LOW LOW SIGN LOW LOW LOW SIGN LOW LOW LOW SIGN LOW LOW LOW LOW HIGH DONE CLK CMP_EN CMP OUTP OUTN skymargin
xcp OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcn OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

.save v(OUTP) v(OUTN)

.control
set num_threads=1
option klu

* FULL SCALE
op
let vod_plus = v(OUTP) - v(OUTN)
alter ipix0 dc = 2u
alter ipix1 dc = 2u
alter ipix2 dc = 2u
alter ipix3 dc = 2u
op
let vod_minus = v(OUTP) - v(OUTN)
let full_scale = (op1.vod_plus - vod_minus) / 2
let full_scale_mv = full_scale * 1e3
echo "full_scale_mv = $&full_scale_mv"
set full_scale = $&full_scale
alter ipix0 dc = 0
alter ipix1 dc = 0
alter ipix2 dc = 0
alter ipix3 dc = 0

* RIPPLE AT FULL SCALE
* Two periods let the bias lines and their decoupling reach a steady response
* before the third period is measured.
tran 5n 3u 0 5n
let vod = v(OUTP) - v(OUTN)
meas tran full_high max vod from=2u to=3u
meas tran full_low min vod from=2u to=3u
let full_pct = (full_high - full_low) / $full_scale * 100
set full_pct = $&full_pct

* RIPPLE AT ZERO OUTPUT
alter vsign dc = 0
tran 5n 3u 0 5n
let vod = v(OUTP) - v(OUTN)
meas tran zero_high max vod from=2u to=3u
meas tran zero_low min vod from=2u to=3u
let zero_pct = (zero_high - zero_low) / $full_scale * 100
let full_pct = $full_pct
let output_pct = zero_pct
if full_pct > zero_pct
  let output_pct = full_pct
end
echo "full_pct = $&full_pct"
echo "zero_pct = $&zero_pct"
echo "output_pct = $&output_pct"
.endc
.end
