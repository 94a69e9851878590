# Macro benches: ADC load twice its size

Every macro bench (system, mac, offset, settling, ripple, power, startup, trim, weights, stability and the model's characterisation) loaded each output with `sky130_fd_pr__cap_mim_m3_1 w=22 l=22`. At the kit's 2 fF/um2 that is 0.98 pF at tt, twice the 0.5 pF of the next ADC that the specification names. The comparator bench already used 15.6 by 15.6 um, about 0.50 pF. The model bench found it, because it measures the output node's capacitance at 1 MHz and read 1.00 pF at tt.

The output pole of R_L and the load was therefore twice as slow as the macro will see. It set most of the `settling` figure (205 ns at tt and 209 ns at ss_cold with the larger load) and the time that each trim decision and each MAC window left for the output to settle.

## Fix

Every bench now loads OUTP and OUTN with 15.6 by 15.6 um of cap_mim_m3_1, as the comparator bench does. The figures before and after are in the results table of the README and in the datasheet, from the sign-off runs named there.
