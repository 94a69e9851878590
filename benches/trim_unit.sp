sm_trim levels over the 32 codes

.include ../spice/sm_trim.spice

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
VSS vss 0 0
IB ib 0 0.5u

* CODE SWEEP
VINDEX index 0 0
BT0 t0 0 V = {vdd} * (floor(v(index) + 0.5) - 2 * floor((v(index) + 0.5) / 2))
BT1 t1 0 V = {vdd} * (floor((v(index) + 0.5) / 2) - 2 * floor((v(index) + 0.5) / 4))
BT2 t2 0 V = {vdd} * (floor((v(index) + 0.5) / 4) - 2 * floor((v(index) + 0.5) / 8))
BT3 t3 0 V = {vdd} * (floor((v(index) + 0.5) / 8) - 2 * floor((v(index) + 0.5) / 16))
BT4 t4 0 V = {vdd} * floor((v(index) + 0.5) / 16)
VDONE done 0 {vdd}

* OUTPUTS HELD AT 1.5 V
VOUTP outp 0 1.5
VOUTN outn 0 1.5

XDUT vdd vss t0 t1 t2 t3 t4 done ib outp outn sm_trim

.save v(index) v(vdd) v(ib) i(vdd) i(voutp) i(voutn)

.control
dc vindex 0 31 1

* The sources see the sink currents as negative branch currents.
let sinkp = -i(voutp)
let sinkn = -i(voutn)
let diff = sinkp - sinkn
let code0_na = diff[0] * 1e9
let code31_na = diff[31] * 1e9
let step = diff[1, 31] - diff[0, 30]
let max_step_na = vecmax(step) * 1e9
let min_step_na = vecmin(step) * 1e9
let unit_na = (diff[31] - diff[0]) / 62 * 1e9
let supply_ua = vecmax(-i(vdd) + sinkp + sinkn) * 1e6
echo "code0_na = $&code0_na"
echo "code31_na = $&code31_na"
echo "max_step_na = $&max_step_na"
echo "min_step_na = $&min_step_na"
echo "unit_na = $&unit_na"
echo "supply_ua = $&supply_ua"
let ib_v = v(ib)[0]
echo "ib_v = $&ib_v"
let base = sinkn
let rail = v(vdd)[0]
let top = rail - 0.1

* SEARCH UNIT
alter @vdone[dc] = 0
dc vindex 0 31 1
let done_unit_na = vecmax(-i(voutn) - dc1.base) * 1e9
let done_unit_min_na = vecmin(-i(voutn) - dc1.base) * 1e9
echo "done_unit_na = $&done_unit_na"
echo "done_unit_min_na = $&done_unit_min_na"

* OUTPUT COMPLIANCE
* The codes are taken again with both outputs at 0.8 V and at VDD - 0.1 V.
alter @vdone[dc] = $&dc1.rail
alter @voutp[dc] = 0.8
alter @voutn[dc] = 0.8
dc vindex 0 31 1
let low = -i(voutp) + i(voutn)
alter @voutp[dc] = $&dc1.top
alter @voutn[dc] = $&dc1.top
dc vindex 0 31 1
let high = -i(voutp) + i(voutn)
let compliance_na = vecmax(abs(high - dc3.low)) * 1e9
let shift_low_na = vecmax(abs(dc3.low - dc1.diff)) * 1e9
echo "compliance_na = $&compliance_na"
echo "shift_low_na = $&shift_low_na"
.endc

.end
