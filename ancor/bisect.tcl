# Constraint lanes: trials, bisection inside the control loop, brackets and convergence

namespace eval ancor::bisect {
  variable reference_offset 2e-9
  variable pushout 0.10
  variable disturbance 0.10
  variable half_width 50e-12
  variable widen_factor 4
  variable widenings 3
  variable resolution 0.25e-12
  variable converged 0.5e-12
  variable recheck_margin 0.5e-12
  variable load 0.5e-15
  variable bound {0.0 5e-12}
}

# Halvings that take a bracket below the resolution
proc ancor::bisect::halvings {width} {
  variable resolution
  set count 0
  while {$width >= $resolution} {
    set width [expr {$width / 2.0}]
    incr count
  }
  return $count
}

# Offsets that a run of a job can take, for the phase lengths
proc ancor::bisect::offset_range {info} {
  variable reference_offset
  set step [dict get $info step]
  if {$step <= 0} {
    return [list $reference_offset $reference_offset]
  }
  return [list [dict get $info lo] [dict get $info hi]]
}

# Time that a trial needs before and after the clock edge's 50 % crossing
proc ancor::bisect::trial_extent {testbench info} {
  set edge_offset $ancor::session::edge_offset
  set settle [expr {2 * $ancor::session::settle_base + $ancor::session::settle_per_farad * [dict get $info load]}]
  set clock_half [expr {[dict get $info related] / 2.0}]
  set data_half [expr {[dict get $info constrained] / 2.0}]
  lassign [offset_range $info] low high
  set pre [expr {$edge_offset + $clock_half}]
  set post [expr {$clock_half + $settle}]
  switch -- [lindex [dict get $testbench trial] 0] {
    before {
      set pre [expr {max($pre, $edge_offset + $high + $data_half)}]
      set post [expr {max($post, -$low + $data_half + $settle)}]
    }
    after {
      set pre [expr {max($pre, $edge_offset - $low + $data_half)}]
      set post [expr {max($post, $high + $data_half + $settle)}]
    }
    pulse {
      set post [expr {max($post, $high + $clock_half + $settle)}]
    }
  }
  return [list $pre $post]
}

# Number of a named search step in a job of the given step count
proc ancor::bisect::step {name steps} {
  set names $ancor::arcs::search_steps
  switch -- $name {
    reference - low_end - high_end - halving {
      return [lsearch -exact $names $name]
    }
    low_recheck {
      return [expr {$steps - 2}]
    }
    high_recheck {
      return [expr {$steps - 1}]
    }
  }
  error "ancor: unknown search step '$name'"
}

# A job is one point's bisection: {point center half_width widenings}
proc ancor::bisect::job {point center half_width widenings} {
  return [list $point $center $half_width $widenings]
}

proc ancor::bisect::job_bracket {job} {
  lassign $job point center half_width
  return [list [expr {$center - $half_width}] [expr {$center + $half_width}]]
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

# Outcome of one job from its result records {step offset pass figure}, in run order:
# the reference, the two ends, the halvings, and the two ends of the last bracket again.
# The ends are run again 0.5 ps outside the bracket, because a trial inside it can flip
# with the few femtoseconds that the other lanes' edges move it; a cell that passes and
# fails at random still shows. Returns {converged VALUE}, {widen REASON} or {failed REASON}.
proc ancor::bisect::judge {job records steps type} {
  variable converged
  variable recheck_margin
  if {[llength $records] != $steps || $steps < 5} {
    return [list failed "[llength $records] of $steps trials reported"]
  }
  lassign [clamp $type {*}[job_bracket $job]] low high
  lassign [lindex $records [step reference $steps]] step offset pass
  if {$step != [step reference $steps] || !$pass} {
    return [list failed "the reference trial, with the constrained edge 2 ns away, fails"]
  }
  lassign [lindex $records [step low_end $steps]] step offset low_pass
  lassign [lindex $records [step high_end $steps]] step offset high_pass
  if {$low_pass || !$high_pass} {
    return [list widen "bracket [format %.1f [expr {$low * 1e12}]] to [format %.1f [expr {$high * 1e12}]] ps\
                        does not fail and pass at its ends"]
  }
  foreach record [lrange $records [step halving $steps] end-2] {
    lassign $record step offset pass
    if {$pass} {
      set high $offset
    } else {
      set low $offset
    }
  }
  lassign [lindex $records [step low_recheck $steps]] step low_offset low_pass
  lassign [lindex $records [step high_recheck $steps]] step high_offset high_pass
  if {$low_pass || !$high_pass || abs($low_offset - ($low - $recheck_margin)) > 1e-15
      || abs($high_offset - ($high + $recheck_margin)) > 1e-15} {
    return [list failed "the ends of its last bracket, [format %.2f [expr {$low * 1e12}]] and\
                         [format %.2f [expr {$high * 1e12}]] ps, no longer fail and pass"]
  }
  if {$high - $low >= $converged} {
    return [list failed "bracket still [format %.2f [expr {($high - $low) * 1e12}]] ps wide"]
  }
  return [list converged $high]
}
