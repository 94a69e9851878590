skymargin bias start-up from a supply ramp and from a late reference
.include $ROOT/spice/sm_array.spice
.include $ROOT/spice/skymargin.spice

* SUPPLY AND REFERENCE
* VDD ramps from 0 V over 10 us and reaches 90% at 9 us. The host's reference is on from
* the start in the first ramp and is rewritten to step on at 15 us in the second. An ideal
* source would drive IREF towards 100 V while the reference branch of sm_bias is still off
* at low supply, so the host's 1 uA leaves through a pMOS mirror on VDD and cannot rise
* above the supply.
vdd VDD 0 PWL(0 0 10u {vdd})
ihost HOST 0 PWL(0 1u 1u 1u)
xhostd HOST HOST VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhosto IREF HOST VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
riref IREF 0 100meg
ciref IREF 0 1p

* RESET CONDITIONS
* Code 16, DONE, CMP_EN and CLK low, every weight at code 0. T4 follows the supply as a
* driven logic high would.
vt4 T4 0 PWL(0 0 10u {vdd})
vlow LOW 0 0

* PIXEL COLUMNS AT 0 A
ipix0 0 IN0 0
ipix1 0 IN1 0
ipix2 0 IN2 0
ipix3 0 IN3 0
rcol0 IN0 0 50meg
rcol1 IN1 0 50meg
rcol2 IN2 0 50meg
rcol3 IN3 0 50meg
ccol0 IN0 0 1p
ccol1 IN1 0 1p
ccol2 IN2 0 1p
ccol3 IN3 0 1p

* MACRO AND ADC LOAD
xdut VDD 0 IREF IN0 IN1 IN2 IN3 LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW T4 LOW LOW LOW CMP OUTP OUTN skymargin
xcp OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcn OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* Trapezoidal integration leaves the decoupling capacitors' currents ringing after the step
* of IREF without decay, and the block currents then wander by 10%, so Gear's method is used.
.options method=gear

* BIAS CURRENT PROBES
* The top has a single supply pin, so each bias current is read as the drain current of
* the device that carries it: the ten output cascodes of sm_bias (one bias line a block),
* the self-biased references inside sm_bias, sm_wdac, sm_input and sm_trim, and the array's
* bias through the replicas below. The supply current is read as well.
.save i(vdd) v(VDD)
.save @m.xdut.xcomp.xm5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcomp.xm6.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcomp.xm7.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcomp.xm8.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcomp.xm9.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcomp.xm10.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcomp.xm11.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcomp.xm12.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcomp.xm15.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcomp.xm16.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcomp.xm19.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xbias.xc1.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xbias.xc2.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xbias.xc3.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xbias.xc4.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xbias.xc5.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xbias.xc6.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xbias.xc7.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xbias.xc8.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xbias.xc9.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xbias.xc10.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xdac0.xkb.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xdac1.xkb.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xdac2.xkb.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xdac3.xkb.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xin0.xmd.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xin1.xmd.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xin2.xmd.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xin3.xmd.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xtrim.xr.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xtrim.xcb.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xbias.xmd0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdac0.xcd.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xdac1.xcd.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdac2.xcd.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xdac3.xcd.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdac0.xpcs.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xdac1.xpcs.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdac2.xpcs.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xdac3.xpcs.msky130_fd_pr__nfet_01v8[id] @m.xdut.xin0.xdb.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xin1.xdb.msky130_fd_pr__nfet_01v8[id] @m.xdut.xin2.xdb.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xin3.xdb.msky130_fd_pr__nfet_01v8[id]


* ARRAY BIAS REPLICAS
* The drawn array is simulated from its flat extraction, whose devices keep no schematic
* names, so its bias currents are read from replicas that copy the gate and drain voltages
* of its reference diode, its unit bias sink and one slice of the shared C reference diode.
erep_nb REP_NB 0 xdut.xarr.nb 0 1
erep_ibu REP_IBU 0 xdut.xarr.ibu 0 1
xrep_nb REP_NB REP_NB 0 0 sky130_fd_pr__nfet_01v8 W=8 L=4 nf=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrep_ns REP_IBU REP_NB 0 0 sky130_fd_pr__nfet_01v8 W=16 L=4 nf=16 ad=4.64 as=4.64 pd=32.6 ps=32.6
erep_nc REP_NC 0 xdut.xarr.nc 0 1
xrep_nc REP_NC REP_NC 0 0 sky130_fd_pr__nfet_01v8 W=8 L=4 nf=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
.save @m.xrep_nb.msky130_fd_pr__nfet_01v8[id] @m.xrep_ns.msky130_fd_pr__nfet_01v8[id] @m.xrep_nc.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1

* RAMPS
tran 50n 20u
alter @ihost[pwl] = [ 0 0 15u 0 15.001u 1u ]
tran 50n 30u

