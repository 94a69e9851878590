skymargin weight levels, all 16 codes on each channel at both ends of the pixel range
.include $ROOT/spice/sm_array.spice
.include $ROOT/spice/skymargin.spice

* Each code is held in a window of one transient, as in the MAC grid, because DC sweeps of
* the whole macro lose convergence.
.param tpoint=600n
.param nchannel=36
.csparam tpoint={tpoint}
.csparam nchannel={nchannel}

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
iref 0 IREF DC 1u
riref IREF 0 100meg
ciref IREF 0 1p

* WINDOW DECODING
* Window n belongs to channel floor(n/36) at slot k. Slots 0 and 1 hold code -8 at 0 A,
* slots 2 to 17 walk codes -8 to 7, slots 18 and 19 hold code 7 at 2 uA and slots 20 to 35
* walk back down to -8. The other three channels sit at code 0 and 1 uA, where their
* products are zero. The two held slots let the channel settle after a jump across its
* whole range. WINDOW steps by one at the start of each window with a 1 ns edge.
.func lin(a, b, f) {a + (f - floor(f))*(b - a)}
.func chan(n) {floor((n + 0.5)/nchannel)}
.func slot(n) {n - nchannel*chan(n)}
.func wcode(s) {s < 1.5 ? -8 : (s < 17.5 ? s - 10 : (s < 19.5 ? 7 : 27 - s))}
.func wpix(s) {s < 17.5 ? 0 : 2e-6}
* ngspice reports no such function when a call stands alone as a branch of ?: inside a
* .func, so the active channel is picked by a factor of 0 or 1.
.func pix(c, n) {n < -0.5 ? (c < 0.5 ? 0 : 1e-6) : 1e-6 + (abs(chan(n) - c) < 0.5 ? 1 : 0)*(wpix(slot(n)) - 1e-6)}
.func code(c, n) {n < -0.5 ? (c < 0.5 ? -8 : 0) : (abs(chan(n) - c) < 0.5 ? 1 : 0)*wcode(slot(n))}
.func uns(w) {w + (w < -0.5 ? 16 : 0)}
.func b0(u) {floor(u + 0.5) - 2*floor((u + 0.5)/2)}
.func b1(u) {floor((u + 0.5)/2) - 2*floor((u + 0.5)/4)}
.func b2(u) {floor((u + 0.5)/4) - 2*floor((u + 0.5)/8)}
.func b3(u) {floor((u + 0.5)/8) - 2*floor((u + 0.5)/16)}
bwindow WINDOW 0 V = floor(time/tpoint) + min(1, (time - tpoint*floor(time/tpoint))/1n) - 1
rwindow WINDOW 0 1meg

* PIXEL COLUMNS
bpix0 0 IN0 I = lin(pix(0, floor(v(WINDOW))), pix(0, floor(v(WINDOW)) + 1), v(WINDOW))
bpix1 0 IN1 I = lin(pix(1, floor(v(WINDOW))), pix(1, floor(v(WINDOW)) + 1), v(WINDOW))
bpix2 0 IN2 I = lin(pix(2, floor(v(WINDOW))), pix(2, floor(v(WINDOW)) + 1), v(WINDOW))
bpix3 0 IN3 I = lin(pix(3, floor(v(WINDOW))), pix(3, floor(v(WINDOW)) + 1), v(WINDOW))
rcol0 IN0 0 50meg
rcol1 IN1 0 50meg
rcol2 IN2 0 50meg
rcol3 IN3 0 50meg
ccol0 IN0 0 1p
ccol1 IN1 0 1p
ccol2 IN2 0 1p
ccol3 IN3 0 1p

