# Sessions: one ngspice batch process per corner and worker, passes planned in Tcl

namespace eval ancor::session {
  variable ngspice ngspice
  variable options "klu method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16"
  variable max_step 10e-12
  variable short_phase 1.0e-9
  variable edge_offset 0.1e-9
  # an output settles within 0.5 ns plus 22 ps per fF of load after its input ramp
  variable settle_base 0.5e-9
  variable settle_per_farad 2.2e4
  variable bound {0.05 2e-12}
  variable ramp_factor [expr {1 / 0.6}]
  variable running
  array set running {}
}

proc ancor::session::lane_name {index} {
  return l$index
}

proc ancor::session::node {lane pin} {
  return [string tolower ${lane}_$pin]
}

proc ancor::session::source_name {lane pin} {
  return [string tolower v${lane}$pin]
}

proc ancor::session::use_thresholds {levels} {
  variable ramp_factor
  set ramp_factor [expr {[dict get $levels derate] / ([dict get $levels upper] - [dict get $levels lower])}]
}

# Rail to rail time of the driver ramp whose 20 to 80 % time, derated, is the slew
proc ancor::session::ramp {slew} {
  variable ramp_factor
  return [expr {$slew * $ramp_factor}]
}

# Thresholds of the kit header, as fractions
proc ancor::session::thresholds {} {
  set header [ancor::kit::header]
  set values {}
  foreach {key attribute} {
    input input_threshold_pct_rise output output_threshold_pct_rise
    lower slew_lower_threshold_pct_rise upper slew_upper_threshold_pct_rise
    derate slew_derate_from_library
  } {
    set value [ancor::kit::attribute $header $attribute]
    if {![string is double -strict $value]} {
      error "ancor: kit header has no $attribute"
    }
    dict set values $key [expr {$key eq "derate" ? double($value) : $value / 100.0}]
  }
  foreach {rise fall} {
    input_threshold_pct_rise input_threshold_pct_fall
    output_threshold_pct_rise output_threshold_pct_fall
    slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
    slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
  } {
    if {[ancor::kit::attribute $header $rise] != [ancor::kit::attribute $header $fall]} {
      error "ancor: kit header has unequal rise and fall thresholds ($rise)"
    }
  }
  return $values
}

# Testbench netlist of one lane
proc ancor::session::lane_netlist {lane group testbench corner subcircuit} {
  set cell [dict get $group cell]
  set vdd [dict get $corner vdd]
  set lines [list "* lane $lane: $cell [dict get $group name], [dict get $testbench state]"]
  set supply [node $lane vpwr]
  lappend lines "[source_name $lane pwr] $supply 0 $vdd"
  set nodes [dict create VPWR $supply]
  dict for {pin level} [dict get $testbench initial] {
    set volts [expr {$level ? $vdd : 0}]
    lappend lines "[source_name $lane $pin] [node $lane $pin] 0 pwl(0 $volts 1 $volts)"
    dict set nodes $pin [node $lane $pin]
  }
  set output [dict get $group output]
  dict set nodes $output [node $lane $output]
  lappend lines [ancor::netlist::instance $lane $cell $subcircuit $nodes]
  lappend lines "c${lane}load [node $lane $output] 0 1e-15"
  return [join $lines \n]
}

# Phase lengths of a lane at one run: short phases hold fixed edges, edge phases an
# input ramp with no output to wait for, settle phases a fixed edge that moves the
# output, long phases an input ramp that moves it, none nothing. A constraint's
# trial phase is laid out by run_phases.
proc ancor::session::phase_lengths {testbench info} {
  variable short_phase
  variable edge_offset
  variable settle_base
  variable settle_per_farad
  set fixed_ramp [ramp $ancor::arcs::fixed_slew]
  set load [dict get $info load]
  set slew [expr {[dict exists $info slew] ? [dict get $info slew] : 0}]
  set settle [expr {$settle_base + $settle_per_farad * $load}]
  set lengths {}
  foreach phase [dict get $testbench phases] {
    switch -- [lindex $phase 0] {
      none - trial {
        set length 0
      }
      short {
        set length $short_phase
      }
      edge {
        set length [expr {$edge_offset + [ramp $slew] + $settle_base}]
      }
      settle {
        set length [expr {$edge_offset + $fixed_ramp + $settle}]
      }
      long {
        set length [expr {$edge_offset + [ramp $slew] + $settle}]
      }
      default {
        error "ancor: unknown phase '[lindex $phase 0]'"
      }
    }
    lappend lengths $length
  }
  return $lengths
}

