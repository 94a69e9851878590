sm_array differential output with every multiplier at its positive full-scale point
.include $ROOT/spice/sm_array.spice
.include $ROOT/spice/sm_sac.spice

vdd VDD 0 {vdd}
ib IB 0 1u

* UNIT INPUTS
* W+ = X+ = 0.5 uA and W- = X- = 0 in every multiplier, so a = 1 uA on PP, 0 on NN and
* 0.5 uA on PN and NP, and each multiplier sinks 8 * 0.25 uA more from OUTN than from OUTP.
.param full = 1u
.param half = 0.5u
ia0pp A0PP 0 {full}
ia0nn A0NN 0 0
ia0pn A0PN 0 {half}
ia0np A0NP 0 {half}
ia1pp A1PP 0 {full}
ia1nn A1NN 0 0
ia1pn A1PN 0 {half}
ia1np A1NP 0 {half}
ia2pp A2PP 0 {full}
ia2nn A2NN 0 0
ia2pn A2PN 0 {half}
ia2np A2NP 0 {half}
ia3pp A3PP 0 {full}
ia3nn A3NN 0 0
ia3pn A3PN 0 {half}
ia3np A3NP 0 {half}

xdut VDD 0 A0PP A0NN A0PN A0NP A1PP A1NN A1PN A1NP A2PP A2NN A2PN A2NP A3PP A3NN A3PN A3NP IB OUTP OUTN sm_array

.control
set num_threads=1
op
let vod_mv = (v(OUTP) - v(OUTN)) * 1000
echo "vod_mv = $&vod_mv"
.endc
.end
