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

foreach record $records {
  lassign $record id state first second
  set moved [expr {[string is double -strict $first] && [string is double -strict $second]
                   ? [format %.2f [expr {($second - $first) * 1e12}]] : "undecided"}]
  puts "probe: $id \[$state\] operating point [picoseconds $first] ps,\
        held $hold ns [picoseconds $second] ps, moved $moved ps"
}
lassign [ancor::bench::settle_moves $records $limit] worst misses undecided
if {$worst eq ""} {
  error "no search of the probe converged"
}
puts "worst_moved_ps = [format %.3f [expr {abs([lindex $worst 0])}]] ([lrange $worst 1 end])"
puts "moved_${limit}_ps_or_more = [llength $misses]"
puts "undecided = $undecided"
