# Tables of two builds' run folders compared: bin/ancor tools/compare_runs.tcl BEFORE AFTER
# BEFORE and AFTER are build/run/CORNER folders; one row a table, its moves in ps
lassign $argv before after

proc run_tables {folder} {
  set tables {}
  set sessions [lsort -dictionary [glob -nocomplain -type d [file join $folder s*]]]
  if {![llength $sessions]} {
    error "compare: no session folders under $folder"
  }
  foreach session $sessions {
    set state [ancor::session::load $session]
    set cpu -
    if {[file readable [file join $session cpu.txt]]} {
      set channel [open [file join $session cpu.txt]]
      lassign [lindex [split [string trim [read $channel]] \n] end] user system
      close $channel
      set cpu [format %.0f [expr {$user + $system}]]
    }
    dict for {id group} [dict get $state groups] {
      set axes [dict get $group plan axes]
      set values {}
      if {[dict get $group status] eq "done"} {
        foreach quantity [dict get $group tables] {
          dict set values $quantity [ancor::grid::table_values $axes [dict get $group merged] $quantity]
        }
      }
      dict set tables $id [dict create axes $axes values $values status [dict get $group status]\
                             cpu $cpu session [file tail $session]]
    }
  }
  return $tables
}

proc index_text {axes} {
  return [join [lmap axis $axes {join [lmap value $axis {format %.4g $value}] " "}] " / "]
}

set old [run_tables $before]
set new [run_tables $after]
puts "| table | index before (ns, pF) | index after | largest move (ps) | CPU before, after (s) |"
puts "| --- | --- | --- | --- | --- |"
dict for {id table} $new {
  if {![dict exists $old $id]} {
    puts "| $id | - | [index_text [dict get $table axes]] | - | -, [dict get $table cpu] |"
    continue
  }
  set earlier [dict get $old $id]
  set move -
  if {[dict get $table status] eq "done" && [dict get $earlier status] eq "done"} {
    set largest 0.0
    dict for {quantity values} [dict get $table values] {
      lassign [ancor::report::table_move [list [dict get $earlier axes] [dict get $earlier values $quantity]]\
                 [list [dict get $table axes] $values]] difference
      set largest [expr {max($largest, $difference)}]
    }
    set move [format %.2f [expr {$largest * 1e12}]]
  } else {
    set move "[dict get $earlier status], [dict get $table status]"
  }
  set same [expr {[index_text [dict get $earlier axes]] eq [index_text [dict get $table axes]]}]
  puts "| $id | [index_text [dict get $earlier axes]] | [expr {$same ? {same} : [index_text [dict get $table axes]]}] |\
        $move | [dict get $earlier cpu], [dict get $table cpu] |"
}
