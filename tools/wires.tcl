# Wire bench, run by signoff at each corner: bin/ancor tools/wires.tcl
foreach name {SIGNOFF_CORNER SIGNOFF_DIR} {
  if {![info exists env($name)] || $env($name) eq ""} {
    error "wires: $name is not set"
  }
}
set corner $env(SIGNOFF_CORNER)
ancor::corner_info $corner
set folder [file join $env(SIGNOFF_DIR) wires]

ancor::netlist::use_signoff $corner

set libraries [file join build lib $corner ancor_$corner.lib]
if {[info exists env(ANCOR_LIB)] && $env(ANCOR_LIB) ne ""} {
  set libraries $env(ANCOR_LIB)
}
set jobs 2
if {[info exists env(ANCOR_JOBS)] && $env(ANCOR_JOBS) ne ""} {
  set jobs $env(ANCOR_JOBS)
}
if {![string is integer -strict $jobs] || $jobs < 1} {
  error "wires: ANCOR_JOBS '$jobs' is not a positive count"
}

# unseen trees only
set trees {}
for {set number 20} {$number <= 29} {incr number} {
  set path [file join $ancor::home tests cases clk_tree_$number.spef]
  if {![file readable $path]} {
    error "wires: tree $path is missing"
  }
  lappend trees $path
}

# The slews are the driver's own input slew axis: a clock gate's output sees slews of
# the same order (its rise_transition table spans 0.02 to 1.7 ns at hot_low).
set summary [ancor::reduce::wire_bench $corner $trees $libraries $folder $jobs]
foreach line [ancor::reduce::bench_report $summary] {
  puts $line
}
