# Moments and two-pole models

namespace eval ancor::reduce {
  # relative zero of a moment combination
  variable tolerance 1e-9

  # 50 % search: samples, then the final bracket (s)
  variable crossing_samples 400
  variable crossing_resolution 1e-16
}

# Path-traced moments and admittance
proc ancor::reduce::moments {tree pin_capacitances} {
  set load [dict get $tree capacitance]
  dict for {pin farads} $pin_capacitances {
    if {![dict exists $load $pin]} {
      error "ancor: net [dict get $tree net] has no pin $pin"
    }
    dict set load $pin [expr {[dict get $load $pin] + $farads}]
  }
  set driver [dict get $tree driver]
  set branches [dict get $tree branches]

  set previous [dict map {node farads} $load {expr {1.0}}]
  set moments [list $previous]
  for {set order 1} {$order <= 3} {incr order} {
    set charge [dict map {node farads} $load {expr {$farads * [dict get $previous $node]}}]
    foreach branch [lreverse $branches] {
      lassign $branch node parent
      dict set charge $parent [expr {[dict get $charge $parent] + [dict get $charge $node]}]
    }
    set moment [dict create $driver 0.0]
    foreach branch $branches {
      lassign $branch node parent ohms
      dict set moment $node [expr {[dict get $moment $parent] - $ohms * [dict get $charge $node]}]
    }
    lappend moments $moment
    set previous $moment
  }

  set admittance {}
  foreach moment $moments {
    set sum 0.0
    dict for {node farads} $load {
      set sum [expr {$sum + $farads * [dict get $moment $node]}]
    }
    lappend admittance $sum
  }
  return [dict create moments $moments capacitance $load admittance $admittance]
}

# Elmore delay per sink
proc ancor::reduce::elmore {tree moments} {
  set m1 [lindex [dict get $moments moments] 1]
  set delays {}
  foreach sink [dict get $tree sinks] {
    dict set delays $sink [expr {0.0 - [dict get $m1 $sink]}]
  }
  return $delays
}

# Two-pole model

# Poles from y1 to y4
proc ancor::reduce::poles {y1 y2 y3 y4} {
  variable tolerance
  if {$y1 <= 0} {
    return [dict create valid 0 reason "no capacitance (y1 $y1)"]
  }

  # One time constant leaves the system singular with no capacitance at the driver,
  # and b2 mere rounding with some, so we take one pole then.
  set determinant [expr {$y2 * $y2 - $y1 * $y3}]
  set numerator [expr {$y3 * $y3 - $y2 * $y4}]
  if {abs($determinant) <= $tolerance * $y2 * $y2} {
    set b1 [expr {-$y2 / $y1}]
    set b2 0.0
  } elseif {abs($numerator) <= $tolerance * $y3 * $y3} {
    set b1 [expr {-$y3 / $y2}]
    set b2 0.0
  } else {
    set b1 [expr {($y1 * $y4 - $y2 * $y3) / $determinant}]
    set b2 [expr {$numerator / $determinant}]
  }
  return [denominator_poles $b1 $b2]
}

proc ancor::reduce::denominator_poles {b1 b2} {
  set model [dict create valid 0 b1 $b1 b2 $b2]
  if {$b2 == 0} {
    if {$b1 <= 0} {
      return [dict set model reason "one pole, not negative (b1 $b1)"]
    }
    dict set model poles [list [expr {-1.0 / $b1}]]
    return [dict set model valid 1]
  }
  set discriminant [expr {$b1 * $b1 - 4.0 * $b2}]
  if {$discriminant < 0} {
    return [dict set model reason "complex poles (discriminant [format %.3g $discriminant])"]
  }
  if {$discriminant == 0} {
    return [dict set model reason "a double pole, which has no residues of this form"]
  }
  if {$b1 <= 0 || $b2 < 0} {
    return [dict set model reason "a pole not negative (b1 $b1, b2 $b2)"]
  }

  # root pair without cancellation
  set q [expr {-0.5 * ($b1 + sqrt($discriminant))}]
  dict set model poles [lsort -real -decreasing [list [expr {1.0 / $q}] [expr {$q / $b2}]]]
  return [dict set model valid 1]
}

# Residues of r / (1 - s/p) from m0 and m1
proc ancor::reduce::residues {poles m0 m1} {
  if {[llength $poles] == 1} {
    return [list $m0]
  }
  lassign $poles first second
  set r1 [expr {($m1 - $m0 / $second) / (1.0 / $first - 1.0 / $second)}]
  return [list $r1 [expr {$m0 - $r1}]]
}

# Shared poles, residues per sink
proc ancor::reduce::twopole {tree moments} {
  # no resistance: no poles, every sink on the driver pin
  if {[dict exists $tree lumped] && [dict get $tree lumped]} {
    return [dict create valid 1 reason "" poles {} b1 0.0 b2 0.0\
              residues [dict map {sink delay} [elmore $tree $moments] {list}]]
  }
  set model [poles {*}[dict get $moments admittance]]
  if {![dict get $model valid]} {
    dict set model reason "net [dict get $tree net]: [dict get $model reason]"
    return $model
  }
  lassign [dict get $moments moments] m0 m1
  set residues {}
  foreach sink [dict get $tree sinks] {
    dict set residues $sink [residues [dict get $model poles] [dict get $m0 $sink] [dict get $m1 $sink]]
  }
  dict set model residues $residues
  return $model
}

