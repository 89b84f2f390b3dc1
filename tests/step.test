package require tcltest
namespace import -force tcltest::*

# Halving the 10 ps step limit at each cell's fastest slew and lightest load must move
# every delay by less than 0.5 ps.
proc corner_point_session {name step} {
  set corner [ancor::corner_info hot_low]
  set groups {}
  foreach cell {sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dlclkp_2} {
    foreach group [ancor::prepare_groups $cell $corner] {
      lassign [dict get $group axes] slews loads
      dict set group axes [list [list [lindex $slews 0]] [list [lindex $loads 0]]]
      lappend groups $group
    }
  }
  set ancor::grid::levels 0
  set folder [ancor::session::create $name [file join [pwd] build test-step $name] $corner $groups $step]
  set ancor::grid::levels 4
  return [lindex [ancor::session::run_all [list $folder]] 0]
}

test step-halved {the delays move by less than 0.5 ps when the step limit is halved} -body {
  set coarse [corner_point_session limit10 10e-12]
  set fine [corner_point_session limit5 5e-12]
  set moves {}
  dict for {group_id group} [dict get $coarse groups] {
    if {[dict get $group status] ne "done" || [dict get $fine groups $group_id status] ne "done"} {
      lappend moves "$group_id failed"
      continue
    }
    set point [lindex [dict keys [dict get $group merged]] 0]
    dict for {quantity value} [dict get $group merged $point] {
      if {![string match cell_* $quantity]} {
        continue
      }
      set other [dict get $fine groups $group_id merged $point $quantity]
      set move [expr {abs($value - $other) * 1e12}]
      puts "step: $group_id $quantity [format %.1f [expr {$value * 1e12}]] ps, moved [format %.3f $move] ps"
      if {$move >= 0.5} {
        lappend moves "$group_id $quantity moved [format %.3f $move] ps"
      }
    }
  }
  set moves
} -result {}

cleanupTests
