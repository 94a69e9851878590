skymargin full-scale step from +4 to -4 and back
.include $ROOT/spice/sm_array.spice
.include $ROOT/spice/skymargin.spice

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
iref 0 IREF DC 1u
riref IREF 0 100meg
ciref IREF 0 1p

* PIXEL COLUMNS
* Every pixel rises from 0 A to 2 uA at 100 ns and falls back at 1600 ns, 1 ns edges.
* The edge times are repeated in the bench's post command. Each window is 1.5 us because
* the measurement needs the output to hold its band for as long as it took to enter it.
ipix0 0 IN0 PWL(0 0 100n 0 101n 2u 1600n 2u 1601n 0)
ipix1 0 IN1 PWL(0 0 100n 0 101n 2u 1600n 2u 1601n 0)
ipix2 0 IN2 PWL(0 0 100n 0 101n 2u 1600n 2u 1601n 0)
ipix3 0 IN3 PWL(0 0 100n 0 101n 2u 1600n 2u 1601n 0)
rcol0 IN0 0 50meg
rcol1 IN1 0 50meg
rcol2 IN2 0 50meg
rcol3 IN3 0 50meg
ccol0 IN0 0 1p
ccol1 IN1 0 1p
ccol2 IN2 0 1p
ccol3 IN3 0 1p

* WEIGHT PINS
* Code -8 on every channel is 1000 in two's complement.
vlow LOW 0 0
vhigh HIGH 0 {vdd}

* TRIM AND CONTROL PINS
* Code 16 with DONE high is the untrimmed middle, CMP_EN low keeps the comparator in reset.
vdone DONE 0 {vdd}
vclk CLK 0 {vdd}
ven CMP_EN 0 0

* MACRO AND ADC LOAD
xdut VDD 0 IREF IN0 IN1 IN2 IN3 LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW LOW HIGH DONE CLK CMP_EN CMP OUTP OUTN skymargin
xcp OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcn OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

.save v(OUTP) v(OUTN)

.control
set num_threads=1
option klu

* STEP RESPONSE
tran 0.2n 3100n 0 1n
let vod = v(OUTP) - v(OUTN)
set wr_vecnames
set wr_singlescale
wrdata settling_wave.txt vod
.endc
.end
