# Constraint search: trial outcomes, brackets, false position and convergence

namespace eval ancor::bisect {
  variable reference_offset 2e-9
  variable pushout 0.10
  variable disturbance 0.10
  variable half_width 10e-12
  variable widen_factor 4
  variable widenings 4
  variable converged 0.5e-12
  variable recheck_margin 0.5e-12
  # estimates this close count as settled, and the next trial goes this far past
  variable settled 0.5e-12
  variable nudge 0.2e-12
  variable trial_limit 40
  variable load 0.5e-15
  variable bound {0.0 5e-12}
  # the probe's scan of a figure lying flat at its limit
  variable scan_step 0.05e-12
  variable scan_margin 0.3e-12
  variable scan_steps 40
  variable interleave 0.25e-12
}

# The search's resolution, kept in a session's state for its planner
proc ancor::bisect::resolution {} {
  variable converged
  variable recheck_margin
  variable settled
  variable nudge
  return [dict create converged $converged recheck_margin $recheck_margin settled $settled nudge $nudge]
}

proc ancor::bisect::use_resolution {settings} {
  dict for {name value} $settings {
    if {$name ni {converged recheck_margin settled nudge} || ![string is double -strict $value] || $value <= 0} {
      error "ancor: garbled search resolution '$name $value'"
    }
    variable $name $value
  }
}

# Time that a trial needs before and after the clock edge's 50 % crossing
proc ancor::bisect::trial_extent {testbench info} {
  set edge_offset $ancor::session::edge_offset
  set settle [expr {2 * $ancor::session::settle_base + $ancor::session::settle_per_farad * [dict get $info load]}]
  set clock_half [expr {[dict get $info related] / 2.0}]
  set data_half [expr {[dict get $info constrained] / 2.0}]
  set offset [dict get $info offset]
  set pre [expr {$edge_offset + $clock_half}]
  set post [expr {$clock_half + $settle}]
  switch -- [lindex [dict get $testbench trial] 0] {
    before {
      set pre [expr {max($pre, $edge_offset + $offset + $data_half)}]
      set post [expr {max($post, -$offset + $data_half + $settle)}]
    }
    after {
      set pre [expr {max($pre, $edge_offset - $offset + $data_half)}]
      set post [expr {max($post, $offset + $data_half + $settle)}]
    }
    pulse {
      set post [expr {max($post, $offset + $clock_half + $settle)}]
    }
  }
  return [list [expr {$pre + [ancor::settle::hold_of $testbench]}] $post]
}

# Pass or fail of one trial and its continuous figure, positive on the failing side:
# the pushout over the limit of a capture, the disturbance past the limit of a
# standing output, and the lowest level over the limit of an output that follows a
# pulse down and back. A capture whose output never switches, or ends wrong, has none,
# and neither has a standing output that switched over and stays there, whose
# disturbance is the whole swing wherever the trial lies, nor a following output that
# never came back.
# figure: the measured delay (1 when the measure failed) or the extreme level;
# final: the output's level at the end of the run.
proc ancor::bisect::outcome {check vdd reference figure final} {
  variable pushout
  variable disturbance
  set high [expr {(1 - $disturbance) * $vdd}]
  set low [expr {$disturbance * $vdd}]
  switch -- [lindex $check 0] {
    capture {
      set edge [lindex $check 2]
      set settled [expr {$edge eq "rise" ? $final > $high : $final < $low}]
      if {$figure >= 0.5 || !$settled} {
        return [list 0 ""]
      }
      if {$reference eq ""} {
        return [list 1 ""]
      }
      set limit [expr {(1 + $pushout) * $reference}]
      return [list [expr {$figure <= $limit}] [expr {$figure - $limit}]]
    }
    stand - stand_from {
      if {[lindex $check 2]} {
        set pass [expr {$figure > $high}]
        return [list $pass [expr {$final < $low ? "" : $high - $figure}]]
      }
      set pass [expr {$figure < $low}]
      return [list $pass [expr {$final > $high ? "" : $figure - $low}]]
    }
    follow {
      set back [expr {$final > $high}]
      return [list [expr {$back && $figure < $low}] [expr {$back ? $figure - $low : ""}]]
    }
  }
  error "ancor: unknown check '$check'"
}

