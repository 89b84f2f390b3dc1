# Receiver charge of clock pins, and the pin capacitance a wire sees through it

namespace eval ancor::receiver {
  # ramp slews (s) of the table, from below the drivers' least, the pin, and its tenths
  # of the delay threshold
  variable slews {0.005e-9 0.01e-9 0.02e-9 0.05e-9 0.1e-9 0.2e-9 0.4e-9 0.7e-9 1.0e-9 1.5e-9 2.0e-9 3.0e-9}
  variable pin CLK
  variable levels 10

  # runs: ramp start and the level held between the edges (s), the time step (the
  # ramp in 400 steps, at least 0.2 ps), and the tail after the falling ramp (s)
  variable start 0.1e-9
  variable hold 1e-9
  variable step 0.2e-12
  variable ramp_steps 400
  variable tail 0.5e-9
  variable options "klu method=gear reltol=1e-4 chgtol=1e-16"

  # the sink capacitance iteration: relative change that ends it, and its count
  variable settle 1e-4
  variable iterations 20
}

# Deck of one cell: its clock pin driven by an ideal ramp at every slew
proc ancor::receiver::deck_text {corner cell} {
  variable slews
  variable pin
  variable levels
  variable start
  variable hold
  variable step
  variable ramp_steps
  variable tail
  variable options
  set vdd [dict get $corner vdd]
  set subcircuit [ancor::netlist::cell $cell [dict get $corner kit]]
  if {$pin ni [ancor::kit::ports $subcircuit]} {
    error "ancor: $cell has no pin $pin"
  }
  set nodes [dict create VPWR vpwr $pin pin]
  foreach port [ancor::kit::ports $subcircuit] {
    if {[dict exists $nodes $port] || $port in {VPB VGND VNB}} {
      continue
    }
    if {[dict exists $ancor::reduce::flop_ties $port]} {
      dict set nodes $port [dict get $ancor::reduce::flop_ties $port]
    } elseif {$port in $ancor::reduce::flop_outputs} {
      dict set nodes $port [string tolower $port]
    } else {
      error "ancor: $cell port $port has no receiver tie"
    }
  }

  set runs {}
  set run 0
  foreach slew $slews {
    set ramp [ancor::session::ramp $slew]
    set risen [expr {$start + $ramp}]
    set fall [expr {$risen + max($hold, 2.0 * $ramp)}]
    set fallen [expr {$fall + $ramp}]
    incr run
    set measures {}
    foreach edge {rise fall} from [list $start $fall] {
      for {set level 1} {$level <= $levels} {incr level} {
        set to [expr {$from + $ramp * 0.5 * $level / $levels}]
        lappend measures [ancor::deck::fill receiver measure [list RUN $run EDGE $edge LEVEL $level\
                            FROM [format %.9g $from] TO [format %.9g $to]]]
      }
    }
    set tick [expr {max($step, $ramp / $ramp_steps)}]
    lappend runs [ancor::deck::fill receiver run [list RUN $run SLEW [format %.6g [expr {$slew * 1e9}]]\
                    RAMP [format %.6g $ramp] START [format %.9g $start] RISEN [format %.9g $risen]\
                    FALL [format %.9g $fall] FALLEN [format %.9g $fallen] VDD $vdd\
                    STEP [format %.6g $tick] STOP [format %.6g [expr {$fallen + $tail}]]\
                    MEASURES [join $measures \n]]]
  }
  set ramp [ancor::session::ramp [lindex $slews 0]]
  return [ancor::deck::fill receiver deck [list CELL $cell PIN $pin CORNER [dict get $corner name]\
            MODELS [join [ancor::netlist::models $corner] \n] OPTIONS $options VDD $vdd\
            START [format %.9g $start] RISEN [format %.9g [expr {$start + $ramp}]]\
            INSTANCE [ancor::netlist::instance r1 $cell $subcircuit $nodes] SUBCIRCUIT $subcircuit\
            RUNS [join $runs \n]]]\n
}

# Charges of a deck, each line R RUN EDGE LEVEL COULOMBS: the capacitance to each
# tenth of the threshold, a dict edge -> slew -> list (F). Every run, edge and level
# must be there once.
proc ancor::receiver::deck_curves {path vdd} {
  variable slews
  variable levels
  if {![file readable $path]} {
    error "ancor: no results $path"
  }
  set charges [dict create]
  set number 0
  foreach line [split [ancor::reduce::file_text $path] \n] {
    incr number
    set words [regexp -all -inline {\S+} $line]
    if {![llength $words]} {
      continue
    }
    lassign $words kind run edge level value
    if {[llength $words] != 5 || $kind ne "R" || ![string is integer -strict $run] || $run < 1
        || $run > [llength $slews] || $edge ni {rise fall} || ![string is integer -strict $level]
        || $level < 1 || $level > $levels || [ancor::reduce::number $value] eq ""} {
      error "ancor: $path:$number: unread line '$line'"
    }
    if {[dict exists $charges $run $edge $level]} {
      error "ancor: $path:$number: run $run, $edge, level $level a second time"
    }
    dict set charges $run $edge $level [expr {abs($value)}]
  }
  set curves [dict create]
  set run 0
  foreach slew $slews {
    incr run
    foreach edge {rise fall} {
      set curve {}
      for {set level 1} {$level <= $levels} {incr level} {
        if {![dict exists $charges $run $edge $level]} {
          error "ancor: $path: run $run gave no $edge charge to level $level"
        }
        set volts [expr {0.5 * $vdd * $level / $levels}]
        lappend curve [expr {[dict get $charges $run $edge $level] / $volts}]
      }
      dict set curves $edge $slew $curve
    }
  }
  return $curves
}

