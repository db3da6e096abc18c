# 5_1 (hold) hold repair at every sign-off corner on the global-routing estimate, then antenna
# repair with the library's diode and the guides for detailed routing. A process of its own: it
# loads every corner (CORNERS), where the steps before load only the setup corner (signoff.toml
# [repair]).
source $::env(SCRIPTS_DIR)/load.tcl
load_design 5_1_grt.odb 5_1_grt.sdc
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) $::env(ROUTING_LAYER_ADJUSTMENT)
set_propagated_clock [all_clocks]
timed global_route -congestion_report_file $::env(REPORTS_DIR)/congestion_hold.rpt
estimate_parasitics -global_routing
repair_hold
timed global_route -start_incremental
timed detailed_placement
timed global_route -end_incremental
timed repair_antennas $::env(DIODE_CELL) -iterations $::env(ANTENNA_ITERATIONS)
check_placement -verbose
check_antennas -report_file $::env(REPORTS_DIR)/grt_antennas.log
write_guides $::env(RESULTS_DIR)/route.guide
report_area_line
write_step 5_1_grt_hold.odb 5_1_grt.sdc