# A job is one point's search in one side state
proc ancor::bisect::job {point center} {
  variable half_width
  return [dict create point $point center $center stage ends\
            low [list [expr {$center - $half_width}] {} {}]\
            high [list [expr {$center + $half_width}] {} {}]\
            widenings 0 estimate {} kept {} trials 0]
}

# Bracket of a pulse width stays above zero
proc ancor::bisect::clamp {type low high} {
  if {$type eq "pulse" && $low < 1e-12} {
    set low 1e-12
    if {$high <= $low} {
      set high [expr {$low + 1e-12}]
    }
  }
  return [list $low $high]
}

# Trials that a job runs next, as {step offset} in run order
proc ancor::bisect::next_trials {job type} {
  variable recheck_margin
  set low [lindex [dict get $job low] 0]
  set high [lindex [dict get $job high] 0]
  switch -- [dict get $job stage] {
    ends {
      lassign [clamp $type $low $high] low high
      return [list [list low_end $low] [list high_end $high]]
    }
    widen_low {
      return [list [list low_end [lindex [clamp $type $low $high] 0]]]
    }
    widen_high {
      return [list [list high_end $high]]
    }
    widen_both {
      lassign [clamp $type $low $high] low high
      return [list [list low_end $low] [list high_end $high]]
    }
    narrow {
      return [list [list narrow [estimate $job]]]
    }
    recheck {
      return [list [list low_recheck [expr {$low - $recheck_margin}]]\
                [list high_recheck [expr {$high + $recheck_margin}]]]
    }
    scan {
      return [lmap offset [scan_offsets $job] {list scan $offset}]
    }
  }
  error "ancor: job at ([join [dict get $job point] {, }]) has no trial to run in stage [dict get $job stage]"
}

# Next offset inside the bracket: false position with the Illinois rule while both
# ends carry a figure, halving otherwise. Plain false position never closes a bracket
# on a convex figure, so once the estimates settle, the trial goes a little past the
# estimate on the side that has not moved.
proc ancor::bisect::estimate {job} {
  variable settled
  variable nudge
  lassign [dict get $job low] low low_pass low_figure
  lassign [dict get $job high] high high_pass high_figure
  if {$low_figure ne "" && $high_figure ne "" && $low_figure > 0 && $high_figure <= 0} {
    set offset [expr {$low + ($high - $low) * $low_figure / ($low_figure - $high_figure)}]
  } else {
    set offset [expr {($low + $high) / 2.0}]
  }
  set last [dict get $job estimate]
  if {$last ne "" && abs($offset - $last) < $settled} {
    set offset [expr {[dict get $job kept] eq "low" ? $offset - $nudge : $offset + $nudge}]
  }
  if {$offset <= $low + 1e-15 || $offset >= $high - 1e-15} {
    set offset [expr {($low + $high) / 2.0}]
  }
  return $offset
}

