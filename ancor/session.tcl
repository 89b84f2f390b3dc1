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
  variable spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
  variable running
  array set running {}
}

proc ancor::session::lane_name {index} {
  return l$index
}

proc ancor::session::node {lane pin} {
  return [string tolower ${lane}_$pin]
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
  set vdd [dict get $corner vdd]
  set nodes [dict create VPWR [node $lane vpwr]]
  set inputs {}
  dict for {pin level} [dict get $testbench initial] {
    lappend inputs [ancor::deck::fill lane input [list LANE $lane PIN [string tolower $pin]\
                                                    LEVEL [expr {$level ? $vdd : 0}]]]
    dict set nodes $pin [node $lane $pin]
  }
  set output [dict get $group output]
  dict set nodes $output [node $lane $output]
  set instance [ancor::netlist::instance $lane [dict get $group cell] $subcircuit $nodes]
  # a lane that records its output current loads the output through a sense source
  set load_block [expr {[llength [waveforms $testbench]] ? "sensed_load" : "load"}]
  set load [ancor::deck::fill lane $load_block [list LANE $lane OUTPUT [string tolower $output]]]
  return [ancor::deck::fill lane lane [list LANE $lane CELL [dict get $group cell]\
            ARC [dict get $group name] STATE [dict get $testbench state] VDD $vdd\
            INPUTS [join $inputs \n] INSTANCE $instance LOAD $load]]
}

# Waveform measures of a testbench
proc ancor::session::waveforms {testbench} {
  if {![dict exists $testbench measures]} {
    return {}
  }
  return [lmap measure [dict get $testbench measures] {
    expr {[lindex $measure 0] eq "waveform" ? $measure : [continue]}
  }]
}

# Measures of a testbench that give one value in its result line
proc ancor::session::scalar_measures {testbench} {
  return [lmap measure [dict get $testbench measures] {
    expr {[lindex $measure 0] eq "waveform" ? [continue] : $measure}
  }]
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
    switch -- [lindex $phase 1] {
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
        error "ancor: unknown phase '[lindex $phase 1]'"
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
  dict for {lane record} [active_lanes $state] {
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
      lassign [expr {[dict get $info away] ? {0 0} : [ancor::bisect::trial_extent $testbench $info]}]\
        lane_pre lane_post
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
  set folder [dict get $state folder]
  set loop [loop_text $state $pass [file join $folder results_$pass.txt]]
  # the held circuit is sourced after the main one, so it is the newer of the two
  set circuit [expr {$pass + 1}]
  if {[dict exists $state circuits] && [dict size [dict get $state circuits]]
      && [active_circuit $state] eq "main"} {
    incr circuit
  }
  return [ancor::deck::fill pass pass [list SESSION [dict get $state name] PASS $pass\
            CIRCUIT $circuit LOOP $loop PLANNER [planner_command $state $pass]\
            NEXT_PASS [file join $folder pass_[expr {$pass + 1}].cir]]]\n
}

# The run loop of a pass: run vectors, then each run's edges, transient and measures
proc ancor::session::loop_text {state pass results} {
  set runs [dict get $state runs]
  set lanes [active_lanes $state]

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
  set vectors [vector_lines tstop $stops]
  dict for {slot values} $clock_times {
    lappend vectors {*}[vector_lines pre$slot $values]
  }
  dict for {index starts} $phases {
    lappend vectors {*}[vector_lines phase$index $starts]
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
        # compose reads "a -b" as a difference, so offsets are stored shifted up by 10 ns
        dict lappend columns offset [format %.15g [expr {[dict get $info offset] + 1e-8}]]
        dict lappend columns away [expr {[dict get $info away] ? 1 : 0}]
      }
    }
    dict for {name values} $columns {
      lappend vectors {*}[vector_lines ${lane}_$name $values]
    }
  }

  set stimuli {}
  set measures {}
  dict for {lane record} $lanes {
    lassign [lane_blocks $state $lane $results] stimulus measure
    lappend stimuli $stimulus
    lappend measures $measure
  }
  set clock_lines [lmap slot [dict keys $clock_times] {ancor::deck::fill pass trial_clock [list SLOT $slot]}]
  set phase_lines [lmap index [dict keys $phases] {ancor::deck::fill pass phase [list SLOT $index]}]
  set loop [ancor::deck::fill pass loop [list VECTORS [join $vectors \n]\
    RUNS $runs PASS $pass MAX_STEP [format %.6g [dict get $state max_step]]\
    TRIAL_CLOCKS [join $clock_lines \n] PHASES [join $phase_lines \n]\
    STIMULI [join $stimuli \n] MEASURES [join $measures \n]]]
  return [join [ancor::deck::lines $loop] \n]
}

# A lane's part of the run loop, {stimulus measures}: its point or search step, its
# input edges, and its measures or trial check
proc ancor::session::lane_blocks {state lane results} {
  lassign [dict get $state lanes $lane] group_id
  set group [dict get $state groups $group_id]
  set testbench [lane_testbench $state $lane]
  set vdd [dict get $state corner vdd]
  set labels [list LANE $lane CELL [dict get $group cell] ARC [dict get $group name]\
                STATE [dict get $testbench state]]
  if {[dict exists $testbench trial]} {
    set slot [trial_slot $state $lane]
    set lines [list [ancor::deck::fill constraint_trial step $labels]]
    lappend lines {*}[phase_lines $lane $testbench $slot]
    lassign [trial_edges $lane $testbench $vdd $slot] trial_lines trial_points
    lappend lines {*}$trial_lines
    lappend lines {*}[pin_lines $lane $testbench $vdd $trial_points]
    set measures [check_lines $state $lane $testbench $results]
  } else {
    set lines [list [ancor::deck::fill stimulus delay $labels]]
    lappend lines {*}[phase_lines $lane $testbench ""]
    lappend lines {*}[pin_lines $lane $testbench $vdd {}]
    set measures [measure_lines $state $lane $testbench $results]
  }
  return [list [join $lines \n] [join $measures \n]]
}

# A lane's name for the start of each of its phases. A delay lane's last phase ends
# at "end"; a constraint lane's trial phase lies in its own slot.
proc ancor::session::phase_lines {lane testbench trial_slot} {
  set lines {}
  set pins [lmap pin [dict keys [dict get $testbench initial]] {string tolower $pin}]
  set index 0
  foreach phase [dict get $testbench phases] {
    lassign $phase name kind
    if {$name in $pins} {
      error "ancor: phase $name has the name of a pin, whose node vector it would hide"
    }
    set slot [expr {$kind eq "trial" ? $trial_slot : $index}]
    lappend lines [ancor::deck::fill stimulus phase [list LANE $lane PHASE $name SLOT $slot]]
    incr index
  }
  if {$trial_slot eq ""} {
    lappend lines [ancor::deck::fill stimulus phase [list LANE $lane PHASE end SLOT $index]]
  }
  return $lines
}