* WEIGHT PINS
bw00 W0B0 0 V = vdd*lin(b0(uns(code(0, floor(v(WINDOW))))), b0(uns(code(0, floor(v(WINDOW)) + 1))), v(WINDOW))
bw01 W0B1 0 V = vdd*lin(b1(uns(code(0, floor(v(WINDOW))))), b1(uns(code(0, floor(v(WINDOW)) + 1))), v(WINDOW))
bw02 W0B2 0 V = vdd*lin(b2(uns(code(0, floor(v(WINDOW))))), b2(uns(code(0, floor(v(WINDOW)) + 1))), v(WINDOW))
bw03 W0B3 0 V = vdd*lin(b3(uns(code(0, floor(v(WINDOW))))), b3(uns(code(0, floor(v(WINDOW)) + 1))), v(WINDOW))
bw10 W1B0 0 V = vdd*lin(b0(uns(code(1, floor(v(WINDOW))))), b0(uns(code(1, floor(v(WINDOW)) + 1))), v(WINDOW))
bw11 W1B1 0 V = vdd*lin(b1(uns(code(1, floor(v(WINDOW))))), b1(uns(code(1, floor(v(WINDOW)) + 1))), v(WINDOW))
bw12 W1B2 0 V = vdd*lin(b2(uns(code(1, floor(v(WINDOW))))), b2(uns(code(1, floor(v(WINDOW)) + 1))), v(WINDOW))
bw13 W1B3 0 V = vdd*lin(b3(uns(code(1, floor(v(WINDOW))))), b3(uns(code(1, floor(v(WINDOW)) + 1))), v(WINDOW))
bw20 W2B0 0 V = vdd*lin(b0(uns(code(2, floor(v(WINDOW))))), b0(uns(code(2, floor(v(WINDOW)) + 1))), v(WINDOW))
bw21 W2B1 0 V = vdd*lin(b1(uns(code(2, floor(v(WINDOW))))), b1(uns(code(2, floor(v(WINDOW)) + 1))), v(WINDOW))
bw22 W2B2 0 V = vdd*lin(b2(uns(code(2, floor(v(WINDOW))))), b2(uns(code(2, floor(v(WINDOW)) + 1))), v(WINDOW))
bw23 W2B3 0 V = vdd*lin(b3(uns(code(2, floor(v(WINDOW))))), b3(uns(code(2, floor(v(WINDOW)) + 1))), v(WINDOW))
bw30 W3B0 0 V = vdd*lin(b0(uns(code(3, floor(v(WINDOW))))), b0(uns(code(3, floor(v(WINDOW)) + 1))), v(WINDOW))
bw31 W3B1 0 V = vdd*lin(b1(uns(code(3, floor(v(WINDOW))))), b1(uns(code(3, floor(v(WINDOW)) + 1))), v(WINDOW))
bw32 W3B2 0 V = vdd*lin(b2(uns(code(3, floor(v(WINDOW))))), b2(uns(code(3, floor(v(WINDOW)) + 1))), v(WINDOW))
bw33 W3B3 0 V = vdd*lin(b3(uns(code(3, floor(v(WINDOW))))), b3(uns(code(3, floor(v(WINDOW)) + 1))), v(WINDOW))

* TRIM AND CONTROL PINS
* The trim stays at code 16 after DONE. Its offset is common to every level and drops out of
* the end-point fit.
vlow LOW 0 0
vhigh HIGH 0 {vdd}
vdone DONE 0 {vdd}
vclk CLK 0 {vdd}
ven CMP_EN 0 0

* MACRO AND ADC LOAD
xdut VDD 0 IREF IN0 IN1 IN2 IN3 W0B0 W0B1 W0B2 W0B3 W1B0 W1B1 W1B2 W1B3 W2B0 W2B1 W2B2 W2B3 W3B0 W3B1 W3B2 W3B3 LOW LOW LOW LOW HIGH DONE CLK CMP_EN CMP OUTP OUTN skymargin
xcp OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcn OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

.options klu
.save v(OUTP) v(OUTN)

.control
set num_threads=1
let tend = 4*nchannel*tpoint
tran 10n $&tend

* LEVELS
* Each walk is fitted through its two end codes, so the channel's own gain and the common
* offset drop out, and every level is read in LSB of that walk. Each point is sampled 2 ns
* before its window ends and again 100 ns earlier, and the larger change is printed so that
* an unsettled level shows.
echo "channel pixel_ua code vod_mv error_lsb" > weights_levels.txt
let worst = 0
let drift = 0
let smallest = 1
let c = 0
while c < 4
  let p = 0
  while p < 2
    let base = c*nchannel + 10 + p*(27 - 10)
    let dir = 1 - 2*p
    let n_low = c*nchannel + 2 + p*33
    let n_high = c*nchannel + 17 + p*3
    let t_low = (n_low + 1)*tpoint - 2n
    let t_high = (n_high + 1)*tpoint - 2n
    meas tran vp_low find v(OUTP) at=$&t_low
    meas tran vn_low find v(OUTN) at=$&t_low
    meas tran vp_high find v(OUTP) at=$&t_high
    meas tran vn_high find v(OUTN) at=$&t_high
    let lsb = (vp_high - vn_high - vp_low + vn_low)/15
    if abs(lsb) < smallest
      let smallest = abs(lsb)
    end
    let w = -8
    while w < 8
      let n = base + dir*w
      let tsample = (n + 1)*tpoint - 2n
      let tearly = tsample - 100n
      meas tran vp find v(OUTP) at=$&tsample
      meas tran vn find v(OUTN) at=$&tsample
      meas tran vpe find v(OUTP) at=$&tearly
      meas tran vne find v(OUTN) at=$&tearly
      let level = (vp - vn - vp_low + vn_low)/lsb - 8
      let error = level - w
      if abs(error) > worst
        let worst = abs(error)
      end
      let change = abs((vp - vn - vpe + vne)/lsb)
      if change > drift
        let drift = change
      end
      let pixel_ua = 2*p
      let vod_mv = (vp - vn)*1000
      echo "$&c $&pixel_ua $&w $&vod_mv $&error" >> weights_levels.txt
      let w = w + 1
    end
    let p = p + 1
  end
  let c = c + 1
end
let lsb_min_mv = smallest*1000
echo "level_error_lsb = $&worst"
echo "drift_lsb = $&drift"
echo "lsb_min_mv = $&lsb_min_mv"
.endc
.end
