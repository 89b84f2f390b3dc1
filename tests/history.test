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

# Starts of a table

test starts-held-first {every side state gets a held start ahead of its operating point} -body {
  set group [group_of sky130_fd_sc_hd__dfrtp_1 pulse_reset_low]
  list [dict get $group sides] [lmap testbench [dict get $group testbenches] {
    list [dict get $testbench state] [dict get $testbench start] [dict get $testbench side]
  }]
} -result {2 {{CLK=0 {history 0.0} 0} {CLK=1 {history 0.0} 1} {CLK=0 operating 0} {CLK=1 operating 1}}}

test starts-partner {a held start follows the operating point of its own side state} -body {
  set group [group_of sky130_fd_sc_hd__dfrtp_1 pulse_reset_low]
  lmap index {0 1 2 3} {ancor::history::partner $group $index}
} -result {2 3 {} {}}

test starts-third {a third start is taken by the tables that the list names, and no other} -body {
  set ancor::history::third {*dfrtp_1/min_pulse_width 1e-6}
  set pulse [group_of sky130_fd_sc_hd__dfrtp_1 pulse_clock_high]
  set setup [group_of sky130_fd_sc_hd__dfrtp_1 setup_rise]
  set ancor::history::third {}
  list [lmap testbench [dict get $pulse testbenches] {dict get $testbench start}]\
    [llength [dict get $setup testbenches]] [expr {[dict get $pulse key] ne [dict get [group_of sky130_fd_sc_hd__dfrtp_1 pulse_clock_high] key]}]
} -result {{{history 0.0} {history 0.0} {history 1e-6} {history 1e-6} operating operating} 2 1}

test starts-garbled-hold {a hold that is no time fails} -body {
  ancor::history::with_starts [group_of sky130_fd_sc_hd__dfrtp_1 setup_rise] {0.0 100ns}
} -returnCodes error -result {ancor: hold '100ns' is not a time}

test starts-delay {a delay group keeps its testbenches} -body {
  set group [group_of sky130_fd_sc_hd__dfrtp_1 clock_to_q]
  expr {[ancor::history::with_starts $group] eq $group}
} -result 1

# Check points of a held start

test check-raised-one-end {a held start that raised either end searches the check point} -body {
  set partner {a {100e-12 99.6e-12 9} b {110e-12 109.6e-12 9}}
  list [ancor::history::searches_check {a b} {a {100.2e-12 99.8e-12 4} b {109e-12 108.6e-12 4}} $partner]\
    [ancor::history::searches_check {a b} {a {99e-12 98.6e-12 4} b {110.3e-12 109.9e-12 4}} $partner]
} -result {1 1}

test check-raised-neither {a held start that raised neither end skips it} -body {
  ancor::history::searches_check {a b} {a {100e-12 99.6e-12 4} b {109e-12 108.6e-12 4}}\
    {a {100e-12 99.6e-12 9} b {110e-12 109.6e-12 9}}
} -result 0

test check-waits {an end that one start has not found yet leaves the choice open} -body {
  list [ancor::history::searches_check {a b} {a {101e-12 100.6e-12 4}} {a {100e-12 99.6e-12 9} b {110e-12 109.6e-12 9}}]\
    [ancor::history::searches_check {a b} {a {101e-12 100.6e-12 4} b {111e-12 110.6e-12 4}} {a {100e-12 99.6e-12 9}}]
} -result {{} {}}

test check-garbled {an end whose value is no number fails} -body {
  ancor::history::searches_check {a} {a {101ps 100.6e-12 4}} {a {100e-12 99.6e-12 9}}
} -returnCodes error -result {ancor: garbled search at (a): '101ps' and '100e-12'}

# Refinement on the written function, with no ngspice: one side state, a held start
# (index 0) and its operating point (index 1), a 1-D table on 0.01 to 1 ns with check
# points at a quarter, a half and three quarters

