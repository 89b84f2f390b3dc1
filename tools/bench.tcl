# Constraint bench, run by signoff at each corner: bin/ancor tools/bench.tcl CELL
# Prints the worst error of each arc kind in ps and the count of undecided points.
set cell [lindex $argv 0]
set corner $env(SIGNOFF_CORNER)
set folder [file join $env(SIGNOFF_DIR) runs]
set library [file join build lib $corner ancor_$corner.lib]

# signoff's models and netlist where it gives them
if {[info exists env(SIGNOFF_HEADER)] && $env(SIGNOFF_HEADER) ne ""} {
  dict set ancor::corners($corner) header $env(SIGNOFF_HEADER)
}
if {[info exists env(SIGNOFF_NETLIST)] && $env(SIGNOFF_NETLIST) ne ""} {
  set channel [open $env(SIGNOFF_NETLIST)]
  set netlist [read $channel]
  close $channel
  set start [string first ".subckt $cell " $netlist]
  set end [string first "\n.ends" $netlist $start]
  if {$start < 0 || $end < 0} {
    error "bench: no subcircuit $cell in $env(SIGNOFF_NETLIST)"
  }
  set subcircuit [string range $netlist $start [expr {$end + 5}]]
  proc ancor::netlist::cell {name kit} [list return $subcircuit]
}

set jobs [expr {[info exists env(ANCOR_JOBS)] ? $env(ANCOR_JOBS) : 4}]
lassign [ancor::bench::run $corner $cell $library $folder $jobs] worst undecided
dict for {kind value} $worst {
  puts "${kind}_worst_ps = [format %.3f $value]"
}
puts "undecided = $undecided"
