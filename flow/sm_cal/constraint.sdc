current_design sm_cal

# CLOCK
create_clock -name clk -period 100 [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {CMP RST_N}]

# The SR latch changes only after the falling edge of CLK, since the comparator clock is
# CMP_EN and not CLK, and it holds its level through the next rising edge.
set_input_delay -clock clk -max 60 [get_ports CMP]
set_input_delay -clock clk -min 50 [get_ports CMP]

# RST_N is asserted asynchronously and its release passes through the two-stage synchroniser.
set_input_delay -clock clk 0 [get_ports RST_N]
set_false_path -from [get_ports RST_N]

# OUTPUTS
set_load 0.005 [all_outputs]
set_output_delay -clock clk -max 20 [get_ports {TRIM[*] DONE}]

# CMP_EN must settle while CLK is still high, so that the comparator clock gate cannot glitch.
set_output_delay -clock clk -max 60 [get_ports CMP_EN]
set_output_delay -clock clk -min 0 [all_outputs]
