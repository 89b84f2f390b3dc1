# Searches after the history against the first, from the result cache:
# bin/ancor tools/history.tcl CORNER CELL...
set cells [lassign $argv corner_name]
if {$corner_name eq "" || ![llength $cells]} {
  error "usage: bin/ancor tools/history.tcl CORNER CELL..."
}
set corner [ancor::corner_info $corner_name]
set cache [file join build cache]
puts "| table | points | raised | largest raise (ps) | at (ns) | trials a search after the history |"
puts "| --- | --- | --- | --- | --- | --- |"
foreach cell $cells {
  foreach group [ancor::prepare_groups $cell $corner] {
    if {[dict get $group kind] ne "constraint"} {
      continue
    }
    set id [dict get $group id]
    if {[ancor::left_out_reason $corner_name $id] ne ""} {
      continue
    }
    set first [ancor::cache_read $cache [dict get $group key]]
    set second [ancor::cache_read $cache [ancor::history::key $group]]
    if {$first eq "" || $second eq ""} {
      puts "| $id | not in the cache | | | | |"
      continue
    }
    set history [dict get [ancor::history::written [dict get $group table] $first $second] history]
    lassign [dict get $history worst] raise point
    set trials [dict get $history trials]
    set mean [expr {[dict get $trials searches] ? double([dict get $trials trials] + [dict get $trials references])
                    / [dict get $trials searches] : 0}]
    puts "| $id | [dict get $history points] | [dict get $history raised] | [format %+.2f $raise] |\
          ([string map {, {, }} $point]) | [format %.1f $mean] |"
  }
}