# the table's first side state alone, held and from its operating point
proc one_side {group} {
  set sides [lmap testbench [dict get $group testbenches] {
    expr {[dict get $testbench start] eq "operating" && [dict get $testbench side] == 0
          ? [dict remove $testbench start side] : [continue]}
  }]
  dict set group testbenches $sides
  return [ancor::history::with_starts $group {0.0}]
}

proc made_group {} {
  set group [one_side [group_of sky130_fd_sc_hd__dfrtp_1 pulse_clock_high]]
  set plan [ancor::grid::new_plan {{0.01 1.0}} {0.0 5e-12}]
  dict set group plan $plan
  dict set group status open
  foreach name {merged raw found skipped jobs references started} {
    dict set group $name {}
  }
  dict set group jobs {0 {} 1 {}}
  dict set group reference_trials 0
  return $group
}

# a search found by lane INDEX at X (ns) with value V (ps)
proc found {groupVar index x value} {
  upvar 1 $groupVar group
  set key [ancor::grid::key $x]
  set seconds [expr {$value * 1e-12}]
  dict set group raw $index $key [dict get $group table] $seconds
  dict set group found $index $key [list $seconds [expr {$seconds - 0.4e-12}] 5]
  dict unset group jobs $index $key
}

test written-raised-ends {a held start that raises both ends searches the check points, and a bend there splits the interval} -body {
  set group [made_group]
  foreach {x value} {0.01 100 1.0 200 0.2575 125 0.505 150 0.7525 175} {
    found group 1 $x $value
  }
  found group 0 0.01 106
  found group 0 1.0 206
  ancor::session::start_jobs group
  set started [lsort [dict keys [dict get $group jobs 0]]]
  # the held start bends 6 ps above its own line in the middle
  foreach {x value} {0.2575 134.5 0.505 162 0.7525 184.5} {
    found group 0 $x $value
  }
  set group [ancor::session::judge group]
  list $started [dict get $group plan level] [dict get $group plan axes]\
    [format %.1f [expr {[dict get $group merged 0.505 [dict get $group table]] * 1e12}]]
} -result {{0.2575 0.505 0.7525} 2 {{0.01 0.2575 0.505 0.7525 1.0}} 162.0}

test written-not-raised {a held start that raises neither end skips the check points, and the interval passes} -body {
  set group [made_group]
  foreach {x value} {0.01 100 1.0 200 0.2575 125 0.505 150 0.7525 175} {
    found group 1 $x $value
  }
  found group 0 0.01 99
  found group 0 1.0 199.5
  ancor::session::start_jobs group
  set skipped [lsort [dict keys [dict get $group skipped 0]]]
  set group [ancor::session::judge group]
  list [dict size [dict get $group jobs 0]] $skipped [dict get $group status] [dict get $group plan axes]
} -result {0 {0.2575 0.505 0.7525} done {{0.01 1.0}}}

test written-skip-ends-level {check points that the held start skips last complete the level with no trial left to run} -body {
  set group [made_group]
  foreach {x value} {0.01 100 1.0 200 0.2575 125 0.505 150 0.7525 175} {
    found group 1 $x $value
  }
  found group 0 0.01 99
  found group 0 1.0 199.5
  set group [ancor::session::judge group]
  set lists [ancor::session::constraint_trials group]
  list $lists [dict get $group status]
} -result {{{} {}} done}

test written-stall {a group with no search left to run and an incomplete grid fails} -body {
  set group [made_group]
  foreach {x value} {0.01 100 1.0 200 0.2575 125 0.505 150 0.7525 175} {
    found group 1 $x $value
  }
  found group 0 0.01 99
  found group 0 1.0 199.5
  # the held start's search at 1 ns lost its value, so that point can never be merged
  dict unset group raw 0 1
  set lists [ancor::session::constraint_trials group]
  list [dict get $group status] [dict get $group reason]
} -result {failed {no search is left to run and the grid of level 1 is incomplete}}

