# 6 final: write DEF and netlist for the merge and LVS, extract parasitics with OpenRCX
# (the platform's rules) to SPEF.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 5_3_fillcell.odb 5_1_grt.sdc
write_def $::env(RESULTS_DIR)/6_final.def
write_verilog $::env(RESULTS_DIR)/6_final.v
define_process_corner -ext_model_index 0 X
timed extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(RESULTS_DIR)/6_final.spef
write_step 6_final.odb 6_final.sdc
