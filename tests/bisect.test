package require tcltest
namespace import -force tcltest::*

set vdd 1.62
set capture {capture Q rise CLK rise}

# A job in its narrowing stage with ends {offset pass figure}
proc narrowing {low high {kept ""} {estimate ""}} {
  set job [ancor::bisect::job {0.5 0.5} 0]
  dict set job stage narrow
  dict set job low $low
  dict set job high $high
  dict set job kept $kept
  dict set job estimate $estimate
  return $job
}

test outcome-capture {a capture passes within 10 % of its reference and carries its pushout} -body {
  lassign [ancor::bisect::outcome $::capture $::vdd 300e-12 320e-12 1.6] pass figure
  list $pass [format %.1f [expr {$figure * 1e12}]] \
    [lindex [ancor::bisect::outcome $::capture $::vdd 300e-12 331e-12 1.6] 0]
} -result {1 -10.0 0}

test outcome-no-switch {a capture whose output never switches, or ends wrong, fails with no figure} -body {
  list [ancor::bisect::outcome $::capture $::vdd 300e-12 1 0.0] \
       [ancor::bisect::outcome $::capture $::vdd 300e-12 320e-12 0.9]
} -result {{0 {}} {0 {}}}

test outcome-stand {a standing output passes within 10 % of the swing, high and low} -body {
  list [lindex [ancor::bisect::outcome {stand GCLK 1} $::vdd "" 1.5 1.6] 0] \
       [lindex [ancor::bisect::outcome {stand GCLK 1} $::vdd "" 1.4 1.6] 0] \
       [lindex [ancor::bisect::outcome {stand GCLK 0} $::vdd "" 0.15 0.0] 0] \
       [lindex [ancor::bisect::outcome {stand GCLK 0} $::vdd "" 0.17 0.0] 0]
} -result {1 0 1 0}

test outcome-stand-switched {a standing output that switched over and stays there has no figure} -body {
  list [ancor::bisect::outcome {stand Q 0} $::vdd "" 1.62 1.62] \
       [lindex [ancor::bisect::outcome {stand Q 0} $::vdd "" 0.9 0.01] 1] \
       [ancor::bisect::outcome {stand GCLK 1} $::vdd "" 0.0 0.0]
} -result {{0 {}} 0.738 {0 {}}}

# The limit is 0.162 V at 1.62 V
test outcome-stand-from {an output that stands low from a trigger's crossing passes just under the limit and fails just over it, and has no figure when it stays high} -body {
  list {*}[lmap figure {0.161 0.163} {
    lassign [ancor::bisect::outcome {stand_from GCLK 0 CLK rise} $::vdd "" $figure 0.0] pass margin
    list $pass [format %.4f $margin]
  }] [ancor::bisect::outcome {stand_from GCLK 0 CLK rise} $::vdd "" 1.62 1.62]
} -result {{1 -0.0010} {0 0.0010} {0 {}}}

test outcome-follow {an output that follows a pulse down passes under the limit and fails over it, when it is back high} -body {
  list [lindex [ancor::bisect::outcome {follow GCLK 0} $::vdd "" 0.161 1.62] 0] \
       [lindex [ancor::bisect::outcome {follow GCLK 0} $::vdd "" 0.163 1.62] 0] \
       [lindex [ancor::bisect::outcome {follow GCLK 0} $::vdd "" 0.161 1.459] 0]
} -result {1 0 1}

test outcome-follow-not-back {an output that follows a pulse down and does not come back fails with no figure} -body {
  list [ancor::bisect::outcome {follow GCLK 0} $::vdd "" 0.0 0.0] \
       [ancor::bisect::outcome {follow GCLK 0} $::vdd "" 0.0 1.457]
} -result {{0 {}} {0 {}}}

test outcome-unknown {a check of an unknown kind fails} -body {
  ancor::bisect::outcome {stand_after GCLK 0} $::vdd "" 0.0 0.0
} -returnCodes error -result {ancor: unknown check 'stand_after GCLK 0'}

