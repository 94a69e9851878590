skymargin supply power during calibration and at full-scale MAC
.include $ROOT/spice/sm_array.spice
.include $ROOT/spice/skymargin.spice

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
iref 0 IREF DC 1u
riref IREF 0 100meg
ciref IREF 0 1p

* CLOCK
* CLK rises at every multiple of 100 ns, and the controller's outputs follow 2 ns later.
vclk CLK 0 PULSE(0 {vdd} 0 1n 1n 49n 100n)

* CALIBRATION
* Reset holds code 16 over cycles 0 and 1. The trials run 16, 24, 20, 22 and 21 from
* cycle 2, two cycles each, with CMP_EN high in cycles 3, 5, 7, 9 and 11, and DONE rises
* in cycle 13.
vt0 T0 0 PWL(0 0 1002n 0 1003n {vdd})
vt1 T1 0 PWL(0 0 802n 0 803n {vdd} 1002n {vdd} 1003n 0)
vt2 T2 0 PWL(0 0 602n 0 603n {vdd})
vt3 T3 0 PWL(0 0 402n 0 403n {vdd} 602n {vdd} 603n 0)
vt4 T4 0 {vdd}
ven CMP_EN 0 PWL(0 0 302n 0 303n {vdd} 402n {vdd} 403n 0 502n 0 503n {vdd} 602n {vdd} 603n 0
+ 702n 0 703n {vdd} 802n {vdd} 803n 0 902n 0 903n {vdd} 1002n {vdd} 1003n 0
+ 1102n 0 1103n {vdd} 1202n {vdd} 1203n 0)
vdone DONE 0 PWL(0 0 1302n 0 1303n {vdd})

* WEIGHT PINS
* Every weight is at code 0 through calibration and steps to -8 (1000) for the MAC points.
vwlow WLOW 0 0
vwsign WSIGN 0 PWL(0 0 1402n 0 1403n {vdd})

* PIXEL COLUMNS
* The pixels stay at 0 A for the +4 point and step to 2 uA for the -4 point.
ipix0 0 IN0 PWL(0 0 2902n 0 2903n 2u)
ipix1 0 IN1 PWL(0 0 2902n 0 2903n 2u)
ipix2 0 IN2 PWL(0 0 2902n 0 2903n 2u)
ipix3 0 IN3 PWL(0 0 2902n 0 2903n 2u)
rcol0 IN0 0 50meg
rcol1 IN1 0 50meg
rcol2 IN2 0 50meg
rcol3 IN3 0 50meg
ccol0 IN0 0 1p
ccol1 IN1 0 1p
ccol2 IN2 0 1p
ccol3 IN3 0 1p

* MACRO AND ADC LOAD
xdut VDD 0 IREF IN0 IN1 IN2 IN3 WLOW WLOW WLOW WSIGN WLOW WLOW WLOW WSIGN WLOW WLOW WLOW WSIGN WLOW WLOW WLOW WSIGN T0 T1 T2 T3 T4 DONE CLK CMP_EN CMP OUTP OUTN skymargin
xcp OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcn OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

.save v(VDD) i(vdd) v(OUTP) v(OUTN) v(xdut.xcomp.lp) v(xdut.xcomp.ln)

.control
set num_threads=1
option klu
tran 10n 4.4u

* AVERAGES OVER WHOLE PERIODS
* Calibration is averaged over cycles 2 to 12, and each MAC point over the last five
* periods of its 1.5 us.
let supply = -i(vdd) * v(VDD)
meas tran calibration_w avg supply from=200n to=1300n
meas tran plus_w avg supply from=2400n to=2900n
meas tran minus_w avg supply from=3900n to=4400n

let calibration_uw = calibration_w * 1e6
let mac_uw = plus_w * 1e6
if minus_w gt plus_w
  let mac_uw = minus_w * 1e6
end
let total_uw = mac_uw
if calibration_uw gt mac_uw
  let total_uw = calibration_uw
end
let plus_uw = plus_w * 1e6
let minus_uw = minus_w * 1e6
echo "total_uw = $&total_uw"
echo "calibration_uw = $&calibration_uw"
echo "mac_uw = $&mac_uw"
echo "mac_plus_uw = $&plus_uw"
echo "mac_minus_uw = $&minus_uw"

* CHECKS
* A latch node near VSS shows that the comparator evaluated, and the output swing shows
* that the array was at full scale while it was averaged.
meas tran lp_low min v(xdut.xcomp.lp) from=300n to=1200n
meas tran ln_low min v(xdut.xcomp.ln) from=300n to=1200n
let latch_low_v = lp_low
if ln_low lt lp_low
  let latch_low_v = ln_low
end
let vod = v(OUTP) - v(OUTN)
meas tran vod_plus find vod at=2900n
meas tran vod_minus find vod at=4400n
let vod_plus_mv = vod_plus * 1000
let vod_minus_mv = vod_minus * 1000
echo "latch_low_v = $&latch_low_v"
echo "vod_plus_mv = $&vod_plus_mv"
echo "vod_minus_mv = $&vod_minus_mv"
.endc
.end
