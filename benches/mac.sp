skymargin multiply-accumulate grid after a trim search, point by point in one transient
.include $ROOT/spice/sm_array.spice
.include $ROOT/spice/skymargin.spice
.include $ROOT/benches/mac_grid.inc

* The whole macro needs about 10 s for an operating point and loses Newton convergence on
* every DC sweep step, so each point is held in a transient until V_OD has settled and is
* sampled at the end of its window. The search stops the run to set each trial code.
.param tsearch=400n
.param tpoint=600n
.param tgrid={5*tsearch}
.csparam sup={vdd}
.csparam tsearch={tsearch}
.csparam tpoint={tpoint}
.csparam tgrid={tgrid}

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
iref 0 IREF DC 1u
riref IREF 0 100meg
ciref IREF 0 1p

* POINT DECODING
* Point 0 is the calibration point (pixels at 0 A, weights at code 0), 1 the +4 full-scale
* point, 2 the -4 point, and 3 to 83 the grid, channels 0 and 2 on (x_a, w_b) and channels
* 1 and 3 on (x_b, w_a) with a = floor((point - 3)/9). The grid is walked in a serpentine
* (b runs down for odd a) so that consecutive points differ by one step. The -4 point comes
* first and the +4 point second, each with three windows because each follows a jump across
* the whole range, and the grid starts from the +4 point's inputs. WINDOW steps by
* one at the start of each window with a 1 ns edge, and every pin follows it linearly.
* ngspice expands every function call in place, so each function below uses its argument as
* few times as it can. The serpentine row is min(s, 17 - s) with s = (point - 3) mod 18, and a
* weight code plus 16 has the same four low bits as its unsigned form. ga and gb are only
* read by pix and cw, which ignore them below point 3, so they have no test of their own.
.func lin(a, b, f) {a + (f - floor(f))*(b - a)}
.func ga(n) {floor((n - 2.5)/9)}
.func gb(n) {min(n - 3 - 18*floor((n - 3)/18), 20 - n + 18*floor((n - 3)/18))}
.func pt(m) {m < -0.5 ? 0 : (m < 2.5 ? 2 : (m < 5.5 ? 1 : m - 3))}
.func pix(g, n) {n > 2.5 ? (grid_pixel(g)) : (n > 1.5 ? 2e-6 : 0)}
.func cw(g, n) {n > 2.5 ? (grid_code(g)) : (n > 0.5 ? -8 : 0)}
.func b0(u) {floor(u + 0.5) - 2*floor((u + 0.5)/2)}
.func b1(u) {floor((u + 0.5)/2) - 2*floor((u + 0.5)/4)}
.func b2(u) {floor((u + 0.5)/4) - 2*floor((u + 0.5)/8)}
.func b3(u) {floor((u + 0.5)/8) - 2*floor((u + 0.5)/16)}
.func b4(u) {floor((u + 0.5)/16)}
.func pa(n) {pix(ga(n), n)}
.func pb(n) {pix(gb(n), n)}
.func ua(n) {cw(ga(n), n) + 16}
.func ub(n) {cw(gb(n), n) + 16}
bwindow WINDOW 0 V = time < tgrid ? 0 : floor((time - tgrid)/tpoint) + min(1, (time - tgrid - tpoint*floor((time - tgrid)/tpoint))/1n)
rwindow WINDOW 0 1meg

* PIXEL COLUMNS
bpix0 0 IN0 I = lin(pa(pt(floor(v(WINDOW)) - 1)), pa(pt(floor(v(WINDOW)))), v(WINDOW))
bpix1 0 IN1 I = lin(pb(pt(floor(v(WINDOW)) - 1)), pb(pt(floor(v(WINDOW)))), v(WINDOW))
bpix2 0 IN2 I = lin(pa(pt(floor(v(WINDOW)) - 1)), pa(pt(floor(v(WINDOW)))), v(WINDOW))
bpix3 0 IN3 I = lin(pb(pt(floor(v(WINDOW)) - 1)), pb(pt(floor(v(WINDOW)))), v(WINDOW))
rcol0 IN0 0 50meg
rcol1 IN1 0 50meg
rcol2 IN2 0 50meg
rcol3 IN3 0 50meg
ccol0 IN0 0 1p
ccol1 IN1 0 1p
ccol2 IN2 0 1p
ccol3 IN3 0 1p