test false-position-both-orders {false position lands between the ends, nearer the end whose figure is nearer the limit} -body {
  set near_high [ancor::bisect::estimate [narrowing {80e-12 0 3e-12} {100e-12 1 -1e-12}]]
  set near_low [ancor::bisect::estimate [narrowing {80e-12 0 1e-12} {100e-12 1 -3e-12}]]
  list [format %.1f [expr {$near_high * 1e12}]] [format %.1f [expr {$near_low * 1e12}]]
} -result {95.0 85.0}

test halving-without-figure {an end without a figure falls back to halving} -body {
  list [format %.1f [expr {[ancor::bisect::estimate [narrowing {80e-12 0 {}} {100e-12 1 -1e-12}]] * 1e12}]] \
       [format %.1f [expr {[ancor::bisect::estimate [narrowing {80e-12 0 2e-12} {100e-12 1 {}}]] * 1e12}]]
} -result {90.0 90.0}

test settled-estimate-nudged {an estimate within 0.5 ps of the last goes 0.2 ps past it toward the end that has not moved} -body {
  set low_kept [ancor::bisect::estimate [narrowing {80e-12 0 1e-12} {100e-12 1 -1e-12} low 90.3e-12]]
  set high_kept [ancor::bisect::estimate [narrowing {80e-12 0 1e-12} {100e-12 1 -1e-12} high 90.3e-12]]
  list [format %.1f [expr {$low_kept * 1e12}]] [format %.1f [expr {$high_kept * 1e12}]]
} -result {89.8 90.2}

test illinois-halving {an end kept twice in a row has its figure halved} -body {
  set job [narrowing {80e-12 0 4e-12} {100e-12 1 -1e-12} low 95e-12]
  set job [ancor::bisect::advance $job before [list [list narrow [ancor::bisect::estimate $job] 1 -0.5e-12]]]
  list [dict get $job kept] [format %.1f [expr {[lindex [dict get $job low] 2] * 1e12}]]
} -result {low 2.0}

test converged-width {a last bracket just over 0.5 ps is not converged, one just under is} -body {
  list [dict get [ancor::bisect::settle [narrowing {90e-12 0 1e-12} {90.5001e-12 1 -1e-12}]] stage] \
       [dict get [ancor::bisect::settle [narrowing {90e-12 0 1e-12} {90.4999e-12 1 -1e-12}]] stage]
} -result {narrow recheck}

test recheck-flips {last-bracket ends that no longer fail and pass leave the point undecided} -body {
  set job [narrowing {90e-12 0 1e-12} {90.3e-12 1 -1e-12}]
  dict set job stage recheck
  set job [ancor::bisect::advance $job before {{low_recheck 89.5e-12 1 -1e-12} {high_recheck 90.8e-12 1 -2e-12}}]
  list [dict get $job stage] [dict get $job reason]
} -result {failed {the ends of its last bracket, 90.00 to 90.30 ps, no longer fail and pass}}

test garbled-step {a trial reported under another step's name fails} -body {
  set job [ancor::bisect::advance [ancor::bisect::job {0.5 0.5} 90e-12] before {{high_end 80e-12 0 1e-12} {low_end 100e-12 1 -1e-12}}]
  list [dict get $job stage] [dict get $job reason]
} -result {failed {trial low_end reported as high_end}}

# The planner without ngspice: every trial is answered by a figure function of the
# offset, and the passes run until the session has nothing left to do
proc fake_state {group} {
  lassign [ancor::session::new_state fake [file join [pwd] build test-fake] [ancor::corner_info hot_low] \
             [list $group] ""] state
  return $state
}

proc run_fake {stateVar answer {limit 200}} {
  upvar 1 $stateVar state
  while {[dict get $state runs] > 0 && [dict get $state pass] < $limit} {
    set parsed {}
    dict for {lane record} [dict get $state lanes] {
      set run 0
      foreach trial [dict get $state trials $lane] {
        dict set parsed $lane $run [list [dict get $trial offset] {*}[{*}$answer $trial]]
        incr run
      }
    }
    ancor::session::absorb state $parsed
    dict incr state pass
    ancor::session::assign state
  }
}

proc setup_group {} {
  foreach group [ancor::prepare_groups sky130_fd_sc_hd__dfrtp_1 [ancor::corner_info hot_low]] {
    if {[dict get $group name] eq "setup_rise"} {
      return $group
    }
  }
}

