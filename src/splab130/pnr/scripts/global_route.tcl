# 5_1 global route, timing repair on the routed estimate at the setup corner (signoff.toml [repair]);
# hold at every corner and the antennas follow in global_route_hold.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 4_1_cts.odb 4_cts.sdc
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) $::env(ROUTING_LAYER_ADJUSTMENT)
timed global_route -congestion_report_file $::env(REPORTS_DIR)/congestion.rpt
set_propagated_clock [all_clocks]
estimate_parasitics -global_routing
timed repair_design -verbose
timed global_route -start_incremental
timed detailed_placement
timed global_route -end_incremental
estimate_parasitics -global_routing
repair_timing_helper
timed global_route -start_incremental
timed detailed_placement
timed global_route -end_incremental
check_placement -verbose
report_area_line
write_step 5_1_grt.odb 5_1_grt.sdc