# Fold a job's trials of one pass into it: records {step offset pass figure}.
# Returns the job with stage narrow, recheck, a widening, done (value) or failed (reason).
proc ancor::bisect::advance {job type records} {
  variable half_width
  variable widen_factor
  variable widenings
  variable trial_limit
  set planned [next_trials $job $type]
  if {[llength $records] != [llength $planned]} {
    return [failed $job "[llength $records] of [llength $planned] trials reported"]
  }
  foreach record $records plan $planned {
    if {[lindex $record 0] ni $ancor::arcs::search_steps || [lindex $record 0] ne [lindex $plan 0]} {
      return [failed $job "trial [lindex $plan 0] reported as [lindex $record 0]"]
    }
  }
  dict incr job trials [llength $records]
  foreach record $records {
    dict lappend job tried [lrange $record 1 2]
  }
  set stage [dict get $job stage]
  switch -- $stage {
    ends - widen_low - widen_high - widen_both {
      foreach record $records {
        lassign $record step offset pass figure
        dict set job [expr {$step eq "low_end" ? "low" : "high"}] [list $offset $pass $figure]
      }
      set low_pass [lindex [dict get $job low] 1]
      set high_pass [lindex [dict get $job high] 1]
      if {!$low_pass && $high_pass} {
        dict set job stage narrow
        return [settle $job]
      }
      if {[dict get $job widenings] >= $widenings} {
        return [failed $job "no bracket after $widenings widenings: [bracket_text $job]\
                             does not fail and pass at its ends"]
      }
      dict incr job widenings
      set low [lindex [dict get $job low] 0]
      set high [lindex [dict get $job high] 0]
      # never narrower than a first bracket's half-width: a held start begins from its
      # operating point's last bracket, which can be a few femtoseconds wide
      set width [expr {max($widen_factor * ($high - $low), $half_width)}]
      if {$low_pass && $high_pass} {
        if {$type eq "pulse" && $low <= 1e-12} {
          return [failed $job "a pulse of 1 ps still passes"]
        }
        dict set job high [dict get $job low]
        dict set job low [list [expr {$low - $width}] {} {}]
        dict set job stage widen_low
      } elseif {!$low_pass && !$high_pass} {
        dict set job low [dict get $job high]
        dict set job high [list [expr {$high + $width}] {} {}]
        dict set job stage widen_high
      } else {
        set middle [expr {($low + $high) / 2.0}]
        dict set job low [list [expr {$middle - $width / 2}] {} {}]
        dict set job high [list [expr {$middle + $width / 2}] {} {}]
        dict set job stage widen_both
      }
      return $job
    }
    narrow {
      lassign [lindex $records 0] step offset pass figure
      set side [expr {$pass ? "high" : "low"}]
      set other [expr {$pass ? "low" : "high"}]
      dict set job $side [list $offset $pass $figure]
      # Illinois: an end kept twice in a row has its figure halved
      if {[dict get $job kept] eq $other} {
        set end [dict get $job $other]
        if {[lindex $end 2] ne ""} {
          lset end 2 [expr {[lindex $end 2] / 2.0}]
          dict set job $other $end
        }
      }
      dict set job kept $other
      dict set job estimate $offset
      if {[dict get $job trials] >= $trial_limit} {
        return [failed $job "still [bracket_text $job] after [dict get $job trials] trials"]
      }
      return [settle $job]
    }
    recheck {
      lassign [lindex $records 0] step low_offset low_pass
      lassign [lindex $records 1] step high_offset high_pass
      if {$low_pass || !$high_pass} {
        dict set job flipped 1
        return [failed $job "the ends of its last bracket, [bracket_text $job], no longer fail and pass"]
      }
      dict set job stage done
      dict set job value [lindex [dict get $job high] 0]
      return $job
    }
    scan {
      dict incr job scanned [llength $records]
      lassign [scan_verdict [dict get $job point] [dict get $job tried]\
                 [lindex $records end 1] [dict get $job scanned]] verdict value
      switch -- $verdict {
        more {
          return $job
        }
        done {
          dict set job stage done
          dict set job value $value
          dict set job low [list [expr {$value - $ancor::bisect::scan_step}] 0 {}]
          dict set job high [list $value 1 {}]
          return $job
        }
        undecided {
          return [failed $job "undecided after its scan: $value"]
        }
      }
    }
  }
  error "ancor: job at ([join [dict get $job point] {, }]) cannot advance in stage $stage"
}

# A narrow enough bracket goes to its recheck. Its ends are run again 0.5 ps outside
# it, because a trial inside it can flip with the few femtoseconds that the time steps
# move its edges; a cell that passes and fails at random still shows.
proc ancor::bisect::settle {job} {
  variable converged
  set low [lindex [dict get $job low] 0]
  set high [lindex [dict get $job high] 0]
  if {$high - $low < $converged} {
    dict set job stage recheck
  }
  return $job
}

# The probe's scan, for a search whose last bracket flipped when run again or that
# shares its point with one. A figure that lies flat at its limit passes and fails at
# random over a few tenths of a ps, so the scan steps upward in 0.05 ps from 0.3 ps
# below the last bracket until 0.3 ps of passes stand above the highest failing trial,
# and writes that failure plus one step, the pessimistic end.
proc ancor::bisect::start_scan {job} {
  variable scan_margin
  dict set job stage scan
  dict set job scanned 0
  dict set job scan_start [expr {[lindex [dict get $job low] 0] - $scan_margin}]
  return [dict remove $job reason flipped]
}