# dfrtp_1 setup at hot_low with both slews 0.5 ns: CLK to Q recorded at four offsets,
# interpolated between them and carried on straight past the ends
proc convex_answer {trial} {
  if {[dict get $trial kind] eq "reference"} {
    return {305.9e-12 1.62}
  }
  set offset [expr {[dict get $trial offset] * 1e12}]
  set curve {82 391.1 86 349.6 90 336.3 100 320.1}
  set index [expr {$offset < 86 ? 0 : ($offset < 90 ? 2 : 4)}]
  lassign [lrange $curve $index [expr {$index + 3}]] x0 y0 x1 y1
  set delay [expr {$y0 + ($offset - $x0) * ($y1 - $y0) / ($x1 - $x0)}]
  return [list [expr {$delay * 1e-12}] 1.62]
}

test convex-case {the recorded convex case converges within 0.5 ps of 89.93 ps from brackets centred low and high} -body {
  set outcome {}
  foreach shift {-7.3 6.2} {
    set group [setup_group]
    dict set group bench_jobs [list [list {0.5 0.5} [expr {(89.93 + $shift) * 1e-12}]]]
    set state [fake_state $group]
    run_fake state convex_answer
    set result [dict get $state groups [dict get $group id]]
    set value [dict get $result merged 0.5,0.5 rise_constraint]
    set counts [ancor::bisect::trial_counts $result]
    puts "convex case from [expr {89.93 + $shift}] ps: [format %.2f [expr {$value * 1e12}]] ps in\
          [dict get $counts trials] trials and [dict get $counts references] reference"
    lappend outcome [expr {abs($value - 89.93e-12) < 0.5e-12}]
  }
  set outcome
} -result {1 1}

# A straight pushout through the limit at a given offset (ps)
proc straight_answer {boundary trial} {
  if {[dict get $trial kind] eq "reference"} {
    return {300e-12 1.62}
  }
  set offset [expr {[dict get $trial offset] * 1e12}]
  return [list [expr {(330 - 0.5 * ($offset - $boundary)) * 1e-12}] 1.62]
}

test widen-twice {a bracket that must move outward twice converges, with no second reference in either start} -body {
  set group [setup_group]
  dict set group bench_jobs [list [list {0.5 0.5} 100e-12]]
  set state [fake_state $group]
  run_fake state {straight_answer 250}
  set result [dict get $state groups [dict get $group id]]
  list [format %.1f [expr {[dict get $result merged 0.5,0.5 rise_constraint] * 1e12}]] \
    [dict get $result reference_trials]
} -result {250.0 2}

test widen-left-out {a bracket that still does not bracket after four steps writes nothing and names the point} -body {
  set group [setup_group]
  dict set group bench_jobs [list [list {0.5 0.5} 100e-12]]
  set state [fake_state $group]
  run_fake state {straight_answer 1e6}
  set result [dict get $state groups [dict get $group id]]
  list [dict get $result status] [dict exists $result merged 0.5,0.5] \
    [string match "lane l2: point (0.5,0.5) did not converge: no bracket after 4 widenings*" \
       [dict get $result reason]]
} -result {failed 0 1}

test references-flop {two flop points that share a CLK slew take one reference trial} -body {
  set group [setup_group]
  dict set group bench_jobs {{{0.5 0.01} 90e-12} {{0.5 1.5} 90e-12}}
  set state [fake_state $group]
  lmap trial [dict get $state trials l2] {dict get $trial step}
} -result {reference low_end high_end low_end high_end}

test references-latch {two latch setup points with D slews of 0.01 and 1.5 ns take two reference trials} -body {
  set group [setup_group]
  # a latch's setup on D against GATE falling, whose D to Q is measured from the D edge
  dict set group related GATE
  dict set group testbenches [list [dict replace [lindex [dict get $group testbenches] 0] \
    trial {before {GATE fall} {D rise}} check {capture Q rise D rise}]]
  dict set group bench_jobs {{{0.5 0.01} 90e-12} {{0.5 1.5} 90e-12}}
  set state [fake_state $group]
  lmap trial [dict get $state trials l1] {dict get $trial step}
} -result {reference low_end high_end reference low_end high_end}

