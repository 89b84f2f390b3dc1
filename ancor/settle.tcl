# Settled start of constraint trials: the operating point of each side state

namespace eval ancor::settle {
  variable terminal_counts {m 4 r 2 c 2 l 2 v 2 i 2 b 2 d 2 q 3 j 3 e 4 g 4 f 2 h 2}
}

# Input levels once the edges before the trial have set the state
proc ancor::settle::levels {testbench} {
  set levels [dict get $testbench initial]
  foreach phase [dict get $testbench phases] {
    foreach edge [lindex $phase 2] {
      lassign $edge pin level
      dict set levels $pin $level
    }
  }
  return $levels
}

# Trial from the operating point of its side state: inputs at their levels before the
# trial from time zero, the edges that set the state kept as history for the settling run
proc ancor::settle::from_operating_point {testbench} {
  if {![dict exists $testbench trial] || [dict exists $testbench history]} {
    return $testbench
  }
  set phases [lmap phase [dict get $testbench phases] {
    expr {[lindex $phase 1] eq "trial" ? [continue] : $phase}
  }]
  set settled [ancor::arcs::trial_testbench [dict get $testbench state] [levels $testbench] {}\
                 [dict get $testbench trial] [dict get $testbench check]]
  dict set settled history [dict create initial [dict get $testbench initial] phases $phases]
  return $settled
}

# The trial after its history, the side state held HOLD seconds before its first edge
proc ancor::settle::held {testbench hold} {
  if {![dict exists $testbench history]} {
    error "ancor: the testbench of [dict get $testbench state] has no history to hold"
  }
  if {![string is double -strict $hold] || $hold < 0} {
    error "ancor: hold '$hold' is not a time"
  }
  set history [dict get $testbench history]
  set held [ancor::arcs::trial_testbench [dict get $testbench state] [dict get $history initial]\
              [dict get $history phases] [dict get $testbench trial] [dict get $testbench check]]
  dict set held hold $hold
  return $held
}

proc ancor::settle::hold_of {testbench} {
  return [expr {[dict exists $testbench hold] ? [dict get $testbench hold] : 0}]
}

# Nodes inside a subcircuit, lower case as ngspice names them
proc ancor::settle::inner_nodes {subcircuit} {
  variable terminal_counts
  set lines {}
  foreach line [split $subcircuit \n] {
    set line [string trim $line]
    if {[string match +* $line] && [llength $lines]} {
      lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
      lappend lines $line
    }
  }
  set ports [lmap port [ancor::kit::ports $subcircuit] {string tolower $port}]
  set nodes {}
  foreach line $lines {
    if {$line eq "" || [string index $line 0] in {* .}} {
      continue
    }
    # a subcircuit's terminals run up to its name, the last word that is no parameter
    set kind [string tolower [string index $line 0]]
    if {$kind eq "x"} {
      set words [lmap word [lrange $line 1 end] {expr {[string match *=* $word] ? [continue] : $word}}]
      set terminals [lrange $words 0 end-1]
    } elseif {[dict exists $terminal_counts $kind]} {
      set terminals [lrange $line 1 [dict get $terminal_counts $kind]]
    } else {
      error "ancor: unknown device '[lindex $line 0]' in the subcircuit of [lindex $subcircuit 1]"
    }
    foreach node $terminals {
      set node [string tolower $node]
      if {$node ni $ports && $node ni $nodes && $node ne "0"} {
        lappend nodes $node
      }
    }
  }
  return $nodes
}

