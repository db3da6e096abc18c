# 2_3 tap cells at the platform's distance (its reading of the latch-up rule), and a tap at each
# row end as its end cap: a cell whose diffusion sits near its edge takes its nwell overlap from
# the neighbour (the row tests place one on each side), and a row end has none.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 2_1_floorplan.odb 1_synth.sdc
tapcell -distance $::env(TAP_DISTANCE) -tapcell_master $::env(TAP_CELL_NAME) -endcap_master $::env(TAP_CELL_NAME)
write_step 2_3_floorplan_tapcell.odb 1_synth.sdc
