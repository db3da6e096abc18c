# 3_5 detailed placement.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 3_4_place_resized.odb 1_synth.sdc
timed detailed_placement
optimize_mirroring
check_placement -verbose
write_step 3_5_place_dp.odb 1_synth.sdc