test written-skipped-promoted {a skipped check point that the operating point makes an index point is searched from the held start too} -body {
  set group [made_group]
  # the operating point bends in the middle, the held start stays below both ends
  foreach {x value} {0.01 100 1.0 200 0.2575 125 0.505 160 0.7525 175} {
    found group 1 $x $value
  }
  found group 0 0.01 99
  found group 0 1.0 199.5
  ancor::session::start_jobs group
  set group [ancor::session::judge group]
  set merged [dict exists $group merged 0.505]
  ancor::session::start_jobs group
  list [dict get $group plan level] [dict exists $group skipped 0 0.505] $merged\
    [dict exists $group jobs 0 0.505]
} -result {2 0 0 1}

test written-skipped-promoted-digits {a skipped check point whose key rounds its coordinate is searched from the held start once it is an index point} -body {
  set group [made_group]
  dict set group plan [ancor::grid::new_plan {{0.0111111 0.2}} {0.0 5e-12}]
  lassign [dict get $group plan checks] checks
  # the operating point bends at the middle check point, the held start stays below both ends
  foreach x [list 0.0111111 0.2 {*}$checks] value {100 200 125 160 175} {
    found group 1 $x $value
  }
  found group 0 0.0111111 99
  found group 0 0.2 199.5
  ancor::session::start_jobs group
  set group [ancor::session::judge group]
  ancor::session::start_jobs group
  set middle [ancor::grid::key [lindex $checks 1]]
  list $middle [dict get $group plan level] [dict exists $group skipped 0 $middle] [dict exists $group jobs 0 $middle]
} -result {0.105556 2 0 1}

# What the held start raised

proc raised_entry {held operating} {
  dict create axes {{0.01 0.1}} found [dict create 0 $held 1 $operating]
}

test raised-counts {index points raised are counted, and the largest raise is named} -body {
  set group [one_side [group_of sky130_fd_sc_hd__dfrtp_1 pulse_clock_high]]
  set entry [raised_entry {0.01 {103e-12 0 1} 0.1 {99e-12 0 1} 0.0325 {1 0 1}} {0.01 {100e-12 0 1} 0.1 {100e-12 0 1}}]
  set raised [ancor::history::raised $group $entry]
  list [dict get $raised raised] [dict get $raised points] [format %.2f [lindex [dict get $raised worst] 0]]\
    [lindex [dict get $raised worst] 1] [dict get $raised checks]
} -result {1 2 3.00 0.01 1}

test raised-both-orders {the largest raise is found whether it comes first or last} -body {
  set group [one_side [group_of sky130_fd_sc_hd__dfrtp_1 pulse_clock_high]]
  set operating {0.01 {100e-12 0 1} 0.1 {100e-12 0 1}}
  set a [ancor::history::raised $group [raised_entry {0.01 {105e-12 0 1} 0.1 {101e-12 0 1}} $operating]]
  set b [ancor::history::raised $group [raised_entry {0.01 {101e-12 0 1} 0.1 {105e-12 0 1}} $operating]]
  list [lindex [dict get $a worst] 1] [lindex [dict get $b worst] 1]
} -result {0.01 0.1}

test raised-missing {an index point that a start did not search fails} -body {
  set group [one_side [group_of sky130_fd_sc_hd__dfrtp_1 pulse_clock_high]]
  ancor::history::raised $group [raised_entry {0.01 {105e-12 0 1}} {0.01 {100e-12 0 1} 0.1 {100e-12 0 1}}]
} -returnCodes error -result {ancor: sky130_fd_sc_hd__dfrtp_1/pulse_clock_high: side state 0 has no search at (0.1)}

# The held start's session

