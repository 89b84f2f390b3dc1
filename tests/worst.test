package require tcltest
namespace import -force tcltest::*

test worst-slower-first {the slowest state is written when it comes first} -body {
  ancor::arcs::worst {3.2e-10 3.1e-10 3.0e-10}
} -result 3.2e-10

test worst-slower-last {the slowest state is written when it comes last} -body {
  ancor::arcs::worst {3.0e-10 3.1e-10 3.2e-10}
} -result 3.2e-10

test worst-garbled {a garbled state value fails} -body {
  ancor::arcs::worst {3.0e-10 abc}
} -returnCodes error -match glob -result {*not a measured value*}

test worst-none {no state at all fails} -body {
  ancor::arcs::worst {}
} -returnCodes error -match glob -result {*no side state*}

test worst-in-session {the session writes the slowest state at each point, in either order} -body {
  set outcome {}
  set ancor::grid::levels 0
  set plan [ancor::grid::new_plan {{0.1 0.2}} {0.05 2e-12}]
  set ancor::grid::levels 4
  foreach order {{4e-10 3e-10} {3e-10 4e-10}} {
    set group [dict create testbenches {a b} tables cell_fall status open merged {} raw {} \
                 plan $plan pending {{0.1} {0.2}}]
    foreach point {0.1 0.2} {
      dict set group raw 0 [ancor::grid::key $point] cell_fall [lindex $order 0]
      dict set group raw 1 [ancor::grid::key $point] cell_fall [lindex $order 1]
    }
    set state [dict create groups [dict create g $group] lanes {} runs 0 run_count 0 lane_runs 0 busy_lane_runs 0]
    ancor::session::absorb state {}
    lappend outcome [dict get $state groups g merged [ancor::grid::key 0.1] cell_fall] \
      [dict get $state groups g status]
  }
  set outcome
} -result {4e-10 done 4e-10 done}

# A pin's charge is measured only where the side state moves it: its largest is kept
# over those side states, and a table's quantity still needs every side state
test worst-charge-some-states {a pin charge moved in some side states takes the largest of those, in either order} -body {
  set outcome {}
  set ancor::grid::levels 0
  set plan [ancor::grid::new_plan {{0.1}} {0.05 2e-12}]
  set ancor::grid::levels 4
  foreach order {{2.1e-15 1.9e-15} {1.9e-15 2.1e-15}} {
    set group [dict create testbenches {a b c} tables cell_fall status open merged {} raw {} plan $plan]
    set key [ancor::grid::key 0.1]
    dict set group raw 0 $key [dict create cell_fall 3e-10 D.rise [lindex $order 0]]
    dict set group raw 1 $key [dict create cell_fall 3.1e-10 D.rise [lindex $order 1]]
    dict set group raw 2 $key [dict create cell_fall 2.9e-10 SCD.rise 1.5e-15]
    set state [dict create groups [dict create g $group] lanes {} runs 0 run_count 0 lane_runs 0 busy_lane_runs 0]
    ancor::session::absorb state {}
    set merged [dict get $state groups g merged $key]
    lappend outcome [dict get $merged D.rise] [dict get $merged SCD.rise] [dict get $merged cell_fall]
  }
  set outcome
} -result {2.1e-15 1.5e-15 3.1e-10 2.1e-15 1.5e-15 3.1e-10}

test worst-table-quantity-missing {a table quantity that one side state lacks is not written} -body {
  set ancor::grid::levels 0
  set plan [ancor::grid::new_plan {{0.1}} {0.05 2e-12}]
  set ancor::grid::levels 4
  set group [dict create testbenches {a b} tables cell_fall status open merged {} raw {} plan $plan]
  set key [ancor::grid::key 0.1]
  dict set group raw 0 $key [dict create cell_fall 3e-10]
  dict set group raw 1 $key [dict create cell_rise 3e-10]
  set state [dict create groups [dict create g $group] lanes {} runs 0 run_count 0 lane_runs 0 busy_lane_runs 0]
  ancor::session::absorb state {}
  list [dict get $state groups g status] [dict get $state groups g reason]
} -result {failed {cell_fall measured in 1 of 2 side states at (0.1)}}

cleanupTests