# Input edges of the phases, and each pin's PWL with its trial points
proc ancor::session::pin_lines {lane testbench vdd trial_points} {
  variable edge_offset
  set fixed_ramp [format %.6g [ramp $ancor::arcs::fixed_slew]]
  set events {}
  dict for {pin level} [dict get $testbench initial] {
    dict set events $pin {}
  }
  foreach phase [dict get $testbench phases] {
    lassign $phase name kind edges
    foreach edge $edges {
      lassign $edge pin level slew
      dict lappend events $pin [list $name $level $slew]
    }
  }
  set lines {}
  dict for {pin pin_events} $events {
    set level [dict get $testbench initial $pin]
    set points [list 0 [expr {$level ? $vdd : 0}]]
    foreach event $pin_events {
      lassign $event phase new_level slew
      set edge ${phase}_[string tolower $pin]
      lappend lines [ancor::deck::fill stimulus edge [list LANE $lane EDGE $edge PHASE $phase\
        EDGE_OFFSET [format %.6g $edge_offset] RAMP [expr {$slew eq "var" ? "ramp" : $fixed_ramp}]]]
      lappend points [ancor::deck::fill stimulus points [list LANE $lane EDGE $edge\
        FROM [expr {$level ? $vdd : 0}] TO [expr {$new_level ? $vdd : 0}]]]
      set level $new_level
    }
    if {[dict exists $trial_points $pin]} {
      lappend points [dict get $trial_points $pin]
    }
    lappend lines [ancor::deck::fill stimulus pin [list LANE $lane PIN [string tolower $pin]\
      POINTS [join $points]]]
  }
  return $lines
}

# Trial edges of a constraint lane: {lines points}, points mapping a pin to its trial
# PWL points. The clock edge (or a pulse's first edge) is centred on the trial phase's
# clock time, the constrained edge lies the lane's offset before or after it.
proc ancor::session::trial_edges {lane testbench vdd slot} {
  lassign [dict get $testbench trial] type clock data
  lassign $clock clock_pin clock_edge
  set levels [list FROM [expr {$clock_edge eq "rise" ? 0 : $vdd}] TO [expr {$clock_edge eq "rise" ? $vdd : 0}]]
  set lines [list [ancor::deck::fill constraint_trial clock [list LANE $lane SLOT $slot]]]
  if {$type eq "pulse"} {
    lappend lines [ancor::deck::fill constraint_trial pulse [concat [list LANE $lane] $levels]]
    dict set points $clock_pin [ancor::deck::fill constraint_trial pulse_points [list LANE $lane\
                                  FROM [dict get $levels FROM]]]
    return [list $lines $points]
  }
  dict set points $clock_pin [ancor::deck::fill constraint_trial clock_points [concat [list LANE $lane] $levels]]
  lappend lines [ancor::deck::fill constraint_trial $type [list LANE $lane]]
  lassign $data data_pin data_edge
  dict set points $data_pin [ancor::deck::fill constraint_trial data_points [list LANE $lane\
    FROM [expr {$data_edge eq "rise" ? 0 : $vdd}] TO [expr {$data_edge eq "rise" ? $vdd : 0}]]]
  return [list $lines $points]
}

# Measures of a delay lane and its result line
proc ancor::session::measure_lines {state lane testbench results} {
  set vdd [dict get $state corner vdd]
  set levels [dict get $state thresholds]
  set half [format %.6g [expr {[dict get $levels input] * $vdd}]]
  set out_half [format %.6g [expr {[dict get $levels output] * $vdd}]]
  set low [format %.6g [expr {[dict get $levels lower] * $vdd}]]
  set high [format %.6g [expr {[dict get $levels upper] * $vdd}]]
  set phase_names [lmap phase [dict get $testbench phases] {lindex $phase 0}]
  lappend phase_names end
  set lines {}
  set fields {}
  foreach measure [dict get $testbench measures] {
    set quantity [lindex $measure 1]
    switch -- [lindex $measure 0] {
      delay {
        lassign $measure kind name in in_edge out out_edge phase
        set vector $name
        lappend lines [ancor::deck::fill delay_measures delay [list LANE $lane NAME $vector\
          IN [string tolower $in] IN_LEVEL $half IN_EDGE $in_edge OUT [string tolower $out]\
          OUT_LEVEL $out_half OUT_EDGE $out_edge PHASE $phase]]
      }
      slew {
        lassign $measure kind name out edge phase
        set vector $name
        lassign [expr {$edge eq "rise" ? [list $low $high] : [list $high $low]}] first second
        lappend lines [ancor::deck::fill delay_measures slew [list LANE $lane NAME $vector\
          OUT [string tolower $out] FIRST $first SECOND $second EDGE $edge PHASE $phase]]
      }
      charge {
        lassign $measure kind name pin phase
        set vector [string tolower [string map {. _} $name]]_charge
        set next [lindex $phase_names [expr {[lsearch -exact $phase_names $phase] + 1}]]
        lappend lines [ancor::deck::fill delay_measures charge [list LANE $lane NAME $vector\
          PIN [string tolower $pin] PHASE $phase NEXT $next]]
      }
      waveform {
        lappend lines {*}[waveform_lines $lane $measure $vdd $half $results]
        continue
      }
      default {
        error "ancor: unknown measure '$measure'"
      }
    }
    lappend fields [ancor::deck::fill delay_measures field [list QUANTITY $quantity LANE $lane NAME $vector]]
  }
  lappend lines [ancor::deck::fill delay_measures result [list LANE $lane FIELDS [join $fields] RESULTS $results]]
  return $lines
}