# Phase starts of a run, shared by every lane: phase k lasts as long as the longest
# phase k of any lane. Lanes place like edges in like phases, so the short time steps
# around their edges fall together. A constraint lane has a trial phase of its own,
# because its edges move with its bracket; a lane in lockstep with moving edges reads
# a few femtoseconds differently with each run's company, which is enough to flip a
# trial within the last bracket. Returns {starts pres}, pres mapping a trial phase to
# the time of its clock edge from the phase start.
proc ancor::session::run_phases {state run} {
  set slots {}
  set pres {}
  set posts {}
  dict for {lane record} [dict get $state lanes] {
    set info [lane_info $state $lane $run]
    set testbench [lane_testbench $state $lane]
    set index 0
    foreach length [phase_lengths $testbench $info] {
      if {$index >= [llength $slots]} {
        lappend slots $length
      } elseif {$length > [lindex $slots $index]} {
        lset slots $index $length
      }
      incr index
    }
    if {[dict get $info kind] eq "constraint"} {
      set trial [trial_slot $state $lane]
      lassign [ancor::bisect::trial_extent $testbench $info] lane_pre lane_post
      foreach {name value} [list pres $lane_pre posts $lane_post] {
        set have [expr {[dict exists [set $name] $trial] ? [dict get [set $name] $trial] : 0}]
        dict set $name $trial [expr {max($have, $value)}]
      }
    }
  }
  dict for {trial pre} $pres {
    while {[llength $slots] <= $trial} {
      lappend slots 0
    }
    lset slots $trial [expr {max([lindex $slots $trial], $pre + [dict get $posts $trial])}]
  }
  set starts {0}
  set time 0
  foreach length $slots {
    set time [expr {$time + $length}]
    lappend starts $time
  }
  return [list $starts $pres]
}

# The trial phase of a constraint lane: one after another for the side states of a table
proc ancor::session::trial_slot {state lane} {
  lassign [dict get $state lanes $lane] group_id testbench_index
  return [expr {$ancor::arcs::trial_phase + $testbench_index}]
}

proc ancor::session::need {slew load} {
  variable settle_base
  variable settle_per_farad
  variable edge_offset
  return [expr {$edge_offset + [ramp $slew] + $settle_base + $settle_per_farad * $load}]
}

