# Constraint bench, run by signoff at each corner: bin/ancor tools/bench.tcl CELL
# Prints the worst error of each arc kind in ps, the count of undecided points and the
# error of each fixed row of the cell in ps.
set cell [lindex $argv 0]
set corner $env(SIGNOFF_CORNER)
set folder [file join $env(SIGNOFF_DIR) runs]
set library [file join build lib $corner ancor_$corner.lib]

ancor::netlist::use_signoff $corner

set jobs [expr {[info exists env(ANCOR_JOBS)] ? $env(ANCOR_JOBS) : 4}]
lassign [ancor::bench::run $corner $cell $library $folder $jobs] worst undecided rows
dict for {kind value} $worst {
  puts "${kind}_worst_ps = [format %.3f $value]"
}
puts "undecided = $undecided"
# an undecided row prints no figure, so its [[spec]] row fails, and counts as undecided
dict for {row value} $rows {
  if {[string is double -strict $value]} {
    puts "${row}_ps = [format %.3f [expr {abs($value)}]]"
  }
}
