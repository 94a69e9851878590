sm_wdac levels over the 16 weight codes

.include ../spice/sm_wdac.spice

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
VSS vss 0 0
IB ib 0 0.5u

* CODE SWEEP
* The sweep source walks the offset-binary index u = code + 8, and the pins carry the two's
* complement bits of code, so B3 is the inverse of the index's top bit.
VINDEX index 0 0
BB0 b0 0 V = {vdd} * (floor(v(index) + 0.5) - 2 * floor(floor(v(index) + 0.5) / 2))
BB1 b1 0 V = {vdd} * (floor((v(index) + 0.5) / 2) - 2 * floor((v(index) + 0.5) / 4))
BB2 b2 0 V = {vdd} * (floor((v(index) + 0.5) / 4) - 2 * floor((v(index) + 0.5) / 8))
BB3 b3 0 V = {vdd} * (1 - floor((v(index) + 0.5) / 8))

* OUTPUTS HELD AT VDD - 0.7 V
VWP1 wp1 0 {vdd - 0.7}
VWP2 wp2 0 {vdd - 0.7}
VWN1 wn1 0 {vdd - 0.7}
VWN2 wn2 0 {vdd - 0.7}

XDUT vdd vss b0 b1 b2 b3 ib wp1 wp2 wn1 wn2 sm_wdac

.save v(index) v(vdd) i(vdd) i(vwp1) i(vwp2) i(vwn1) i(vwn2)

.control
dc vindex 0 15 1

let wp = -i(vwp1)
let wn = -i(vwn1)
let code = v(index) - 8
let ideal = 62.5e-9 * code
let worst = vecmax(abs(wp - wn - ideal))
let worst_copy = vecmax(abs(i(vwn2) - i(vwp2) - ideal))
if worst_copy > worst
  let worst = worst_copy
end
let level_error_pct = worst / 0.5e-6 * 100
let zero_mismatch_na = (wp[8] - wn[8]) * 1e9
let wp_max_na = vecmax(wp) * 1e9
let wn_max_na = vecmax(wn) * 1e9
let sum_error_na = vecmax(abs(wp + wn - 0.5e-6)) * 1e9
let supply_ua = vecmax(-i(vdd)) * 1e6

echo "level_error_pct = $&level_error_pct"
echo "zero_mismatch_na = $&zero_mismatch_na"
echo "wp_max_na = $&wp_max_na"
echo "wn_max_na = $&wn_max_na"
echo "sum_error_na = $&sum_error_na"
echo "supply_ua = $&supply_ua"

let wp_na = wp * 1e9
let wn_na = wn * 1e9
let error_na = (wp - wn - ideal) * 1e9
print code wp_na wn_na error_na

* OUTPUT COMPLIANCE
* The levels are taken again with every pin at 0.7 V and at VDD - 0.5 V, the ends of the
* range an S-AC input may sit at, and the largest shift is printed.
alter @vwp1[dc] = 0.7
alter @vwp2[dc] = 0.7
alter @vwn1[dc] = 0.7
alter @vwn2[dc] = 0.7
dc vindex 0 15 1
let wp_low = -i(vwp1)
let wn_low = -i(vwn1)
let top = v(vdd)[0] - 0.5
alter @vwp1[dc] = $&top
alter @vwp2[dc] = $&top
alter @vwn1[dc] = $&top
alter @vwn2[dc] = $&top
dc vindex 0 15 1
let shift = vecmax(abs(-i(vwp1) - dc2.wp_low) + abs(-i(vwn1) - dc2.wn_low))
let compliance_pct = shift / 0.5e-6 * 100
echo "compliance_pct = $&compliance_pct"
.endc

.end
