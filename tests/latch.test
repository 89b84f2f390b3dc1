package require tcltest
namespace import -force tcltest::*

source [file join [file dirname [info script]] deck_trial.tcl]

# One trial of dlxtp_1 at hot_low at slews of 0.1 ns: {reference passes, trial passes}
proc latch_trial {arc offset} {
  lrange [deck_trial sky130_fd_sc_hd__dlxtp_1 $arc {0.1 0.1} "" $offset\
            [file join [pwd] build test-latch $arc$offset]] 0 1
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