# Unit ramp response at TIME
proc ancor::reduce::ramp_response {poles residues rise time} {
  if {$time <= 0} {
    return 0.0
  }
  if {![llength $poles]} {
    return [expr {$rise <= 0 ? 1.0 : min(1.0, $time / $rise)}]
  }
  set value 0.0
  foreach pole $poles residue $residues {
    set tau [expr {-1.0 / $pole}]
    if {$rise <= 0} {
      set part [expr {1.0 - exp(-$time / $tau)}]
    } elseif {$time <= $rise} {
      set part [expr {($time - $tau * (1.0 - exp(-$time / $tau))) / $rise}]
    } else {
      set part [expr {1.0 - $tau / $rise * exp(-($time - $rise) / $tau) * (1.0 - exp(-$rise / $tau))}]
    }
    set value [expr {$value + $residue * $part}]
  }
  return $value
}

# First ramp crossing of LEVEL
proc ancor::reduce::crossing {poles residues rise {level 0.5}} {
  set span [expr {max($rise, 0.0) + 50.0 * [slowest_pole $poles]}]
  return [first_crossing [list ramp_response $poles $residues $rise] 0.0 $span $level]
}

# Slowest time constant
proc ancor::reduce::slowest_pole {poles} {
  set slowest 0.0
  foreach pole $poles {
    if {$pole >= 0} {
      error "ancor: pole $pole is not negative"
    }
    set slowest [expr {max($slowest, -1.0 / $pole)}]
  }
  return $slowest
}

# Samples, then halving
proc ancor::reduce::first_crossing {response first span level} {
  variable crossing_samples
  variable crossing_resolution
  set low $first
  set high ""
  for {set sample 1} {$sample <= $crossing_samples} {incr sample} {
    set time [expr {$first + $span * $sample / $crossing_samples}]
    if {[{*}$response $time] >= $level} {
      set high $time
      break
    }
    set low $time
  }
  if {$high eq ""} {
    error "ancor: the response does not reach $level within [format %.3g $span] s"
  }
  while {$high - $low > $crossing_resolution} {
    set middle [expr {0.5 * ($low + $high)}]
    if {$middle <= $low || $middle >= $high} {
      break
    }
    if {[{*}$response $middle] >= $level} {
      set high $middle
    } else {
      set low $middle
    }
  }
  return [expr {0.5 * ($low + $high)}]
}

# Receiver-table sink capacitances

# Sink slew at the kit's thresholds
proc ancor::reduce::response_slew {poles residues ramp levels} {
  set low [crossing $poles $residues $ramp [dict get $levels lower]]
  set high [crossing $poles $residues $ramp [dict get $levels upper]]
  return [times_slew [list $low "" $high] $levels]
}

# Charge to the threshold, each sink at its own slew (SLEWS: sink -> s)
proc ancor::reduce::charge_pins {tree receivers edge slews} {
  set pins [dict create]
  foreach sink [dict get $tree sinks] {
    set curve [ancor::receiver::curve $receivers [dict get $tree cells $sink] [lindex [split $sink :] end] $edge\
                 [dict get $slews $sink]]
    dict set pins $sink [lindex $curve end]
  }
  return $pins
}

# First guess, the charge at SLEW
proc ancor::reduce::first_pins {tree receivers edge slew} {
  set slews [dict create]
  foreach sink [dict get $tree sinks] {
    dict set slews $sink $slew
  }
  return [charge_pins $tree $receivers $edge $slews]
}

# Next pins and largest change
proc ancor::reduce::receiver_pins {tree receivers edge slews tau pins} {
  set change 0.0
  set next [dict create]
  foreach sink [dict get $tree sinks] {
    set own [dict get $slews $sink]
    set curve [ancor::receiver::curve $receivers [dict get $tree cells $sink] [lindex [split $sink :] end] $edge $own]
    # no wire: the charge to the threshold at the pin's own slew
    set value [expr {$tau == 0 ? [lindex $curve end] : [ancor::receiver::capacitance $curve $own $tau]}]
    set change [expr {max($change, abs($value / [dict get $pins $sink] - 1.0))}]
    dict set next $sink $value
  }
  return [list $next $change]
}

# Slow time constant of a model
proc ancor::reduce::slowest {model} {
  return [slowest_pole [dict get $model poles]]
}

# Pins iterated until they settle
proc ancor::reduce::receiver_model {tree receivers edge slew} {
  set levels [ancor::session::thresholds]
  set ramp [ancor::session::ramp $slew]
  set pins [first_pins $tree $receivers $edge $slew]
  set result [dict create valid 0 reason "" pins $pins steps 0]
  for {set step 1} {$step <= $ancor::receiver::iterations} {incr step} {
    set moments [moments $tree $pins]
    set model [twopole $tree $moments]
    dict set result steps $step
    dict set result pins $pins
    dict set result twopole $model
    dict set result elmore [elmore $tree $moments]
    if {![dict get $model valid]} {
      return [dict set result reason [dict get $model reason]]
    }
    set slews [dict map {sink residues} [dict get $model residues] {
      response_slew [dict get $model poles] $residues $ramp $levels
    }]
    lassign [receiver_pins $tree $receivers $edge $slews [slowest $model] $pins] next change
    if {$change <= $ancor::receiver::settle} {
      return [dict set result valid 1]
    }
    set pins $next
  }
  return [dict set result reason "net [dict get $tree net]: the sink capacitances at $edge, [format %.4g\
            [expr {$slew * 1e9}]] ns did not settle in $ancor::receiver::iterations steps"]
}
