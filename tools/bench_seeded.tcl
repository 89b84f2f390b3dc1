# The constraint bench with another seed for its draw: bin/ancor tools/bench_seeded.tcl SEED CELL,
# with SIGNOFF_CORNER and SIGNOFF_DIR set as signoff sets them for tools/bench.tcl
lassign $argv seed
if {![string is integer -strict $seed]} {
  error "ancor: bench seed '$seed' is no integer"
}
set ancor::bench::seed $seed
set argv [lrange $argv 1 end]
source [file join [file dirname [info script]] bench.tcl]
