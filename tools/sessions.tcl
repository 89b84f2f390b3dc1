# Table of a corner's sessions from their run folders: bin/ancor tools/sessions.tcl CORNER
# Trials a point count one search a point and side state, with the shared reference trials.
lassign $argv corner
puts "| session | tables | passes | runs | lane use | CPU (s) | wall (s) | levels, grid | searches | trials a point, mean and worst |"
puts "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
foreach folder [lsort -dictionary [glob -nocomplain -type d [file join build run $corner s*]]] {
  set state [ancor::session::load $folder]
  set cpu {}
  if {[file readable [file join $folder cpu.txt]]} {
    set channel [open [file join $folder cpu.txt]]
    set cpu [lindex [split [string trim [read $channel]] \n] end]
    close $channel
  }
  lassign $cpu user system wall
  set lane_runs [dict get $state lane_runs]
  set use [expr {$lane_runs ? 100.0 * [dict get $state busy_lane_runs] / $lane_runs : 0}]
  set names {}
  set grids {}
  set searches 0
  set trials 0
  set worst 0
  dict for {id group} [dict get $state groups] {
    if {[dict exists $group found]} {
      set counts [ancor::bisect::trial_counts $group]
      incr searches [dict get $counts searches]
      incr trials [expr {[dict get $counts trials] + [dict get $counts references]}]
      set worst [expr {max($worst, [dict get $counts worst])}]
    }
    lappend names [lindex [split $id /] end]
    set plan [dict get $group plan]
    set sizes [join [lmap axis [dict get $plan axes] {llength $axis}] x]
    if {[dict get $group status] eq "done"} {
      lappend grids "[dict get $plan level], $sizes"
    } else {
      lappend grids "[dict get $group status][expr {[dict exists $group reason] ? ": [dict get $group reason]" : ""}]"
    }
  }
  puts "| [file tail $folder] | [join $names {, }] | [expr {[dict get $state pass] - 1}] |\
        [dict get $state run_count] | [format %.0f $use] % |\
        [expr {$user eq {} ? {-} : [format %.0f [expr {$user + $system}]]}] |\
        [expr {$wall eq {} ? {-} : [format %.0f $wall]}] | [join [lsort -unique $grids] {; }] |\
        [expr {$searches ? $searches : "-"}] |\
        [expr {$searches ? "[format %.1f [expr {double($trials) / $searches}]], $worst" : "-"}] |"
}