# Text of one pass: every run of every lane inside one .control loop
proc ancor::session::pass_deck {state pass} {
  variable edge_offset
  set corner [dict get $state corner]
  set vdd [dict get $corner vdd]
  set levels [dict get $state thresholds]
  set fixed_ramp [ramp $ancor::arcs::fixed_slew]
  set runs [dict get $state runs]
  set lanes [dict get $state lanes]

  set lines [list "* ancor [dict get $state name] pass $pass" .control]
  # A sourced deck adds an empty circuit of its own. Circuits are numbered newest
  # first, so after pass P the loaded one is number P + 1.
  lappend lines "setcirc [expr {$pass + 1}]"

  # Run vectors
  set stops {}
  set phases {}
  set clock_times {}
  set trial_slots {}
  dict for {lane record} $lanes {
    if {[dict exists [lane_testbench $state $lane] trial]} {
      lappend trial_slots [trial_slot $state $lane]
    }
  }
  set trial_slots [lsort -unique -integer $trial_slots]
  for {set run 0} {$run < $runs} {incr run} {
    lassign [run_phases $state $run] starts pres
    lappend stops [format %.6g [expr {[lindex $starts end] + 0.2e-9}]]
    foreach slot $trial_slots {
      dict lappend clock_times $slot [format %.6g [dict get $pres $slot]]
    }
    set index 0
    foreach start $starts {
      dict lappend phases $index [format %.6g $start]
      incr index
    }
  }
  lappend lines {*}[vector_lines tstop $stops]
  dict for {slot values} $clock_times {
    lappend lines {*}[vector_lines pre$slot $values]
  }
  dict for {index starts} $phases {
    lappend lines {*}[vector_lines phase$index $starts]
  }
  dict for {lane record} $lanes {
    set columns {}
    for {set run 0} {$run < $runs} {incr run} {
      set info [lane_info $state $lane $run]
      dict lappend columns load [format %.6g [dict get $info load]]
      if {[dict get $info kind] eq "delay"} {
        dict lappend columns ramp [format %.6g [ramp [dict get $info slew]]]
      } else {
        dict lappend columns rramp [format %.6g [ramp [dict get $info related]]]
        dict lappend columns cramp [format %.6g [ramp [dict get $info constrained]]]
        dict lappend columns step [dict get $info step]
        # compose reads "a -b" as a difference, so brackets are stored shifted up by 10 ns
        dict lappend columns lo0 [format %.15g [expr {[dict get $info lo] + 1e-8}]]
        dict lappend columns hi0 [format %.15g [expr {[dict get $info hi] + 1e-8}]]
      }
    }
    dict for {name values} $columns {
      lappend lines {*}[vector_lines ${lane}_$name $values]
    }
  }

  dict for {lane record} $lanes {
    if {[dict exists [lane_testbench $state $lane] trial]} {
      lappend lines "let ${lane}_ref = 1" "let ${lane}_lo = 0" "let ${lane}_hi = 0"
    }
  }
  lappend lines "let run = 0" "while run < $runs" "  let stop = tstop\[run\]"
  foreach slot [dict keys $clock_times] {
    lappend lines "  let clock_at$slot = pre$slot\[run\]"
  }
  lappend lines "  let tend = stop - 0.1e-9"
  foreach index [dict keys $phases] {
    lappend lines "  let p$index = phase$index\[run\]"
  }
  set results [file join [dict get $state folder] results_$pass.txt]
  dict for {lane record} $lanes {
    set testbench [lane_testbench $state $lane]
    set constraint [dict exists $testbench trial]
    lappend lines "  let load = ${lane}_load\[run\]" "  alter c${lane}load = \$&load"
    if {$constraint} {
      lassign [ancor::bisect::trial_lines $lane $testbench $vdd [trial_slot $state $lane]\
                 [dict get $state steps]] trial_lines trial_points
      lappend lines {*}$trial_lines
    } else {
      lappend lines "  let ramp = ${lane}_ramp\[run\]"
      set trial_points {}
    }
    # Input waveforms
    set events {}
    dict for {pin level} [dict get $testbench initial] {
      dict set events $pin {}
    }
    set phase_index 0
    foreach phase [dict get $testbench phases] {
      foreach event [lindex $phase 1] {
        lassign $event pin level slew
        dict lappend events $pin [list $phase_index $level $slew]
      }
      incr phase_index
    }
    set edge 0
    dict for {pin pin_events} $events {
      set level [dict get $testbench initial $pin]
      set points [list 0 [expr {$level ? $vdd : 0}]]
      foreach event $pin_events {
        lassign $event phase_index new_level slew
        set start ${lane}_e$edge
        set end ${lane}_f$edge
        lappend lines "  let $start = p$phase_index + [format %.6g $edge_offset]"
        if {$slew eq "var"} {
          lappend lines "  let $end = $start + ramp"
        } else {
          lappend lines "  let $end = $start + [format %.6g $fixed_ramp]"
        }
        lappend points "\$&$start" [expr {$level ? $vdd : 0}] "\$&$end" [expr {$new_level ? $vdd : 0}]
        set level $new_level
        incr edge
      }
      if {[dict exists $trial_points $pin]} {
        lappend points {*}[dict get $trial_points $pin]
      }
      lappend lines "  alter @[source_name $lane $pin]\[pwl\] = \[ [join $points] \]"
    }
  }
  lappend lines "  tran 1e-12 \$&stop 0 [format %.6g [dict get $state max_step]]"

  # Measures
  set half [format %.6g [expr {[dict get $levels input] * $vdd}]]
  set out_half [format %.6g [expr {[dict get $levels output] * $vdd}]]
  set low [format %.6g [expr {[dict get $levels lower] * $vdd}]]
  set high [format %.6g [expr {[dict get $levels upper] * $vdd}]]
  dict for {lane record} $lanes {
    set testbench [lane_testbench $state $lane]
    if {[dict exists $testbench trial]} {
      lappend lines {*}[ancor::bisect::check_lines $lane $testbench $vdd $levels\
                          [trial_slot $state $lane] $results [dict get $state steps]]
      continue
    }
    set fields [list R \$&run $lane]
    set index 0
    foreach measure [dict get $testbench measures] {
      set vector ${lane}_m$index
      switch -- [lindex $measure 0] {
        delay {
          lassign $measure kind name in in_edge out out_edge phase
          set td "\$&p$phase"
          lappend lines "  meas tran $vector trig v([node $lane $in]) val=$half $in_edge=1 td=$td\
                           targ v([node $lane $out]) val=$out_half $out_edge=1 td=$td"
        }
        slew {
          lassign $measure kind name out edge phase
          set td "\$&p$phase"
          if {$edge eq "rise"} {
            set first $low
            set second $high
          } else {
            set first $high
            set second $low
          }
          lappend lines "  meas tran $vector trig v([node $lane $out]) val=$first $edge=1 td=$td\
                           targ v([node $lane $out]) val=$second $edge=1 td=$td"
        }
        charge {
          lassign $measure kind name pin phase
          set next [expr {$phase + 1}]
          lappend lines "  meas tran $vector integ i([source_name $lane $pin])\
                           from=\$&p$phase to=\$&p$next"
        }
        default {
          error "ancor: unknown measure '$measure'"
        }
      }
      lappend fields "m$index=\$&$vector"
      incr index
    }
    lappend lines "  echo \"[join $fields]\" >> $results"
  }
  lappend lines "  destroy all" "  let run = run + 1" "  echo \"ancor: pass $pass run \$&run of $runs\""
  lappend lines end
  lappend lines "shell [planner_command $state $pass]"
  lappend lines "source [file join [dict get $state folder] pass_[expr {$pass + 1}].cir]"
  lappend lines .endc
  return [join $lines \n]\n
}

