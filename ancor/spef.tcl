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

# Wire bench, whole chain

namespace eval ancor::reduce {
  # the clock gate's inputs other than CLK, held to enable it
  variable driver_ties {GATE vpwr SCE 0}
  # a falling run's CLK stays high this long before it falls, and each run goes on this
  # long past its last edge, both besides five Elmore delays of the slowest sink (s)
  variable chain_hold 3e-9
}

# Deck of one scaled tree driven by its clock gate's transistors, a flop at every sink,
# one run a case {slew edge} of the gate's CLK. Each run writes R RUN NAME SECONDS, the
# driver pin's delay under its own name and each sink's from CLK.
proc ancor::reduce::chain_text {tree corner cases} {
  variable bench_start
  variable bench_step
  variable bench_ramp_steps
  variable bench_settle
  variable bench_options
  variable chain_hold
  variable driver_ties
  set vdd [dict get $corner vdd]
  set kit [dict get $corner kit]
  set driver_pin [dict get $tree driver]
  set driver_cell [dict get $tree driver_cell]
  set subcircuits [dict create $driver_cell [ancor::netlist::cell $driver_cell $kit]]
  set nodes [dict create VPWR vpwr CLK clk [lindex [split $driver_pin :] end] [deck_node $tree $driver_pin]]
  foreach port [ancor::kit::ports [dict get $subcircuits $driver_cell]] {
    if {[dict exists $nodes $port] || $port in {VPB VGND VNB}} {
      continue
    }
    if {![dict exists $driver_ties $port]} {
      error "ancor: $driver_cell port $port has no tie in the chain bench"
    }
    dict set nodes $port [dict get $driver_ties $port]
  }
  set driver [ancor::netlist::instance [string tolower [lindex [split $driver_pin :] 0]] $driver_cell\
                [dict get $subcircuits $driver_cell] $nodes]

  set flops {}
  set saved [list [deck_node $tree $driver_pin]]
  set targets [list $driver_pin [deck_node $tree $driver_pin]]
  foreach sink [dict get $tree sinks] {
    set cell [dict get $tree cells $sink]
    if {![dict exists $subcircuits $cell]} {
      dict set subcircuits $cell [ancor::netlist::cell $cell $kit]
    }
    lappend flops [flop_line $tree $sink $cell [dict get $subcircuits $cell]]
    lappend saved [deck_node $tree $sink]
    lappend targets $sink [deck_node $tree $sink]
  }

  set hold [expr {$chain_hold + $bench_settle * [slowest_elmore $tree]}]
  set runs {}
  set run 0
  foreach case $cases {
    lassign $case slew edge
    set ramp [ancor::session::ramp $slew]
    set end [expr {$bench_start + $ramp}]
    set pwl [list 0 0 $bench_start 0 $end $vdd]
    set last $end
    if {$edge eq "fall"} {
      set fall [expr {$end + $hold}]
      set last [expr {$fall + $ramp}]
      lappend pwl $fall $vdd $last 0
    }
    incr run
    set measures {}
    set index 0
    foreach {name node} $targets {
      lappend measures [ancor::deck::fill chain_bench measure [list INDEX [incr index] HALF [format %.6g [expr {$vdd / 2.0}]]\
                          EDGE $edge NODE $node RUN $run NAME $name]]
    }
    lappend runs [ancor::deck::fill chain_bench run [list RUN $run EDGE $edge SLEW [format %.6g [expr {$slew * 1e9}]]\
                    RAMP [format %.6g $ramp] PWL [join [lmap value $pwl {format %.9g $value}]]\
                    STEP [format %.6g [expr {max($bench_step, $ramp / $bench_ramp_steps)}]]\
                    STOP [format %.6g [expr {$last + $hold}]] MEASURES [join $measures \n]]]
  }
  set ramp [ancor::session::ramp [lindex $cases 0 0]]
  return [ancor::deck::fill chain_bench deck [list NET [dict get $tree net] CORNER [dict get $corner name]\
            MODELS [join [ancor::netlist::models $corner] \n] OPTIONS $bench_options VDD $vdd\
            START [format %.9g $bench_start] END [format %.9g [expr {$bench_start + $ramp}]]\
            DRIVER $driver WIRE [join [wire_lines $tree] \n] FLOPS [join $flops \n]\
            SUBCIRCUITS [join [dict values $subcircuits] \n] SAVED [join $saved] RUNS [join $runs \n]]]\n
}

