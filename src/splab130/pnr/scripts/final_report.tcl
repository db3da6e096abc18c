# 6 final: write DEF and netlist for the merge and LVS, extract parasitics with OpenRCX, one SPEF
# per RC corner the sign-off corners name (the kit's rules of each: signoff.toml).
source $::env(SCRIPTS_DIR)/load.tcl
load_design 5_3_fillcell.odb 5_1_grt.sdc
write_def $::env(RESULTS_DIR)/6_final.def
write_verilog $::env(RESULTS_DIR)/6_final.v
foreach rc $::env(RCX_CORNERS) {
  define_process_corner -ext_model_index 0 $rc
  timed extract_parasitics -ext_model_file $::env(RCX_RULES_[string toupper $rc])
  write_spef $::env(RESULTS_DIR)/6_final_$rc.spef
}
write_step 6_final.odb 6_final.sdc
