# Reduced SPEF: a *R_NET a net, written and read back by ANCOR

namespace eval ancor::reduce {
  # the driver's input pin, whose slew the pi model takes
  variable driver_input CLK
  variable spef_header {*SPEF "IEEE 1481-1998"
*DESIGN "%NET%"
*DATE ""
*VENDOR ""
*PROGRAM "ancor::reduce"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY}
}

# Text of a net's reduced SPEF. LOADS: sink -> {elmore poles residues}, in s and /s;
# the pi in F and ohm.
proc ancor::reduce::reduced_text {net driver cell pi loads comments} {
  variable spef_header
  set lines [lmap comment $comments {string cat "// " $comment}]
  lappend lines "// *RC: a load's Elmore delay (ns), its poles (*Q, per ns) and residues (*K)"
  lappend lines [string map [list %NET% $net] $spef_header] ""
  set total [expr {([dict get $pi near] + [dict get $pi far]) * 1e15}]
  lappend lines "*R_NET $net [format %.6g $total]"
  lappend lines "*DRIVER $driver" "*CELL $cell"
  lappend lines [format "*C2_R1_C1 %.6g %.6g %.6g" [expr {[dict get $pi near] * 1e15}] [dict get $pi ohms]\
                   [expr {[dict get $pi far] * 1e15}]]
  lappend lines "*LOADS"
  dict for {sink load} $loads {
    lassign $load elmore poles residues
    if {![llength $poles]} {
      lappend lines [format "*RC %s %.6g" $sink [expr {$elmore * 1e9}]]
      continue
    }
    set line [format "*RC %s %.6g *Q %d" $sink [expr {$elmore * 1e9}] [llength $poles]]
    foreach pole $poles {
      append line [format " %.9g" [expr {$pole * 1e-9}]]
    }
    append line " *K [llength $residues]"
    foreach residue $residues {
      append line [format " %.9g" $residue]
    }
    lappend lines $line
  }
  lappend lines "*END"
  return [join $lines \n]\n
}