# The settling run of the lanes to settle (SETTLING, each {lane group testbench}), one
# transient run through every lane's history, written to FOLDER/settle; returns its
# readings, one {kind nodes time} a lane. A lane from the operating point gets a
# .nodeset of every node at the end of the history: ngspice releases a nodeset once it
# has guided the operating point, so a stored level is kept and a slowly leaking node
# takes its DC value. A held lane gets an .ic of every node read its hold after its own
# history, and no uic: the kit's models set rbodymod = 1, and uic would start the body
# nodes that creates at 0 V, where a plain .ic lets ngspice solve them with the named
# nodes held.
proc ancor::settle::write_deck {folder corner settling} {
  set folder [file join $folder settle]
  file delete -force $folder
  file mkdir $folder
  set results settled.txt
  set vdd [dict get $corner vdd]
  set fixed_ramp [ancor::session::ramp $ancor::arcs::fixed_slew]
  set edge_offset $ancor::session::edge_offset
  set lanes {}
  set subcircuits {}
  set edges {}
  set readings {}
  set settled 0
  foreach item $settling {
    lassign $item lane group testbench
    set bench [dict merge $testbench [dict get $testbench history]]
    lappend lanes [ancor::session::lane_netlist $lane $group $bench $corner [dict get $group subcircuit]]
    dict set subcircuits [dict get $group cell] [dict get $group subcircuit]

    # history edges
    set points {}
    dict for {pin level} [dict get $bench initial] {
      dict set points $pin [list 0 [expr {$level ? $vdd : 0}]]
    }
    set time 0
    set lengths [ancor::session::phase_lengths $bench [dict create load $ancor::bisect::load]]
    foreach phase [dict get $bench phases] length $lengths {
      foreach edge [lindex $phase 2] {
        lassign $edge pin level slew
        if {$slew ne "fixed"} {
          error "ancor: [dict get $group id]: an edge before the trial must have the fixed slew"
        }
        set start [expr {$time + $edge_offset}]
        set from [lindex [dict get $points $pin] end]
        dict lappend points $pin [format %.6g $start] $from [format %.6g [expr {$start + $fixed_ramp}]]\
          [expr {$level ? $vdd : 0}]
      }
      set time [expr {$time + $length}]
    }
    dict for {pin pin_points} $points {
      lappend edges [ancor::deck::fill settle pin [list LANE $lane PIN [string tolower $pin]\
                                                     POINTS [join $pin_points]]]
    }

    set nodes [list [ancor::session::node $lane [dict get $group output]]]
    foreach node [inner_nodes [dict get $group subcircuit]] {
      lappend nodes [string tolower x$lane].$node
    }
    set hold [ancor::history::hold $testbench]
    if {$hold eq ""} {
      set settled [expr {max($settled, $time + $ancor::session::short_phase)}]
      lappend readings [list nodeset $nodes ""]
    } else {
      lappend readings [list ic $nodes [expr {$time + $hold}]]
    }
  }

  # node readings: a nodeset lane at the end of the longest history, a held lane at its own time
  set measures {}
  set stop $settled
  set index 0
  foreach reading $readings {
    lassign $reading kind nodes at
    if {$at eq ""} {
      set at [expr {$settled - 0.1e-9}]
    }
    set stop [expr {max($stop, $at + 0.1e-9)}]
    foreach node $nodes {
      lappend measures [ancor::deck::fill settle node [list INDEX $index NODE $node\
        AT [format %.9g $at] RESULTS $results]]
      incr index
    }
  }
  set control [ancor::deck::fill settle control [list EDGES [join $edges \n] STOP [format %.9g $stop]\
    MAX_STEP [format %.6g $ancor::session::max_step] MEASURES [join $measures \n]]]
  ancor::session::write_file [file join $folder settle.cir]\
    [ancor::session::circuit_text "settling run" $corner $lanes [dict values $subcircuits] $control]
  ancor::session::write_file [file join $folder .spiceinit] $ancor::session::spiceinit
  return $readings
}

# Start lines of the settled lanes (NAMES, in the order of READINGS) as a dict lane ->
# lines, once the settling run in FOLDER/settle has ended with STATUS
proc ancor::settle::lines {folder readings names status} {
  set folder [file join $folder settle]
  set path [file join $folder settled.txt]
  if {$status ne "ok" && ![file readable $path]} {
    error "ancor: the settling run in $folder failed: [string range $status 0 300]"
  }
  set all [concat {*}[lmap reading $readings {lindex $reading 1}]]
  set values [read_values $path $all]
  set lines {}
  foreach reading $readings name $names {
    lassign $reading kind nodes
    dict set lines $name [start_node_lines $kind $nodes $values]
  }
  return $lines
}

# Node voltages of a settling run: lines "S NODE VALUE", one for every node asked for
proc ancor::settle::read_values {path nodes} {
  if {![file readable $path]} {
    error "ancor: settling run wrote no $path"
  }
  set channel [open $path]
  set text [read $channel]
  close $channel
  set values {}
  set number 0
  foreach line [split $text \n] {
    incr number
    if {[string trim $line] eq ""} {
      continue
    }
    if {[llength $line] != 3 || [lindex $line 0] ne "S" || ![string is double -strict [lindex $line 2]]} {
      error "ancor: garbled settling line $number of $path: '$line'"
    }
    dict set values [lindex $line 1] [lindex $line 2]
  }
  foreach node $nodes {
    if {![dict exists $values $node]} {
      error "ancor: settling run $path has no voltage of node $node"
    }
  }
  return $values
}

# .nodeset or .ic lines of nodes
proc ancor::settle::start_node_lines {kind nodes values} {
  if {$kind ni {nodeset ic}} {
    error "ancor: unknown start '$kind'"
  }
  set lines {}
  foreach node $nodes {
    lappend lines [format ".$kind v(%s)=%.6g" $node [dict get $values $node]]
  }
  return $lines
}
