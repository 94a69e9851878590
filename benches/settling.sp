skymargin full-scale pixel step and weight write, each up and back
.include $ROOT/spice/sm_array.spice
.include $ROOT/spice/skymargin.spice

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
iref 0 IREF DC 1u
riref IREF 0 100meg
ciref IREF 0 1p

* PIXEL COLUMNS
* Every pixel rises from 0 A to 2 uA at 100 ns and falls back at 7600 ns, 1 ns edges.
* The edge times are repeated in the bench's post command. Each window is at least 1.5 us
* because the measurement needs the output to hold its band for as long as it took to enter it.
ipix0 0 IN0 PWL(0 0 100n 0 101n 2u 7600n 2u 7601n 0)
ipix1 0 IN1 PWL(0 0 100n 0 101n 2u 7600n 2u 7601n 0)
ipix2 0 IN2 PWL(0 0 100n 0 101n 2u 7600n 2u 7601n 0)
ipix3 0 IN3 PWL(0 0 100n 0 101n 2u 7600n 2u 7601n 0)
rcol0 IN0 0 50meg
rcol1 IN1 0 50meg
rcol2 IN2 0 50meg
rcol3 IN3 0 50meg
ccol0 IN0 0 1p
ccol1 IN1 0 1p
ccol2 IN2 0 1p
ccol3 IN3 0 1p

* WEIGHT PINS
* Every weight steps from -8 (1000 in two's complement) to +7 (0111) at 1600 ns and back
* at 4600 ns, while the pixels sit at 2 uA. The weight write is about five times slower than
* the pixel step, so its windows are 3 us long.
vwlow WLOW 0 PWL(0 0 1600n 0 1601n {vdd} 4600n {vdd} 4601n 0)
vwhigh WHIGH 0 PWL(0 {vdd} 1600n {vdd} 1601n 0 4600n 0 4601n {vdd})

* TRIM AND CONTROL PINS
* Code 16 with DONE high is the untrimmed middle, CMP_EN low keeps the comparator in reset.
vlow LOW 0 0
vhigh HIGH 0 {vdd}
vdone DONE 0 {vdd}
vclk CLK 0 {vdd}
ven CMP_EN 0 0

* MACRO AND ADC LOAD
xdut VDD 0 IREF IN0 IN1 IN2 IN3 WLOW WLOW WLOW WHIGH WLOW WLOW WLOW WHIGH WLOW WLOW WLOW WHIGH WLOW WLOW WLOW WHIGH LOW LOW LOW LOW HIGH DONE CLK CMP_EN CMP OUTP OUTN skymargin
xcp OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcn OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

.save v(OUTP) v(OUTN)

.control
set num_threads=1
option klu

* STEP RESPONSE
tran 0.2n 9100n 0 1n
let vod = v(OUTP) - v(OUTN)
set wr_vecnames
set wr_singlescale
wrdata settling_wave.txt vod
.endc
.end
