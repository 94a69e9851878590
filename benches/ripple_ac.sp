skymargin supply ripple split by block in .ac at 1 MHz, a design aid outside CI
.include $ROOT/spice/sm_array.spice
.include $ROOT/spice/skymargin.spice

* SPLIT TOP
* Same netlist as skymargin, with one supply pin a block so that each can take the AC source alone.
.subckt skymargin_split VDD_BIAS VDD_IN VDD_DAC VDD_ARR VDD_TRIM VDD_COMP VDD_LOGIC VSS IREF IN0 IN1 IN2 IN3 W0B0 W0B1 W0B2 W0B3 W1B0 W1B1 W1B2 W1B3 W2B0 W2B1 W2B2 W2B3 W3B0 W3B1 W3B2 W3B3 T0 T1 T2 T3 T4 DONE CLK CMP_EN CMP OUTP OUTN
* BIAS
XBIAS VDD_BIAS VSS IREF IB_IN0 IB_IN1 IB_IN2 IB_IN3 IB_DAC0 IB_DAC1 IB_DAC2 IB_DAC3 IB_ARR IB_TRIM sm_bias

* INPUT STAGES AND WEIGHT DACS
* Each unit input sums one input copy and one weight copy by Kirchhoff's law.
XIN0 VDD_IN VSS IN0 IB_IN0 A0PP A0NP A0NN A0PN sm_input
XDAC0 VDD_DAC VSS WB0_0 WB0_1 WB0_2 WB0_3 IB_DAC0 A0PP A0PN A0NN A0NP sm_wdac
XIN1 VDD_IN VSS IN1 IB_IN1 A1PP A1NP A1NN A1PN sm_input
XDAC1 VDD_DAC VSS WB1_0 WB1_1 WB1_2 WB1_3 IB_DAC1 A1PP A1PN A1NN A1NP sm_wdac
XIN2 VDD_IN VSS IN2 IB_IN2 A2PP A2NP A2NN A2PN sm_input
XDAC2 VDD_DAC VSS WB2_0 WB2_1 WB2_2 WB2_3 IB_DAC2 A2PP A2PN A2NN A2NP sm_wdac
XIN3 VDD_IN VSS IN3 IB_IN3 A3PP A3NP A3NN A3PN sm_input
XDAC3 VDD_DAC VSS WB3_0 WB3_1 WB3_2 WB3_3 IB_DAC3 A3PP A3PN A3NN A3NP sm_wdac

* ARRAY AND LOADS
XARR VDD_ARR VSS A0PP A0NN A0PN A0NP A1PP A1NN A1PN A1NP A2PP A2NN A2PN A2NP A3PP A3NN A3PN A3NP IB_ARR OUTP OUTN sm_array

* TRIM
XTRIM VDD_TRIM VSS TB0 TB1 TB2 TB3 TB4 DONEB IB_TRIM OUTP OUTN sm_trim

* COMPARATOR AND CLOCK GATE
XGATE CLKB CMP_ENB VSS VSS VDD_LOGIC VDD_LOGIC CLKC sky130_fd_sc_hd__and2b_1 $ CLKC = CMP_EN and not CLK, glitch-free as CMP_EN moves on a rising edge
XCOMP VDD_COMP VSS OUTP OUTN CLKC COMPOUT sm_comp
XBCMP COMPOUT VSS VSS VDD_LOGIC VDD_LOGIC CMP sky130_fd_sc_hd__buf_2

* LOGIC INTERFACE
XBW00 W0B0 VSS VSS VDD_LOGIC VDD_LOGIC WB0_0 sky130_fd_sc_hd__buf_2
XBW01 W0B1 VSS VSS VDD_LOGIC VDD_LOGIC WB0_1 sky130_fd_sc_hd__buf_2
XBW02 W0B2 VSS VSS VDD_LOGIC VDD_LOGIC WB0_2 sky130_fd_sc_hd__buf_2
XBW03 W0B3 VSS VSS VDD_LOGIC VDD_LOGIC WB0_3 sky130_fd_sc_hd__buf_2
XBW10 W1B0 VSS VSS VDD_LOGIC VDD_LOGIC WB1_0 sky130_fd_sc_hd__buf_2
XBW11 W1B1 VSS VSS VDD_LOGIC VDD_LOGIC WB1_1 sky130_fd_sc_hd__buf_2
XBW12 W1B2 VSS VSS VDD_LOGIC VDD_LOGIC WB1_2 sky130_fd_sc_hd__buf_2
XBW13 W1B3 VSS VSS VDD_LOGIC VDD_LOGIC WB1_3 sky130_fd_sc_hd__buf_2
XBW20 W2B0 VSS VSS VDD_LOGIC VDD_LOGIC WB2_0 sky130_fd_sc_hd__buf_2
XBW21 W2B1 VSS VSS VDD_LOGIC VDD_LOGIC WB2_1 sky130_fd_sc_hd__buf_2
XBW22 W2B2 VSS VSS VDD_LOGIC VDD_LOGIC WB2_2 sky130_fd_sc_hd__buf_2
XBW23 W2B3 VSS VSS VDD_LOGIC VDD_LOGIC WB2_3 sky130_fd_sc_hd__buf_2
XBW30 W3B0 VSS VSS VDD_LOGIC VDD_LOGIC WB3_0 sky130_fd_sc_hd__buf_2
XBW31 W3B1 VSS VSS VDD_LOGIC VDD_LOGIC WB3_1 sky130_fd_sc_hd__buf_2
XBW32 W3B2 VSS VSS VDD_LOGIC VDD_LOGIC WB3_2 sky130_fd_sc_hd__buf_2
XBW33 W3B3 VSS VSS VDD_LOGIC VDD_LOGIC WB3_3 sky130_fd_sc_hd__buf_2
XBT0 T0 VSS VSS VDD_LOGIC VDD_LOGIC TB0 sky130_fd_sc_hd__buf_2
XBT1 T1 VSS VSS VDD_LOGIC VDD_LOGIC TB1 sky130_fd_sc_hd__buf_2
XBT2 T2 VSS VSS VDD_LOGIC VDD_LOGIC TB2 sky130_fd_sc_hd__buf_2
XBT3 T3 VSS VSS VDD_LOGIC VDD_LOGIC TB3 sky130_fd_sc_hd__buf_2
XBT4 T4 VSS VSS VDD_LOGIC VDD_LOGIC TB4 sky130_fd_sc_hd__buf_2
XBDONE DONE VSS VSS VDD_LOGIC VDD_LOGIC DONEB sky130_fd_sc_hd__buf_2
XBCLK CLK VSS VSS VDD_LOGIC VDD_LOGIC CLKB sky130_fd_sc_hd__buf_2
XBEN CMP_EN VSS VSS VDD_LOGIC VDD_LOGIC CMP_ENB sky130_fd_sc_hd__buf_2
.ends

