sm_input split, input resistance and pixel step

.include ../spice/sm_input.spice

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
VSS vss 0 0
IB ib 0 0.5u

* COLUMN
IPIX 0 in DC 0 AC 1 PWL(0 0 100n 0 101n 2u 600n 2u 601n 0)
RCOL in 0 50meg
CCOL in 0 1p

* OUTPUTS HELD AT VDD - 0.8 V
VXP1 xp1 0 {vdd - 0.8}
VXP2 xp2 0 {vdd - 0.8}
VXN1 xn1 0 {vdd - 0.8}
VXN2 xn2 0 {vdd - 0.8}

XDUT vdd vss in ib xp1 xp2 xn1 xn2 sm_input

.save v(xdut.sxp1) v(xdut.sz) v(xdut.sxn1) v(xdut.vbc) v(xdut.loop) v(xdut.dd) v(xdut.diff) v(xdut.dn) v(ib) v(in) v(vdd) i(vdd) i(vxp1) i(vxp2) i(vxn1) i(vxn2)

.control
* SPLIT
dc ipix 0 2u 0.05u
let n = length(v(in))
let pix = vector(n) * 0.05u
let xp1 = -i(vxp1)
let xp2 = -i(vxp2)
let xn1 = -i(vxn1)
let xn2 = -i(vxn2)
let ideal_p = 0.25 * pix
let ideal_n = 0.25 * (2u - pix)
let worst = vecmax(abs(xp1 - ideal_p))
foreach error vecmax(abs(xp2-ideal_p)) vecmax(abs(xn1-ideal_n)) vecmax(abs(xn2-ideal_n))
  let other = $error
  if other > worst
    let worst = other
  end
end
let split_error_pct = worst / 0.5u * 100
let xp_offset_na = xp1[0] * 1e9
let xp_full_error_na = (xp1[n - 1] - 0.5u) * 1e9
let xn_offset_na = (xn1[0] - 0.5u) * 1e9
let xn_full_error_na = xn1[n - 1] * 1e9
let in_max_v = vecmax(v(in))
let supply_ua = vecmax(-i(vdd) - xp1 - xp2 - xn1 - xn2) * 1e6
echo "split_error_pct = $&split_error_pct"
echo "xp_offset_na = $&xp_offset_na"
echo "xp_full_error_na = $&xp_full_error_na"
echo "xn_offset_na = $&xn_offset_na"
echo "xn_full_error_na = $&xn_full_error_na"
echo "in_max_v = $&in_max_v"
echo "supply_ua = $&supply_ua"
print v(in)[0] v(in)[40] v(xdut.loop)[0] v(xdut.loop)[40] v(xdut.dd)[0] v(xdut.dd)[40] v(xdut.sxp1)[0] v(xdut.sxp1)[40] v(xdut.sz)[0] v(xdut.sz)[40] v(xdut.dn)[0] v(xdut.dn)[40] v(xdut.sxn1)[0] v(xdut.sxn1)[40]
op
print v(in) v(xdut.vbc) v(xdut.loop) v(xdut.dd) v(xdut.diff) v(xdut.dn) v(ib)
.endc

.end
