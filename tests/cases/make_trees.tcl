# Clock-net RC trees for reduce. Run: bin/ancor tests/cases/make_trees.tcl ?FOLDER?

if {![llength [info commands ancor::reduce::read_tree]]} {
  source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] ancor rctree.tcl]
}

namespace eval make_trees {
  variable folder [file dirname [file normalize [info script]]]
  if {[info exists ::argv] && [llength $::argv]} {
    set folder [file normalize [lindex $::argv 0]]
  }
  variable state 0
  variable driver sky130_fd_sc_hd__dlclkp_2
  variable flops {sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__sdfxtp_1}
  variable section_length 10.0
  variable lef [ancor::reduce::lef_layers]
  variable tref
}

# Random numbers
#
# A 64-bit linear congruential generator of our own, with no transcendental function
# anywhere in the drawing, so that every machine writes the same trees.

proc make_trees::seed {value} {
  variable state
  set state $value
}

proc make_trees::uniform {} {
  variable state
  set state [expr {($state * 6364136223846793005 + 1442695040888963407) & 0xFFFFFFFFFFFFFFFF}]
  return [expr {($state >> 11) / double(1 << 53)}]
}

proc make_trees::integer {low high} {
  return [expr {$low + int(($high - $low + 1) * [uniform])}]
}

proc make_trees::pick {choices} {
  return [lindex $choices [integer 0 [expr {[llength $choices] - 1}]]]
}

# Short lengths are drawn more often than long ones; half-micron grid
proc make_trees::length {low high} {
  set draw [uniform]
  return [expr {round(2.0 * ($low + ($high - $low) * $draw * $draw)) / 2.0}]
}

# Segments
#
# A segment is {from layer width length sink}: it starts at node FROM and ends at a
# new node of its own, or at SINK when it reaches a flop.

proc make_trees::width {layer multiples} {
  variable lef
  return [expr {[dict get $lef $layer width] * [pick $multiples]}]
}

proc make_trees::total {segments} {
  set sum 0.0
  foreach segment $segments {
    set sum [expr {$sum + [lindex $segment 3]}]
  }
  return $sum
}

# Trunk on the upper layers, a branch per flop now and then, and a short leaf into
# each CLK pin. Nodes are named as laid: segment k ends at junction k.
proc make_trees::random_segments {sinks} {
  while 1 {
    set segments {}
    set junctions {}
    set from driver
    for {set count [integer 1 3]} {$count > 0} {incr count -1} {
      set layer [pick {met2 met3 met4 met3}]
      lappend segments [list $from $layer [width $layer {1 1 2 3}] [length 5 400] ""]
      set from junction[llength $segments]
      lappend junctions $from
    }
    for {set sink 1} {$sink <= $sinks} {incr sink} {
      set from [pick $junctions]
      if {[uniform] < 0.5} {
        set layer [pick {met1 met2 met1}]
        lappend segments [list $from $layer [width $layer {1 1 2}] [length 5 200] ""]
        set from junction[llength $segments]
        lappend junctions $from
      }
      if {[uniform] < 0.3} {
        lappend segments [list $from li1 [width li1 {1 2}] [length 5 20] U$sink]
      } else {
        lappend segments [list $from met1 [width met1 {1 1 2}] [length 5 50] U$sink]
      }
    }
    set sum [total $segments]
    if {$sum >= 50 && $sum <= 2000} {
      return $segments
    }
  }
}

# A chain of segments from the driver, with SINKS leaves of 5 um at its far end
proc make_trees::line_segments {layer lengths sinks} {
  variable lef
  set width [dict get $lef $layer width]
  set segments {}
  set from driver
  foreach length $lengths {
    lappend segments [list $from $layer $width $length ""]
    set from junction[llength $segments]
  }
  for {set sink 1} {$sink <= $sinks} {incr sink} {
    lappend segments [list $from $layer $width 5.0 U$sink]
  }
  return $segments
}

# A line of LENGTHS with TAPPED leaves of 5 um at the junction after the first FIRST
# lengths and the other SINKS - TAPPED at its far end
proc make_trees::tapped_segments {layer lengths first tapped sinks} {
  variable lef
  set width [dict get $lef $layer width]
  set segments {}
  set from driver
  set tap ""
  foreach length $lengths {
    lappend segments [list $from $layer $width $length ""]
    set from junction[llength $segments]
    if {[llength $segments] == $first} {
      set tap $from
    }
  }
  for {set sink 1} {$sink <= $sinks} {incr sink} {
    lappend segments [list [expr {$sink <= $tapped ? $tap : $from}] $layer $width 5.0 U$sink]
  }
  return $segments
}

# An H-tree: a trunk, then four levels of branches in pairs, alternating met3 and met2,
# each level's length drawn in its range, and a 5 um met2 leaf into each CLK pin
proc make_trees::h_segments {trunk ranges} {
  variable lef
  set segments [list [list driver met3 [dict get $lef met3 width] $trunk ""]]
  set ends [list junction1]
  set layers {met2 met3 met2 met3}
  foreach range $ranges layer $layers {
    set length [length {*}$range]
    set next {}
    foreach end $ends {
      foreach side {0 1} {
        lappend segments [list $end $layer [dict get $lef $layer width] $length ""]
        lappend next junction[llength $segments]
      }
    }
    set ends $next
  }
  set sink 0
  foreach end $ends {
    lappend segments [list $end met2 [dict get $lef met2 width] 5.0 U[incr sink]]
  }
  return $segments
}

# SPEF

proc make_trees::value {number} {
  return [format %.6g $number]
}

