# Driver side of a net: the pi model, the driver's CCS waveforms and the region
# effective capacitances, and the responses they give in closed form

namespace eval ancor::reduce {
  # the region driver: its early levels, the bounds of its regions, the levels above
  # which a load past the table is extended, and the settling of its Ceffs
  variable early_levels {0.01 0.05 0.1 0.15 0.2}
  variable region_bounds {0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.85 0.9 0.95 0.98 0.99 0.995}
  variable extend_above 0.8
  variable ceff_damping 0.5
  variable ceff_settled 0.05e-12
  variable ceff_steps 100
  # points of the tail past the last bound, each halving what is left of the swing
  variable tail_points 6
  variable waveform_cache
  array set waveform_cache {}
}

# Pi model from the first three admittance moments: a dict {valid near ohms far reason},
# capacitances in F. A net with no resistance (y2 of zero) is its total capacitance.
proc ancor::reduce::pi_model {y1 y2 y3} {
  if {$y1 <= 0} {
    return [dict create valid 0 reason "no capacitance (y1 $y1)"]
  }
  if {$y2 == 0} {
    return [dict create valid 1 reason "" near $y1 ohms 0.0 far 0.0]
  }
  if {$y3 <= 0} {
    return [dict create valid 0 reason "pi far capacitance has no positive y3 ($y3)"]
  }
  set far [expr {$y2 * $y2 / $y3}]
  set ohms [expr {-$y3 * $y3 / ($y2 * $y2 * $y2)}]
  set near [expr {$y1 - $far}]
  set model [dict create valid 0 near $near ohms $ohms far $far]
  if {$ohms <= 0} {
    return [dict set model reason "pi resistance [format %.4g $ohms] ohm is not positive"]
  }
  if {$near < 0} {
    return [dict set model reason "pi near capacitance [format %.4g $near] F is negative"]
  }
  if {$far <= 0} {
    return [dict set model reason "pi far capacitance [format %.4g $far] F is not positive"]
  }
  return [dict replace $model valid 1 reason ""]
}

# Region driver

# Time (s, from the input's threshold) at which the driver alone into LOAD (F) reaches
# LEVEL. Past the table's last load, levels from 80 % up are extended linearly from
# its two largest loads, because the gate is a resistance there.
proc ancor::reduce::level_time {table slew load level} {
  variable extend_above
  set loads [dict get $table loads]
  set last [lindex $loads end]
  set value [expr {$load * 1e12}]
  set slew [expr {$slew * 1e9}]
  if {$value > $last && $level >= $extend_above - 1e-12} {
    set before [lindex $loads end-1]
    set near [ancor::ccs::level_time $table $slew $before $level]
    set far [ancor::ccs::level_time $table $slew $last $level]
    return [expr {($far + ($value - $last) * ($far - $near) / ($last - $before)) * 1e-9}]
  }
  return [expr {[ancor::ccs::level_time $table $slew $value $level] * 1e-9}]
}

# Time constant of the tail: the driver's holding resistance, from the last bound's
# duration over the table's two largest loads, into the pi's slow pole
proc ancor::reduce::tail_constant {table slew pi} {
  variable region_bounds
  set loads [dict get $table loads]
  set durations {}
  foreach load [lrange $loads end-1 end] {
    lappend durations [expr {[level_time $table $slew [expr {$load * 1e-12}] [lindex $region_bounds end]]
                             - [level_time $table $slew [expr {$load * 1e-12}] [lindex $region_bounds end-1]]}]
  }
  set span [expr {log((1.0 - [lindex $region_bounds end-1]) / (1.0 - [lindex $region_bounds end]))}]
  set holding [expr {([lindex $durations 1] - [lindex $durations 0])
                     / (([lindex $loads end] - [lindex $loads end-1]) * 1e-12) / $span}]
  if {$holding <= 0} {
    error "ancor: the driver's tail does not slow with its load"
  }
  set near [dict get $pi near]
  set far [dict get $pi far]
  set wire [dict get $pi ohms]
  if {$wire == 0} {
    return [expr {$holding * $near}]
  }
  set model [denominator_poles [expr {$holding * ($near + $far) + $wire * $far}] [expr {$holding * $wire * $near * $far}]]
  if {![dict get $model valid]} {
    error "ancor: the driver's tail into the pi has [dict get $model reason]"
  }
  return [tcl::mathfunc::max {*}[lmap pole [dict get $model poles] {expr {-1.0 / $pole}}]]
}