# Control lines that make a vector. Every vector gets one spare value, because ngspice
# makes a one-value vector a scalar that cannot be indexed. A long compose line is
# dropped without a word (seen at 13,000 characters), so long vectors are set element
# by element.
proc ancor::session::vector_lines {name values} {
  if {[llength $values] <= 100} {
    return [list "compose $name values [join $values] 0"]
  }
  set lines [list "let $name = vector([expr {[llength $values] + 1}])"]
  set index 0
  foreach value $values {
    lappend lines "let $name\[$index\] = $value"
    incr index
  }
  return $lines
}

proc ancor::session::planner_command {state pass} {
  set script [file join $ancor::home ancor planner.tcl]
  return "OMP_NUM_THREADS=1 tclsh $script [dict get $state folder] $pass"
}

proc ancor::session::lane_testbench {state lane} {
  lassign [dict get $state lanes $lane] group_id testbench_index
  return [lindex [dict get $state groups $group_id testbenches] $testbench_index]
}

# Point of a delay lane at a run in seconds and farads; an idle lane repeats its first point
proc ancor::session::lane_point {state lane run} {
  set points [dict get $state assigned $lane]
  if {![llength $points]} {
    return [si [dict get $state idle_point]]
  }
  if {$run >= [llength $points]} {
    return [si [lindex $points 0]]
  }
  return [si [lindex $points $run]]
}

# What a lane simulates at a run. A constraint lane works through its jobs, each in
# the pass's count of steps: 0 the reference, 1 and 2 the bracket's ends, then halvings.
proc ancor::session::lane_info {state lane run} {
  lassign [dict get $state lanes $lane] group_id
  set group [dict get $state groups $group_id]
  if {[dict get $group kind] eq "delay"} {
    lassign [lane_point $state $lane $run] slew load
    return [dict create kind delay slew $slew load $load]
  }
  set jobs [dict get $state assigned $lane]
  set steps [dict get $state steps]
  set index [expr {$steps > 0 ? $run / $steps : 0}]
  set step [expr {$steps > 0 ? $run % $steps : 0}]
  if {$index >= [llength $jobs]} {
    set step -1
    set job [expr {[llength $jobs] ? [lindex $jobs 0] : [dict get $group idle_job]}]
  } else {
    set job [lindex $jobs $index]
  }
  set point [lindex $job 0]
  set related [expr {[lindex $point 0] * 1e-9}]
  set constrained [expr {[llength $point] > 1 ? [lindex $point 1] * 1e-9 : $related}]
  lassign [ancor::bisect::clamp [trial_type $group]\
             {*}[ancor::bisect::job_bracket $job]] low high
  return [dict create kind constraint step $step related $related constrained $constrained\
            lo $low hi $high load $ancor::bisect::load]
}

# Grid points are in library units (ns, pF)
proc ancor::session::si {point} {
  lassign $point slew load
  return [list [expr {$slew * 1e-9}] [expr {$load * 1e-12}]]
}

# Assign the next points to every lane; returns the run count (0 when all groups are finished)
proc ancor::session::assign {stateVar} {
  upvar 1 $stateVar state
  set runs 0
  set width 0
  dict for {group_id group} [dict get $state groups] {
    set points {}
    if {[dict get $group status] eq "open"} {
      if {[dict get $group kind] eq "constraint"} {
        set points [constraint_jobs group]
        foreach job $points {
          lassign [ancor::bisect::clamp [trial_type $group]\
                     {*}[ancor::bisect::job_bracket $job]] low high
          set width [expr {max($width, $high - $low)}]
        }
      } else {
        foreach point [ancor::grid::points_needed [dict get $group plan]] {
          if {![dict exists $group merged [ancor::grid::key {*}$point]]} {
            lappend points $point
          }
        }
        set points [lsort -unique $points]
        set points [lsort -command [list ancor::session::compare_need] $points]
      }
    }
    dict set group pending $points
    dict set state groups $group_id $group
  }
  # reference, two ends, the halvings, and the last bracket's two ends again
  set steps [expr {$width > 0 ? 5 + [ancor::bisect::halvings $width] : 0}]
  dict set state steps $steps
  dict for {lane record} [dict get $state lanes] {
    lassign $record group_id testbench_index
    set group [dict get $state groups $group_id]
    set points [dict get $group pending]
    dict set state assigned $lane $points
    set count [expr {[dict get $group kind] eq "constraint" ? [llength $points] * $steps : [llength $points]}]
    set runs [expr {max($runs, $count)}]
  }
  dict set state runs $runs
  return $runs
}

