# Settling probe: bin/ancor tools/settle.tcl CORNER HOLD_NS JOBS CELL[/ARC]...
set patterns [lassign $argv corner hold jobs]
if {![string is double -strict $hold] || ![string is integer -strict $jobs] || ![llength $patterns]} {
  error "usage: bin/ancor tools/settle.tcl CORNER HOLD_NS JOBS CELL\[/ARC\]..."
}
set limit 0.5
set folder [file join build probe $corner hold_$hold]
set records [ancor::bench::settle_probe $corner $patterns [expr {$hold * 1e-9}] $folder $jobs]

proc picoseconds {value} {
  return [expr {[string is double -strict $value] ? [format %.2f [expr {$value * 1e12}]] : $value}]
}

# against the operating point, then against the larger start that the table takes
set moves {}
foreach record $records {
  lassign $record id state operating history held
  lassign [ancor::bench::probe_larger $record] - - larger
  set moved [expr {[string is double -strict $larger] && [string is double -strict $held]
                   ? [format %.2f [expr {($held - $larger) * 1e12}]] : "undecided"}]
  puts "probe: $id \[$state\] operating point [picoseconds $operating] ps,\
        after the history [picoseconds $history] ps, held $hold ns [picoseconds $held] ps,\
        held against the larger $moved ps"
  lappend moves [list $id $state $operating $held]
}
foreach {name list} [list operating $moves larger [lmap record $records {ancor::bench::probe_larger $record}]] {
  lassign [ancor::bench::settle_moves $list $limit] worst misses undecided
  if {$worst eq ""} {
    error "no search of the probe converged"
  }
  puts "${name}_worst_moved_ps = [format %.3f [lindex $worst 0]] ([lrange $worst 1 end])"
  puts "${name}_moved_${limit}_ps_or_more = [llength $misses]"
  puts "${name}_undecided = $undecided"
}