* DC REFERENCE
* Each bias current is held to its value at the operating point at full supply, so a block
* that starts into a dead state never enters its band.
let rail = tran1.v(VDD)[length(tran1.time) - 1]
alter @vdd[pwl] = [ 0 $&rail 1u $&rail ]
alter @vt4[pwl] = [ 0 $&rail 1u $&rail ]
alter @ihost[pwl] = [ 0 1u 1u 1u ]
op
let bias_line_min_ua = 1e6 * vecmin(abs(@m.xdut.xbias.xc1.msky130_fd_pr__nfet_01v8_lvt[id]))
foreach k 2 3 4 5 6 7 8 9 10
  let line = 1e6 * abs(@m.xdut.xbias.xc{$k}.msky130_fd_pr__nfet_01v8_lvt[id])
  if line lt bias_line_min_ua
    let bias_line_min_ua = line
  end
end

* COMPARATOR IN THE REFERENCE
* The whole macro's operating point needs gmin stepping, which drops any nodeset, and it
* leaves the comparator's output latch at its midpoint with about 20 uA flowing. Held in
* reset the comparator draws leakage alone, so its pMOS currents come off the reference.
let latch_ua = 0
foreach device xm5 xm6 xm7 xm8 xm9 xm10 xm11 xm12 xm15 xm16 xm19
  let latch_ua = latch_ua + 1e6 * abs(@m.xdut.xcomp.{$device}.msky130_fd_pr__pfet_01v8[id])
end
let supply_final = i(vdd) + latch_ua * 1e-6

foreach case 1 2
  if $case eq 1
    let start = 9u
  else
    let start = 15u
  end

  * SUPPLY CURRENT
  let out = tran{$case}.i(vdd)
  let final = supply_final
  let last = vecmax((abs(out / final - 1) gt 0.02) * tran{$case}.time)
  let worst = abs(out[length(out) - 1] / final - 1)
  set slowest = supply

  * BIAS CURRENTS
  foreach probe xbias.xc1 xbias.xc2 xbias.xc3 xbias.xc4 xbias.xc5 xbias.xc6 xbias.xc7 xbias.xc8 xbias.xc9 xbias.xc10 xdac0.xkb xdac1.xkb xdac2.xkb xdac3.xkb xin0.xmd xin1.xmd xin2.xmd xin3.xmd xtrim.xr xtrim.xcb
    let out = tran{$case}.@m.xdut.{$probe}.msky130_fd_pr__nfet_01v8_lvt[id]
    let final = @m.xdut.{$probe}.msky130_fd_pr__nfet_01v8_lvt[id]
    let settle = vecmax((abs(out / final - 1) gt 0.02) * tran{$case}.time)
    if settle gt last
      let last = settle
      set slowest = $probe
    end
    let error = abs(out[length(out) - 1] / final - 1)
    if error gt worst
      let worst = error
    end
  end
  foreach probe xbias.xmd0 xdac0.xcd xdac1.xcd xdac2.xcd xdac3.xcd xdac0.xpcs xdac1.xpcs xdac2.xpcs xdac3.xpcs xin0.xdb xin1.xdb xin2.xdb xin3.xdb
    let out = tran{$case}.@m.xdut.{$probe}.msky130_fd_pr__nfet_01v8[id]
    let final = @m.xdut.{$probe}.msky130_fd_pr__nfet_01v8[id]
    let settle = vecmax((abs(out / final - 1) gt 0.02) * tran{$case}.time)
    if settle gt last
      let last = settle
      set slowest = $probe
    end
    let error = abs(out[length(out) - 1] / final - 1)
    if error gt worst
      let worst = error
    end
  end

  foreach probe xrep_nb xrep_ns xrep_nc
    let out = tran{$case}.@m.{$probe}.msky130_fd_pr__nfet_01v8[id]
    let final = @m.{$probe}.msky130_fd_pr__nfet_01v8[id]
    let settle = vecmax((abs(out / final - 1) gt 0.02) * tran{$case}.time)
    if settle gt last
      let last = settle
      set slowest = $probe
    end
    let error = abs(out[length(out) - 1] / final - 1)
    if error gt worst
      let worst = error
    end
  end

  * RAMP RESULT
  * A bias already inside its band at the start counts as zero time. One that never enters
  * it reads as the whole window, 11 us after the supply ramp and 15 us after IREF.
  let settled_at_us = last * 1e6
  let ramp_us = (last - start) * 1e6
  if ramp_us lt 0
    let ramp_us = 0
  end
  let end_error_pct = worst * 100
  echo "tran$case slowest $slowest outside its band until $&settled_at_us us"
  if $case eq 1
    set vdd_us = "$&ramp_us"
    set vdd_error = "$&end_error_pct"
  else
    set iref_us = "$&ramp_us"
    set iref_error = "$&end_error_pct"
  end
end

* FIGURES
let time_us = $vdd_us
if $iref_us gt $vdd_us
  let time_us = $iref_us
end
echo "time_us = $&time_us"
echo "time_us_vdd = $vdd_us"
echo "time_us_iref = $iref_us"
echo "end_error_pct_vdd = $vdd_error"
echo "end_error_pct_iref = $iref_error"
echo "bias_line_min_ua = $&bias_line_min_ua"
echo "reference_latch_ua = $&latch_ua"
.endc
.end