test record-missing {a trial with no record fails its table with the lane named} -body {
  set group [setup_group]
  dict set group bench_jobs [list [list {0.5 0.5} 90e-12]]
  set state [fake_state $group]
  ancor::session::absorb state [dict create l2 [dict create 0 {2e-9 305e-12 1.62}]]
  set result [dict get $state groups [dict get $group id]]
  list [dict get $result status] [dict get $result reason]
} -result {failed {lane l2: no record of the low_end trial at (0.5,0.5), run 1 of pass 1}}

test record-offset {a trial record at another offset than planned fails with the lane named} -body {
  set group [setup_group]
  dict set group bench_jobs [list [list {0.5 0.5} 90e-12]]
  set state [fake_state $group]
  ancor::session::absorb state [dict create l2 [dict create 0 {2e-9 305e-12 1.62} 1 {81e-12 400e-12 1.62} \
                                                  2 {100e-12 320e-12 1.62}]]
  string match "lane l2: the low_end trial at (0.5,0.5), run 1 of pass 1 reports an offset of*" \
    [dict get $state groups [dict get $group id] reason]
} -result 1

test resolution-in-state {a session keeps the search's resolution for its planner, which takes it back on load} -body {
  set saved [ancor::bisect::resolution]
  ancor::bisect::use_resolution {converged 0.1e-12 recheck_margin 0.1e-12 settled 0.1e-12 nudge 0.04e-12}
  set group [setup_group]
  dict set group bench_jobs [list [list {0.5 0.5} 90e-12]]
  set folder [file join [pwd] build test-resolution]
  ancor::session::create resolution $folder [ancor::corner_info hot_low] [list $group]
  ancor::bisect::use_resolution $saved
  set before $ancor::bisect::converged
  ancor::session::load $folder
  set loaded $ancor::bisect::converged
  ancor::bisect::use_resolution $saved
  list [format %.2f [expr {$before * 1e12}]] [format %.2f [expr {$loaded * 1e12}]]
} -result {0.50 0.10}

test resolution-garbled {a resolution that is no positive number, or names no setting, fails} -body {
  list [catch {ancor::bisect::use_resolution {converged 0.1ps}} one] $one\
    [catch {ancor::bisect::use_resolution {converged 0}} two] $two\
    [catch {ancor::bisect::use_resolution {widenings 3}} three] $three
} -result {1 {ancor: garbled search resolution 'converged 0.1ps'} 1 {ancor: garbled search resolution 'converged 0'} 1 {ancor: garbled search resolution 'widenings 3'}}

# A held start's search begins from its operating point's last bracket, which may be a
# few femtoseconds wide. edfxtp_1's DE hold fall at hot_low (make lib of commit 5affbd1)
# left its table out: the held lane at (0.2416, 1.1189) ns widened four times from such a
# bracket to one of -305.45 to -303.77 ps that still did not fail and pass at its ends.
# A made hold whose held start needs 13 ps less than the operating point's value:
# A hold search from a bracket 0.0066 ps wide below -290 ps, to a boundary SHIFT away;
# returns the stage after each pass and the job at its end
proc narrow_held_search {shift} {
  set value -290.0e-12
  set job [ancor::bisect::job {0.2416 1.1189} $value]
  dict set job low [list [expr {$value - 0.0066e-12}] {} {}]
  dict set job high [list $value {} {}]
  set boundary [expr {$value + $shift}]
  set stages {}
  while {[dict get $job stage] ni {done failed}} {
    set records [lmap trial [ancor::bisect::next_trials $job after] {
      lassign $trial step offset
      list $step $offset [expr {$offset >= $boundary}] [expr {($boundary - $offset) * 1e12}]
    }]
    set job [ancor::bisect::advance $job after $records]
    lappend stages [dict get $job stage]
  }
  return [list $stages $job [expr {[dict get $job stage] eq "done"
                                    && abs([dict get $job value] - $boundary) < 0.5e-12}]]
}

test held-narrow-bracket-widens {a held search from a bracket 0.0066 ps wide reaches a value 13 ps away} -body {
  lassign [narrow_held_search -13e-12] stages job reached
  list [dict get $job stage] $reached
} -result {done 1}

