package require tcltest
namespace import -force tcltest::*

# records: {step offset pass delay}
set job [ancor::bisect::job {0.01 0.01} 100e-12 50e-12 0]

test judge-converged {a bracket halved below 0.5 ps gives its passing end} -body {
  set records [list {0 2e-9 1 2e-10} {1 50e-12 0 1} {2 150e-12 1 2e-10}]
  set low 50e-12
  set high 150e-12
  set truth 101.3e-12
  for {set step 3} {$step < 3 + [ancor::bisect::halvings 100e-12]} {incr step} {
    set offset [expr {($low + $high) / 2}]
    set pass [expr {$offset >= $truth}]
    lappend records [list $step $offset $pass 2e-10]
    if {$pass} {set high $offset} else {set low $offset}
  }
  lappend records [list [llength $records] [expr {$low - 0.5e-12}] 0 2e-10] \
    [list [expr {[llength $records] + 1}] [expr {$high + 0.5e-12}] 1 2e-10]
  lassign [ancor::bisect::judge $job $records [llength $records] before] outcome value
  list $outcome [expr {$value >= $truth && $value - $truth < 0.5e-12}]
} -result {converged 1}

test judge-ends-widen {ends that both pass ask for a wider bracket} -body {
  lindex [ancor::bisect::judge $job {{0 2e-9 1 0} {1 50e-12 1 0} {2 150e-12 1 0} {3 100e-12 1 0}
                                     {4 50e-12 1 0} {5 150e-12 1 0}} 6 before] 0
} -result widen

test judge-reference-fails {a failing reference trial leaves the point undecided} -body {
  lindex [ancor::bisect::judge $job {{0 2e-9 0 0} {1 50e-12 0 0} {2 150e-12 1 0} {3 100e-12 1 0}
                                     {4 50e-12 0 0} {5 100e-12 1 0}} 6 before] 0
} -result failed

test judge-ends-change {last-bracket ends that no longer fail and pass leave the point undecided} -body {
  ancor::bisect::judge $job {{0 2e-9 1 0} {1 50e-12 0 0} {2 150e-12 1 0} {3 100e-12 1 0}
                             {4 49.5e-12 1 0} {5 100.5e-12 1 0}} 6 before
} -result {failed {the ends of its last bracket, 50.00 and 100.00 ps, no longer fail and pass}}

test judge-missing-trial {a trial with no result line fails} -body {
  lindex [ancor::bisect::judge $job {{0 2e-9 1 0} {1 50e-12 0 0}} 3 before] 0
} -result failed

test halvings-count {nine halvings take 100 ps below 0.25 ps} -body {
  list [ancor::bisect::halvings 100e-12] [ancor::bisect::halvings 400e-12]
} -result {9 11}

# A lane whose ends never fail and pass: widened three times, then left out
proc ends_state {widenings} {
  set group [dict create kind constraint table rise_constraint status open raw {} merged {} retry {} \
               testbenches {{trial {before {CLK rise} {D rise}}}} \
               plan [ancor::grid::new_plan {{0.01 0.5} {0.01 0.5}} {0.0 5e-12}]]
  set job [ancor::bisect::job {0.01 0.01} 100e-12 [expr {50e-12 * 4 ** $widenings}] $widenings]
  return [dict create groups [dict create g $group] lanes {l1 {g 0}} assigned [list l1 [list $job]] \
            steps 6 runs 6 pass 1]
}

test widen-first {a bracket whose ends do not fail and pass is widened four times over} -body {
  set state [ends_state 0]
  set retries {}
  ancor::session::absorb_jobs state l1 {l1 {0 {0 2e-9 1 0} 1 {1 -50e-12 1 0} 2 {2 150e-12 1 0}
                                            3 {3 50e-12 1 0} 4 {4 -50e-12 1 0} 5 {5 50e-12 1 0}}} retries
  lassign [lindex [dict get $retries g] 0] point center half widenings
  list [dict get $state groups g status] [format %.0f [expr {$half * 1e12}]] $widenings
} -result {open 200 1}

test widen-third-left-out {after its third widening the point is left out, never given a value} -body {
  set state [ends_state 3]
  set retries {}
  ancor::session::absorb_jobs state l1 {l1 {0 {0 2e-9 1 0} 1 {1 -3e-9 1 0} 2 {2 3.3e-9 1 0}
                                            3 {3 0.1e-9 1 0} 4 {4 -3e-9 1 0} 5 {5 0.1e-9 1 0}}} retries
  list [dict get $state groups g status] [string match "*did not converge*after 3 widenings" \
    [dict get $state groups g reason]] [dict get $state groups g raw] [dict exists $retries g]
} -result {failed 1 {} 0}

test negative-hold-written {a negative hold is written as negative} -body {
  set arc [dict create kind constraint pin D related CLK output Q timing_type hold_rising \
             table rise_constraint tables rise_constraint \
             variables {related_pin_transition constrained_pin_transition} \
             axes {{0.01 0.5} {0.01 0.5}} values [dict create rise_constraint {{-5e-12 -3e-12} {2e-12 4e-12}}]]
  set text [ancor::liberty::pin_text [ancor::kit::pin [ancor::kit::cell sky130_fd_sc_hd__dfrtp_1] D] \
              [list $arc] {D {1e-15 1e-15}} 2]
  regexp {values\("-0.0050000, -0.0030000"} $text
} -result 1

cleanupTests
