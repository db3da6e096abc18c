# OpenSTA at one sign-off corner (sta -no_init -exit sta.tcl): the routed netlist, the corner's
# Liberty, its RC corner's OpenRCX SPEF, the routed SDC. Prints one "STA key value" line per figure
# the driver reads ("STA done" last), and writes back the SDC as OpenSTA holds it (what the spec test compares).
foreach lib $::env(STA_LIBS) { read_liberty $lib }
read_verilog $::env(RESULTS_DIR)/6_final.v
link_design $::env(DESIGN_NAME)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)
write_sdc -digits 6 $::env(REPORTS_DIR)/sta_$::env(CORNER).sdc
report_checks -path_delay max -fields {slew cap fanout} -digits 3 > $::env(REPORTS_DIR)/sta_$::env(CORNER)_max.rpt
report_checks -path_delay min -digits 3 > $::env(REPORTS_DIR)/sta_$::env(CORNER)_min.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $::env(REPORTS_DIR)/sta_$::env(CORNER)_limits.rpt
puts "STA wns [sta::worst_slack_cmd max]"
puts "STA tns [sta::total_negative_slack_cmd max]"
puts "STA hold [sta::worst_slack_cmd min]"
puts "STA max_slew_violations [sta::max_slew_violation_count]"
puts "STA max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "STA max_fanout_violations [sta::max_fanout_violation_count]"
set p [sta::design_power [sta::cmd_scene]]
puts "STA power [lindex $p 3]"
# the RC corner read, as OpenSTA saw it: one net's wire capacitance from the parasitics it holds
report_net -digits 6 $::env(STA_PROBE_NET)
# the last line: an output without it stopped before every figure above was printed
puts "STA done"