# Receiver table of CELLS at a corner, simulated in FOLDER: cell -> edge -> slew -> curve
proc ancor::receiver::characterise {corner_name cells folder jobs} {
  set corner [ancor::corner_info $corner_name]
  file mkdir $folder
  set folders {}
  foreach cell $cells {
    set deck_folder [file join $folder $cell]
    file delete -force $deck_folder
    file mkdir $deck_folder
    ancor::session::write_file [file join $deck_folder deck.cir] [deck_text $corner $cell]
    lappend folders $deck_folder
  }
  set outcomes [ancor::reduce::run_decks $folders $jobs]
  set table [dict create]
  foreach cell $cells deck_folder $folders {
    set outcome [dict get $outcomes $deck_folder]
    if {[dict get $outcome status] ne "ok"} {
      error "ancor: $deck_folder: ngspice failed ([dict get $outcome status])"
    }
    dict set table $cell [deck_curves [file join $deck_folder results.txt] [dict get $corner vdd]]
  }
  return $table
}

# Table file

proc ancor::receiver::table_text {table header} {
  variable pin
  set lines [list "# $header"\
               "# cell pin edge slew_ns, then the capacitance (fF) to each tenth of the delay threshold"]
  dict for {cell edges} $table {
    dict for {edge curves} $edges {
      dict for {slew curve} $curves {
        set row [list $cell $pin $edge [format %.6g [expr {$slew * 1e9}]]]
        foreach value $curve {
          lappend row [format %.5f [expr {$value * 1e15}]]
        }
        lappend lines [join $row " "]
      }
    }
  }
  return [join $lines \n]\n
}

# A table file: cell -> pin -> edge -> slew -> curve (F), slews in rising order
proc ancor::receiver::read_table {path} {
  variable levels
  if {![file readable $path]} {
    error "ancor: receiver table $path is missing"
  }
  set table [dict create]
  set number 0
  foreach line [split [ancor::reduce::file_text $path] \n] {
    incr number
    set words [regexp -all -inline {\S+} $line]
    if {![llength $words] || [string match #* [lindex $words 0]]} {
      continue
    }
    set curve [lrange $words 4 end]
    lassign $words cell pin edge slew
    if {[llength $curve] != $levels || $edge ni {rise fall} || [ancor::reduce::number $slew] eq ""
        || $slew <= 0} {
      error "ancor: $path:$number: unread line '$line'"
    }
    foreach value $curve {
      if {[ancor::reduce::number $value] eq "" || $value <= 0} {
        error "ancor: $path:$number: '$value' is no capacitance"
      }
    }
    set slew [expr {$slew * 1e-9}]
    if {[dict exists $table $cell $pin $edge $slew]} {
      error "ancor: $path:$number: $cell $pin $edge at [lindex $words 3] ns a second time"
    }
    dict set table $cell $pin $edge $slew [lmap value $curve {expr {$value * 1e-15}}]
  }
  if {![dict size $table]} {
    error "ancor: receiver table $path holds no row"
  }
  dict for {cell pins} $table {
    dict for {pin edges} $pins {
      foreach edge {rise fall} {
        if {![dict exists $edges $edge] || [dict size [dict get $edges $edge]] < 2} {
          error "ancor: $path: $cell $pin has fewer than two $edge slews"
        }
        set sorted [dict create]
        foreach slew [lsort -real [dict keys [dict get $edges $edge]]] {
          dict set sorted $slew [dict get $edges $edge $slew]
        }
        dict set table $cell $pin $edge $sorted
      }
    }
  }
  return $table
}

# Curve of a pin at SLEW, linear between the table's slews. A slew outside them is an
# error.
proc ancor::receiver::curve {table cell pin edge slew} {
  if {![dict exists $table $cell $pin $edge]} {
    error "ancor: the receiver table has no $cell $pin $edge"
  }
  set curves [dict get $table $cell $pin $edge]
  set axis [dict keys $curves]
  set first [lindex $axis 0]
  set last [lindex $axis end]
  if {$slew < $first * (1 - 1e-9) || $slew > $last * (1 + 1e-9)} {
    error [format "ancor: a slew of %.4g ns at %s %s is outside the receiver table (%.4g to %.4g ns)"\
             [expr {$slew * 1e9}] $cell $pin [expr {$first * 1e9}] [expr {$last * 1e9}]]
  }
  set low $first
  foreach high [lrange $axis 1 end] {
    if {$slew <= $high} {
      break
    }
    set low $high
  }
  set share [expr {max(0.0, min(1.0, ($slew - $low) / ($high - $low)))}]
  return [lmap a [dict get $curves $low] b [dict get $curves $high] {expr {$a + ($b - $a) * $share}}]
}

# Capacitance that a wire of time constant TAU sees at the pin, for the delay
# threshold, when the pin moves at SLEW: the charge of each tenth of the way to the
# threshold, weighted by exp(-(t50 - t) / TAU) at its middle, over the swing so
# weighted. A slow wire (TAU long) sees the charge to the threshold; a fast one
# sees the capacitance just below it, where the pin's first stage switches.
proc ancor::receiver::capacitance {curve slew tau} {
  if {$tau <= 0} {
    error "ancor: a wire time constant of $tau s"
  }
  set count [llength $curve]
  set half [expr {[ancor::session::ramp $slew] / 2.0}]
  set charge 0.0
  set weighted 0.0
  set swing 0.0
  set level 0
  foreach value $curve {
    incr level
    set reached [expr {$value * $level / double($count)}]
    # weighed against the last tenth, which a fast wire alone would leave
    set weight [expr {exp(-$half * ($count - $level) / $count / $tau)}]
    set weighted [expr {$weighted + ($reached - $charge) * $weight}]
    set swing [expr {$swing + $weight / $count}]
    set charge $reached
  }
  return [expr {$weighted / $swing}]
}