# Offsets of the scan's next pass: from its next step up to 0.3 ps above the highest
# failing trial so far, within its 40 steps
proc ancor::bisect::scan_offsets {job} {
  variable scan_step
  variable scan_margin
  variable scan_steps
  set failing [highest_failing [dict get $job point] [dict get $job tried]]
  set offsets {}
  for {set step [dict get $job scanned]} {$step < $scan_steps} {incr step} {
    set offset [expr {[dict get $job scan_start] + $step * $scan_step}]
    lappend offsets $offset
    if {$failing eq "" || $offset >= $failing + $scan_margin - 1e-16} {
      break
    }
  }
  return $offsets
}

# Highest failing offset of trial records {offset pass}, "" when none failed
proc ancor::bisect::highest_failing {point tried} {
  set highest ""
  foreach record $tried {
    lassign [checked_trial $point $record] offset pass
    if {!$pass && ($highest eq "" || $offset > $highest)} {
      set highest $offset
    }
  }
  return $highest
}

proc ancor::bisect::checked_trial {point record} {
  if {[llength $record] != 2 || ![string is double -strict [lindex $record 0]]
      || [lindex $record 1] ni {0 1}} {
    error "ancor: scan at ([join $point {, }]): garbled trial '$record'"
  }
  return $record
}

# Verdict of a scan from every trial of its search (TRIED, {offset pass} in any
# order), the highest offset that it has scanned and its steps so far: {more}, {done
# VALUE}, or {undecided WHY}. A search is decided when no failing trial lies more than
# 0.25 ps above the lowest passing one.
proc ancor::bisect::scan_verdict {point tried top steps} {
  variable scan_step
  variable scan_margin
  variable scan_steps
  variable interleave
  set failing [highest_failing $point $tried]
  set passing ""
  foreach record $tried {
    lassign $record offset pass
    if {$pass && ($passing eq "" || $offset < $passing)} {
      set passing $offset
    }
  }
  if {$failing eq "" || $passing eq ""} {
    return [list undecided "its trials do not both fail and pass"]
  }
  if {$top < $failing + $scan_margin - 1e-16} {
    if {$steps < $scan_steps} {
      return [list more]
    }
    return [list undecided "[format %.2f [expr {$failing * 1e12}]] ps fails and $steps steps of\
                            [format %.2f [expr {$scan_step * 1e12}]] ps do not reach\
                            [format %.2f [expr {$scan_margin * 1e12}]] ps of passes above it"]
  }
  if {$failing - $passing > $interleave + 1e-16} {
    return [list undecided "[format %.2f [expr {$failing * 1e12}]] ps fails\
                            [format %.2f [expr {($failing - $passing) * 1e12}]] ps above a pass at\
                            [format %.2f [expr {$passing * 1e12}]] ps"]
  }
  return [list done [expr {$failing + $scan_step}]]
}

proc ancor::bisect::failed {job reason} {
  dict set job stage failed
  dict set job reason $reason
  return $job
}

proc ancor::bisect::bracket_text {job} {
  return "[format %.2f [expr {[lindex [dict get $job low] 0] * 1e12}]] to\
          [format %.2f [expr {[lindex [dict get $job high] 0] * 1e12}]] ps"
}

# Trial counts of a constraint group: {searches N trials T references R worst W}, one
# search a point and side state, the reference trials shared among them
proc ancor::bisect::trial_counts {group} {
  set searches 0
  set trials 0
  set worst 0
  dict for {index found} [dict get $group found] {
    dict for {key record} $found {
      set count [lindex $record 2]
      incr searches
      incr trials $count
      set worst [expr {max($worst, $count)}]
    }
  }
  return [dict create searches $searches trials $trials references [dict get $group reference_trials]\
            worst $worst]
}

# The search, settling, start, session and grid code, for the cache keys of constraint tables
proc ancor::bisect::source_text {} {
  variable source_text
  if {![info exists source_text]} {
    set source_text {}
    foreach part {bisect settle history session grid} {
      set channel [open [file join $ancor::home ancor $part.tcl]]
      append source_text [read $channel]
      close $channel
    }
  }
  return $source_text
}
