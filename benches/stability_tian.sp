skymargin loop gain by the Tian method
.include $HEADER
.include $CELLS
$ARRAY
.include $ROOT/spice/skymargin.spice

vdd VDD 0 {vdd}
iref 0 IREF DC 1u
riref IREF 0 100meg
ciref IREF 0 1p
ipix0 0 IN0 DC 0
rcol0 IN0 0 50meg
ccol0 IN0 0 1p
ipix1 0 IN1 DC 0
rcol1 IN1 0 50meg
ccol1 IN1 0 1p
ipix2 0 IN2 DC 0
rcol2 IN2 0 50meg
ccol2 IN2 0 1p
ipix3 0 IN3 DC 0
rcol3 IN3 0 50meg
ccol3 IN3 0 1p
vbit0 B0 0 0
vbit1 B1 0 0
vbit2 B2 0 0
vbit3 B3 0 0
vlow LOW 0 0
vhigh HIGH 0 {vdd}
vdone DONE 0 {vdd}
vclk CLK 0 {vdd}
ven CMP_EN 0 0
xdut VDD 0 IREF IN0 IN1 IN2 IN3 B0 B1 B2 B3 B0 B1 B2 B3 B0 B1 B2 B3 B0 B1 B2 B3 LOW LOW LOW LOW HIGH DONE CLK CMP_EN CMP OUTP OUTN skymargin
xcp OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcn OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

$NODESETS
$SAVE
.control
set num_threads=1
option klu
set wr_vecnames
set wr_singlescale
$POINTS
.endc
.end