# Jobs of a constraint group for the next pass: brackets to widen, then the points that
# its grid needs, each centred on the nearest value found. The first pass of a table
# finds its first kit point alone, so that every other point has a neighbour to start from.
proc ancor::session::constraint_jobs {groupVar} {
  upvar 1 $groupVar group
  set jobs [dict get $group retry]
  dict set group retry {}
  set merged [dict get $group merged]
  set plan [dict get $group plan]
  if {![dict size $merged]} {
    if {![llength $jobs] && [dict exists $group bench_jobs]} {
      set jobs [dict get $group bench_jobs]
    } elseif {![llength $jobs]} {
      set first [lmap axis [dict get $plan axes] {lindex $axis 0}]
      set jobs [list [ancor::bisect::job $first [dict get $group seed] $ancor::bisect::half_width 0]]
    }
    return $jobs
  }
  set busy [lmap job $jobs {ancor::grid::key {*}[lindex $job 0]}]
  foreach point [lsort -unique [ancor::grid::points_needed $plan]] {
    set key [ancor::grid::key {*}$point]
    if {[dict exists $merged $key] || $key in $busy} {
      continue
    }
    lappend jobs [ancor::bisect::job $point [nearest_value $merged $point [dict get $group table]]\
                    $ancor::bisect::half_width 0]
  }
  return $jobs
}

proc ancor::session::nearest_value {merged point quantity} {
  set best ""
  dict for {key values} $merged {
    set other [split $key ,]
    set distance 0
    foreach a $point b $other {
      set distance [expr {$distance + abs(log($a) - log($b))}]
    }
    if {$best eq "" || $distance < [lindex $best 0]} {
      set best [list $distance [dict get $values $quantity]]
    }
  }
  return [lindex $best 1]
}

proc ancor::session::compare_need {a b} {
  set difference [expr {[need {*}[si $a]] - [need {*}[si $b]]}]
  return [expr {$difference < 0 ? -1 : ($difference > 0 ? 1 : 0)}]
}

# Result lines of a pass: "R RUN LANE m0=VALUE m1=VALUE ..."
proc ancor::session::parse_results {state text} {
  set parsed {}
  set line_number 0
  foreach line [split $text \n] {
    incr line_number
    if {[string trim $line] eq ""} {
      continue
    }
    set words [split [string trim $line]]
    set lane [lindex $words 2]
    if {[lindex $words 0] ni {R C} || ![dict exists $state lanes $lane]} {
      error "ancor: garbled result line $line_number: '$line'"
    }
    set run [lindex $words 1]
    if {![string is integer -strict $run] || $run < 0 || $run >= [dict get $state runs]} {
      error "ancor: lane $lane: garbled result line $line_number: '$line'"
    }
    set testbench [lane_testbench $state $lane]
    if {[lindex $words 0] eq "C"} {
      # C RUN LANE STEP OFFSET PASS VALUE
      lassign [lrange $words 3 end] step offset pass value
      if {![dict exists $testbench trial] || [llength $words] != 7 || ![string is integer -strict $step]
          || ![string is double -strict $offset] || ![string is double -strict $pass]
          || ![string is double -strict $value]} {
        error "ancor: lane $lane: garbled result line $line_number: '$line'"
      }
      dict set parsed $lane $run [list $step $offset [expr {$pass != 0}] $value]
      continue
    }
    set measures [dict get $testbench measures]
    set values {}
    set index 0
    foreach measure $measures {
      set field [lindex $words [expr {3 + $index}]]
      if {![regexp "^m$index=(.*)\$" $field -> value]} {
        error "ancor: lane $lane: garbled result line $line_number: '$line'"
      }
      if {$value eq ""} {
        set value missing
      } elseif {![string is double -strict $value]} {
        error "ancor: lane $lane: garbled value '$value' in result line $line_number"
      }
      lappend values $value
      incr index
    }
    if {[llength $words] != 3 + [llength $measures]} {
      error "ancor: lane $lane: garbled result line $line_number: '$line'"
    }
    dict set parsed $lane $run $values
  }
  return $parsed
}

proc ancor::session::trial_type {group} {
  return [lindex [dict get [lindex [dict get $group testbenches] 0] trial] 0]
}

proc ancor::session::group_kind {group} {
  if {[dict exists $group kind]} {
    return [dict get $group kind]
  }
  return delay
}

# Value of a measure as the table holds it
proc ancor::session::scaled {state measure value} {
  set levels [dict get $state thresholds]
  switch -- [lindex $measure 0] {
    delay {
      return $value
    }
    slew {
      return [expr {$value / [dict get $levels derate]}]
    }
    charge {
      return [expr {abs($value) / [dict get $state corner vdd]}]
    }
  }
  error "ancor: unknown measure '$measure'"
}

