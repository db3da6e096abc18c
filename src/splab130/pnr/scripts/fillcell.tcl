# 5_3 fill every empty site with the library's fill cells.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 5_2_route.odb 5_1_grt.sdc
timed filler_placement $::env(FILL_CELLS)
check_placement
write_step 5_3_fillcell.odb 5_1_grt.sdc
