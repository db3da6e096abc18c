# Shared by every OpenROAD step (ORFS's load.tcl in outline): read the tech and cell LEFs and the
# Liberty, then either the synthesized netlist or the previous step's database, and the SDC.
proc now_ms {} { return [clock milliseconds] }

# run one command and print its wall time: "[time] command seconds" (the log shows where a step's time goes)
proc timed {args} {
  set t [now_ms]
  set r [uplevel 1 $args]
  puts [format "\[time\] %s %.2f" [lindex $args 0] [expr {([now_ms] - $t) / 1000.0}]]
  return $r
}

# The Liberty of every corner in CORNERS, as ORFS's read_liberty.tcl loads them: the setup corner
# in most steps, every sign-off corner where hold is repaired (signoff.toml [repair]).
proc read_libs {} {
  read_lef $::env(TECH_LEF)
  foreach lef $::env(SC_LEF) { read_lef $lef }
  define_corners {*}$::env(CORNERS)
  foreach corner $::env(CORNERS) {
    foreach lib $::env([string toupper $corner]_LIB_FILES) { read_liberty -corner $corner $lib }
  }
  # the corners as OpenROAD holds them (the tests read this line back)
  puts "CORNERS [sta::scenes]"
}

proc load_design {odb sdc} {
  read_libs
  read_db $::env(RESULTS_DIR)/$odb
  read_sdc $::env(RESULTS_DIR)/$sdc
  source $::env(PLATFORM_DIR)/setRC.tcl
  if {[info exists ::env(DONT_USE_CELLS)] && $::env(DONT_USE_CELLS) ne ""} {
    set_dont_use $::env(DONT_USE_CELLS)
  }
}

# the step's last line (the driver requires it: a step that stopped early wrote no database)
proc write_step {odb sdc} {
  write_db $::env(RESULTS_DIR)/$odb
  write_sdc $::env(RESULTS_DIR)/$sdc
  puts "STEP_DONE $odb"
}

# one line the driver reads for the report: the design's area and utilisation now
proc report_area_line {} {
  report_design_area
  set core [ord::get_db_core]
  puts "CORE_AREA [expr {[ord::dbu_to_microns [$core dx]] * [ord::dbu_to_microns [$core dy]]}]"
}

# One thread but for detailed routing: on a block this size the placer's and the clock tree's
# threads mostly wait for each other, and on a busy machine that waiting dominates (measured on a
# small design under load: global placement 47 s, clock tree 56 s with threads).
set_thread_count 1

# repair_timing as ORFS runs it: sizing, buffering, pin swaps, cloning, on every violating endpoint,
# at the corners loaded; hold after setup.
proc repair_timing_helper {} {
  timed repair_timing -setup -verbose -repair_tns $::env(TNS_END_PERCENT)
  repair_hold
}

# Hold repair may cost setup slack: a hold violation fails the block at any clock, a setup one only
# lowers its fmax. Without it, at a clock shorter than the block's (every path short of setup), the
# resizer inserts no hold buffer at all (RSZ-0066).
proc repair_hold {} {
  timed repair_timing -hold -allow_setup_violations -verbose
}
