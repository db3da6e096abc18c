# Yosys synthesis (yosys -c synth.tcl), as ORFS's synth.tcl does it in outline: read the RTL,
# flatten, map flip-flops with dfflibmap and logic with abc against the Liberty, tie constants
# to the tie cell, write the netlist. Settings come from the environment, as in ORFS.
yosys -import
set lib $::env(SYNTH_LIB)
set dont_use {}
foreach c $::env(DONT_USE_CELLS) { lappend dont_use -dont_use $c }

# the cells as black boxes with pin directions, so that `check` knows their outputs
read_liberty -lib -overwrite -setattr liberty_cell $lib
# Yosys stops at the first error with its own line (file:line: ERROR: ...), which the driver reports
foreach f $::env(VERILOG_FILES) { read_verilog -defer -sv $f }
hierarchy -check -top $::env(DESIGN_NAME)
synth -top $::env(DESIGN_NAME) -flatten
opt -purge

# flip-flops: only the Liberty's (a library without any skips the mapping; the driver then names
# the flops that were left unmapped)
if {$::env(SYNTH_MAP_FLOPS)} { dfflibmap -liberty $lib {*}$dont_use }
opt
# logic: abc against the Liberty, delay target the clock period
abc -D $::env(ABC_CLOCK_PERIOD_IN_PS) -liberty $lib {*}$dont_use
opt_clean -purge

setundef -zero
splitnets -ports
hilomap -singleton -hicell {*}$::env(TIEHI_CELL_AND_PORT) -locell {*}$::env(TIELO_CELL_AND_PORT)
# a port wired straight to another port or a constant needs a real cell in the netlist
insbuf -buf {*}$::env(MIN_BUF_CELL_AND_PORTS)
opt_clean -purge
check -assert
tee -o $::env(REPORTS_DIR)/synth_stat.txt stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $::env(RESULTS_DIR)/1_synth.v
