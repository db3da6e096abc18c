# 3_3 global placement, timing driven.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 2_4_floorplan_pdn.odb 1_synth.sdc
timed global_placement -timing_driven -density $::env(PLACE_DENSITY)
write_step 3_3_place_gp.odb 1_synth.sdc