# Pin waveform {{time level} ...} under the Ceffs (F): one an early level, one a
# region. Each early level comes when a lumped load of its Ceff reaches it, each region
# lasts what the table gives at its Ceff with the table's shape inside, and the tail
# follows the slow pole. The waveform starts at zero on the line through the first two
# levels.
proc ancor::reduce::pin_waveform {table slew early regions tail} {
  variable early_levels
  variable region_bounds
  variable tail_points
  set points {}
  foreach level $early_levels ceff $early {
    lappend points [list [level_time $table $slew $ceff $level] $level]
  }
  lassign [lindex $points 0] first_time first_level
  lassign [lindex $points 1] second_time second_level
  set start [expr {$first_time - ($second_time - $first_time) * $first_level / ($second_level - $first_level)}]
  set points [linsert $points 0 [list $start 0.0]]

  set time [lindex $points end 0]
  foreach low [lrange $region_bounds 0 end-1] high [lrange $region_bounds 1 end] ceff $regions {
    set origin [level_time $table $slew $ceff $low]
    foreach level $ancor::ccs::levels {
      if {$level > $low + 1e-12 && $level <= $high + 1e-12} {
        lappend points [list [expr {$time + [level_time $table $slew $ceff $level] - $origin}] $level]
      }
    }
    set time [lindex $points end 0]
  }

  set rest [expr {1.0 - [lindex $region_bounds end]}]
  for {set point 1} {$point <= $tail_points} {incr point} {
    lappend points [list [expr {$time + $point * log(2.0) * $tail}] [expr {1.0 - $rest / 2.0 ** $point}]]
  }
  foreach earlier [lrange $points 0 end-1] later [lrange $points 1 end] {
    if {[lindex $later 0] <= [lindex $earlier 0]} {
      error [format "ancor: the pin waveform does not rise in time at %.4g of the swing" [lindex $later 1]]
    }
  }
  return $points
}

# Charge of the pi (F times the swing) at each point of a pin waveform: the near
# capacitance at the pin, the far one behind the resistance, in closed form a segment
proc ancor::reduce::pi_charges {points pi} {
  set near [dict get $pi near]
  set far [dict get $pi far]
  set tau [expr {[dict get $pi ohms] * $far}]
  lassign [lindex $points 0] time level
  set remote $level
  set charges [list [expr {$near * $level + $far * $remote}]]
  foreach point [lrange $points 1 end] {
    lassign $point next_time next_level
    if {$tau == 0} {
      set remote $next_level
    } else {
      set slope [expr {($next_level - $level) / ($next_time - $time)}]
      set decay [expr {exp(-($next_time - $time) / $tau)}]
      set remote [expr {$next_level - $slope * $tau + ($remote - $level + $slope * $tau) * $decay}]
    }
    lappend charges [expr {$near * $next_level + $far * $remote}]
    set time $next_time
    set level $next_level
  }
  return $charges
}

# Points of a waveform at the given levels
proc ancor::reduce::level_points {points levels} {
  return [lmap level $levels {
    lsearch -exact -real -index 1 $points $level
  }]
}

