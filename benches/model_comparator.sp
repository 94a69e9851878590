skymargin model characterisation of the comparator trip point
.include model_setup.spi

* The inputs ramp through the trip point at 2 mV/us behind the loads' resistance and
* the ADC capacitance, and the comparator decides at 10 MHz.
.param tstart=1u
.param tramp=10u
vdd VDD 0 {vdd}
vsp SRCP 0 PWL(0 {common_mode - span/2} {tstart} {common_mode - span/2} {tstart + tramp} {common_mode + span/2})
vsn SRCN 0 PWL(0 {common_mode + span/2} {tstart} {common_mode + span/2} {tstart + tramp} {common_mode - span/2})
xrp SRCP INP 0 sky130_fd_pr__res_high_po w=0.35 l=36.8
xrn SRCN INN 0 sky130_fd_pr__res_high_po w=0.35 l=36.8
xcp INP 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcn INN 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
vck CLKIN 0 PULSE({vdd} 0 50n 1n 1n 49n 100n)
xinv CLKIN 0 0 VDD VDD CLKC sky130_fd_sc_hd__inv_1
xdut VDD 0 INP INN CLKC OUT sm_comp
cload OUT 0 5f
.ic v(xdut.q)=0 v(xdut.qb)={vdd}
.save v(OUT) v(INP) v(INN)
.control
set num_threads=1
tran 0.5n 11.05u
let half = vecmax(v(OUT))/2
meas tran t_high when v(OUT)=$&half rise=1 from=1.02u
let vd = v(INP) - v(INN)
let t_eval = floor((t_high - 50n)/100n)*100n + 50n
let t_before = t_eval - 1n
let t_prior = t_eval - 101n
meas tran v_high find vd at=$&t_before
meas tran v_low find vd at=$&t_prior
meas tran out_before find v(OUT) at=$&t_eval
let trip_mv = (v_high + v_low)/2*1000
echo "trip_mv = $&trip_mv"
echo "out_before_v = $&out_before"
.endc
.end
