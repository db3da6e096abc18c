# OpenSTA at one corner (sta -no_init -exit sta.tcl): the routed netlist, the OpenRCX parasitics,
# the corner's Liberty. Prints one "STA key value" line per figure the driver reads.
foreach lib $::env(STA_LIBS) { read_liberty $lib }
read_verilog $::env(RESULTS_DIR)/6_final.v
link_design $::env(DESIGN_NAME)
read_sdc $::env(RESULTS_DIR)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef
report_checks -path_delay max -fields {slew cap fanout} -digits 3 > $::env(REPORTS_DIR)/sta_$::env(CORNER)_max.rpt
report_checks -path_delay min -digits 3 > $::env(REPORTS_DIR)/sta_$::env(CORNER)_min.rpt
puts "STA wns [sta::worst_slack_cmd max]"
puts "STA tns [sta::total_negative_slack_cmd max]"
puts "STA hold [sta::worst_slack_cmd min]"
set p [sta::design_power [sta::cmd_scene]]
puts "STA power [lindex $p 3]"