* SUPPLIES
vdd_bias VDD_BIAS 0 DC {vdd} AC 0
vdd_in VDD_IN 0 DC {vdd} AC 0
vdd_dac VDD_DAC 0 DC {vdd} AC 0
vdd_arr VDD_ARR 0 DC {vdd} AC 0
vdd_trim VDD_TRIM 0 DC {vdd} AC 0
vdd_comp VDD_COMP 0 DC {vdd} AC 0
vdd_logic VDD_LOGIC 0 DC {vdd} AC 0
iref 0 IREF DC 1u
riref IREF 0 100meg
ciref IREF 0 1p

* PIXEL COLUMNS
ipix0 0 IN0 DC 0
ipix1 0 IN1 DC 0
ipix2 0 IN2 DC 0
ipix3 0 IN3 DC 0
rcol0 IN0 0 50meg
rcol1 IN1 0 50meg
rcol2 IN2 0 50meg
rcol3 IN3 0 50meg
ccol0 IN0 0 1p
ccol1 IN1 0 1p
ccol2 IN2 0 1p
ccol3 IN3 0 1p

* WEIGHT, TRIM AND CONTROL PINS
vlow LOW 0 0
vsign SIGN 0 {vdd}
vhigh HIGH 0 {vdd}
vdone DONE 0 {vdd}
vclk CLK 0 {vdd}
ven CMP_EN 0 0

* MACRO AND ADC LOAD
xdut VDD_BIAS VDD_IN VDD_DAC VDD_ARR VDD_TRIM VDD_COMP VDD_LOGIC 0 IREF IN0 IN1 IN2 IN3 LOW LOW LOW SIGN LOW LOW LOW SIGN LOW LOW LOW SIGN LOW LOW LOW SIGN LOW LOW LOW LOW HIGH DONE CLK CMP_EN CMP OUTP OUTN skymargin_split
xcp OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcn OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

.save v(OUTP) v(OUTN)

.control
set num_threads=1
option klu
set blocks = ( bias in dac arr trim comp logic )

* FULL SCALE
op
let vod_plus = v(OUTP) - v(OUTN)
alter ipix0 dc = 2u
alter ipix1 dc = 2u
alter ipix2 dc = 2u
alter ipix3 dc = 2u
op
let vod_minus = v(OUTP) - v(OUTN)
let full_scale = (op1.vod_plus - vod_minus) / 2
let full_scale_mv = full_scale * 1e3
echo "full_scale_mv = $&full_scale_mv"
set full_scale = $&full_scale

* SPLIT AT EACH POINT
* The transient deck applies 50 mV peak-to-peak, so a gain of |H| gives 0.05 |H| peak-to-peak.
* Points 1, 2 and 3 are every pixel at 2 uA, every pixel at 0 A, and zero output.
foreach point 1 2 3
  if $point = 2
    alter ipix0 dc = 0
    alter ipix1 dc = 0
    alter ipix2 dc = 0
    alter ipix3 dc = 0
  end
  if $point = 3
    alter vsign dc = 0
  end
  foreach block $blocks
    foreach other $blocks
      alter vdd_{$other} acmag = 0
    end
    alter vdd_{$block} acmag = 1
    ac lin 1 1meg 1meg
    let vod = v(OUTP) - v(OUTN)
    let pct = 0.05 * mag(vod) / $full_scale * 100
    let phase_deg = 180 / pi * cph(vod)
    echo "point $point $block pct = $&pct phase = $&phase_deg"
  end
  foreach other $blocks
    alter vdd_{$other} acmag = 1
  end
  ac lin 1 1meg 1meg
  let vod = v(OUTP) - v(OUTN)
  let pct = 0.05 * mag(vod) / $full_scale * 100
  let phase_deg = 180 / pi * cph(vod)
  echo "point $point all pct = $&pct phase = $&phase_deg"
end
.endc
.end
