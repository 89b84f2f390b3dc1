# What the held start raised over the operating point, from the result cache:
# bin/ancor tools/history.tcl CORNER CELL...
set cells [lassign $argv corner_name]
if {$corner_name eq "" || ![llength $cells]} {
  error "usage: bin/ancor tools/history.tcl CORNER CELL..."
}
set corner [ancor::corner_info $corner_name]
set cache [file join build cache]
puts "| table | index points | raised | largest raise (ps) | at (ns) | check points held | trials a search |"
puts "| --- | --- | --- | --- | --- | --- | --- |"
foreach cell $cells {
  foreach group [ancor::prepare_groups $cell $corner] {
    if {[dict get $group kind] ne "constraint"} {
      continue
    }
    set id [dict get $group id]
    if {[ancor::left_out_reason $corner_name $id] ne ""} {
      continue
    }
    set entry [ancor::cache_read $cache [dict get $group key]]
    if {$entry eq ""} {
      puts "| $id | not in the cache | | | | | |"
      continue
    }
    set raised [ancor::history::raised $group $entry]
    lassign [dict get $raised worst] raise point
    set trials [dict get $entry trials]
    set mean [expr {[dict get $trials searches] ? double([dict get $trials trials] + [dict get $trials references])
                    / [dict get $trials searches] : 0}]
    puts "| $id | [dict get $raised points] | [dict get $raised raised] | [format %+.2f $raise] |\
          ([string map {, {, }} $point]) | [dict get $raised checks] | [format %.1f $mean] |"
  }
}