# A reduced SPEF of ours, for a net whose loads are SINKS: a dict {net driver cell pi
# loads}, loads: sink -> {elmore poles residues}, in s, F, ohm and /s. A line that does
# not read, a missing *C2_R1_C1, a load the design does not have or a sink with no load
# fails with the file and line.
proc ancor::reduce::read_reduced {path sinks} {
  if {![file readable $path]} {
    error "ancor: reduced SPEF $path is missing"
  }
  set result [dict create net "" driver "" cell "" loads [dict create]]
  set units [dict create]
  set number 0
  set section ""
  foreach line [split [file_text $path] \n] {
    incr number
    set words [regexp -all -inline {\S+} $line]
    if {![llength $words] || [string match //* [lindex $words 0]]} {
      continue
    }
    set where "$path:$number"
    set keyword [lindex $words 0]
    switch -- $keyword {
      *T_UNIT - *C_UNIT - *R_UNIT {
        dict set units $keyword [spef_unit $where $words]
      }
      *R_NET {
        foreach key {*T_UNIT *C_UNIT *R_UNIT} {
          if {![dict exists $units $key]} {
            error "ancor: $where: *R_NET before $key"
          }
        }
        if {[llength $words] != 3 || [number [lindex $words 2]] eq ""} {
          error "ancor: $where: unread *R_NET line '$line'"
        }
        dict set result net [lindex $words 1]
        set section net
      }
      *DRIVER - *CELL {
        if {$section ne "net" || [llength $words] != 2} {
          error "ancor: $where: unread line '$line'"
        }
        dict set result [string tolower [string range $keyword 1 end]] [lindex $words 1]
      }
      *C2_R1_C1 {
        if {$section ne "net" || [llength $words] != 4} {
          error "ancor: $where: unread *C2_R1_C1 line '$line'"
        }
        set capacitance [dict get $units *C_UNIT]
        lassign [lrange $words 1 3] near ohms far
        set values {}
        foreach value [list $near $ohms $far] scale [list $capacitance [dict get $units *R_UNIT] $capacitance] {
          if {[number $value] eq "" || $value < 0} {
            error "ancor: $where: '$value' in *C2_R1_C1 is no value"
          }
          lappend values [expr {$value * $scale}]
        }
        dict set result pi [dict create valid 1 reason "" near [lindex $values 0] ohms [lindex $values 1]\
                              far [lindex $values 2]]
      }
      *LOADS {
        if {![dict exists $result pi]} {
          error "ancor: $where: *LOADS with no *C2_R1_C1 before it"
        }
        set section loads
      }
      *RC {
        if {$section ne "loads"} {
          error "ancor: $where: *RC outside *LOADS"
        }
        dict set result loads {*}[reduced_load $where $words $sinks [dict get $units *T_UNIT]]
      }
      *END {
        set section end
      }
      default {
        if {$section ne ""} {
          error "ancor: $where: unread line '$line'"
        }
      }
    }
  }
  if {[dict get $result net] eq ""} {
    error "ancor: $path has no *R_NET"
  }
  if {![dict exists $result pi]} {
    error "ancor: $path: net [dict get $result net] has no *C2_R1_C1"
  }
  foreach sink $sinks {
    if {![dict exists $result loads $sink]} {
      error "ancor: $path: sink $sink has no *RC line"
    }
  }
  return $result
}

# One *RC line: {sink {elmore poles residues}}
proc ancor::reduce::reduced_load {where words sinks time} {
  set sink [lindex $words 1]
  if {$sink ni $sinks} {
    error "ancor: $where: load $sink is not in the design"
  }
  set elmore [lindex $words 2]
  # a lumped load: its Elmore delay alone
  if {[llength $words] == 3 && [number $elmore] ne ""} {
    return [list $sink [list [expr {$elmore * $time}] {} {}]]
  }
  if {[number $elmore] eq "" || [lindex $words 3] ne "*Q"} {
    error "ancor: $where: unread *RC line '[join $words]'"
  }
  set count [lindex $words 4]
  if {$count ni {1 2} || [lindex $words [expr {5 + $count}]] ne "*K" || [lindex $words [expr {6 + $count}]] ne $count
      || [llength $words] != 7 + 2 * $count} {
    error "ancor: $where: unread *RC line '[join $words]'"
  }
  set poles [lrange $words 5 [expr {4 + $count}]]
  set residues [lrange $words [expr {7 + $count}] end]
  foreach value [concat $poles $residues] {
    if {[number $value] eq ""} {
      error "ancor: $where: '$value' in *RC is no number"
    }
  }
  foreach pole $poles {
    if {$pole >= 0} {
      error "ancor: $where: pole $pole is not negative"
    }
  }
  return [list $sink [list [expr {$elmore * $time}] [lmap pole $poles {expr {$pole / $time}}]\
                        [lmap residue $residues {expr {double($residue)}}]]]
}

# ancor::reduce with the pi model

# Models of the tree in PATH under its driver at an input SLEW (the middle of the
# driver's index when empty), each edge with its own sink capacitances: the full tree
# at the corner, the model table, and a reduced SPEF an edge, NAME.spef for the rising
# and NAME.fall.spef for the falling one. A net whose model is invalid for either edge
# is not written. Returns the result dict of net, with edges: edge -> chain_model.
proc ancor::reduce::chain_net {path models corner libraries out slew receivers {source {}}} {
  variable driver_input
  set texts [library_texts $libraries]
  set table [ancor::receiver::read_table $receivers]
  lassign [start_net $path $corner $out $slew {*}$source] tree scaled result
  set name [dict get $tree net]
  set corner_name [dict get $corner name]
  set cell [dict get $tree driver_cell]
  set pin [lindex [split [dict get $tree driver] :] end]
  if {$slew eq ""} {
    set axis [table_slews $texts $cell $pin $driver_input combinational cell_rise]
    set slew [lindex $axis [expr {([llength $axis] - 1) / 2}]]
    dict set result slew $slew
    ancor::note [format "%s: a driver input slew of %.4g ns, the middle of its index" $name [expr {$slew * 1e9}]]
  }
  dict set result spef {}
  dict set result edges {}
  foreach edge {rise fall} {
    set model [chain_model $scaled $table [driver_waveforms $texts $cell $pin $driver_input $edge] $edge $slew]
    dict set result edges $edge $model
    if {![dict get $model valid] && [dict get $result valid]} {
      dict set result valid 0
      dict set result reason [dict get $model reason]
    }
  }

  set written [dict create rise [file join $out $name.spef] fall [file join $out $name.fall.spef]]
  set table_path [file join $out $name.models.txt]
  file delete $table_path {*}[dict values $written]
  if {![dict get $result valid]} {
    ancor::note "$name at $corner_name: invalid, no models written: [dict get $result reason]"
    return $result
  }
  set text ""
  dict for {edge model} [dict get $result edges] {
    set part [dict merge $result [dict filter $model key pins elmore twopole pi timing]]
    if {"twopole" ni $models} {
      dict unset part twopole
    }
    append text [table_text $part $edge]
    set loads [dict create]
    foreach sink [dict get $tree sinks] {
      dict set loads $sink [list [dict get $model elmore $sink] [dict get $model twopole poles]\
                              [dict get $model twopole residues $sink]]
    }
    set comments [list [format "ANCOR reduced model of %s at %s (%s C), %s edge, driver input slew %.6g ns,\
                                from %s by ancor::reduce, do not edit" $name $corner_name [dict get $result temperature] $edge\
                          [expr {$slew * 1e9}] $path]]
    ancor::session::write_file [dict get $written $edge]\
      [reduced_text $name [dict get $tree driver] $cell [dict get $model pi] $loads $comments]
  }
  ancor::session::write_file $table_path $text
  dict set result table $table_path
  dict set result spef $written
  puts -nonewline $text
  return $result
}