# Output current of a waveform measure, "W RUN LANE NAME K TIME CURRENT": K 0 where the
# input's ramp starts and the output still stands at its rail, then samples evenly in
# time up to the first level, then each level of ancor::ccs::levels. TIME is from the
# input's threshold, because echo prints six digits.
# Lookups slow down with every vector in the plot (four lanes' samples under their own
# names cost eleven times one lane's), so every sample reuses the w_ names, and they
# are deleted after it, so that a measure that fails leaves no value of the last one.
proc ancor::session::waveform_lines {lane measure vdd in_level results} {
  lassign $measure kind name in in_edge out out_edge phase
  set edge ${phase}_[string tolower $in]
  set clear [ancor::deck::fill delay_measures waveform_clear {}]
  set lines [list [ancor::deck::fill delay_measures waveform_reference [list LANE $lane NAME $name\
    IN [string tolower $in] IN_LEVEL $in_level IN_EDGE $in_edge PHASE $phase]]]
  set past [expr {($out_edge eq "rise" ? 0.8 : 0.2) * $vdd}]
  lappend lines [ancor::deck::fill delay_measures waveform_past [list LANE $lane NAME $name\
    OUT [string tolower $out] LEVEL [format %.6g $past] OUT_EDGE $out_edge]]
  set timed $ancor::ccs::timed
  set index $timed
  foreach level $ancor::ccs::levels {
    incr index
    set volts [expr {($out_edge eq "rise" ? $level : 1 - $level) * $vdd}]
    # the input's coupling can cross a low level before the output moves, so a level
    # below half the swing is its last crossing before 80 % (at 50 % itself, ngspice
    # found no last crossing of 48 % in one run)
    set block [expr {$level < 0.5 ? "waveform_early" : "waveform_level"}]
    lappend lines [ancor::deck::fill delay_measures $block [list LANE $lane NAME $name\
      INDEX $index OUT [string tolower $out] LEVEL [format %.6g $volts] OUT_EDGE $out_edge\
      RESULTS $results]]
    if {$index == $timed + 1} {
      lappend lines [ancor::deck::fill delay_measures waveform_first [list LANE $lane NAME $name]]
    }
    lappend lines $clear
  }
  # before its first level the output is pulled by the input's coupling: samples in time
  for {set index 0} {$index <= $timed} {incr index} {
    lappend lines [ancor::deck::fill delay_measures waveform_timed [list LANE $lane NAME $name\
      INDEX $index FRACTION [format %.6g [expr {double($index) / ($timed + 1)}]]\
      EDGE $edge RESULTS $results]] $clear
  }
  return $lines
}

