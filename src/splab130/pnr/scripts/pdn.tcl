# 2_4 power: met1 rails on every row, vertical straps joining them, supply pins on the straps.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 2_3_floorplan_tapcell.odb 1_synth.sdc
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins $::env(PDN_PIN_LAYER)
add_pdn_stripe -grid grid -layer $::env(PDN_RAIL_LAYER) -width $::env(PDN_RAIL_WIDTH) -followpins
add_pdn_stripe -grid grid -layer $::env(PDN_STRAP_LAYER) -width $::env(PDN_STRAP_WIDTH) \
  -pitch $::env(PDN_STRAP_PITCH) -offset $::env(PDN_STRAP_OFFSET)
add_pdn_connect -grid grid -layers [list $::env(PDN_RAIL_LAYER) $::env(PDN_STRAP_LAYER)]
pdngen
write_step 2_4_floorplan_pdn.odb 1_synth.sdc