# Fold one pass's results into the groups, then refine their grids
proc ancor::session::absorb {stateVar parsed} {
  upvar 1 $stateVar state
  set busy 0
  set total 0
  set retries {}
  dict for {lane record} [dict get $state lanes] {
    lassign $record group_id testbench_index
    set group [dict get $state groups $group_id]
    set points [dict get $state assigned $lane]
    set kind [group_kind $group]
    incr total [dict get $state runs]
    if {$kind eq "constraint"} {
      incr busy [expr {[llength $points] * [dict get $state steps]}]
    } else {
      incr busy [llength $points]
    }
    if {[dict get $group status] ne "open"} {
      continue
    }
    if {$kind eq "constraint"} {
      absorb_jobs state $lane $parsed retries
      continue
    }
    set measures [dict get [lane_testbench $state $lane] measures]
    set run 0
    foreach point $points {
      set key [ancor::grid::key {*}$point]
      if {![dict exists $parsed $lane $run]} {
        fail_group state $group_id "lane $lane: no result at ($key), run $run of pass [dict get $state pass]"
        break
      }
      set values [dict get $parsed $lane $run]
      foreach measure $measures value $values {
        if {$value eq "missing"} {
          fail_group state $group_id "lane $lane: measure [lindex $measure 1] failed at ($key)"
          break
        }
        dict set state groups $group_id raw $testbench_index $key [lindex $measure 1]\
          [scaled $state $measure $value]
      }
      if {[dict get $state groups $group_id status] ne "open"} {
        break
      }
      incr run
    }
  }
  dict incr state busy_lane_runs $busy
  dict incr state lane_runs $total
  dict incr state run_count [dict get $state runs]

  # Worst side state, then the grid check
  dict for {group_id group} [dict get $state groups] {
    if {[dict get $group status] ne "open"} {
      continue
    }
    set testbench_count [llength [dict get $group testbenches]]
    set constraint [expr {[group_kind $group] eq "constraint"}]
    if {$constraint} {
      dict set group retry [expr {[dict exists $retries $group_id] ? [dict get $retries $group_id] : {}}]
      set retry_keys [lmap job [dict get $group retry] {ancor::grid::key {*}[lindex $job 0]}]
    }
    foreach point [dict get $group pending] {
      if {$constraint} {
        set point [lindex $point 0]
      }
      set key [ancor::grid::key {*}$point]
      if {$constraint && $key in $retry_keys} {
        continue
      }
      set merged {}
      foreach quantity [dict keys [dict get $group raw 0 $key]] {
        set values {}
        for {set index 0} {$index < $testbench_count} {incr index} {
          lappend values [dict get $group raw $index $key $quantity]
        }
        dict set merged $quantity [ancor::arcs::worst $values]
      }
      dict set group merged $key $merged
    }
    if {$constraint} {
      # refine once every point of the level is found
      set complete [expr {![llength [dict get $group retry]]}]
      foreach point [ancor::grid::points_needed [dict get $group plan]] {
        if {![dict exists $group merged [ancor::grid::key {*}$point]]} {
          set complete 0
        }
      }
      if {!$complete} {
        dict set state groups $group_id $group
        continue
      }
    }
    set plan [ancor::grid::refine [dict get $group plan] [dict get $group merged]\
                [dict get $group tables]]
    dict set group plan $plan
    switch -- [dict get $plan state] {
      done {
        dict set group status done
      }
      missed {
        dict set group status missed
        dict set group reason "grid still misses after [dict get $plan level] levels:\
                               [format_worst [dict get $plan worst]]"
      }
    }
    dict set state groups $group_id $group
  }
}

# Judge the jobs of one constraint lane; brackets to widen go to retries
proc ancor::session::absorb_jobs {stateVar lane parsed retriesVar} {
  upvar 1 $stateVar state $retriesVar retries
  lassign [dict get $state lanes $lane] group_id testbench_index
  set group [dict get $state groups $group_id]
  set steps [dict get $state steps]
  set type [trial_type $group]
  set table [dict get $group table]
  set run 0
  foreach job [dict get $state assigned $lane] {
    set key [ancor::grid::key {*}[lindex $job 0]]
    set records {}
    for {set step 0} {$step < $steps} {incr step} {
      if {[dict exists $parsed $lane $run]} {
        lappend records [dict get $parsed $lane $run]
      }
      incr run
    }
    lassign [ancor::bisect::judge $job $records $steps $type] outcome value
    switch -- $outcome {
      converged {
        dict set state groups $group_id raw $testbench_index $key $table $value
      }
      widen {
        lassign $job point center half_width widenings
        if {$widenings >= $ancor::bisect::widenings} {
          fail_group state $group_id "lane $lane: point ($key) did not converge: $value after\
                                       $widenings widenings"
          return
        }
        set widened [ancor::bisect::job $point $center [expr {$half_width * $ancor::bisect::widen_factor}]\
                       [expr {$widenings + 1}]]
        set have [expr {[dict exists $retries $group_id] ? [dict get $retries $group_id] : {}}]
        if {[lsearch -exact -index 0 $have [lindex $job 0]] < 0} {
          dict lappend retries $group_id $widened
        }
      }
      failed {
        fail_group state $group_id "lane $lane: point ($key) did not converge: $value"
        return
      }
    }
  }
}