# The driver into a pi at an input SLEW: the Ceffs found again, each halfway to what
# the pi's charge gives, until no early level or bound moves by more than the settled
# time. A dict {valid reason steps early regions points}; a net past the driver's
# max_capacitance fails.
proc ancor::reduce::region_driver {table pi slew} {
  variable early_levels
  variable region_bounds
  variable ceff_damping
  variable ceff_settled
  variable ceff_steps
  set total [expr {[dict get $pi near] + [dict get $pi far]}]
  set limit [expr {[lindex [dict get $table loads] end-1] * 1e-12}]
  if {$total > $limit * (1 + 1e-9)} {
    error [format "ancor: the net's %.4g fF lie above the driver's max_capacitance (%.4g fF)"\
             [expr {$total * 1e15}] [expr {$limit * 1e15}]]
  }
  set result [dict create valid 0 reason "" steps 0]
  if {[catch {tail_constant $table $slew $pi} tail]} {
    return [dict set result reason [regsub {^ancor: } $tail {}]]
  }
  set early [lrepeat [llength $early_levels] $total]
  set regions [lrepeat [expr {[llength $region_bounds] - 1}] $total]
  set marks [concat $early_levels [lrange $region_bounds 1 end]]
  set before {}
  for {set step 1} {$step <= $ceff_steps} {incr step} {
    if {[catch {pin_waveform $table $slew $early $regions $tail} points]} {
      return [dict replace $result steps $step reason [regsub {^ancor: } $points {}]]
    }
    set times [lmap index [level_points $points $marks] {lindex $points $index 0}]
    if {[llength $before]} {
      set moved [tcl::mathfunc::max {*}[lmap now $times then $before {expr {abs($now - $then)}}]]
      if {$moved <= $ceff_settled} {
        return [dict replace $result valid 1 steps $step early $early regions $regions points $points]
      }
    }
    set before $times
    set charges [pi_charges $points $pi]
    set early [lmap level $early_levels ceff $early index [level_points $points $early_levels] {
      expr {$ceff + $ceff_damping * ([lindex $charges $index] / $level - $ceff)}
    }]
    set indices [level_points $points $region_bounds]
    set regions [lmap low [lrange $region_bounds 0 end-1] high [lrange $region_bounds 1 end]\
                   from [lrange $indices 0 end-1] to [lrange $indices 1 end] ceff $regions {
      expr {$ceff + $ceff_damping * (([lindex $charges $to] - [lindex $charges $from]) / ($high - $low) - $ceff)}
    }]
  }
  return [dict replace $result steps $ceff_steps reason "Ceff did not settle in $ceff_steps steps"]
}

# Time at which a piecewise-linear waveform first reaches LEVEL
proc ancor::reduce::waveform_time {points level} {
  foreach earlier [lrange $points 0 end-1] later [lrange $points 1 end] {
    lassign $earlier t0 u0
    lassign $later t1 u1
    if {$u1 >= $level && $u0 < $level} {
      return [expr {$t0 + ($level - $u0) * ($t1 - $t0) / ($u1 - $u0)}]
    }
  }
  error "ancor: the pin waveform does not reach $level of the swing"
}

# Response at TIME of a sink's poles and residues to a piecewise-linear input that
# holds its last level: a sum of ramps, one a change of slope
proc ancor::reduce::waveform_response {poles residues points time} {
  if {![llength $poles]} {
    return [waveform_level $points $time]
  }
  set value 0.0
  set slope 0.0
  set count [llength $points]
  for {set index 0} {$index < $count} {incr index} {
    lassign [lindex $points $index] start level
    if {$start >= $time} {
      break
    }
    if {$index + 1 < $count} {
      lassign [lindex $points [expr {$index + 1}]] next_time next_level
      set next_slope [expr {($next_level - $level) / ($next_time - $start)}]
    } else {
      set next_slope 0.0
    }
    set change [expr {$next_slope - $slope}]
    set slope $next_slope
    set elapsed [expr {$time - $start}]
    foreach pole $poles residue $residues {
      set value [expr {$value + $change * $residue * ($elapsed - (exp($pole * $elapsed) - 1.0) / $pole)}]
    }
  }
  return $value
}

# Level of a piecewise-linear waveform at TIME, held past its last point
proc ancor::reduce::waveform_level {points time} {
  if {$time <= [lindex $points 0 0]} {
    return [lindex $points 0 1]
  }
  foreach earlier [lrange $points 0 end-1] later [lrange $points 1 end] {
    lassign $earlier t0 u0
    lassign $later t1 u1
    if {$time <= $t1} {
      return [expr {$u0 + ($time - $t0) * ($u1 - $u0) / ($t1 - $t0)}]
    }
  }
  return [lindex $points end 1]
}

# First time at which a sink's response to the pin waveform reaches LEVEL
proc ancor::reduce::waveform_crossing {poles residues points level} {
  set first [lindex $points 0 0]
  set span [expr {[lindex $points end 0] - $first + 50.0 * [slowest_pole $poles]}]
  return [first_crossing [list waveform_response $poles $residues $points] $first $span $level]
}

proc ancor::reduce::times_slew {times levels} {
  lassign $times lower half upper
  return [expr {($upper - $lower) / [dict get $levels derate]}]
}

# The chain

