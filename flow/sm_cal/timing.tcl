set corner $::env(SM_CAL_CORNER)
set results $::env(SM_CAL_RESULTS)
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A
array set corners {
    slow {ss_100C_1v60 max}
    fast {ff_n40C_1v95 min}
}
lassign $corners($corner) library rc

# DESIGN
read_db $results/6_final.odb
read_liberty $liberty/sky130_fd_sc_hd__$library.lib
set ::clock_tree_built 1
source $::env(SM_CAL_SDC)

# EXTRACTION
# Each corner gets its own extraction, maximum RC at the slow corner and minimum at the fast.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules.$rc.calibre
write_spef $results/sm_cal_$corner.spef
read_spef $results/sm_cal_$corner.spef

# REPORTS
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew capacitance}
report_checks -path_delay min -format full_clock_expanded -fields {slew capacitance}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
