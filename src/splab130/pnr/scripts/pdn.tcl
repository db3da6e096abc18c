# 2_4 power: met1 rails on every row, vertical straps joining them, supply pins on the straps.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 2_3_floorplan_tapcell.odb 1_synth.sdc
# -followpins takes each row's bottom edge for the ground rail of its orientation: a double-height
# row (VGND at both edges) read so puts VPWR on the VGND rail it shares with a single row. The
# rails are laid on the single-height rows alone; the other rows come back afterwards for placement.
set block [ord::get_db_block]
set other_rows {}
foreach row [$block getRows] {
  if {[[$row getSite] getName] ne $::env(PLACE_SITE)} {
    lappend other_rows [list [$row getName] [$row getSite] [$row getOrigin] [$row getOrient] \
      [$row getDirection] [$row getSiteCount] [$row getSpacing]]
    odb::dbRow_destroy $row
  }
}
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
timed pdngen
foreach r $other_rows {
  lassign $r name site origin orient dir count spacing
  odb::dbRow_create $block $name $site {*}$origin $orient $dir $count $spacing
}
write_step 2_4_floorplan_pdn.odb 1_synth.sdc
