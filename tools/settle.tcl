# Settling probe: bin/ancor tools/settle.tcl CORNER JOBS CELL[/ARC]...
set patterns [lassign $argv corner jobs]
if {![string is integer -strict $jobs] || ![llength $patterns]} {
  error "usage: bin/ancor tools/settle.tcl CORNER JOBS CELL\[/ARC\]..."
}
set limit 0.5
set holds {10e-9 100e-9 1e-6}

# searches narrowed to a last bracket of 0.1 ps
set resolution {converged 0.1e-12 recheck_margin 0.1e-12 settled 0.1e-12 nudge 0.04e-12}

set folder [file join build probe $corner]
set records [ancor::bench::settle_probe $corner $patterns $holds [file join build cache] $folder $jobs $resolution]

proc picoseconds {value} {
  return [expr {[string is double -strict $value] ? [format %.2f [expr {$value * 1e12}]] : $value}]
}

foreach record $records {
  lassign $record id state point values
  set starts [lmap {start value} $values {
    set name [expr {$start eq "operating" ? "operating point" : "held [format %g [expr {$start * 1e9}]] ns"}]
    format "%s %s ps" $name [picoseconds $value]
  }]
  puts "probe: $id \[$state\] at ([join $point {, }]) ns: [join $starts {, }]"
}

lassign [ancor::bench::probe_summary $records] largest undecided
puts "| cell | kind | largest need above the larger start (ps) | hold that sets it (ns) | side state | point (ns) |"
puts "| --- | --- | --- | --- | --- | --- |"
set worst {}
dict for {name record} $largest {
  lassign $record need hold id state point
  lassign [split $name /] cell kind
  puts "| [string map {sky130_fd_sc_hd__ {}} $cell] | $kind | [format %+.2f $need] |\
        [format %g [expr {$hold * 1e9}]] | $state | ([join $point {, }]) |"
  if {![llength $worst] || $need > [lindex $worst 0]} {
    set worst [list $need $name]
  }
}
puts "worst_need_ps = [format %.3f [lindex $worst 0]] ([lindex $worst 1])"
set over [ancor::bench::probe_over $largest $limit]
puts "kinds_over_${limit}_ps = [llength $over] ([join $over {, }])"
puts "undecided = [llength $undecided]"
foreach record $undecided {
  puts "undecided: [lrange $record 0 2]"
}
if {[llength $undecided]} {
  error "[llength $undecided] searches of the probe did not converge"
}
