# 3_4 repair_design: buffers and sizes for slew, capacitance and fanout; tie cells kept apart.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 3_3_place_gp.odb 1_synth.sdc
estimate_parasitics -placement
repair_tie_fanout -separation 5 [lindex $::env(TIELO_CELL_AND_PORT) 0]/[lindex $::env(TIELO_CELL_AND_PORT) 1]
repair_tie_fanout -separation 5 [lindex $::env(TIEHI_CELL_AND_PORT) 0]/[lindex $::env(TIEHI_CELL_AND_PORT) 1]
timed repair_design -verbose
report_area_line
write_step 3_4_place_resized.odb 1_synth.sdc
