# 2_1 floorplan: netlist in, core sized by utilisation, tracks as the platform lays them out, IO pins.
source $::env(SCRIPTS_DIR)/load.tcl
read_libs
read_verilog $::env(RESULTS_DIR)/1_synth.v
link_design $::env(DESIGN_NAME)
read_sdc $::env(SDC_FILE)
source $::env(PLATFORM_DIR)/setRC.tcl

set sites {}
if {$::env(ADDITIONAL_SITES) ne ""} { set sites [list -additional_sites $::env(ADDITIONAL_SITES)] }
initialize_floorplan -utilization $::env(CORE_UTILIZATION) -aspect_ratio $::env(CORE_ASPECT_RATIO) \
  -core_space $::env(CORE_MARGIN) -site $::env(PLACE_SITE) {*}$sites
source $::env(PLATFORM_DIR)/make_tracks.tcl
# remove_buffers: synthesis buffers go, repair_design places its own where the wires need them
remove_buffers
place_pins -hor_layers $::env(IO_PLACER_H) -ver_layers $::env(IO_PLACER_V) -min_distance 0.92
write_step 2_1_floorplan.odb 1_synth.sdc
