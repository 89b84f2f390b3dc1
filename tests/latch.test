package require tcltest
namespace import -force tcltest::*

# One trial of dlxtp_1 at hot_low from a standalone deck of ancor::deck, judged as the
# planner judges it: {reference passes, trial passes}
proc latch_trial {arc offset} {
  set folder [file join [pwd] build test-latch $arc$offset]
  file delete -force $folder
  set cell sky130_fd_sc_hd__dlxtp_1
  ancor::deck hot_low $cell $arc -slews {0.1 0.1} -offset $offset -out $folder
  exec sh -c "cd $folder && ngspice -b deck.cir > deck.log 2>&1"
  set channel [open [file join $folder results.txt]]
  set lines [split [string trim [read $channel]] \n]
  close $channel
  foreach group [ancor::prepare_groups $cell [ancor::corner_info hot_low]] {
    if {[dict get $group name] eq $arc} {
      set check [dict get [lindex [dict get $group testbenches] 0] check]
    }
  }
  set vdd [dict get [ancor::corner_info hot_low] vdd]
  set figures {}
  foreach run {0 1} {
    set line [lsearch -inline -regexp $lines "^C $run "]
    if {![regexp {figure=(\S+) final=(\S+)} $line -> figure final]} {
      error "no result of run $run in $folder"
    }
    lappend figures [list $figure $final]
  }
  lassign [lindex $figures 0] reference final
  set outcome [list [lindex [ancor::bisect::outcome $check $vdd "" $reference $final] 0]]
  lassign [lindex $figures 1] figure final
  lappend outcome [lindex [ancor::bisect::outcome $check $vdd $reference $figure $final] 0]
  return $outcome
}

test latch-setup-before {a setup trial with D 2 ns before GATE falls passes, as the reference does} -body {
  list [latch_trial setup_rise 2.0] [latch_trial setup_fall 2.0]
} -result {{1 1} {1 1}}

test latch-setup-after {a setup trial with D 0.1 ns after GATE falls fails} -body {
  list [latch_trial setup_rise -0.1] [latch_trial setup_fall -0.1]
} -result {{1 0} {1 0}}

test latch-hold-after {a hold trial with D changing 1 ns after GATE falls passes} -body {
  list [latch_trial hold_rise 1.0] [latch_trial hold_fall 1.0]
} -result {{1 1} {1 1}}

test latch-hold-before {a hold trial with D changing 0.5 ns before GATE falls fails} -body {
  list [latch_trial hold_rise -0.5] [latch_trial hold_fall -0.5]
} -result {{1 0} {1 0}}

cleanupTests