# Sections of at most 10 um, each a resistor with half its capacitance at either end.
# A leaf gets two sections at least, so that the node before the pin names its layer.
proc make_trees::net_text {name driver_cell flop_cells segments} {
  variable lef
  variable section_length
  variable tref
  set caps [dict create U0:GCLK 0.0]
  set resistors {}
  set junction_nodes [dict create driver U0:GCLK]
  set index 0
  set serial 0
  foreach segment $segments {
    lassign $segment from layer width length sink
    incr serial
    set count [expr {int(ceil($length / $section_length))}]
    if {$sink ne "" && $count < 2} {
      set count 2
    }
    lassign [ancor::reduce::wire $lef $layer $width] ohms farads
    set ohms [expr {$ohms * $length / $count}]
    set femtofarads [expr {$farads * 1e15 * $length / $count / 2.0}]
    set near [dict get $junction_nodes $from]
    for {set section 1} {$section <= $count} {incr section} {
      if {$section == $count && $sink ne ""} {
        set far $sink:CLK
      } else {
        set far $name:${layer}_[incr index]
      }
      lappend resistors [list $near $far $ohms]
      foreach node [list $near $far] {
        dict set caps $node [expr {[ancor::reduce::node_value $caps $node] + $femtofarads}]
      }
      set near $far
    }
    if {$sink eq ""} {
      dict set junction_nodes junction$serial $near
    }
  }

  set total 0.0
  dict for {node femtofarads} $caps {
    set total [expr {$total + $femtofarads}]
  }
  set lines [list \
    "// Generated by tests/cases/make_trees.tcl, do not edit" \
    "// Command: bin/ancor tests/cases/make_trees.tcl" \
    "// Wire from the nominal tech LEF of sky130_fd_sc_hd, resistance at the resistor models' tref ($tref C)" \
    "*SPEF \"IEEE 1481-1998\"" \
    "*DESIGN \"$name\"" \
    "*DATE \"\"" \
    "*VENDOR \"\"" \
    "*PROGRAM \"make_trees.tcl\"" \
    "*VERSION \"1\"" \
    "*DESIGN_FLOW \"PIN_CAP NONE\"" \
    "*DIVIDER /" \
    "*DELIMITER :" \
    "*BUS_DELIMITER \[ \]" \
    "*T_UNIT 1 NS" \
    "*C_UNIT 1 FF" \
    "*R_UNIT 1 OHM" \
    "*L_UNIT 1 HENRY" \
    "" \
    "*D_NET $name [value $total]" \
    "" \
    "*CONN" \
    "*I U0:GCLK O *D $driver_cell"]
  set sink 0
  foreach cell $flop_cells {
    lappend lines "*I U[incr sink]:CLK I *D $cell"
  }
  lappend lines "" "*CAP"
  set number 0
  dict for {node femtofarads} $caps {
    lappend lines "[incr number] $node [value $femtofarads]"
  }
  lappend lines "" "*RES"
  set number 0
  foreach resistor $resistors {
    lassign $resistor near far ohms
    lappend lines "[incr number] $near $far [value $ohms]"
  }
  lappend lines "*END" ""
  return [join $lines \n]
}

proc make_trees::write {name driver_cell segments} {
  variable folder
  variable flops
  set count 0
  foreach segment $segments {
    if {[lindex $segment 4] ne ""} {
      incr count
    }
  }
  set cells {}
  for {set sink 1} {$sink <= $count} {incr sink} {
    lappend cells [pick $flops]
  }
  set channel [open [file join $folder $name.spef] w]
  puts -nonewline $channel [net_text $name $driver_cell $cells $segments]
  close $channel

  set layers [lsort -unique [lmap segment $segments {lindex $segment 1}]]
  puts [format "%-12s %2d sinks %7.1f um  %s" $name $count [total $segments] [join $layers ,]]
}

proc make_trees::main {} {
  variable driver
  variable folder
  variable tref
  set coefficients [ancor::reduce::resistor_coefficients]
  set tref [lsort -unique [dict values [dict map {layer data} $coefficients {dict get $data tref}]]]
  if {[llength $tref] != 1} {
    error "make_trees: the resistor models differ in tref ($tref)"
  }
  set tref [format %g $tref]
  file mkdir $folder

  # development trees
  seed 8
  for {set number 1} {$number <= 12} {incr number} {
    write [format clk_tree_%02d $number] $driver [random_segments [integer 2 12]]
  }
  # resistive development lines, unlike the unseen ones in length and count
  write clk_tree_13 $driver [line_segments li1 {150} 3]
  write clk_tree_14 $driver [line_segments met1 {400 400 400 300} 8]
  write clk_tree_15 $driver [line_segments met1 {400 400 400 400 150} 10]
  write clk_tree_16 $driver [line_segments li1 {250} 6]
  # where the tail's Ceff passes the driver's last load
  write clk_tree_17 $driver [line_segments li1 {400} 6]
  write clk_tree_18 $driver [line_segments met1 {400 400 400 400 400 400 400 200} 12]

  # unseen trees, a seed of their own; resistive shielding shows on the first two
  seed 20231
  write clk_tree_20 $driver [line_segments met1 {400 400 400 400 340} 12]
  write clk_tree_21 $driver [line_segments li1 {180} 4]
  for {set number 22} {$number <= 29} {incr number} {
    write clk_tree_$number $driver [random_segments [integer 2 12]]
  }

  # unseen trees of the region driver, a seed no run had used before they were drawn
  seed 770311
  write clk_tree_30 $driver [tapped_segments met1 {400 400 100 400 400 100} 3 5 10]
  write clk_tree_31 $driver [line_segments li1 {300} 5]
  write clk_tree_32 $driver [h_segments [length 50 150] {{150 300} {80 200} {40 120} {20 60}}]
}

make_trees::main