* WEIGHT PINS
bw00 W0B0 0 V = vdd*lin(b0(ub(pt(floor(v(WINDOW)) - 1))), b0(ub(pt(floor(v(WINDOW))))), v(WINDOW))
bw01 W0B1 0 V = vdd*lin(b1(ub(pt(floor(v(WINDOW)) - 1))), b1(ub(pt(floor(v(WINDOW))))), v(WINDOW))
bw02 W0B2 0 V = vdd*lin(b2(ub(pt(floor(v(WINDOW)) - 1))), b2(ub(pt(floor(v(WINDOW))))), v(WINDOW))
bw03 W0B3 0 V = vdd*lin(b3(ub(pt(floor(v(WINDOW)) - 1))), b3(ub(pt(floor(v(WINDOW))))), v(WINDOW))
bw10 W1B0 0 V = vdd*lin(b0(ua(pt(floor(v(WINDOW)) - 1))), b0(ua(pt(floor(v(WINDOW))))), v(WINDOW))
bw11 W1B1 0 V = vdd*lin(b1(ua(pt(floor(v(WINDOW)) - 1))), b1(ua(pt(floor(v(WINDOW))))), v(WINDOW))
bw12 W1B2 0 V = vdd*lin(b2(ua(pt(floor(v(WINDOW)) - 1))), b2(ua(pt(floor(v(WINDOW))))), v(WINDOW))
bw13 W1B3 0 V = vdd*lin(b3(ua(pt(floor(v(WINDOW)) - 1))), b3(ua(pt(floor(v(WINDOW))))), v(WINDOW))
bw20 W2B0 0 V = vdd*lin(b0(ub(pt(floor(v(WINDOW)) - 1))), b0(ub(pt(floor(v(WINDOW))))), v(WINDOW))
bw21 W2B1 0 V = vdd*lin(b1(ub(pt(floor(v(WINDOW)) - 1))), b1(ub(pt(floor(v(WINDOW))))), v(WINDOW))
bw22 W2B2 0 V = vdd*lin(b2(ub(pt(floor(v(WINDOW)) - 1))), b2(ub(pt(floor(v(WINDOW))))), v(WINDOW))
bw23 W2B3 0 V = vdd*lin(b3(ub(pt(floor(v(WINDOW)) - 1))), b3(ub(pt(floor(v(WINDOW))))), v(WINDOW))
bw30 W3B0 0 V = vdd*lin(b0(ua(pt(floor(v(WINDOW)) - 1))), b0(ua(pt(floor(v(WINDOW))))), v(WINDOW))
bw31 W3B1 0 V = vdd*lin(b1(ua(pt(floor(v(WINDOW)) - 1))), b1(ua(pt(floor(v(WINDOW))))), v(WINDOW))
bw32 W3B2 0 V = vdd*lin(b2(ua(pt(floor(v(WINDOW)) - 1))), b2(ua(pt(floor(v(WINDOW))))), v(WINDOW))
bw33 W3B3 0 V = vdd*lin(b3(ua(pt(floor(v(WINDOW)) - 1))), b3(ua(pt(floor(v(WINDOW))))), v(WINDOW))

* TRIM AND CONTROL PINS
vcode CODE 0 16
rcode CODE 0 1meg
bt0 T0 0 V = vdd*b0(v(CODE))
bt1 T1 0 V = vdd*b1(v(CODE))
bt2 T2 0 V = vdd*b2(v(CODE))
bt3 T3 0 V = vdd*b3(v(CODE))
bt4 T4 0 V = vdd*b4(v(CODE))
vdone DONE 0 0
vclk CLK 0 {vdd}
ven CMP_EN 0 0