# Measures of a constraint lane's trial and its result line. The trial is judged by
# the planner (ancor::bisect::outcome).
proc ancor::session::check_lines {state lane testbench results} {
  set vdd [dict get $state corner vdd]
  set levels [dict get $state thresholds]
  set check [dict get $testbench check]
  switch -- [lindex $check 0] {
    capture {
      lassign $check kind out edge trigger trigger_edge
      set lines [list [ancor::deck::fill constraint_trial capture [list LANE $lane\
        TRIGGER [string tolower $trigger] TRIGGER_EDGE $trigger_edge\
        IN_LEVEL [format %.6g [expr {[dict get $levels input] * $vdd}]]\
        OUT [string tolower $out] OUT_EDGE $edge\
        OUT_LEVEL [format %.6g [expr {[dict get $levels output] * $vdd}]]]]]
    }
    stand {
      lassign $check kind out level
      set values [list LANE $lane OUT [string tolower $out] FROM trial]
      if {$level} {
        set lines [list [ancor::deck::fill constraint_trial stand_high $values]]
      } else {
        set lines [list [ancor::deck::fill constraint_trial stand_low [concat $values [list VDD $vdd]]]]
      }
    }
    follow {
      # the lowest level, as of an output that stands high
      lassign $check kind out level
      if {$level} {
        error "ancor: check '$check': an output that follows a pulse up is not built"
      }
      set lines [list [ancor::deck::fill constraint_trial stand_high [list LANE $lane OUT [string tolower $out] FROM trial]]]
    }
    stand_from {
      lassign $check kind out level trigger trigger_edge
      if {$level} {
        error "ancor: check '$check': an output that stands high from a crossing is not built"
      }
      set lines [list [ancor::deck::fill constraint_trial stand_from_low [list LANE $lane\
        OUT [string tolower $out] TRIGGER [string tolower $trigger] TRIGGER_EDGE $trigger_edge\
        IN_LEVEL [format %.6g [expr {[dict get $levels input] * $vdd}]] VDD $vdd]]]
    }
    default {
      error "ancor: unknown check '$check'"
    }
  }
  lappend lines [ancor::deck::fill constraint_trial result [list LANE $lane RESULTS $results]]
  return $lines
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

# What a lane simulates at a run. A constraint lane runs its pass's trials in order,
# and an idle run is put away: its edges past the run's end and its trial phase empty.
proc ancor::session::lane_info {state lane run} {
  lassign [dict get $state lanes $lane] group_id
  set group [dict get $state groups $group_id]
  if {[dict get $group kind] eq "delay"} {
    lassign [lane_point $state $lane $run] slew load
    return [dict create kind delay slew $slew load $load]
  }
  set trials [dict get $state trials $lane]
  set away 0
  if {$run < [llength $trials]} {
    set trial [lindex $trials $run]
    set point [dict get $trial point]
    set offset [dict get $trial offset]
  } else {
    set point [lmap axis [dict get $group axes] {lindex $axis 0}]
    set offset $ancor::bisect::reference_offset
    set away 1
  }
  set related [expr {[lindex $point 0] * 1e-9}]
  set constrained [expr {[llength $point] > 1 ? [lindex $point 1] * 1e-9 : $related}]
  return [dict create kind constraint related $related constrained $constrained\
            offset $offset load $ancor::bisect::load away $away]
}

# Grid points are in library units (ns, pF)
proc ancor::session::si {point} {
  lassign $point slew load
  return [list [expr {$slew * 1e-9}] [expr {$load * 1e-12}]]
}

# Assign the next points and trials to every lane; returns the run count (0 when all
# groups are finished)
proc ancor::session::assign {stateVar} {
  upvar 1 $stateVar state
  set runs 0
  set waiting {}
  dict for {group_id group} [dict get $state groups] {
    set open [expr {[dict get $group status] eq "open"}]
    if {[dict get $group kind] eq "constraint"} {
      set lists [expr {$open ? [constraint_trials group] : {}}]
      dict set state groups $group_id $group
      dict for {lane record} [dict get $state lanes] {
        lassign $record lane_group index
        if {$lane_group eq $group_id} {
          dict set state trials $lane [lindex $lists $index]
          if {[llength [lindex $lists $index]]} {
            dict set waiting [turn_of $state $lane] 1
          }
        }
      }
      continue
    }
    set points {}
    if {$open} {
      set needed [ancor::grid::points_needed [dict get $group plan]]
      lappend needed {*}[ancor::ccs::extra_points $group]
      foreach point $needed {
        if {![dict exists $group merged [ancor::grid::key {*}$point]]} {
          lappend points $point
        }
      }
      set points [lsort -command [list ancor::session::compare_need] [lsort -unique $points]]
    }
    dict set state groups $group_id pending $points
    dict for {lane record} [dict get $state lanes] {
      if {[lindex $record 0] eq $group_id} {
        dict set state assigned $lane $points
        set runs [expr {max($runs, [llength $points])}]
      }
    }
  }

  # A pass takes one turn: the main circuit's lanes, or one held lane with the rest of
  # its circuit put away, the turns going round while more than one has trials. A held
  # lane has a turn of its own because its trial phase follows those of the lanes before
  # it, and its state, which moves from its .ic on, must meet the trial at the same time
  # in every run. Lanes out of turn keep their searches for a later pass.
  if {[dict size $waiting]} {
    dict set state turn [next_turn [turns $state] [dict keys $waiting] [dict get $state turn]]
  }
  dict for {lane record} [dict get $state lanes] {
    if {[turn_of $state $lane] ne [dict get $state turn]} {
      dict set state trials $lane {}
    }
  }
  dict for {lane record} [active_lanes $state] {
    if {[dict exists $state trials $lane]} {
      set runs [expr {max($runs, [llength [dict get $state trials $lane]])}]
    }
  }
  dict set state runs $runs
  return $runs
}

# A lane's turn: "main" for a lane of the main circuit, the lane itself for a held one
proc ancor::session::turn_of {state lane} {
  return [expr {[circuit_of $state $lane] eq "main" ? "main" : $lane}]
}

# Every turn of a session in its order: the main circuit, then the held lanes
proc ancor::session::turns {state} {
  set turns main
  dict for {lane record} [dict get $state lanes] {
    if {[circuit_of $state $lane] ne "main"} {
      lappend turns $lane
    }
  }
  return $turns
}

# The turn after LAST in the order of TURNS, among those WAITING
proc ancor::session::next_turn {turns waiting last} {
  set start [lsearch -exact $turns $last]
  set count [llength $turns]
  for {set step 1} {$step <= $count} {incr step} {
    set turn [lindex $turns [expr {($start + $step) % $count}]]
    if {$turn in $waiting} {
      return $turn
    }
  }
  error "ancor: no turn of [join $turns {, }] is waiting"
}

# The circuit that holds a lane: "held" for a start after the history, whose .ic lines
# need a circuit of their own, and "main" for every other lane
proc ancor::session::circuit_of {state lane} {
  return [expr {[dict exists $state circuits $lane] ? [dict get $state circuits $lane] : "main"}]
}

# The circuit whose lanes run in this pass: the main one, or the held one in a held
# lane's turn
proc ancor::session::active_circuit {state} {
  set turn [expr {[dict exists $state turn] ? [dict get $state turn] : "main"}]
  return [expr {$turn eq "main" ? "main" : "held"}]
}

proc ancor::session::active_lanes {state} {
  set active [active_circuit $state]
  return [dict filter [dict get $state lanes] script {lane record} {
    expr {[circuit_of $state $lane] eq $active}
  }]
}

# Trials of a constraint group for the next pass, one list a side state: the searches
# that its grid needs are started, and each search's next trials follow the reference
# trial that it needs, when that is not known yet
proc ancor::session::constraint_trials {groupVar} {
  upvar 1 $groupVar group
  # A held start that skips the last check points of a level completes the level with no
  # trial to run, so the group is judged again until it has trials, ends or stalls.
  while 1 {
    start_jobs group
    set lists [trial_lists $group]
    if {[llength [concat {*}$lists]] || [dict get $group status] ne "open"} {
      return $lists
    }
    set before [list [dict size [dict get $group merged]] [dict get $group plan level]]
    set group [judge group]
    if {[dict get $group status] ne "open"} {
      return $lists
    }
    if {[list [dict size [dict get $group merged]] [dict get $group plan level]] eq $before} {
      dict set group status failed
      dict set group reason "no search is left to run and the grid of level [dict get $group plan level] is incomplete"
      return $lists
    }
  }
}

# Each side state's trials of the next pass: the reference trials that its searches
# still need, then the searches' next steps
proc ancor::session::trial_lists {group} {
  set type [trial_type $group]
  set lists {}
  set index 0
  foreach testbench [dict get $group testbenches] {
    set trials {}
    set planned {}
    dict for {key job} [dict get $group jobs $index] {
      set point [dict get $job point]
      set reference [reference_key $group $testbench $point]
      if {$reference ne "" && ![dict exists $group references $index $reference]
          && $reference ni $planned} {
        lappend trials [dict create kind reference key $key step reference point $point\
                          offset $ancor::bisect::reference_offset reference $reference]
        lappend planned $reference
      }
      foreach next [ancor::bisect::next_trials $job $type] {
        lassign $next step offset
        lappend trials [dict create kind search key $key step $step point $point offset $offset\
                          reference $reference]
      }
    }
    lappend lists $trials
    incr index
  }
  return $lists
}

# The reference of a capture trial is the same trial with the constrained edge 2 ns
# away. Its delay moves only with the slew of the pin that triggers it, so it is run
# once for each side state and slew of that pin: the clock for flops and clock gates,
# D for a latch's setup. A trial that checks a standing output needs none.
proc ancor::session::reference_key {group testbench point} {
  set check [dict get $testbench check]
  if {[lindex $check 0] ne "capture"} {
    return ""
  }
  set trigger [lindex $check 3]
  set axis [expr {[llength $point] > 1 && $trigger eq [dict get $group pin]
                  && $trigger ne [dict get $group related] ? 1 : 0}]
  return "$trigger [format %.6g [lindex $point $axis]]"
}

# Searches that the grid needs, one a point and side state, each centred on its
# prediction. The first search of a table finds its first kit point alone. A later
# start of a side state searches a point once its operating-point start has found it,
# from that search's last bracket, and a check point only where it raised an end of
# the check point's interval.
proc ancor::session::start_jobs {groupVar} {
  upvar 1 $groupVar group
  set count [llength [dict get $group testbenches]]
  if {[dict exists $group bench_jobs]} {
    set needed [lmap job [dict get $group bench_jobs] {lindex $job 0}]
    set centers [lmap job [dict get $group bench_jobs] {lindex $job 1}]
  } else {
    set plan [dict get $group plan]
    set needed [lsort -unique [ancor::grid::points_needed $plan]]
  }
  for {set index 0} {$index < $count} {incr index} {
    set found [expr {[dict exists $group found $index] ? [dict get $group found $index] : {}}]
    set partner [ancor::history::partner $group $index]
    if {$partner ne ""} {
      set partner_found [expr {[dict exists $group found $partner] ? [dict get $group found $partner] : {}}]
      foreach point $needed {
        set key [ancor::grid::key {*}$point]
        if {[dict exists $found $key] || [dict exists $group jobs $index $key]
            || [dict exists $group skipped $index $key] || ![dict exists $partner_found $key]} {
          continue
        }
        if {![dict exists $group bench_jobs]} {
          set ends [check_ends $plan $point]
          if {[llength $ends]} {
            set searches [ancor::history::searches_check $ends $found $partner_found]
            if {$searches eq ""} {
              continue
            }
            if {!$searches} {
              dict set group skipped $index $key 1
              continue
            }
          }
        }
        lassign [dict get $partner_found $key] value low
        set search [ancor::bisect::job $point $value]
        dict set search low [list $low {} {}]
        dict set search high [list $value {} {}]
        dict set group jobs $index $key $search
      }
      continue
    }
    if {[dict exists $group bench_jobs]} {
      if {![dict exists $group started $index]} {
        foreach point $needed center $centers {
          dict set group jobs $index [ancor::grid::key {*}$point] [ancor::bisect::job $point $center]
        }
        dict set group started $index 1
      }
      continue
    }
    foreach point $needed {
      set key [ancor::grid::key {*}$point]
      if {[dict exists $found $key] || [dict exists $group jobs $index $key]} {
        continue
      }
      if {![dict size $found]} {
        if {[dict size [dict get $group jobs $index]]} {
          break
        }
        set first [lmap axis [dict get $plan axes] {lindex $axis 0}]
        dict set group jobs $index [ancor::grid::key {*}$first]\
          [ancor::bisect::job $first [dict get $group seed]]
        break
      }
      set center [prediction $plan [dict get $group raw $index] $point [dict get $group table]]
      if {$center ne ""} {
        dict set group jobs $index $key [ancor::bisect::job $point $center]
      }
    }
  }
}

# Keys of the ends of the interval that a check point lies in, or {} for an index point
proc ancor::session::check_ends {plan point} {
  set axes [dict get $plan axes]
  set checks [dict get $plan checks]
  set axis 0
  foreach coordinate $point {
    if {[ancor::grid::member [lindex $checks $axis] $coordinate]} {
      lassign [ancor::grid::locate [lindex $axes $axis] $coordinate] interval
      return [lmap end [list $interval [expr {$interval + 1}]] {
        ancor::grid::key {*}[lreplace $point $axis $axis [lindex $axes $axis $end]]
      }]
    }
    incr axis
  }
  return {}
}

# Prediction of a point from the values found so far (key -> table -> value): a check
# point takes the interpolation of its interval's ends once both are found and waits
# until then; any other point takes its nearest found point.
proc ancor::session::prediction {plan found point table} {
  set axes [dict get $plan axes]
  set checks [dict get $plan checks]
  set axis 0
  foreach coordinate $point {
    if {[ancor::grid::member [lindex $checks $axis] $coordinate]} {
      lassign [ancor::grid::locate [lindex $axes $axis] $coordinate] interval fraction
      set ends {}
      foreach end [list $interval [expr {$interval + 1}]] {
        set end_point [lreplace $point $axis $axis [lindex $axes $axis $end]]
        set end_key [ancor::grid::key {*}$end_point]
        if {![dict exists $found $end_key]} {
          return ""
        }
        lappend ends [dict get $found $end_key $table]
      }
      lassign $ends low high
      return [expr {$low + $fraction * ($high - $low)}]
    }
    incr axis
  }
  set best ""
  dict for {key values} $found {
    set distance 0
    foreach a $point b [split $key ,] {
      set distance [expr {$distance + abs(log($a) - log($b))}]
    }
    if {$best eq "" || $distance < [lindex $best 0]} {
      set best [list $distance [dict get $values $table]]
    }
  }
  return [lindex $best 1]
}

proc ancor::session::compare_need {a b} {
  set difference [expr {[need {*}[si $a]] - [need {*}[si $b]]}]
  return [expr {$difference < 0 ? -1 : ($difference > 0 ? 1 : 0)}]
}

# Result lines of a pass, fields by name: "R RUN LANE cell_rise=VALUE ..." of a delay
# lane, "W RUN LANE NAME K TIME CURRENT" of a waveform sample (waveform_lines) and
# "C RUN LANE offset=T figure=F final=V" of a trial. A delay lane's values follow its
# measures; a waveform's value is its list of {time current} samples, or "missing".
proc ancor::session::parse_results {state text} {
  set parsed {}
  set measured {}
  set samples {}
  set line_number 0
  foreach line [split $text \n] {
    incr line_number
    if {[string trim $line] eq ""} {
      continue
    }
    set words [split [string trim $line]]
    set lane [lindex $words 2]
    if {[lindex $words 0] ni {R C W} || ![dict exists $state lanes $lane]} {
      error "ancor: garbled result line $line_number: '$line'"
    }
    set run [lindex $words 1]
    if {![string is integer -strict $run] || $run < 0 || $run >= [dict get $state runs]} {
      error "ancor: lane $lane: garbled result line $line_number: '$line'"
    }
    set testbench [lane_testbench $state $lane]
    switch -- [lindex $words 0] {
      C {
        set values {}
        foreach name {offset figure final} field [lrange $words 3 end] {
          if {![regexp "^$name=(.*)\$" $field -> value] || ![string is double -strict $value]} {
            error "ancor: lane $lane: garbled result line $line_number: '$line'"
          }
          lappend values $value
        }
        if {![dict exists $testbench trial] || [llength $words] != 6} {
          error "ancor: lane $lane: garbled result line $line_number: '$line'"
        }
        dict set parsed $lane $run $values
      }
      W {
        # echo leaves a missing value empty, and a trailing one is trimmed away
        while {[llength $words] >= 5 && [llength $words] < 7} {
          lappend words ""
        }
        lassign $words kind run lane name index time current
        set names [lmap measure [waveforms $testbench] {lindex $measure 1}]
        if {$name ni $names || ![string is integer -strict $index] || $index < 0
            || $index > [ancor::ccs::sample_count] - 1 || [llength $words] != 7
            || [dict exists $samples $lane $run $name $index]} {
          error "ancor: lane $lane: garbled result line $line_number: '$line'"
        }
        foreach value [list $time $current] {
          if {$value ne "" && ![string is double -strict $value]} {
            error "ancor: lane $lane: garbled value '$value' in result line $line_number"
          }
        }
        dict set samples $lane $run $name $index [list $time $current]
      }
      R {
        set measures [scalar_measures $testbench]
        set values {}
        set index 0
        foreach measure $measures {
          set field [lindex $words [expr {3 + $index}]]
          set name [lindex $measure 1]=
          if {[string first $name $field] != 0} {
            error "ancor: lane $lane: garbled result line $line_number: '$line'"
          }
          set value [string range $field [string length $name] end]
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
        dict set measured $lane $run $values
      }
    }
  }
  # waveforms in their measures' places
  dict for {lane runs} $measured {
    set testbench [lane_testbench $state $lane]
    if {![llength [waveforms $testbench]]} {
      continue
    }
    dict for {run values} $runs {
      set full {}
      set index 0
      foreach measure [dict get $testbench measures] {
        if {[lindex $measure 0] ne "waveform"} {
          lappend full [lindex $values $index]
          incr index
          continue
        }
        lappend full [waveform_value $samples $lane $run [lindex $measure 1]]
      }
      dict set parsed $lane $run $full
    }
  }
  return $parsed
}

# Samples of one waveform in order, or "missing" when one is not there or has no value
proc ancor::session::waveform_value {samples lane run name} {
  set wave {}
  for {set index 0} {$index < [ancor::ccs::sample_count]} {incr index} {
    if {![dict exists $samples $lane $run $name $index]} {
      return missing
    }
    lassign [dict get $samples $lane $run $name $index] time current
    if {$time eq "" || $current eq ""} {
      return missing
    }
    lappend wave [list $time $current]
  }
  return $wave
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
  dict for {lane record} [active_lanes $state] {
    lassign $record group_id testbench_index
    set group [dict get $state groups $group_id]
    set kind [group_kind $group]
    incr total [dict get $state runs]
    if {$kind eq "constraint"} {
      incr busy [llength [dict get $state trials $lane]]
    } else {
      incr busy [llength [dict get $state assigned $lane]]
    }
    if {[dict get $group status] ne "open"} {
      continue
    }
    if {$kind eq "constraint"} {
      absorb_trials state $lane $parsed
      continue
    }
    set measures [dict get [lane_testbench $state $lane] measures]
    set run 0
    foreach point [dict get $state assigned $lane] {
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
        if {[lindex $measure 0] eq "waveform"} {
          dict set state groups $group_id waves $testbench_index $key [lindex $measure 1] $value
          continue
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
    if {[dict get $group status] eq "open"} {
      dict set state groups $group_id [judge group]
    }
  }
}

# A group's points merged over its side states and starts, and its grid refined once
# every point of the level is found
proc ancor::session::judge {groupVar} {
  upvar 1 $groupVar group
  set testbench_count [llength [dict get $group testbenches]]
  set keys {}
  for {set index 0} {$index < $testbench_count} {incr index} {
    if {[dict exists $group raw $index]} {
      lappend keys {*}[dict keys [dict get $group raw $index]]
    }
  }
  foreach key [lsort -unique $keys] {
    if {[dict exists $group merged $key]} {
      continue
    }
    # a table's quantities need every side state and start that searches the point,
    # a pin's charge those that move it
    set quantities {}
    set complete 1
    set searched 0
    for {set index 0} {$index < $testbench_count} {incr index} {
      if {[dict exists $group skipped $index $key]} {
        continue
      }
      if {![dict exists $group raw $index $key]} {
        set complete 0
        break
      }
      incr searched
      dict for {quantity value} [dict get $group raw $index $key] {
        dict lappend quantities $quantity $value
      }
    }
    if {!$complete} {
      continue
    }
    set merged {}
    dict for {quantity values} $quantities {
      if {![string match *.* $quantity] && [llength $values] != $searched} {
        dict set group status failed
        dict set group reason "$quantity measured in [llength $values] of $searched side states at ($key)"
        return $group
      }
      dict set merged $quantity [ancor::arcs::worst $values]
    }
    dict set group merged $key $merged
  }

  if {[group_kind $group] eq "constraint"} {
    dict for {index jobs} [dict get $group jobs] {
      if {[dict size $jobs]} {
        return $group
      }
    }
    foreach point [ancor::grid::points_needed [dict get $group plan]] {
      if {![dict exists $group merged [ancor::grid::key {*}$point]]} {
        return $group
      }
    }
  }
  set plan [ancor::grid::refine [dict get $group plan] [dict get $group merged] [dict get $group tables]\
              [side_results $group]]
  dict set group plan $plan
  switch -- [dict get $plan state] {
    open {
      if {[dict exists $group skipped]} {
        unskip group
      }
    }
    done {
      dict set group status done
    }
    missed {
      dict set group status missed
      dict set group reason "grid still misses after [dict get $plan level] levels:\
                             [format_worst [dict get $plan worst]]"
    }
  }
  return $group
}

# Each side state's values, the larger of its starts at every merged point, one results
# dict a side state; none for a table of one side state
proc ancor::session::side_results {group} {
  if {![dict exists $group sides] || [dict get $group sides] < 2} {
    return {}
  }
  set table [dict get $group table]
  set sides {}
  for {set side 0} {$side < [dict get $group sides]} {incr side} {
    set results {}
    dict for {key merged} [dict get $group merged] {
      set values {}
      set index 0
      foreach testbench [dict get $group testbenches] {
        if {[dict get $testbench side] == $side && [dict exists $group raw $index $key]
            && ![dict exists $group skipped $index $key]} {
          lappend values [dict get $group raw $index $key $table]
        }
        incr index
      }
      dict set results $key $table [ancor::arcs::worst $values]
    }
    lappend sides $results
  }
  return $sides
}

# A check point that a later start skipped and the grid took as an index point is
# searched from that start too, and merged again
proc ancor::session::unskip {groupVar} {
  upvar 1 $groupVar group
  # keys hold six digits, so points are compared by key
  set indexed [lmap point [ancor::grid::product {*}[dict get $group plan axes]] {ancor::grid::key {*}$point}]
  dict for {index keys} [dict get $group skipped] {
    dict for {key flag} $keys {
      if {$key in $indexed} {
        dict unset group skipped $index $key
        dict unset group merged $key
      }
    }
  }
}

# A probe's search whose last bracket flipped is scanned, and so is every other search
# at its point, finished or not, so that their values compare like with like. A
# finished search is kept until its group ends, to be scanned when another flips.
proc ancor::session::scanned {groupVar index key job} {
  upvar 1 $groupVar group
  set stage [dict get $job stage]
  if {$stage eq "failed" && [dict exists $job flipped]} {
    if {![dict exists $group scanning $key]} {
      dict set group scanning $key 1
      dict for {other jobs} [dict get $group finished] {
        if {$other != $index && [dict exists $jobs $key]} {
          dict set group jobs $other $key [ancor::bisect::start_scan [dict get $jobs $key]]
          dict unset group finished $other $key
          dict unset group found $other $key
          dict unset group raw $other $key
          dict unset group merged $key
        }
      }
    }
    return [ancor::bisect::start_scan $job]
  }
  if {$stage eq "done"} {
    if {[dict exists $group scanning $key] && ![dict exists $job scan_start]} {
      return [ancor::bisect::start_scan $job]
    }
    dict set group finished $index $key $job
  }
  return $job
}

# Judge the trials of one constraint lane and advance its searches
proc ancor::session::absorb_trials {stateVar lane parsed} {
  upvar 1 $stateVar state
  lassign [dict get $state lanes $lane] group_id index
  set group [dict get $state groups $group_id]
  set testbench [lane_testbench $state $lane]
  set check [dict get $testbench check]
  set vdd [dict get $state corner vdd]
  set type [trial_type $group]
  set pass [dict get $state pass]
  set records {}
  set run 0
  foreach trial [dict get $state trials $lane] {
    set where "[dict get $trial step] trial at ([dict get $trial key]), run $run of pass $pass"
    if {![dict exists $parsed $lane $run]} {
      fail_group state $group_id "lane $lane: no record of the $where"
      return
    }
    lassign [dict get $parsed $lane $run] offset figure final
    set planned [dict get $trial offset]
    if {abs($offset - $planned) > 1e-5 * abs($planned) + 1e-16} {
      fail_group state $group_id "lane $lane: the $where reports an offset of $offset s, not $planned s"
      return
    }
    if {[dict get $trial kind] eq "reference"} {
      lassign [ancor::bisect::outcome $check $vdd "" $figure $final] passed
      if {!$passed} {
        fail_group state $group_id "lane $lane: the $where, with the constrained edge 2 ns away, fails"
        return
      }
      dict set group references $index [dict get $trial reference] $figure
      dict incr group reference_trials
    } else {
      dict lappend records [dict get $trial key] [list [dict get $trial step] $planned $figure $final\
                                                     [dict get $trial reference]]
    }
    incr run
  }
  dict for {key list} $records {
    set outcomes {}
    foreach record $list {
      lassign $record step offset figure final reference
      set value [expr {$reference eq "" ? "" : [dict get $group references $index $reference]}]
      lassign [ancor::bisect::outcome $check $vdd $value $figure $final] passed measure
      lappend outcomes [list $step $offset $passed $measure]
    }
    set job [ancor::bisect::advance [dict get $group jobs $index $key] $type $outcomes]
    if {[dict exists $group scan]} {
      set job [scanned group $index $key $job]
    }
    switch -- [dict get $job stage] {
      done {
        dict set group raw $index $key [dict get $group table] [dict get $job value]
        dict set group found $index $key [list [dict get $job value] [lindex [dict get $job low] 0]\
                                            [dict get $job trials]]
        dict unset group jobs $index $key
      }
      failed {
        dict set state groups $group_id $group
        fail_group state $group_id "lane $lane: point ($key) did not converge: [dict get $job reason]"
        return
      }
      default {
        dict set group jobs $index $key $job
      }
    }
  }
  dict set state groups $group_id $group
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
  if {[dict exists $state resolution]} {
    ancor::bisect::use_resolution [dict get $state resolution]
  }
  # A copied session folder must write its own files, never those of the folder that
  # it was copied from, whose path the state holds.
  dict set state folder [file normalize $folder]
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
  if {[catch {parse_results $state $text} message]} {
    dict set state error $message
    set parsed {}
    dict for {group_id group} [dict get $state groups] {
      fail_group state $group_id $message
    }
  } else {
    set parsed $message
  }
  absorb state $parsed
  set next [expr {$pass + 1}]
  dict set state pass $next
  set runs [assign state]
  if {$runs > 0} {
    write_file [file join $folder pass_$next.cir] [pass_deck $state $next]
  } else {
    dict set state finished 1
    write_file [file join $folder pass_$next.cir] [ancor::deck::fill pass end [list SESSION [dict get $state name]]]\n
  }
  save $state
}

# The circuit of a session or a standalone deck: models, lanes, cells and control
proc ancor::session::circuit_text {title corner lanes subcircuits control} {
  variable options
  return [ancor::deck::fill circuit "" [list TITLE $title\
            MODELS [join [ancor::netlist::models $corner] \n] OPTIONS $options\
            LANES [join $lanes \n] SUBCIRCUITS [join $subcircuits \n] CONTROL $control]]\n
}

# Build a session's folder: circuit deck, state and first pass. A session whose lanes
# start from a settling run gets its circuit once that run has ended (see run_all), so
# that the settling runs of many sessions go side by side.
proc ancor::session::create {name folder corner groups {max_step ""}} {
  file delete -force $folder
  file mkdir $folder
  set folder [file normalize $folder]
  lassign [new_state $name $folder $corner $groups $max_step 0] state lanes subcircuits held
  if {[dict exists $state settling]} {
    write_file [file join $folder lanes.tcl] [list $lanes $held $subcircuits]
  } else {
    write_circuits $state $lanes $held $subcircuits
  }
  write_file [file join $folder .spiceinit] $ancor::session::spiceinit
  write_file [file join $folder pass_1.cir] [pass_deck $state 1]
  save $state
  return $folder
}

proc ancor::session::write_circuits {state lanes held subcircuits} {
  set folder [dict get $state folder]
  set name [dict get $state name]
  set corner [dict get $state corner]
  set control [list "source [file join $folder pass_1.cir]"]
  if {[llength $held]} {
    # the held starts' lanes carry an .ic on every node, so they get a circuit of their own
    write_file [file join $folder held.cir] [circuit_text "session $name, held starts" $corner $held\
                                               $subcircuits ""]
    set control [linsert $control 0 "source [file join $folder held.cir]"]
  }
  write_file [file join $folder circuit.cir] [circuit_text "session $name" $corner $lanes\
                                                $subcircuits [join $control \n]]
}

# A session's circuit once its settling run has ended with STATUS: 1, or 0 when the
# run failed, its tables failed with it and nothing left to run
proc ancor::session::settled {folder status} {
  set state [load $folder]
  lassign [dict get $state settling] readings names
  set channel [open [file join $folder lanes.tcl]]
  lassign [read $channel] lanes held subcircuits
  close $channel
  dict unset state settling
  if {[catch {ancor::settle::lines $folder $readings $names $status} lines]} {
    dict for {group_id group} [dict get $state groups] {
      fail_group state $group_id "lanes [join $names {, }]: [regsub {^ancor: } $lines {}]"
    }
    dict set state finished 1
    save $state
    return 0
  }
  set circuits [dict create main $lanes held $held]
  add_start_lines state circuits $lines
  write_circuits $state [dict get $circuits main] [dict get $circuits held] $subcircuits
  save $state
  return 1
}

# ngspice prints the initial solution of every run that has a nodeset or an .ic unless
# told not to
proc ancor::session::add_start_lines {stateVar circuitsVar lines} {
  upvar 1 $stateVar state $circuitsVar circuits
  set started {}
  dict for {lane lane_lines} $lines {
    dict lappend started [circuit_of $state $lane] {*}$lane_lines
  }
  dict for {circuit circuit_lines} $started {
    dict lappend circuits $circuit ".options noinit" {*}$circuit_lines
  }
}

# State of a new session with its first pass assigned: {state lanes subcircuits}
proc ancor::session::new_state {name folder corner groups max_step {settle_now 1}} {
  variable bound
  if {$max_step eq ""} {
    set max_step $ancor::session::max_step
  }
  set levels [thresholds]
  use_thresholds $levels
  set state [dict create name $name folder $folder corner $corner thresholds $levels\
               resolution [ancor::bisect::resolution]\
               max_step $max_step pass 1 runs 0 run_count 0 lane_runs 0 busy_lane_runs 0\
               groups {} lanes {} circuits {} turn main assigned {} trials {} finished 0]
  set lanes {main {} held {}}
  set settling {}
  set subcircuits {}
  set lane_index 1
  foreach group $groups {
    set group_id [dict get $group id]
    dict set group status open
    dict set group merged {}
    dict set group raw {}
    if {[group_kind $group] eq "constraint"} {
      if {[dict exists $group bench_jobs]} {
        dict set group plan [ancor::grid::point_plan [lmap job [dict get $group bench_jobs] {lindex $job 0}]]
      } else {
        dict set group plan [ancor::grid::new_plan [dict get $group axes] $ancor::bisect::bound]
      }
      dict set group started {}
      dict set group skipped {}
      dict set group jobs [dict create]
      dict set group references [dict create]
      dict set group found [dict create]
      dict set group reference_trials 0
      dict set group finished [dict create]
      for {set index 0} {$index < [llength [dict get $group testbenches]]} {incr index} {
        dict set group jobs $index {}
      }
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
      set circuit main
      if {[ancor::history::hold $testbench] ne ""} {
        set circuit held
        dict set state circuits $lane held
      }
      dict lappend lanes $circuit [lane_netlist $lane $group $testbench $corner [dict get $group subcircuit]]
      if {[dict exists $testbench history]} {
        lappend settling [list $lane $group $testbench]
      }
      incr testbench_index
      incr lane_index
    }
  }
  # a session whose state could not be settled runs nothing and fails its tables
  if {[llength $settling]} {
    set names [lmap item $settling {lindex $item 0}]
    set failed [catch {ancor::settle::write_deck $folder $corner $settling} readings]
    if {!$failed && !$settle_now} {
      dict set state settling [list $readings $names]
    } elseif {!$failed} {
      set failed [catch {
        ancor::settle::lines $folder $readings $names [run_one [file join $folder settle] settle.cir settle.log]
      } readings]
      if {!$failed} {
        add_start_lines state lanes $readings
      }
    }
    if {$failed} {
      dict for {group_id group} [dict get $state groups] {
        fail_group state $group_id "lanes [join $names {, }]: [regsub {^ancor: } $readings {}]"
      }
    }
  }
  dict set state idle_point {0.01 0.0005}
  foreach group $groups {
    if {[group_kind $group] eq "delay"} {
      dict set state idle_point [lmap axis [dict get $group axes] {lindex $axis 0}]
      break
    }
  }
  assign state
  return [list $state [dict get $lanes main] [dict values $subcircuits] [dict get $lanes held]]
}

# Every ngspice process starts here, in the background, one thread, in FOLDER, with
# its output in LOG and its CPU time in cpu.txt; progress lines are printed as they come
proc ancor::session::start {folder {deck circuit.cir} {log session.log}} {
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
  set log [open [file join $folder $log] w]
  set here [pwd]
  cd $folder
  set failed [catch {open "|[list {*}$time_command -f {%U %S %e} -o [file join $folder cpu.txt]\
                              {*}[auto_execok $ngspice] -b $deck] < /dev/null 2>@1" r} channel]
  cd $here
  if {$failed} {
    close $log
    error "ancor: ngspice could not start in $folder: $channel"
  }
  chan configure $channel -blocking 0 -buffering line
  set running($folder) [dict create channel $channel log $log printed 0 done 0]
  chan event $channel readable [list ancor::session::read_output $folder]
}

# Run one ngspice deck to its end: its exit status, ok or the error
proc ancor::session::run_one {folder deck log} {
  variable running
  set folder [file normalize $folder]
  start $folder $deck $log
  while {![dict get $running($folder) done]} {
    vwait ::ancor::session::finished
  }
  return [dict get $running($folder) status]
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

# Run the sessions side by side, at most LIMIT ngspice processes at a time, and return
# their final states. A session that waits for its settling run takes its slot with
# that run and keeps it for its own. DONE, when given, is called with each session's
# final state as it ends, so a build stopped part-way keeps the sessions that ended.
proc ancor::session::run_all {folders {limit 0} {done ""}} {
  variable running
  if {$limit <= 0} {
    set limit [llength $folders]
  }
  set waiting $folders
  set active {}
  set states {}
  while {[llength $waiting] || [dict size $active]} {
    while {[llength $waiting] && [dict size $active] < $limit} {
      set folder [lindex $waiting 0]
      set waiting [lrange $waiting 1 end]
      if {[dict exists [load $folder] settling]} {
        start [file join $folder settle] settle.cir settle.log
        dict set active $folder settle
      } else {
        start $folder
        dict set active $folder session
      }
    }
    vwait ::ancor::session::finished
    dict for {folder stage} $active {
      if {$stage eq "settle"} {
        set settle [file join $folder settle]
        if {![dict get $running($settle) done]} {
          continue
        }
        if {[settled $folder [dict get $running($settle) status]]} {
          start $folder
          dict set active $folder session
          continue
        }
      } elseif {![dict get $running($folder) done]} {
        continue
      }
      dict unset active $folder
      dict set states $folder [final_state $folder]
      if {$done ne ""} {
        {*}$done [dict get $states $folder]
      }
    }
  }
  return [lmap folder $folders {dict get $states $folder}]
}

# A session's state once its ngspice has ended: every group failed if the session did
# not finish, with its CPU, reported
proc ancor::session::final_state {folder} {
  variable running
  set state [load $folder]
  if {![dict get $state finished]} {
    set status [expr {[info exists running($folder)] ? [dict get $running($folder) status] : "never started"}]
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
  return $state
}

proc ancor::session::report {state} {
  set lane_runs [dict get $state lane_runs]
  set use [expr {$lane_runs ? 100.0 * [dict get $state busy_lane_runs] / $lane_runs : 0}]
  lassign [dict get $state cpu] user system wall
  set cpu [expr {[string is double -strict $user] ? [format %.2f [expr {$user + $system}]] : "unknown"}]
  ancor::note "[dict get $state name]: [dict get $state run_count] runs in\
               [expr {[dict get $state pass] - 1}] passes, lane use [format %.0f $use] %,\
               CPU $cpu s, wall [expr {$wall eq {} ? {unknown} : $wall}] s"
}
