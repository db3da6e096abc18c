# 4_1 clock tree with the library's clock buffers, then repair_timing (setup and hold).
source $::env(SCRIPTS_DIR)/load.tcl
load_design 3_5_place_dp.odb 1_synth.sdc
timed clock_tree_synthesis -sink_clustering_enable -repair_clock_nets -buf_list $::env(CTS_BUF_LIST) \
  -root_buf [lindex $::env(CTS_BUF_LIST) 0]
set_propagated_clock [all_clocks]
estimate_parasitics -placement
timed detailed_placement
estimate_parasitics -placement
repair_timing_helper
timed detailed_placement
check_placement -verbose
report_area_line
write_step 4_1_cts.odb 4_cts.sdc