test held-session-bracket {a held start's first trials are the ends of its operating point's last bracket} -body {
  set group [group_of sky130_fd_sc_hd__dlclkp_2 setup_fall]
  dict set group bench_jobs {{{0.01 0.01} 100e-12} {{0.1 0.1} 140e-12}}
  set folder [file join [pwd] build test-history-bracket]
  lassign [ancor::session::new_state history $folder [ancor::corner_info hot_low] [list $group] ""] state
  set id [dict get $group id]
  set before [llength [dict get $state trials l1]]
  dict set state groups $id found 1 [dict create 0.01,0.01 {100e-12 99.6e-12 9} 0.1,0.1 {140e-12 139.9e-12 9}]
  dict set state groups $id jobs 1 {}
  ancor::session::assign state
  list $before [lsort -real [lmap trial [dict get $state trials l1] {
    expr {[dict get $trial step] eq "reference" ? [continue] : [format %.4g [expr {[dict get $trial offset] * 1e12}]]}
  }]]
} -result {0 {99.6 100 139.9 140}}

test held-settle-ic {a held lane starts from an .ic of every node in a circuit of its own, an operating-point lane from a .nodeset} -body {
  set group [group_of sky130_fd_sc_hd__dfrtp_1 setup_rise]
  set folder [file join [pwd] build test-history-ic]
  ancor::session::create ic $folder [ancor::corner_info hot_low] [list $group]
  ancor::session::settled $folder [ancor::session::run_one [file join $folder settle] settle.cir settle.log]
  foreach name {held circuit} {
    set channel [open [file join $folder $name.cir]]
    set $name [read $channel]
    close $channel
  }
  list [regexp -all -line {^\.ic v\(xl1\.} $held] [regexp -all -line {^\.nodeset v\(xl2\.} $circuit]\
    [regexp -all -line {^(\.ic|\.nodeset) v\(xl2\.} $held] [regexp -all -line {^(\.ic|\.nodeset) v\(xl1\.} $circuit]\
    [regexp -all {uic} "$held$circuit"] [regexp -line {^source .*held\.cir$} $circuit]
} -match regexp -result {^([1-9][0-9]*) \1 0 0 0 1$}

test held-circuit-turns {a pass runs the lanes of one circuit, taking turns while both have trials} -body {
  set group [group_of sky130_fd_sc_hd__dlclkp_2 setup_fall]
  dict set group bench_jobs {{{0.01 0.01} 100e-12} {{0.1 0.1} 140e-12}}
  set folder [file join [pwd] build test-history-turns]
  lassign [ancor::session::new_state turns $folder [ancor::corner_info hot_low] [list $group] ""] state
  set first [list [ancor::session::active_circuit $state] [llength [dict get $state trials l1]] [llength [dict get $state trials l2]]]
  set id [dict get $group id]
  dict set state groups $id found 1 [dict create 0.01,0.01 {100e-12 99.6e-12 9}]
  dict set state groups $id jobs 1 [dict remove [dict get $state groups $id jobs 1] 0.01,0.01]
  ancor::session::assign state
  set second [list [ancor::session::active_circuit $state] [llength [dict get $state trials l1]] [llength [dict get $state trials l2]]]
  set deck [ancor::session::pass_deck $state 2]
  ancor::session::assign state
  list $first $second [regexp {setcirc 3\n} $deck] [regexp {l2_} $deck] [ancor::session::active_circuit $state]
} -result {{main 0 4} {held 2 0} 1 0 main}

test held-lanes-turns {held lanes take turns, one a pass with the others put away, so each trial phase starts where the .ic does} -body {
  set group [group_of sky130_fd_sc_hd__edfxtp_1 setup_fall_de]
  dict set group bench_jobs {{{0.0874 0.0791} 158e-12}}
  set folder [file join [pwd] build test-history-held-turns]
  lassign [ancor::session::new_state turns $folder [ancor::corner_info hot_low] [list $group] ""] state
  set id [dict get $group id]
  foreach index {2 3} value {170e-12 163e-12} {
    dict set state groups $id found $index [dict create 0.0874,0.0791 [list $value [expr {$value - 0.4e-12}] 9]]
    dict set state groups $id jobs $index {}
  }
  set seen {}
  foreach pass {1 2 3} {
    ancor::session::assign state
    set turn [dict get $state turn]
    lassign [ancor::session::run_phases $state 0] starts
    lappend seen $turn [llength [dict get $state trials l1]] [llength [dict get $state trials l2]]\
      [lindex $starts [ancor::session::trial_slot $state $turn]]
  }
  set seen
} -result {l1 2 0 0 l2 0 2 0 l1 2 0 0}

test held-turn-order {turns go round in order among those waiting, and none waiting fails} -body {
  list [ancor::session::next_turn {main l1 l2} {main l2} main] [ancor::session::next_turn {main l1 l2} {main l1} l2]\
    [ancor::session::next_turn {main l1 l2} {l1} l1] [catch {ancor::session::next_turn {main l1} {} main}]
} -result {l2 main l1 1}

# edfxtp_1's DE setup fall at hot_low, storing 0, from the held start at (0.0874, 0.0791) ns:
# the records of its lane in a one-off session of commit 3e0ff29 (offset, the highest level
# of Q, its final level, and the time from the .ic to the start of the lane's trial phase).
# The held lane before it ran a 2 ns reference trial when idle, so the trial phase began
# 3.12 ns after the .ic in some runs and 1.33 ns in others, and the state had moved between.
set recorded_de_setup {
  1.62431e-10 0.00237509 8.51887e-07 3.121e-09
  1.62888e-10 0.00237499 8.39197e-07 3.121e-09
  1.60606e-10 0.00240827 9.35444e-07 3.121e-09
  1.53306e-10 1.62 1.62 3.121e-09
  1.56956e-10 1.62 1.62 1.33668e-09
  1.58781e-10 0.00243436 1.07228e-06 1.33486e-09
  1.57869e-10 1.62 1.62 1.32756e-09
  1.58525e-10 0.00243711 1.14031e-06 1.33121e-09
  1.57997e-10 0.00243561 2.32389e-06 1.33303e-09
  1.57369e-10 1.62 1.62 1.33394e-09
  1.58497e-10 1.62 1.62 3.121e-09
}

# The planner's search from the operating point's last bracket, each trial's outcome taken
# from RECORDS; returns {stage reason {offset/phase start of the last pass's trials}}.
# The search widens as it did when the records were made, with no floor on the width.
proc replay_held {records} {
  set job [ancor::bisect::job {0.0874 0.0791} 162.8875e-12]
  dict set job low {162.43125e-12 {} {}}
  dict set job high {162.8875e-12 {} {}}
  set saved $ancor::bisect::half_width
  set ancor::bisect::half_width 0
  try {
    replay_job $job $records
  } finally {
    set ancor::bisect::half_width $saved
  }
}

proc replay_job {job records} {
  while {[dict get $job stage] ni {done failed}} {
    set outcomes {}
    set used {}
    foreach trial [ancor::bisect::next_trials $job before] {
      lassign $trial step offset
      set found {}
      foreach {at figure final start} $records {
        if {abs($at - $offset) < 1e-5 * $offset} {
          set found [list $figure $final $start]
        }
      }
      if {![llength $found]} {
        error "no record at [format %.3f [expr {$offset * 1e12}]] ps"
      }
      lassign $found figure final start
      lassign [ancor::bisect::outcome {stand Q 0} 1.62 "" $figure $final] passed measure
      lappend outcomes [list $step $offset $passed $measure]
      lappend used [format %.2f/%.2f [expr {$offset * 1e12}] [expr {$start * 1e9}]]
    }
    set job [ancor::bisect::advance $job before $outcomes]
  }
  list [dict get $job stage] [expr {[dict exists $job reason] ? [dict get $job reason] : ""}] $used
}

test held-recorded-nonconverging {the recorded search replayed through the planner fails at its recheck, whose high end ran 3.12 ns after the .ic where its bracket ran 1.33 ns after} -body {
  replay_held $recorded_de_setup
} -result {failed {the ends of its last bracket, 157.87 to 158.00 ps, no longer fail and pass} {157.37/1.33 158.50/3.12}}

test held-recorded-garbled {a replay that meets a trial with no record fails} -body {
  replay_held [lrange $recorded_de_setup 0 end-4]
} -returnCodes error -result {no record at 158.497 ps}

# A held start from .ic against the same history and a 100 ns hold in the run: the
# session's search, narrowed to 0.02 ps, against one deck a trial written by hand with
# every edge in its netlist (tests/trial.tcl), 0.1 ps on either side

source [file join [file dirname [info script]] trial.tcl]

proc held_search {cell name point hold} {
  set group [group_of $cell $name]
  set operating [lindex [lmap testbench [dict get $group testbenches] {
    expr {[dict get $testbench start] eq "operating" ? [dict remove $testbench start side] : [continue]}
  }] 0]
  set id [dict get $group id]
  set from_ic [dict replace $group id "$id from .ic" bench_jobs [list [list $point [dict get $group seed]]]\
                 testbenches [list [dict replace $operating start [list history $hold] side 0]]]
  set saved {}
  foreach {setting value} {converged 0.02e-12 recheck_margin 0.02e-12 settled 0.02e-12 nudge 0.01e-12} {
    dict set saved $setting [set ancor::bisect::$setting]
    set ancor::bisect::$setting $value
  }
  set folder [file join [pwd] build test-held-ic $cell $name]
  set state [lindex [ancor::bench::sessions hot_low [ancor::corner_info hot_low] [list $from_ic] held $folder 1] 0]
  dict for {setting value} $saved {
    set ancor::bisect::$setting $value
  }
  set result [dict get $state groups "$id from .ic"]
  set key [ancor::grid::key {*}$point]
  if {![dict exists $result found 0 $key]} {
    error "$id: the search from .ic did not converge: [dict get $result status]"
  }
  return [lindex [dict get $result found 0 $key] 0]
}

# the hand decks' outcomes 0.1 ps beyond the constraint on either side: {passes fails}
proc held_hand {kind check constraint point hold} {
  lassign $point related constrained
  set related [expr {$related * 1e-9}]
  set constrained [expr {$constrained * 1e-9}]
  set folder [file join [pwd] build test-held-ic $kind]
  set reference ""
  if {$check ne "stand_low"} {
    lassign [trial::held_deck $kind 2e-9 $related $constrained $hold] text clock
    lassign [trial::judge_held [trial::simulate [file join $folder reference] $text] $check $clock ""] - reference
  }
  set outcomes {}
  foreach {name offset} [list after [expr {$constraint + 0.1e-12}] before [expr {$constraint - 0.1e-12}]] {
    lassign [trial::held_deck $kind $offset $related $constrained $hold] text clock
    lappend outcomes [lindex [trial::judge_held [trial::simulate [file join $folder $name] $text] $check $clock $reference] 0]
  }
  return $outcomes
}

test held-ic-flop {dfrtp_1's D setup fall after a 100 ns hold: the constraint from .ic holds 0.1 ps later and fails 0.1 ps earlier in hand decks} -body {
  set constraint [held_search sky130_fd_sc_hd__dfrtp_1 setup_fall {0.1225 0.1225} 100e-9]
  held_hand dfrtp_setup_fall capture $constraint {0.1225 0.1225} 100e-9
} -result {1 0}

test held-ic-gate {dlclkp_2's GATE setup fall after a 100 ns hold: the constraint from .ic holds 0.1 ps later and fails 0.1 ps earlier in hand decks} -body {
  set constraint [held_search sky130_fd_sc_hd__dlclkp_2 setup_fall {0.2822 0.1733} 100e-9]
  held_hand dlclkp_setup_fall stand_low $constraint {0.2822 0.1733} 100e-9
} -result {1 0}

test held-ic-removal {dfrtp_1's removal at (1.278, 1.278) ns, 5 ns after RESET_B was asserted by an edge: the constraint from .ic holds 0.1 ps later and fails 0.1 ps earlier in hand decks} -body {
  set constraint [held_search sky130_fd_sc_hd__dfrtp_1 removal {1.278 1.278} 5e-9]
  held_hand dfrtp_removal stand_low $constraint {1.278 1.278} 5e-9
} -result {1 0}

cleanupTests
