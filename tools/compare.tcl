# Liberty of two builds compared value by value: bin/ancor tools/compare.tcl BEFORE AFTER LIMIT_PS
# BEFORE and AFTER hold build/lib/CORNER/CELL.lib files; fails when a time moves by LIMIT_PS or more
lassign $argv before after limit
if {![string is double -strict $limit]} {
  error "compare: the limit '$limit' is not a number of ps"
}
set files [lsort [glob -nocomplain -directory $before */*.lib]]
if {![llength $files]} {
  error "compare: no Liberty files under $before"
}
set worst 0.0
puts "| file | values | time (ps) | capacitance (fF) | index (ns) | other |"
puts "| --- | --- | --- | --- | --- | --- |"
foreach path $files {
  set name [file join [file tail [file dirname $path]] [file tail $path]]
  set result [ancor::report::liberty_differences $path [file join $after $name]]
  set row [list $name [dict get $result count]]
  foreach kind {time capacitance index other} {
    if {[dict exists $result largest $kind]} {
      lassign [dict get $result largest $kind] difference line
      lappend row "[format %.4f $difference] (line $line)"
      if {$kind eq "time"} {
        set worst [expr {max($worst, $difference)}]
      }
    } else {
      lappend row -
    }
  }
  puts "| [join $row { | }] |"
}
puts "largest time difference: [format %.4f $worst] ps"
if {$worst >= $limit} {
  error "compare: a time moved by [format %.4f $worst] ps, at or past $limit ps"
}
