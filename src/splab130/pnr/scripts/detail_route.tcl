# 5_2 detailed route, then the sign-off antenna check (the count the driver reads).
source $::env(SCRIPTS_DIR)/load.tcl
load_design 5_1_grt.odb 5_1_grt.sdc
set_thread_count $::env(NUM_CORES)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
read_guides $::env(RESULTS_DIR)/route.guide
timed detailed_route -output_drc $::env(REPORTS_DIR)/5_route_drc.rpt -droute_end_iter $::env(DROUTE_END_ITER) -verbose 1
check_antennas -report_file $::env(REPORTS_DIR)/drt_antennas.log
report_area_line
write_step 5_2_route.odb 5_1_grt.sdc