proc ancor::session::format_worst {worst} {
  set parts {}
  dict for {quantity record} $worst {
    lassign $record ratio error point
    lappend parts "$quantity [format %.2f $ratio] of the allowance ([format %.3g [expr {$error * 1e12}]] ps at $point)"
  }
  return [join $parts ", "]
}

proc ancor::session::fail_group {stateVar group_id reason} {
  upvar 1 $stateVar state
  if {[dict get $state groups $group_id status] eq "open"} {
    dict set state groups $group_id status failed
    dict set state groups $group_id reason $reason
  }
}

# Session state on disk

proc ancor::session::save {state} {
  set channel [open [file join [dict get $state folder] state.tcl] w]
  puts $channel [list set state $state]
  close $channel
}

proc ancor::session::load {folder} {
  set path [file join $folder state.tcl]
  if {![file readable $path]} {
    error "ancor: session state $path is missing"
  }
  set channel [open $path]
  set text [read $channel]
  close $channel
  set state {}
  eval $text
  use_thresholds [dict get $state thresholds]
  return $state
}

proc ancor::session::write_file {path text} {
  set channel [open $path w]
  puts -nonewline $channel $text
  close $channel
}

# The planner between passes, run by ngspice's shell command
proc ancor::session::plan_next {folder pass} {
  set state [load $folder]
  set path [file join $folder results_$pass.txt]
  set text ""
  if {[file readable $path]} {
    set channel [open $path]
    set text [read $channel]
    close $channel
  }
  if {[catch {parse_results $state $text} parsed]} {
    dict set state error $parsed
    set parsed {}
    dict for {group_id group} [dict get $state groups] {
      fail_group state $group_id $parsed
    }
  }
  absorb state $parsed
  set next [expr {$pass + 1}]
  dict set state pass $next
  set runs [assign state]
  if {$runs > 0} {
    write_file [file join $folder pass_$next.cir] [pass_deck $state $next]
  } else {
    dict set state finished 1
    write_file [file join $folder pass_$next.cir] "* ancor [dict get $state name] end\n.control\necho \"ancor: session done\"\n.endc\n"
  }
  save $state
}