# The chain's comparisons of every tree at every input slew and edge: the driver pin's
# delay (pi and Ceff), each sink's delay (the driver's pin waveform through its two
# poles) and the Elmore chain (the driver at Ceff plus the Elmore delay), all from the
# reduced SPEF as written and read back, against ngspice
proc ancor::reduce::chain_bench {corner_name trees libraries receivers folder jobs} {
  variable driver_input
  set texts [library_texts $libraries]
  set slews [bench_slews $texts]
  set levels [ancor::session::thresholds]
  set cases [bench_cases $slews]
  lassign [run_bench chain_text {elmore twopole pi} -input_slew $trees $slews $corner_name $libraries $receivers\
             $folder $jobs] nets folders outcomes
  set cpu 0.0
  set comparisons {pi {} sink {} elmore {}}
  set invalid {}
  set tables [dict create]
  foreach results $nets deck_folder $folders {
    set first [dict get $results [lindex $slews 0]]
    set net [dict get $first net]
    set driver [dict get $first driver]
    set sinks [dict get $first sinks]
    set delays [bench_delays $deck_folder [dict get $outcomes $deck_folder] [llength $cases]\
                  [concat [list $driver] $sinks] cpu]
    set run 0
    foreach case $cases {
      lassign $case slew edge
      incr run
      set result [dict get $results $slew]
      if {![dict get $result valid]} {
        lappend invalid [list $net [dict get $result reason]]
        continue
      }
      set reduced [read_reduced [dict get $result spef $edge] $sinks]
      set cell [dict get $reduced cell]
      if {![dict exists $tables $cell $edge]} {
        dict set tables $cell $edge [driver_waveforms $texts $cell [lindex [split $driver :] end] $driver_input $edge]
      }
      set loads [dict map {sink load} [dict get $reduced loads] {lrange $load 1 2}]
      set timing [predict [dict get $tables $cell $edge] [dict get $reduced pi] $loads $slew $levels]
      if {![dict get $timing valid]} {
        lappend invalid [list $net "from [dict get $result spef $edge]: [dict get $timing reason]"]
        continue
      }
      set base [dict create tree $net slew $slew edge $edge]
      dict lappend comparisons pi [dict replace $base sink $driver simulated [dict get $delays $run $driver]\
                                     predicted [dict get $timing delay]]
      foreach sink $sinks {
        set case [dict replace $base sink $sink simulated [dict get $delays $run $sink]]
        dict lappend comparisons sink [dict replace $case predicted [dict get $timing sinks $sink delay]]
        dict lappend comparisons elmore [dict replace $case predicted\
                                           [expr {[dict get $timing delay] + [lindex [dict get $reduced loads $sink] 0]}]]
      }
    }
  }
  return [dict create slews $slews comparisons $comparisons invalid [lsort -unique -index 0 $invalid] cpu $cpu]
}

# Lines that the chain bench prints, the figures for signoff last
proc ancor::reduce::chain_report {summary} {
  set lines {}
  set figures {}
  foreach {model title figure} {pi "pi and Ceff driver" chain_pi_worst_ratio sink "two-pole sink" chain_sink_worst_ratio
                                 elmore "Elmore chain" chain_elmore_worst_ratio} {
    set comparisons [dict get $summary comparisons $model]
    if {![llength $comparisons]} {
      lappend lines "$title: no comparison, every net invalid"
      continue
    }
    set worst [worst $comparisons]
    lappend lines [format "%s worst: %s %s, %s at a %.4g ns CLK slew, ngspice %.3f ps, model %.3f ps, ratio %.4f"\
                     $title [dict get $worst tree] [dict get $worst sink] [dict get $worst edge]\
                     [expr {[dict get $worst slew] * 1e9}] [expr {[dict get $worst simulated] * 1e12}]\
                     [expr {[dict get $worst predicted] * 1e12}] [dict get $worst ratio]]
    lappend figures "$figure = [figure [dict get $worst ratio]]"
  }
  foreach model {pi sink} {
    set trees [dict create]
    foreach comparison [dict get $summary comparisons $model] {
      dict lappend trees [dict get $comparison tree] $comparison
    }
    dict for {tree comparisons} $trees {
      set worst [worst $comparisons]
      lappend lines [format "  %s: %s worst %.4f, %s %s at %.4g ns" $tree $model [dict get $worst ratio]\
                       [dict get $worst sink] [dict get $worst edge] [expr {[dict get $worst slew] * 1e9}]]
    }
  }
  foreach net [dict get $summary invalid] {
    lappend lines "invalid net [lindex $net 0]: [lindex $net 1]"
  }
  set errors [lmap comparison [dict get $summary comparisons elmore] {
    expr {100.0 * ([dict get $comparison predicted] / [dict get $comparison simulated] - 1.0)}
  }]
  if {[llength $errors]} {
    lappend lines {*}[dict get [histogram "Elmore chain error against ngspice (%), sinks at every CLK slew" $errors] lines]
  }
  lappend lines "ngspice CPU [format %.1f [dict get $summary cpu]] s"
  lappend figures "chain_invalid_nets = [llength [dict get $summary invalid]]"
  return [concat $lines $figures]
}