* MACRO AND ADC LOAD
xdut VDD 0 IREF IN0 IN1 IN2 IN3 W0B0 W0B1 W0B2 W0B3 W1B0 W1B1 W1B2 W1B3 W2B0 W2B1 W2B2 W2B3 W3B0 W3B1 W3B2 W3B3 T0 T1 T2 T3 T4 DONE CLK CMP_EN CMP OUTP OUTN skymargin
xcp OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcn OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

.options klu
.save v(OUTP) v(OUTN) v(WINDOW)

.control
set num_threads=1
let supply = sup
let tend = tgrid + 87*tpoint
stop when time = 4e-7
stop when time = 8e-7
stop when time = 1.2e-6
stop when time = 1.6e-6
stop when time = 2e-6

* TRIM SEARCH
* Zero inputs, weights at code 0 and the half-step unit on (DONE low), so the search lands
* within half a step; a bit is kept while V_OD stays positive.
let code = 0
let trial = 16
tran 10n $&tend
foreach bit 8 4 2 1 0
  let last = length(v(OUTP)) - 1
  let vod = v(OUTP)[last] - v(OUTN)[last]
  echo "search trial $&trial vod $&vod"
  if vod > 0
    let code = trial
  end
  let trial = code + $bit
  if $bit > 0
    alter vcode dc = $&trial
    resume
  end
end
echo "trim_code = $&code"
alter vcode dc = $&code
alter vdone dc = $&supply
resume

* POINTS FILE
* Each point is sampled 2 ns before its window ends and again 300 ns earlier, and the change
* goes into the drift column so that a slow tail shows. A failed meas keeps its old value, so
* every sample starts from a 1 kV mark that the measurement rejects.
echo "role i0 i1 i2 i3 w0 w1 w2 w3 vod drift" > mac_points.txt
let lowest = supply
let k = 0
while k < 83
  let n = k + 1
  let m = (n lt 1.5)*5 + (n gt 1.5)*(n lt 2.5)*2 + (n gt 2.5)*(n + 3)
  let tsample = tgrid + (m + 1)*tpoint - 2n
  let tearly = tsample - 300n
  let vp = 1000
  let vn = -1000
  let vpe = 3000
  let vne = -3000
  meas tran vp find v(OUTP) at=$&tsample
  meas tran vn find v(OUTN) at=$&tsample
  meas tran vpe find v(OUTP) at=$&tearly
  meas tran vne find v(OUTN) at=$&tearly
  let vod = vp - vn
  let step = abs(vp - vn - vpe + vne)
  if vp < lowest
    let lowest = vp
  end
  if vn < lowest
    let lowest = vn
  end
  let role = (n lt 1.5) - ((n gt 1.5) and (n lt 2.5))
  let a = (n gt 2.5)*floor((n - 2.5)/9)
  let b = (n gt 2.5)*(n - 3 - 9*a)
  let b = b + (a - 2*floor(a/2))*(8 - 2*b)

  * A product with a false test can give -0, which would not name a grid vector.
  let a = abs(a)
  let b = abs(b)
  let xa = (n gt 2.5)*grid_pixel_$&a + (n gt 1.5)*(n lt 2.5)*2e-6
  let xb = (n gt 2.5)*grid_pixel_$&b + (n gt 1.5)*(n lt 2.5)*2e-6
  let wb = (n gt 2.5)*grid_code_$&b - (n lt 2.5)*8
  let wa = (n gt 2.5)*grid_code_$&a - (n lt 2.5)*8
  echo "$&role $&xa $&xb $&xa $&xb $&wb $&wa $&wb $&wa $&vod $&step" >> mac_points.txt
  let k = k + 1
end
echo "min_output_v = $&lowest"
.endc
.end