# Build a session's folder: circuit deck, state and first pass
proc ancor::session::create {name folder corner groups {max_step ""}} {
  variable options
  variable bound
  file delete -force $folder
  file mkdir $folder
  set folder [file normalize $folder]
  if {$max_step eq ""} {
    set max_step $ancor::session::max_step
  }
  set levels [thresholds]
  use_thresholds $levels
  set state [dict create name $name folder $folder corner $corner thresholds $levels\
               max_step $max_step pass 1 runs 0 run_count 0 lane_runs 0 busy_lane_runs 0\
               groups {} lanes {} assigned {} finished 0 steps 0]
  set circuit [list "* ancor session $name" {*}[ancor::netlist::models $corner]\
                 ".options $options"]
  set subcircuits {}
  set lane_index 1
  foreach group $groups {
    set group_id [dict get $group id]
    dict set group status open
    dict set group merged {}
    dict set group raw {}
    if {[dict exists $group bench_jobs]} {
      dict set group plan [ancor::grid::point_plan [lmap job [dict get $group bench_jobs] {lindex $job 0}]]
      dict set group retry {}
      dict set group idle_job [lindex [dict get $group bench_jobs] 0]
    } elseif {[group_kind $group] eq "constraint"} {
      dict set group plan [ancor::grid::new_plan [dict get $group axes] $ancor::bisect::bound]
      dict set group retry {}
      set first [lmap axis [dict get $group axes] {lindex $axis 0}]
      dict set group idle_job [ancor::bisect::job $first [dict get $group seed] $ancor::bisect::half_width 0]
    } else {
      dict set group plan [ancor::grid::new_plan [dict get $group axes] $bound]
    }
    dict set state groups $group_id $group
    set cell [dict get $group cell]
    if {![dict exists $subcircuits $cell]} {
      dict set subcircuits $cell [dict get $group subcircuit]
    }
    set testbench_index 0
    foreach testbench [dict get $group testbenches] {
      set lane [lane_name $lane_index]
      dict set state lanes $lane [list $group_id $testbench_index]
      lappend circuit [lane_netlist $lane $group $testbench $corner [dict get $group subcircuit]]
      incr testbench_index
      incr lane_index
    }
  }
  dict for {cell text} $subcircuits {
    lappend circuit $text
  }
  dict set state idle_point {0.01 0.0005}
  foreach group $groups {
    if {[group_kind $group] eq "delay"} {
      dict set state idle_point [lmap axis [dict get $group axes] {lindex $axis 0}]
      break
    }
  }
  assign state
  lappend circuit .control "source [file join $folder pass_1.cir]" .endc .end
  write_file [file join $folder circuit.cir] [join $circuit \n]\n
  write_file [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
  write_file [file join $folder pass_1.cir] [pass_deck $state 1]
  save $state
  return $folder
}

# Start a session's ngspice in the background; progress lines are printed as they come
proc ancor::session::start {folder} {
  variable ngspice
  variable running
  set time_command [auto_execok /usr/bin/time]
  if {$time_command eq ""} {
    error "ancor: /usr/bin/time is missing (Debian package time)"
  }
  if {[auto_execok $ngspice] eq ""} {
    error "ancor: ngspice ($ngspice) is not on PATH"
  }
  set ::env(OMP_NUM_THREADS) 1
  set log [open [file join $folder session.log] w]
  set channel [open "|[list {*}$time_command -f {%U %S %e} -o [file join $folder cpu.txt]\
                        {*}[auto_execok $ngspice] -b circuit.cir] < /dev/null 2>@1" r]
  chan configure $channel -blocking 0 -buffering line
  set running($folder) [dict create channel $channel log $log printed 0 done 0]
  chan event $channel readable [list ancor::session::read_output $folder]
}

proc ancor::session::read_output {folder} {
  variable running
  set channel [dict get $running($folder) channel]
  set log [dict get $running($folder) log]
  while {[gets $channel line] >= 0} {
    puts $log $line
    if {[regexp {^ancor: pass (\d+) run (\d+) of (\d+)} $line -> pass run runs]} {
      set step [expr {max(1, $runs / 10)}]
      if {$run % $step == 0 || $run == $runs} {
        ancor::note "[file tail [file dirname $folder]]/[file tail $folder]: pass $pass, $run of $runs runs"
      }
    }
  }
  if {[eof $channel]} {
    chan configure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message]} {
      set status $message
    }
    close $log
    dict set running($folder) done 1
    dict set running($folder) status $status
    set ::ancor::session::finished $folder
  }
}

# Run the sessions side by side and return their final states
proc ancor::session::run_all {folders {limit 0}} {
  variable running
  if {$limit <= 0} {
    set limit [llength $folders]
  }
  set here [pwd]
  set waiting $folders
  set active {}
  while {[llength $waiting] || [llength $active]} {
    while {[llength $waiting] && [llength $active] < $limit} {
      set folder [lindex $waiting 0]
      set waiting [lrange $waiting 1 end]
      cd $folder
      if {[catch {start $folder} message]} {
        cd $here
        error $message
      }
      cd $here
      lappend active $folder
    }
    vwait ::ancor::session::finished
    set active [lmap folder $active {expr {[dict get $running($folder) done] ? [continue] : $folder}}]
  }
  set states {}
  foreach folder $folders {
    set state [load $folder]
    set status [dict get $running($folder) status]
    if {![dict get $state finished]} {
      set lanes [dict keys [dict get $state lanes]]
      set reason "ngspice ended before the session did ([string range $status 0 200]),\
                  lanes [join $lanes {, }]"
      dict for {group_id group} [dict get $state groups] {
        fail_group state $group_id $reason
      }
    }
    set cpu {}
    if {[file readable [file join $folder cpu.txt]]} {
      set channel [open [file join $folder cpu.txt]]
      set cpu [lindex [split [string trim [read $channel]] \n] end]
      close $channel
    }
    dict set state cpu $cpu
    report $state
    lappend states $state
  }
  return $states
}

proc ancor::session::report {state} {
  set lane_runs [dict get $state lane_runs]
  set use [expr {$lane_runs ? 100.0 * [dict get $state busy_lane_runs] / $lane_runs : 0}]
  lassign [dict get $state cpu] user system wall
  set cpu [expr {[string is double -strict $user] ? $user + $system : "unknown"}]
  ancor::note "[dict get $state name]: [dict get $state run_count] runs in\
               [expr {[dict get $state pass] - 1}] passes, lane use [format %.0f $use] %,\
               CPU $cpu s, wall [expr {$wall eq {} ? {unknown} : $wall}] s"
}