# Driver and sink delays (s, from the input's 50 %) of a net at a driver input SLEW,
# from the driver's CCS table of the edge, its pi and each sink's poles and residues
# (SINKS: sink -> {poles residues}). A dict {valid reason steps early regions points
# delay slew sinks}, sinks: sink -> {delay slew}.
proc ancor::reduce::predict {table pi sinks slew levels} {
  set result [region_driver $table $pi $slew]
  if {![dict get $result valid]} {
    return $result
  }
  set points [dict get $result points]
  set marks [list [dict get $levels lower] 0.5 [dict get $levels upper]]
  set times [lmap level $marks {waveform_time $points $level}]
  set result [dict replace $result delay [lindex $times 1] slew [times_slew $times $levels]]
  set timed [dict create]
  dict for {sink model} $sinks {
    lassign $model poles residues
    set times [lmap level $marks {waveform_crossing $poles $residues $points $level}]
    dict set timed $sink [dict create delay [lindex $times 1] slew [times_slew $times $levels]]
  }
  return [dict set result sinks $timed]
}

# CCS table of a driver's arc from RELATED to PIN on EDGE, from the library that holds
# CELL, read once a file and arc. ANCOR's own Liberty keeps them in ns and pF.
proc ancor::reduce::driver_waveforms {texts cell pin related edge} {
  variable waveform_cache
  lassign [library_cell $texts $cell] path
  set text [dict get $texts $path]
  if {[time_unit $path $text] != 1e-9 || [capacitance_unit $path $text] != 1e-12} {
    error "ancor: $path keeps its CCS tables in other units than ns and pF"
  }
  set key [list $path [file mtime $path] $cell $pin $related]
  if {![info exists waveform_cache($key)]} {
    set waveform_cache($key) [ancor::ccs::read $path $cell $pin $related]
  }
  return [dict get $waveform_cache($key) $edge]
}

# The whole chain of a scaled tree whose driver sees an input SLEW on EDGE: each sink's
# capacitance from the receiver table at its own slew under the region driver, and
# the models made again until no sink moves by more than the settle share. A dict
# {valid reason pins charges elmore twopole pi timing steps}, timing as predict gives
# it. The driver's Ceffs follow the charge drawn level by level, so its pi takes each
# sink's charge to the threshold (charges); the two-pole and Elmore delays take the
# capacitance the wire sees at the threshold (pins).
proc ancor::reduce::chain_model {tree receivers tables edge slew} {
  set levels [ancor::session::thresholds]
  set pins [first_pins $tree $receivers $edge $slew]
  set charges $pins
  set result [dict create valid 0 reason "" pins $pins charges $charges steps 0]
  for {set step 1} {$step <= $ancor::receiver::iterations} {incr step} {
    set moments [moments $tree $pins]
    set twopole [twopole $tree $moments]
    set pi [pi_model {*}[lrange [dict get [moments $tree $charges] admittance] 0 2]]
    set result [dict replace $result steps $step pins $pins charges $charges twopole $twopole pi $pi\
                  elmore [elmore $tree $moments]]
    foreach model [list $pi $twopole] {
      if {![dict get $model valid]} {
        return [dict set result reason "net [dict get $tree net]: [dict get $model reason]"]
      }
    }
    set sinks [dict map {sink residues} [dict get $twopole residues] {list [dict get $twopole poles] $residues}]
    set timing [predict $tables $pi $sinks $slew $levels]
    dict set result timing $timing
    if {![dict get $timing valid]} {
      return [dict set result reason "net [dict get $tree net]: [dict get $timing reason]"]
    }
    set slews [dict map {sink timed} [dict get $timing sinks] {dict get $timed slew}]
    lassign [receiver_pins $tree $receivers $edge $slews [slowest $twopole] $pins] next change
    set following [charge_pins $tree $receivers $edge $slews]
    dict for {sink value} $following {
      set change [expr {max($change, abs($value / [dict get $charges $sink] - 1.0))}]
    }
    if {$change <= $ancor::receiver::settle} {
      return [dict set result valid 1]
    }
    set pins $next
    set charges $following
  }
  return [dict set result reason "net [dict get $tree net]: the sink capacitances at $edge, [format %.4g\
            [expr {$slew * 1e9}]] ns input slew did not settle in $ancor::receiver::iterations steps"]
}
