package require tcltest
namespace import -force tcltest::*

# sdfxtp_1's SCE setup at one point in a session, with its two side states in the
# given order: {written value, found value of each side state by name}
proc select_point {name order} {
  set corner [ancor::corner_info hot_low]
  foreach group [ancor::prepare_groups sky130_fd_sc_hd__sdfxtp_1 $corner] {
    if {[dict get $group name] eq "setup_rise_sce"} {
      break
    }
  }
  set testbenches [dict get $group testbenches]
  dict set group testbenches [lmap index $order {lindex $testbenches $index}]
  dict set group bench_jobs [list [list {0.1 0.1} 0.2e-9]]
  set folder [ancor::session::create $name [file join [pwd] build test-select $name] $corner [list $group]]
  set state [lindex [ancor::session::run_all [list $folder]] 0]
  set result [dict get $state groups [dict get $group id]]
  if {[dict get $result status] eq "failed"} {
    error "session $name: [dict get $result reason]"
  }
  set key [ancor::grid::key 0.1 0.1]
  set found {}
  set index 0
  foreach testbench [dict get $group testbenches] {
    dict set found [dict get $testbench state] [lindex [dict get $result found $index $key] 0]
    incr index
  }
  return [list [dict get $result merged $key rise_constraint] $found]
}

test select-larger-written {SCE setup for storing 1 and 0 differ, and the larger is written in either order} -body {
  lassign [select_point select_first {0 1}] first found_first
  lassign [select_point select_last {1 0}] last found_last
  set results {}
  foreach written [list $first $last] found [list $found_first $found_last] {
    set one [dict get $found "stores 1"]
    set zero [dict get $found "stores 0"]
    puts "select: SCE setup at (0.1, 0.1) ns, storing 1 [format %.2f [expr {$one * 1e12}]] ps,\
          storing 0 [format %.2f [expr {$zero * 1e12}]] ps, written [format %.2f [expr {$written * 1e12}]] ps"
    lappend results [expr {abs($one - $zero) > 5e-12}] [expr {$written == max($one, $zero)}]
  }
  # the two orders agree within the convergence width
  lappend results [expr {abs($first - $last) <= 0.5e-12}]
} -result {1 1 1 1 1}

cleanupTests
