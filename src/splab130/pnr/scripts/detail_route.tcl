# 5_2 detailed route, then the sign-off antenna check (the count the driver reads).
source $::env(SCRIPTS_DIR)/load.tcl
load_design 5_1_grt_hold.odb 5_1_grt.sdc
# a fixed thread count (signoff.toml [route]): the routed result never depends on the machine's cores
set_thread_count $::env(DETAIL_ROUTE_THREADS)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
read_guides $::env(RESULTS_DIR)/route.guide
timed detailed_route -output_drc $::env(REPORTS_DIR)/5_route_drc.rpt -droute_end_iter $::env(DROUTE_END_ITER) -verbose 1
# as ORFS does after routing: diodes where the routed metal still breaks a ratio, routed again
set iters 0
while {[check_antennas] > 0 && $iters < $::env(ANTENNA_ITERATIONS)} {
  if {![timed repair_antennas $::env(DIODE_CELL)]} { break }
  timed detailed_route -output_drc $::env(REPORTS_DIR)/5_route_drc.rpt -droute_end_iter $::env(DROUTE_END_ITER) -verbose 1
  incr iters
}
# the sign-off count (the driver reads this one: the two counts just before ANTENNA_CHECKED)
check_antennas -report_file $::env(REPORTS_DIR)/drt_antennas.log
puts "ANTENNA_CHECKED"
report_area_line
write_step 5_2_route.odb 5_1_grt.sdc
