# Driver side of a net: the pi model, the driver's tables, the Thevenin driver and the
# effective capacitance, and the responses they give in closed form

namespace eval ancor::reduce {
  # the Ceff search: agreement of the table's delay and the Thevenin model's 50 % time
  # into the pi, and its count of steps
  variable ceff_agreement 1e-3
  variable ceff_steps 20
  # the Thevenin ramp search: bisection steps on its length
  variable ramp_steps 80
  # relative distance under which two poles of a chain count as one
  variable pole_separation 1e-9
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

# Driver tables

# Delay and slew tables of a driver's arc from RELATED to PIN on EDGE, in s and F:
# a dict {delay {axes values} slew {axes values}}
proc ancor::reduce::driver_tables {texts cell pin related edge} {
  lassign [library_cell $texts $cell] path group
  set timing [ancor::kit::timing $group $pin $related combinational]
  set time [time_unit $path [dict get $texts $path]]
  set farad [capacitance_unit $path [dict get $texts $path]]
  set tables [dict create]
  foreach {kind name} [list delay cell_$edge slew ${edge}_transition] {
    set groups [ancor::kit::subgroups $timing $name]
    if {![llength $groups]} {
      error "ancor: $path: $cell has no $name from $related to $pin"
    }
    set group [lindex $groups 0]
    set index_1 [ancor::kit::complex $group index_1]
    set index_2 [ancor::kit::complex $group index_2]
    if {[llength $index_1] != 1 || [llength $index_2] != 1} {
      error "ancor: $path: $name of $cell from $related to $pin is no slew by load table"
    }
    set slews [lmap value [ancor::kit::numbers [lindex $index_1 0]] {expr {$value * $time}}]
    set loads [lmap value [ancor::kit::numbers [lindex $index_2 0]] {expr {$value * $farad}}]
    set values {}
    foreach row [ancor::kit::complex $group values] {
      set numbers [lmap value [ancor::kit::numbers $row] {expr {$value * $time}}]
      if {[llength $numbers] != [llength $loads]} {
        error "ancor: $path: a row of $name of $cell holds [llength $numbers] values for [llength $loads] loads"
      }
      lappend values $numbers
    }
    if {[llength $values] != [llength $slews]} {
      error "ancor: $path: $name of $cell holds [llength $values] rows for [llength $slews] slews"
    }
    dict set tables $kind [dict create axes [list $slews $loads] values $values]
  }
  return $tables
}

# A table at (slew, load) by ANCOR's bilinear interpolation; outside it is an error
proc ancor::reduce::table_value {table slew load} {
  if {[catch {ancor::grid::interpolate [dict get $table axes] [dict get $table values] [list $slew $load]} value]} {
    if {![string match "*lies outside the table*" $value]} {
      error $value
    }
    lassign [dict get $table axes] slews loads
    error [format "ancor: a slew of %.4g ns and a load of %.4g fF lie outside the driver's table\
                   (%.4g to %.4g ns, %.4g to %.4g fF)" [expr {$slew * 1e9}] [expr {$load * 1e15}]\
             [expr {[lindex $slews 0] * 1e9}] [expr {[lindex $slews end] * 1e9}]\
             [expr {[lindex $loads 0] * 1e15}] [expr {[lindex $loads end] * 1e15}]]
  }
  return $value
}

# Thevenin driver

# Slope of a table over the load at LOAD, in the interval the load lies in (the last
# one at its end)
proc ancor::reduce::load_slope {table slew load} {
  lassign [dict get $table axes] slews loads
  set step [expr {1e-3 * ([lindex $loads end] - [lindex $loads 0]) / [llength $loads]}]
  set upper [expr {min($load + $step, [lindex $loads end])}]
  set lower [expr {$upper - $step}]
  return [expr {([table_value $table $slew $upper] - [table_value $table $slew $lower]) / $step}]
}

# Drive resistance at LOAD, from the slew table's slope: an RC moves between the slew
# levels in ln((1 - lower) / (1 - upper)) RC. We don't take ln 2 times the delay
# table's slope, as DMP does, because for dlclkp_2 that comes out 1.4 to 1.5 times
# smaller and shields the pi's far capacitance too little.
proc ancor::reduce::drive_resistance {tables slew load levels} {
  set span [expr {log((1.0 - [dict get $levels lower]) / (1.0 - [dict get $levels upper]))}]
  return [expr {[load_slope [dict get $tables slew] $slew $load] * [dict get $levels derate] / $span}]
}

# Ramp of the Thevenin driver fitted at a lumped LOAD: the ramp through OHMS into LOAD
# crosses 50 % at the table's delay and moves at the table's slew. A dict {valid start
# ramp ohms reason}, times from the input's 50 %.
proc ancor::reduce::thevenin {tables slew load levels} {
  variable ramp_steps
  set delay [table_value [dict get $tables delay] $slew $load]
  set target [expr {[table_value [dict get $tables slew] $slew $load] * [dict get $levels derate]}]
  set ohms [drive_resistance $tables $slew $load $levels]
  set model [dict create valid 0 ohms $ohms delay $delay]
  if {$ohms <= 0} {
    return [dict set model reason "the slew table does not grow with the load at [format %.4g [expr {$load * 1e15}]] fF"]
  }
  set poles [list [expr {-1.0 / ($ohms * $load)}]]
  set residues {1.0}
  set low [dict get $levels lower]
  set high [dict get $levels upper]
  set step_slew [expr {[crossing $poles $residues 0.0 $high] - [crossing $poles $residues 0.0 $low]}]
  if {$step_slew > $target} {
    return [dict set model reason [format "the drive resistance alone moves the pin slower (%.4g ps) than the table (%.4g ps)"\
                                     [expr {$step_slew * 1e12}] [expr {$target * 1e12}]]]
  }
  # the slew grows with the ramp: bisect its length
  set short 0.0
  set long [expr {2.0 * $target / ($high - $low) + 1e-15}]
  for {set step 0} {$step < $ramp_steps} {incr step} {
    set ramp [expr {0.5 * ($short + $long)}]
    set moved [expr {[crossing $poles $residues $ramp $high] - [crossing $poles $residues $ramp $low]}]
    if {$moved < $target} {
      set short $ramp
    } else {
      set long $ramp
    }
  }
  set ramp [expr {0.5 * ($short + $long)}]
  set start [expr {$delay - [crossing $poles $residues $ramp 0.5]}]
  return [dict replace $model valid 1 reason "" start $start ramp $ramp]
}

# Poles and residues of the pin's response to the Thevenin source through OHMS into a
# pi: H(s) = (1 + s R Cfar) / (1 + s (Rd (Cnear + Cfar) + R Cfar) + s^2 Rd R Cnear Cfar)
proc ancor::reduce::pin_transfer {pi ohms} {
  set near [dict get $pi near]
  set far [dict get $pi far]
  set wire [dict get $pi ohms]
  set b1 [expr {$ohms * ($near + $far) + $wire * $far}]
  set b2 [expr {$ohms * $wire * $near * $far}]
  set a1 [expr {$wire * $far}]
  set model [denominator_poles $b1 $b2]
  if {![dict get $model valid]} {
    error "ancor: the Thevenin driver into the pi has [dict get $model reason]"
  }
  set poles [dict get $model poles]
  if {[llength $poles] == 1} {
    return [list $poles [list 1.0]]
  }
  lassign $poles first second
  set residues [list [expr {(1.0 + $a1 * $first) / (1.0 - $first / $second)}]\
                  [expr {(1.0 + $a1 * $second) / (1.0 - $second / $first)}]]
  return [list $poles $residues]
}

# Poles and residues of the product of two such sums, each 1 / (1 - s/p) pair split
# into partial fractions. Poles that coincide fail.
proc ancor::reduce::chain {first second} {
  variable pole_separation
  lassign $first poles_a residues_a
  lassign $second poles_b residues_b
  set poles {}
  set residues {}
  foreach q $poles_a k $residues_a {
    foreach p $poles_b r $residues_b {
      if {abs($q - $p) <= $pole_separation * max(abs($q), abs($p))} {
        error "ancor: the driver and the wire share a pole ([format %.6g $q] /s)"
      }
      lappend poles $q $p
      lappend residues [expr {$k * $r * $p / ($p - $q)}] [expr {$k * $r * $q / ($q - $p)}]
    }
  }
  return [list $poles $residues]
}

# Times (s, from the input's 50 %) at which a response to the Thevenin ramp reaches
# the kit's lower, middle and upper levels: {lower half upper}
proc ancor::reduce::chain_times {response driver levels} {
  lassign $response poles residues
  set start [dict get $driver start]
  set ramp [dict get $driver ramp]
  return [lmap level [list [dict get $levels lower] 0.5 [dict get $levels upper]] {
    expr {$start + [crossing $poles $residues $ramp $level]}
  }]
}

proc ancor::reduce::times_slew {times levels} {
  lassign $times lower half upper
  return [expr {($upper - $lower) / [dict get $levels derate]}]
}

# Effective capacitance of a pi under a driver at an input SLEW: the Thevenin driver
# fitted at Ceff, with Ceff moved by false position (the Illinois rule) until the table's
# delay at Ceff and the model's 50 % time into the pi agree. A dict {valid ceff driver
# steps delay slew pin reason}: the driver's {start ramp ohms}, the pin's response, its
# 50 % time and slew.
proc ancor::reduce::effective_capacitance {tables pi slew levels} {
  variable ceff_agreement
  variable ceff_steps
  set total [expr {[dict get $pi near] + [dict get $pi far]}]
  set loads [lindex [dict get $tables delay axes] 1]
  set result [dict create valid 0 steps 0 reason ""]
  if {$total > [lindex $loads end] * (1 + 1e-9)} {
    error [format "ancor: the net's %.4g fF lie above the driver's table (to %.4g fF)"\
             [expr {$total * 1e15}] [expr {[lindex $loads end] * 1e15}]]
  }
  set low [expr {max([dict get $pi near], [lindex $loads 0])}]
  set high $total
  set steps 0
  set moved ""
  set value $high
  while {1} {
    if {$steps >= $ceff_steps} {
      return [dict replace $result steps $steps reason "Ceff did not settle in $ceff_steps steps"]
    }
    incr steps
    set driver [thevenin $tables $slew $value $levels]
    if {![dict get $driver valid]} {
      return [dict replace $result steps $steps reason [dict get $driver reason]]
    }
    set pin [pin_transfer $pi [dict get $driver ohms]]
    set times [chain_times $pin $driver $levels]
    set difference [expr {[dict get $driver delay] - [lindex $times 1]}]
    if {abs($difference) <= $ceff_agreement * [dict get $driver delay]} {
      return [dict replace $result valid 1 steps $steps ceff $value driver $driver pin $pin\
                delay [lindex $times 1] slew [times_slew $times $levels]]
    }
    # the pi shields its far capacitance: at the total the model runs early, and at the
    # near capacitance late
    if {$steps == 1} {
      set high_value $high
      set high_difference $difference
      set value $low
      continue
    }
    if {$steps == 2} {
      set low_value $low
      set low_difference $difference
      if {$low_difference * $high_difference > 0} {
        return [dict replace $result steps $steps reason [format "Ceff is not between %.4g and %.4g fF"\
                  [expr {$low * 1e15}] [expr {$high * 1e15}]]]
      }
    } elseif {$difference * $high_difference > 0} {
      set high_value $value
      set high_difference $difference
      if {$moved eq "high"} {
        set low_difference [expr {$low_difference / 2.0}]
      }
      set moved high
    } else {
      set low_value $value
      set low_difference $difference
      if {$moved eq "low"} {
        set high_difference [expr {$high_difference / 2.0}]
      }
      set moved low
    }
    set value [expr {$low_value - $low_difference * ($high_value - $low_value) / ($high_difference - $low_difference)}]
  }
}

# The chain

# Driver and sink delays (s, from the input's 50 %) of a net at a driver input SLEW,
# from its pi and each sink's poles and residues (SINKS: sink -> {poles residues}).
# A dict {valid reason ceff steps driver pin delay slew sinks}, sinks: sink -> {delay
# slew}.
proc ancor::reduce::predict {tables pi sinks slew levels} {
  set result [effective_capacitance $tables $pi $slew $levels]
  if {![dict get $result valid]} {
    return $result
  }
  set timed [dict create]
  dict for {sink model} $sinks {
    set times [chain_times [chain [dict get $result pin] $model] [dict get $result driver] $levels]
    dict set timed $sink [dict create delay [lindex $times 1] slew [times_slew $times $levels]]
  }
  return [dict set result sinks $timed]
}

# The whole chain of a scaled tree whose driver sees an input SLEW on EDGE: each sink's
# capacitance from the receiver table at its own slew under the Thevenin driver, and
# the models made again until no sink moves by more than the settle share. A dict
# {valid reason pins elmore twopole pi timing steps}, timing as predict gives it.
proc ancor::reduce::chain_model {tree receivers tables edge slew} {
  set levels [ancor::session::thresholds]
  set pins [first_pins $tree $receivers $edge $slew]
  set result [dict create valid 0 reason "" pins $pins steps 0]
  for {set step 1} {$step <= $ancor::receiver::iterations} {incr step} {
    set moments [moments $tree $pins]
    set twopole [twopole $tree $moments]
    set pi [pi_model {*}[lrange [dict get $moments admittance] 0 2]]
    set result [dict replace $result steps $step pins $pins twopole $twopole pi $pi\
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
    if {$change <= $ancor::receiver::settle} {
      return [dict set result valid 1]
    }
    set pins $next
  }
  return [dict set result reason "net [dict get $tree net]: the sink capacitances at $edge, [format %.4g\
            [expr {$slew * 1e9}]] ns input slew did not settle in $ancor::receiver::iterations steps"]
}
