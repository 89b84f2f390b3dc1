package require tcltest
namespace import -force tcltest::*

proc group_of {cell name} {
  foreach group [ancor::prepare_groups $cell [ancor::corner_info hot_low]] {
    if {[dict get $group name] eq $name} {
      return $group
    }
  }
  error "no group $name of $cell"
}

# made first result: 2 by 3 grid, every value different, seconds
proc made_entry {} {
  return [dict create axes {{0.01 0.1} {0.02 0.2 1.0}}\
            values [dict create setup_constraint {{100e-12 110e-12 120e-12} {130e-12 140e-12 150e-12}}]]
}

# Second searches' jobs

test jobs-own-bracket {each side state starts from its own first search's last bracket} -body {
  set found [dict create 0 [dict create 0.1,0.2 {100e-12 99.7e-12 9}] 1 [dict create 0.1,0.2 {80e-12 79.6e-12 8}]]
  ancor::history::jobs {{0.1 0.2}} 2 $found {}
} -result {{{0.1 0.2} {100e-12 80e-12} {{99.7e-12 100e-12} {79.6e-12 80e-12}}}}

test jobs-fallback {a side state with no record starts about the fallback with no bracket} -body {
  ancor::history::jobs {{0.1 0.2}} 1 {} {0.1,0.2 120e-12}
} -result {{{0.1 0.2} 120e-12 {{}}}}

test jobs-missing {a point with no first search fails with the point named} -body {
  ancor::history::jobs {{0.1 0.2}} 1 {} {0.1,0.3 120e-12}
} -returnCodes error -result {ancor: no first search at (0.1,0.2) to start a second one from}

test jobs-garbled {a first bracket whose low end is not below its value fails} -body {
  ancor::history::jobs {{0.1 0.2}} 1 [dict create 0 [dict create 0.1,0.2 {100e-12 100.2e-12 9}]] {}
} -returnCodes error -result {ancor: garbled first search at (0.1,0.2): '100e-12' above '100.2e-12'}

# Tables by point

test by-key-two-axes {a 2-D table maps each index pair to its value} -body {
  set table [ancor::history::by_key {{0.01 0.1} {0.02 0.2 1.0}} {{1 2 3} {4 5 6}}]
  list [dict get $table 0.01,1] [dict get $table 0.1,0.02] [dict size $table]
} -result {3 4 6}

test by-key-one-axis {a 1-D table maps each index to its value} -body {
  ancor::history::by_key {{0.01 0.1}} {7 8}
} -result {0.01 7 0.1 8}

test by-key-short-row {a row shorter than its axis fails} -body {
  ancor::history::by_key {{0.01 0.1} {0.02 0.2 1.0}} {{1 2 3} {4 5}}
} -returnCodes error -result {ancor: a row of 2 values on an axis of 3}

# The larger start

test written-larger {each point takes the larger start, and the worst raise is named} -body {
  set second [dict create values {0.01,0.02 99e-12 0.01,0.2 113e-12 0.01,1 120e-12 0.1,0.02 131e-12
                                  0.1,0.2 139e-12 0.1,1 150.5e-12} trials {searches 6}]
  set entry [ancor::history::written setup_constraint [made_entry] $second]
  list [dict get $entry values setup_constraint] [dict get $entry history raised]\
    [format %.2f [lindex [dict get $entry history worst] 0]] [lindex [dict get $entry history worst] 1]
} -result {{{1e-10 1.13e-10 1.2e-10} {1.31e-10 1.4e-10 1.505e-10}} 3 3.00 0.01,0.2}

test written-worst-both-orders {the largest raise is found whether it comes first or last} -body {
  set first [dict create axes {{0.01 0.1}} values {setup_constraint {100e-12 100e-12}}]
  set a [ancor::history::written setup_constraint $first {values {0.01 105e-12 0.1 101e-12} trials {}}]
  set b [ancor::history::written setup_constraint $first {values {0.01 101e-12 0.1 105e-12} trials {}}]
  list [lindex [dict get $a history worst] 1] [lindex [dict get $b history worst] 1]
} -result {0.01 0.1}

test written-lower {a second start below the first leaves the point as it was and raises none} -body {
  set first [dict create axes {{0.01 0.1}} values {setup_constraint {100e-12 90e-12}}]
  set entry [ancor::history::written setup_constraint $first {values {0.01 98e-12 0.1 89.9e-12} trials {}}]
  list [dict get $entry values setup_constraint] [dict get $entry history raised]\
    [format %.2f [lindex [dict get $entry history worst] 0]]
} -result {{1e-10 9e-11} 0 -0.10}

test written-missing {a point that the second search did not reach fails} -body {
  set first [dict create axes {{0.01 0.1}} values {setup_constraint {100e-12 90e-12}}]
  ancor::history::written setup_constraint $first {values {0.01 98e-12} trials {}}
} -returnCodes error -result {ancor: the search after the history has no value at (0.1)}

test written-garbled {a second value that is no number fails} -body {
  set first [dict create axes {{0.01 0.1}} values {setup_constraint {100e-12 90e-12}}]
  ancor::history::written setup_constraint $first {values {0.01 98e-12 0.1 90ps} trials {}}
} -returnCodes error -result {ancor: garbled constraint at (0.1): '90e-12' and '90ps'}

# The second searches of a table

test history-key {the second searches have a key of their own, which changes with the hold} -body {
  set group [group_of sky130_fd_sc_hd__dfrtp_1 setup_rise]
  set key [ancor::history::key $group]
  set ancor::history::hold 1e-9
  set other [ancor::history::key $group]
  set ancor::history::hold 0.0
  list [expr {$key ne [dict get $group key]}] [expr {$key ne $other}] [expr {$key eq [ancor::history::key $group]}]
} -result {1 1 1}

test history-group {the table runs with its history and a search at every grid point} -body {
  set group [group_of sky130_fd_sc_hd__dfrtp_1 setup_rise]
  set entry [dict create axes {{0.01 0.1} {0.02 0.2 1.0}} values [dict create rise_constraint\
    {{100e-12 110e-12 120e-12} {130e-12 140e-12 150e-12}}]]
  set held [ancor::history::group $group $entry]
  set testbench [lindex [dict get $held testbenches] 0]
  list [llength [dict get $held bench_jobs]] [lindex [dict get $held bench_jobs] 5]\
    [dict get $testbench hold] [expr {[llength [dict get $testbench phases]] > 1}]
} -result {6 {{0.1 1.0} 150e-12 {{}}} 0.0 1}

test history-session-bracket {the session's first trials are the ends of the first search's bracket} -body {
  set group [group_of sky130_fd_sc_hd__dlclkp_2 setup_fall]
  set entry [dict create axes {{0.01 0.1}} values [dict create fall_constraint {{100e-12 110e-12} {130e-12 140e-12}}]\
    found [dict create 0 [dict create 0.01,0.01 {100e-12 99.6e-12 9} 0.01,0.1 {110e-12 109.8e-12 9}\
                                     0.1,0.01 {130e-12 129.7e-12 9} 0.1,0.1 {140e-12 139.9e-12 9}]]]
  dict set entry axes {{0.01 0.1} {0.01 0.1}}
  set held [ancor::history::group $group $entry]
  lassign [ancor::session::new_state history [file join [pwd] build test-history-bracket]\
             [ancor::corner_info hot_low] [list $held] ""] state
  lsort -real [lmap trial [dict get $state trials l1] {
    expr {[dict get $trial step] eq "reference" ? [continue] : [format %.4g [expr {[dict get $trial offset] * 1e12}]]}
  }]
} -result {99.6 100 109.8 110 129.7 130 139.9 140}

cleanupTests
