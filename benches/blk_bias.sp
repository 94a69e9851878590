sm_bias start-up, output currents and compliance

.include ../spice/sm_bias.spice

* SUPPLY AND REFERENCE
* VDD and the host reference ramp from zero over 10 us, so VDD reaches 90% at 9 us. The
* sources carry no DC value, which the transient's operating point would take instead of
* the ramp's start. The host's current leaves through a pMOS mirror on VDD, so IREF cannot
* rise above the supply while the reference branch is still off.
VDD vdd 0 PWL(0 0 10u {vdd})
VSS vss 0 0
IHOST host 0 PWL(0 0 10u 1u)
XHOSTD host host vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHOSTO hsense host vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VHS hsense iref 0
RREF iref 0 100meg
CREF iref 0 1p

* RECEIVING DIODES
* Each output feeds a pMOS diode as a receiving block does, through a sense source.
.subckt load VDD PIN
XD PIN PIN VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends load
VS0 in0 s0 0
VS1 in1 s1 0
VS2 in2 s2 0
VS3 in3 s3 0
VS4 dac0 s4 0
VS5 dac1 s5 0
VS6 dac2 s6 0
VS7 dac3 s7 0
VS8 arr s8 0
XL0 vdd in0 load
XL1 vdd in1 load
XL2 vdd in2 load
XL3 vdd in3 load
XL4 vdd dac0 load
XL5 vdd dac1 load
XL6 vdd dac2 load
XL7 vdd dac3 load
XL8 vdd arr load

* COMPLIANCE PIN
* IB_TRIM is held by a source, at mid-supply in the transient and swept afterwards.
VFORCE s9 0 PWL(0 0 10u {vdd / 2})

XDUT vdd vss iref s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 sm_bias

.save v(vdd) v(iref) i(vdd) i(vhs) i(vs0) i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7) i(vs8) i(vforce)

.control
tran 20n 40u

* START-UP
let last = 0
let worst = 0
let total = 0
* IB_ARR carries 1 uA and every other output 0.5 uA.
foreach pin vs0 vs1 vs2 vs3 vs4 vs5 vs6 vs7 vs8 vforce
  let nominal = 0.5u
  strcmp array $pin vs8
  if $array = 0
    let nominal = 1u
  end
  let out = i($pin)
  let final = out[length(out) - 1]
  let sign = final / abs(final)
  let out = out * sign
  let final = final * sign
  let bad = abs(out / final - 1) gt 0.02
  let settle = vecmax(bad * time)
  if settle > last
    let last = settle
  end
  let error = abs(final / nominal - 1)
  if error > worst
    let worst = error
  end
  let total = total + final
end
let startup_us = (last - 9u) * 1e6
let ib_error_pct = worst * 100
let iref_v = v(iref)[length(time) - 1]
let supply = -i(vdd)
* The host's mirror draws its 1 uA reference and IREF from VDD as well.
let host = 1u + i(vhs)[length(time) - 1]
let own_ua = (supply[length(time) - 1] - total - i(vforce)[length(time) - 1] - host) * 1e6
echo "startup_us = $&startup_us"
echo "ib_error_pct = $&ib_error_pct"
echo "iref_v = $&iref_v"
echo "own_ua = $&own_ua"

* COMPLIANCE
* The current into IB_TRIM is taken from 0.5 V to VDD - 0.2 V, with the supply and the host
* reference held at their final values.
let rail = v(vdd)[length(time) - 1]
let top = rail - 0.2
alter @vdd[pwl] = [ 0 $&rail 1u $&rail ]
alter @ihost[pwl] = [ 0 1u 1u 1u ]
dc vforce 0.5 $&top 0.01
let sink = -i(vforce)
let compliance_pct = (vecmax(abs(sink / 0.5u - 1))) * 100
echo "compliance_pct = $&compliance_pct"
let low_ua = sink[0] * 1e6
echo "low_ua = $&low_ua"
.endc

.end