test held-narrow-bracket-widens-up {a held search from a bracket 0.0066 ps wide reaches a value 13 ps above it} -body {
  lassign [narrow_held_search 13e-12] stages job reached
  list [lindex $stages 0] [dict get $job stage] $reached
} -result {widen_high done 1}

test widening-keeps-factor {a first bracket 20 ps wide still widens four times its width} -body {
  set job [ancor::bisect::job {0.01 0.01} 100e-12]
  set job [ancor::bisect::advance $job before {{low_end 90e-12 1 -1.0} {high_end 110e-12 1 -2.0}}]
  list [dict get $job stage] [format %.1f [expr {[lindex [dict get $job low] 0] * 1e12}]]\
    [format %.1f [expr {[lindex [dict get $job high] 0] * 1e12}]]
} -result {widen_low 10.0 90.0}

test negative-hold-written {a negative hold is written as negative} -body {
  set arc [dict create kind constraint pin D related CLK output Q timing_type hold_rising \
             table rise_constraint tables rise_constraint \
             variables {related_pin_transition constrained_pin_transition} \
             axes {{0.01 0.5} {0.01 0.5}} values [dict create rise_constraint {{-5e-12 -3e-12} {2e-12 4e-12}}]]
  set text [ancor::liberty::pin_text [ancor::kit::pin [ancor::kit::cell sky130_fd_sc_hd__dfrtp_1] D] \
              [list $arc] {D {1e-15 1e-15}} 2]
  regexp {values\("-0.0050000, -0.0030000"} $text
} -result 1

# The probe's scan of a figure lying flat at its limit, on made trial records {offset
# pass}, offsets in ps

proc trials_ps {list} {
  return [lmap record $list {list [expr {[lindex $record 0] * 1e-12}] [lindex $record 1]}]
}

proc verdict_ps {list top steps} {
  lassign [ancor::bisect::scan_verdict {0.1325} [trials_ps $list] [expr {$top * 1e-12}] $steps] verdict value
  return [list $verdict [expr {[string is double -strict $value] ? [format %.2f [expr {$value * 1e12}]] : $value}]]
}

# an interleave of 0.20 ps: 275.30 passes, 275.50 fails, and passes from 275.55 to 275.80
set interleave_020 {{275.20 0} {275.30 1} {275.40 0} {275.50 0} {275.55 1} {275.60 1} {275.70 1} {275.80 1}}
set interleave_030 {{275.20 1} {275.30 0} {275.40 0} {275.50 0} {275.55 1} {275.60 1} {275.70 1} {275.80 1}}

test scan-interleave-decided {an interleave of 0.20 ps is decided at the highest failure plus 0.05 ps, in both orders} -body {
  list [verdict_ps $interleave_020 275.80 12] [verdict_ps [lreverse $interleave_020] 275.80 12]
} -result {{done 275.55} {done 275.55}}

test scan-interleave-wide {an interleave of 0.30 ps is undecided, in both orders} -body {
  list [lindex [verdict_ps $interleave_030 275.80 12] 0] [lindex [verdict_ps [lreverse $interleave_030] 275.80 12] 0]
} -result {undecided undecided}

test scan-interleave-edge {an interleave just under 0.25 ps is decided and one just over is not} -body {
  list [lindex [verdict_ps {{275.26 1} {275.50 0} {275.80 1}} 275.80 12] 0]\
    [lindex [verdict_ps {{275.24 1} {275.50 0} {275.80 1}} 275.80 12] 0]
} -result {done undecided}

test scan-top-fails {a failing top trial leaves the scan going, in both orders} -body {
  set failing_top [concat $interleave_020 {{275.85 0}}]
  list [verdict_ps $failing_top 275.85 13] [verdict_ps [lreverse $failing_top] 275.85 13]
} -result {{more {}} {more {}}}

test scan-forty-steps {40 steps without 0.3 ps of passes above the highest failure are undecided, in both orders} -body {
  set trials {}
  for {set step 0} {$step < 40} {incr step} {
    lappend trials [list [expr {275.0 + 0.05 * $step}] [expr {$step % 2}]]
  }
  list [lindex [verdict_ps $trials 276.95 40] 0] [lindex [verdict_ps [lreverse $trials] 276.95 40] 0]\
    [lindex [verdict_ps $trials 276.95 39] 0]
} -result {undecided undecided more}

test scan-garbled {a garbled trial record fails with its point named} -body {
  ancor::bisect::scan_verdict {0.1325} {{275.2e-12 0} {275.3e-12 maybe}} 275.8e-12 12
} -returnCodes error -result {ancor: scan at (0.1325): garbled trial '275.3e-12 maybe'}

test scan-offsets {a scan steps 0.05 ps from 0.3 ps below its last bracket to 0.3 ps above the highest failure} -body {
  set job [narrowing {275.45e-12 0 {}} {275.55e-12 1 {}}]
  dict set job stage recheck
  set job [ancor::bisect::advance $job pulse {{low_recheck 275.35e-12 0 {}} {high_recheck 275.65e-12 0 {}}}]
  set flipped [dict get $job stage]
  set job [ancor::bisect::start_scan $job]
  set offsets [lmap trial [ancor::bisect::next_trials $job pulse] {format %.2f [expr {[lindex $trial 1] * 1e12}]}]
  list $flipped [lindex $offsets 0] [lindex $offsets end] [llength $offsets]
} -result {failed 275.15 275.95 17}

test scan-extends {a scan whose top trial fails takes a further pass up to 0.3 ps above it, and the earlier pass at 275.55 ps decides it} -body {
  set job [narrowing {275.45e-12 0 {}} {275.55e-12 1 {}}]
  dict set job tried [trials_ps {{275.45 0} {275.55 1}}]
  set job [ancor::bisect::start_scan $job]
  set records {}
  foreach trial [ancor::bisect::next_trials $job pulse] {
    set offset [lindex $trial 1]
    lappend records [list scan $offset [expr {$offset > 275.72e-12}] {}]
  }
  set records [lreplace $records end end [lreplace [lindex $records end] 2 2 0]]
  set job [ancor::bisect::advance $job pulse $records]
  set first [list [dict get $job stage] [llength $records]]
  set records [lmap trial [ancor::bisect::next_trials $job pulse] {list scan [lindex $trial 1] 1 {}}]
  set job [ancor::bisect::advance $job pulse $records]
  list $first [llength $records] [dict get $job stage] [format %.2f [expr {[dict get $job value] * 1e12}]]
} -result {{scan 13} 6 done 275.80}

# A probe point with two searches, one finished, whose other search flips when run again
test scan-every-search {one scanned search at a point makes every search there scanned} -body {
  set done [narrowing {275.45e-12 0 {}} {275.55e-12 1 {}}]
  dict set done stage done
  dict set done value 275.55e-12
  set group [dict create scan 1 finished [dict create 0 [dict create 0.1325 $done]]\
               found [dict create 0 [dict create 0.1325 {275.55e-12 275.45e-12 9}]]\
               raw [dict create 0 [dict create 0.1325 {rise_constraint 275.55e-12}]]\
               merged {} jobs [dict create 0 {} 1 {}]]
  set flipped [narrowing {275.40e-12 0 {}} {275.50e-12 1 {}}]
  dict set flipped stage recheck
  set flipped [ancor::bisect::advance $flipped pulse {{low_recheck 275.30e-12 1 {}} {high_recheck 275.60e-12 1 {}}}]
  set flipped [ancor::session::scanned group 1 0.1325 $flipped]
  list [dict get $flipped stage] [dict get $group jobs 0 0.1325 stage] [dict exists $group found 0 0.1325]\
    [dict exists $group raw 0 0.1325] [dict get $group scanning]
} -result {scan scan 0 0 {0.1325 1}}

test scan-later-search {a search that ends after its point is scanned is scanned too} -body {
  set group [dict create scan 1 scanning [dict create 0.1325 1] finished {}]
  set job [narrowing {275.45e-12 0 {}} {275.55e-12 1 {}}]
  dict set job stage done
  dict set job value 275.55e-12
  set job [ancor::session::scanned group 0 0.1325 $job]
  set again [dict replace $job stage done value 275.6e-12]
  list [dict get $job stage] [dict get [ancor::session::scanned group 0 0.1325 $again] stage]
} -result {scan done}

cleanupTests
