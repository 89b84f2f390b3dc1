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

# Control-loop lines that set a lane's trial offset and its trial edges; returns
# {lines points} where points maps a pin to its trial PWL points
proc ancor::bisect::trial_lines {lane testbench vdd trial_phase steps} {
  variable reference_offset
  variable recheck_margin
  set lines {}
  lappend lines "  let rr = ${lane}_rramp\[run\]" "  let cr = ${lane}_cramp\[run\]"
  lappend lines "  let st = ${lane}_step\[run\]"
  lappend lines "  if st eq 1" "    let ${lane}_lo = ${lane}_lo0\[run\] - 1e-8" "    let ${lane}_hi = ${lane}_hi0\[run\] - 1e-8" "  end"
  lappend lines "  let ${lane}_off = [format %.6g $reference_offset]"
  lappend lines "  if st eq 1" "    let ${lane}_off = ${lane}_lo" "  end"
  lappend lines "  if st eq 2" "    let ${lane}_off = ${lane}_hi" "  end"
  lappend lines "  if (st gt 2) and (st lt [expr {$steps - 2}])" "    let ${lane}_off = (${lane}_lo + ${lane}_hi) / 2" "  end"
  # the last bracket's ends again, one margin outside it (see judge)
  lappend lines "  if st eq [expr {$steps - 2}]" "    let ${lane}_off = ${lane}_lo - [format %.6g $recheck_margin]" "  end"
  lappend lines "  if st eq [expr {$steps - 1}]" "    let ${lane}_off = ${lane}_hi + [format %.6g $recheck_margin]" "  end"
  lappend lines "  let ${lane}_c = p$trial_phase + clock_at$trial_phase"

  lassign [dict get $testbench trial] type clock data
  lassign $clock clock_pin clock_edge
  set from [expr {$clock_edge eq "rise" ? 0 : $vdd}]
  set to [expr {$clock_edge eq "rise" ? $vdd : 0}]
  set points {}
  lappend lines "  let ${lane}_t0 = ${lane}_c - rr / 2" "  let ${lane}_t1 = ${lane}_c + rr / 2"
  if {$type eq "pulse"} {
    # a pulse narrower than its ramp becomes a triangle that stops short of the rail
    lappend lines "  let ${lane}_t2 = ${lane}_c + ${lane}_off - rr / 2"
    lappend lines "  let ${lane}_t3 = ${lane}_c + ${lane}_off + rr / 2"
    lappend lines "  let ${lane}_peak = $to"
    lappend lines "  if ${lane}_t2 lt ${lane}_t1 + 1e-15"
    lappend lines "    let ${lane}_t1 = ${lane}_c + ${lane}_off / 2"
    lappend lines "    let ${lane}_t2 = ${lane}_t1 + 1e-15"
    lappend lines "    let ${lane}_peak = $from + ($to - $from) * (${lane}_t1 - ${lane}_t0) / rr"
    lappend lines "  end"
    dict set points $clock_pin [list "\$&${lane}_t0" $from "\$&${lane}_t1" "\$&${lane}_peak"\
                                  "\$&${lane}_t2" "\$&${lane}_peak" "\$&${lane}_t3" $from]
  } else {
    dict set points $clock_pin [list "\$&${lane}_t0" $from "\$&${lane}_t1" $to]
    lassign $data data_pin data_edge
    set sign [expr {$type eq "before" ? "-" : "+"}]
    lappend lines "  let ${lane}_t4 = ${lane}_c $sign ${lane}_off - cr / 2" "  let ${lane}_t5 = ${lane}_t4 + cr"
    set data_from [expr {$data_edge eq "rise" ? 0 : $vdd}]
    set data_to [expr {$data_edge eq "rise" ? $vdd : 0}]
    dict set points $data_pin [list "\$&${lane}_t4" $data_from "\$&${lane}_t5" $data_to]
  }
  return [list $lines $points]
}

# Control-loop lines after the run: the check, the bisection step, the result line
proc ancor::bisect::check_lines {lane testbench vdd levels trial_phase results steps} {
  variable pushout
  variable disturbance
  set half [format %.6g [expr {[dict get $levels output] * $vdd}]]
  set in_half [format %.6g [expr {[dict get $levels input] * $vdd}]]
  set high [format %.6g [expr {(1 - $disturbance) * $vdd}]]
  set low [format %.6g [expr {$disturbance * $vdd}]]
  set output_node [ancor::session::node $lane [lindex [dict get $testbench check] 1]]
  set lines {}
  switch -- [lindex [dict get $testbench check] 0] {
    capture {
      lassign [dict get $testbench check] kind out edge trigger trigger_edge
      lappend lines "  let ${lane}_d = 1" "  let ${lane}_v = $half"
      lappend lines "  meas tran ${lane}_d trig v([ancor::session::node $lane $trigger]) val=$in_half\
                       $trigger_edge=1 td=\$&p$trial_phase targ v($output_node) val=$half $edge=1\
                       td=\$&p$trial_phase"
      lappend lines "  meas tran ${lane}_v find v($output_node) at=\$&tend"
      lappend lines "  if st le 0" "    let ${lane}_ref = ${lane}_d" "  end"
      set final [expr {$edge eq "rise" ? "${lane}_v gt $high" : "${lane}_v lt $low"}]
      lappend lines "  let ${lane}_pass = ($final) and (${lane}_d le [format %.6g [expr {1 + $pushout}]] * ${lane}_ref)"
    }
    stand - stand_after {
      lassign [dict get $testbench check] kind out level
      set from [expr {$kind eq "stand" ? "p$trial_phase" : "${lane}_t2"}]
      if {$level} {
        lappend lines "  let ${lane}_d = 0" "  meas tran ${lane}_d min v($output_node) from=\$&$from to=\$&tend"
        lappend lines "  let ${lane}_pass = ${lane}_d gt $high"
      } else {
        lappend lines "  let ${lane}_d = $vdd" "  meas tran ${lane}_d max v($output_node) from=\$&$from to=\$&tend"
        lappend lines "  let ${lane}_pass = ${lane}_d lt $low"
      }
    }
    default {
      error "ancor: unknown check '[dict get $testbench check]'"
    }
  }
  lappend lines "  if (st gt 2) and (st lt [expr {$steps - 2}])" "    if ${lane}_pass" "      let ${lane}_hi = ${lane}_off"\
    "    else" "      let ${lane}_lo = ${lane}_off" "    end" "  end"
  lappend lines "  echo \"C \$&run $lane \$&st \$&${lane}_off \$&${lane}_pass \$&${lane}_d\" >> $results"
  return $lines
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

# Outcome of one job from its result records {step offset pass delay}, in run order:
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
  lassign [lindex $records 0] step offset pass
  if {$step != 0 || !$pass} {
    return [list failed "the reference trial, with the constrained edge 2 ns away, fails"]
  }
  lassign [lindex $records 1] step offset low_pass
  lassign [lindex $records 2] step offset high_pass
  if {$low_pass || !$high_pass} {
    return [list widen "bracket [format %.1f [expr {$low * 1e12}]] to [format %.1f [expr {$high * 1e12}]] ps\
                        does not fail and pass at its ends"]
  }
  foreach record [lrange $records 3 end-2] {
    lassign $record step offset pass
    if {$pass} {
      set high $offset
    } else {
      set low $offset
    }
  }
  lassign [lindex $records end-1] step low_offset low_pass
  lassign [lindex $records end] step high_offset high_pass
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
