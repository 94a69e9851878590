skymargin trim range and step over the 32 codes at DC
.include $ROOT/spice/sm_array.spice
.include $ROOT/spice/skymargin.spice

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
iref 0 IREF DC 1u
riref IREF 0 100meg
ciref IREF 0 1p

* POINT INDEX
* Index 0 is the +4 full-scale point, 1 the -4 point, and 2 to 33 are trim codes 0 to 31
* with every pixel at 0 A and every weight at code 0.
vindex INDEX 0 0
bpix PIX 0 V = (v(INDEX) > 0.5) && (v(INDEX) < 1.5) ? 2 : 0
bcode CODE 0 V = v(INDEX) > 1.5 ? floor(v(INDEX) - 1.5) : 16

* PIXEL COLUMNS
bpix0 0 IN0 I = 1e-6*v(PIX)
bpix1 0 IN1 I = 1e-6*v(PIX)
bpix2 0 IN2 I = 1e-6*v(PIX)
bpix3 0 IN3 I = 1e-6*v(PIX)
rcol0 IN0 0 50meg
rcol1 IN1 0 50meg
rcol2 IN2 0 50meg
rcol3 IN3 0 50meg
ccol0 IN0 0 1p
ccol1 IN1 0 1p
ccol2 IN2 0 1p
ccol3 IN3 0 1p

* WEIGHT PINS
* Code -8 is 1000 and code 0 is 0000, so only the sign bit moves.
vwlow WLOW 0 0
bsign WSIGN 0 V = v(INDEX) < 1.5 ? {vdd} : 0

* TRIM AND CONTROL PINS
bt0 T0 0 V = {vdd}*(floor(v(CODE) + 0.5) - 2*floor((v(CODE) + 0.5)/2))
bt1 T1 0 V = {vdd}*(floor((v(CODE) + 0.5)/2) - 2*floor((v(CODE) + 0.5)/4))
bt2 T2 0 V = {vdd}*(floor((v(CODE) + 0.5)/4) - 2*floor((v(CODE) + 0.5)/8))
bt3 T3 0 V = {vdd}*(floor((v(CODE) + 0.5)/8) - 2*floor((v(CODE) + 0.5)/16))
bt4 T4 0 V = {vdd}*floor((v(CODE) + 0.5)/16)
vdone DONE 0 {vdd}
vclk CLK 0 {vdd}
ven CMP_EN 0 0

* MACRO AND ADC LOAD
xdut VDD 0 IREF IN0 IN1 IN2 IN3 WLOW WLOW WLOW WSIGN WLOW WLOW WLOW WSIGN WLOW WLOW WLOW WSIGN WLOW WLOW WLOW WSIGN T0 T1 T2 T3 T4 DONE CLK CMP_EN CMP OUTP OUTN skymargin
xcp OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcn OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

.save v(OUTP) v(OUTN) v(INDEX)

.control
set num_threads=1
option klu
* A sweep point that fails its Newton iterations goes to gmin stepping, which starts again
* from zero, so the second plain attempt that would come before it is skipped.
option noopiter
dc vindex 0 33 1

* FULL SCALE
let vod = v(OUTP) - v(OUTN)
let full_scale = (vod[0] - vod[1]) / 2
let full_scale_mv = full_scale * 1000

* RANGE
let trim = vod[2,33]
let middle = (trim[15] + trim[16]) / 2
let range_up_pct = (trim[0] - middle) / full_scale * 100
let range_down_pct = (middle - trim[31]) / full_scale * 100
let range_pct = range_up_pct
if range_down_pct lt range_up_pct
  let range_pct = range_down_pct
end

* STEPS
* A positive least fall means V_OD drops at every code, so code 0 is the most positive.
let fall = (trim[0,30] - trim[1,31]) / full_scale * 100
let max_step_pct = vecmax(abs(fall))
let least_fall_pct = vecmin(fall)
let vod_code0_mv = trim[0] * 1000
let vod_code31_mv = trim[31] * 1000
let common_mode_v = (v(OUTP)[17] + v(OUTN)[17] + v(OUTP)[18] + v(OUTN)[18]) / 4

echo "range_pct = $&range_pct"
echo "range_up_pct = $&range_up_pct"
echo "range_down_pct = $&range_down_pct"
echo "max_step_pct = $&max_step_pct"
echo "least_fall_pct = $&least_fall_pct"
echo "vod_code0_mv = $&vod_code0_mv"
echo "vod_code31_mv = $&vod_code31_mv"
echo "full_scale_mv = $&full_scale_mv"
echo "common_mode_v = $&common_mode_v"
let trim_mv = trim * 1000
print trim_mv
.endc
.end
