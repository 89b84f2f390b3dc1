# Arc catalogue: the delay testbenches of each cell
#
# A testbench drives the cell's inputs through named phases {NAME KIND EDGES}, KIND one
# of short, edge, settle, long or none (see session::phase_lengths). A phase is named
# for its edge (rise1 is the first measured CLK rise), and its edges start 0.1 ns into
# it. An edge's slew is the table's input slew (var) or a fixed 50 ps. Measures name
# their phase:
#   delay NAME IN EDGE OUT EDGE PHASE    50 % of IN to 50 % of OUT
#   slew NAME OUT EDGE PHASE             20 to 80 % of OUT
#   charge NAME PIN PHASE                charge into PIN over the phase
#   waveform NAME IN EDGE OUT EDGE PHASE current into the load at each level of OUT
#                                        after 50 % of IN (a CCS driver table)

namespace eval ancor::arcs {
  variable fixed_slew 50e-12
}

proc ancor::arcs::cells {} {
  return {sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dlclkp_2 sky130_fd_sc_hd__sdfxtp_1
          sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__sdlclkp_4}
}

# Groups of a cell. A group is one table's grid (delay groups: one arc's tables),
# simulated in every side state (one testbench each); the worst state is written.
proc ancor::arcs::groups {cell} {
  switch -- $cell {
    sky130_fd_sc_hd__dfrtp_1 {
      return [concat [dfrtp_groups $cell] [dfrtp_constraints $cell]]
    }
    sky130_fd_sc_hd__dlclkp_2 {
      return [concat [dlclkp_groups $cell] [dlclkp_constraints $cell]]
    }
    sky130_fd_sc_hd__sdfxtp_1 {
      return [concat [sdfxtp_groups $cell] [sdfxtp_constraints $cell]]
    }
    sky130_fd_sc_hd__edfxtp_1 {
      return [concat [edfxtp_groups $cell] [edfxtp_constraints $cell]]
    }
    sky130_fd_sc_hd__dlxtp_1 {
      return [concat [dlxtp_groups $cell] [dlxtp_constraints $cell]]
    }
    sky130_fd_sc_hd__sdlclkp_4 {
      return [concat [sdlclkp_groups $cell] [sdlclkp_constraints $cell]]
    }
  }
  error "ancor: no arc catalogue for cell '$cell'"
}

proc ancor::arcs::group {cell name related output timing_type sense tables testbenches} {
  return [dict create kind delay cell $cell name $name related $related output $output\
            pin $output timing_type $timing_type sense $sense tables $tables testbenches $testbenches]
}

proc ancor::arcs::testbench {state initial phases measures} {
  return [dict create state $state initial $initial phases $phases measures $measures]
}

# Every testbench keeps one plan of phases, so that like edges of all lanes fall
# together: 0 and 1 set-up edges, 2 and 3 the first measured edges, 4 a side edge,
# 5 the second measured edge, 6 a last input edge with no output.
proc ancor::arcs::dfrtp_groups {cell} {
  set clock_to_q [testbench "RESET_B=1" {CLK 0 D 0 RESET_B 0} {
    {release short {{RESET_B 1 fixed}}}
    {d_rise short {{D 1 fixed}}}
    {rise1 long {{CLK 1 var}}}
    {fall1 edge {{CLK 0 var}}}
    {d_fall short {{D 0 fixed}}}
    {rise2 long {{CLK 1 var}}}
  } {
    {delay cell_rise CLK rise Q rise rise1}
    {slew rise_transition Q rise rise1}
    {delay cell_fall CLK rise Q fall rise2}
    {slew fall_transition Q fall rise2}
    {charge CLK.rise CLK rise1}
    {charge CLK.fall CLK fall1}
    {charge D.rise D d_rise}
    {charge D.fall D d_fall}
  }]

  set clear {}
  foreach clock {0 1} {
    foreach data {0 1} {
      set clock_edge [expr {$clock == 0 ? {fall1 short {{CLK 0 fixed}}} : {wait3 none {}}}]
      set data_edge [expr {$data == 0 ? {d_fall short {{D 0 fixed}}} : {wait4 none {}}}]
      set phases [list {release short {{RESET_B 1 fixed}}} {wait1 none {}} {rise1 settle {{CLK 1 fixed}}}\
                    $clock_edge $data_edge {reset long {{RESET_B 0 var}}} {release2 edge {{RESET_B 1 var}}}]
      lappend clear [testbench "CLK=$clock D=$data" {CLK 0 D 1 RESET_B 0} $phases {
        {delay cell_fall RESET_B fall Q fall reset}
        {slew fall_transition Q fall reset}
        {charge RESET_B.fall RESET_B reset}
        {charge RESET_B.rise RESET_B release2}
      }]
    }
  }

  return [list \
    [group $cell clock_to_q CLK Q rising_edge non_unate\
       {cell_rise rise_transition cell_fall fall_transition} [list $clock_to_q]] \
    [group $cell clear RESET_B Q clear positive_unate\
       {cell_fall fall_transition} $clear]]
}

proc ancor::arcs::dlclkp_groups {cell} {
  return [list [group $cell clock_to_gclk CLK GCLK combinational positive_unate\
                  {cell_rise rise_transition cell_fall fall_transition}\
                  [gate_testbenches GATE {CLK 0 GATE 0}]]]
}

# The scan clock gate passes CLK with GATE or SCE high, each tried with the other low
proc ancor::arcs::sdlclkp_groups {cell} {
  set testbenches [concat [gate_testbenches GATE {CLK 0 GATE 0 SCE 0}]\
                     [gate_testbenches SCE {CLK 0 GATE 0 SCE 0}]]
  return [list [group $cell clock_to_gclk CLK GCLK combinational positive_unate\
                  {cell_rise rise_transition cell_fall fall_transition} $testbenches]]
}

# An enable high or already low while the latch opens again on the falling CLK edge
proc ancor::arcs::gate_testbenches {enable initial} {
  set lower [string tolower $enable]
  set rise [list ${lower}_rise short [list [list $enable 1 fixed]]]
  set fall [list ${lower}_fall short [list [list $enable 0 fixed]]]
  set measures [list {delay cell_rise CLK rise GCLK rise rise1} {slew rise_transition GCLK rise rise1}\
                  {delay cell_fall CLK fall GCLK fall fall1} {slew fall_transition GCLK fall fall1}\
                  {charge CLK.rise CLK rise1} {charge CLK.fall CLK fall1}\
                  [list charge $enable.rise $enable ${lower}_rise] [list charge $enable.fall $enable ${lower}_fall]\
                  {waveform output_current_rise CLK rise GCLK rise rise1}\
                  {waveform output_current_fall CLK fall GCLK fall fall1}]
  set high [testbench "$enable=1 at CLK fall" $initial\
              [list $rise {wait1 none {}} {rise1 long {{CLK 1 var}}} {fall1 long {{CLK 0 var}}} $fall] $measures]
  set low [testbench "$enable=0 at CLK fall" $initial\
             [list $rise {wait1 none {}} {rise1 long {{CLK 1 var}}} {wait3 none {}} $fall {fall1 long {{CLK 0 var}}}]\
             $measures]
  return [list $high $low]
}

# The scan flop captures D with SCE low and SCD with SCE high. Each way is taken with
# the unselected input at either level. A first clock edge sets Q low, because the
# flop has no reset. SCE toggles around the runs where it is high, for its capacitance.
proc ancor::arcs::sdfxtp_groups {cell} {
  set clock_to_q {}
  foreach scan {0 1} {
    set data [expr {$scan ? "SCD" : "D"}]
    set other [expr {$scan ? "D" : "SCD"}]
    set lower [string tolower $data]
    foreach level {0 1} {
      set initial [dict create CLK 0 D 0 SCD 0 SCE 0]
      dict set initial $other $level
      set first [expr {$scan ? {sce_rise short {{SCE 1 fixed}}} : {wait0 none {}}}]
      set last [expr {$scan ? {sce_fall short {{SCE 0 fixed}}} : {wait8 none {}}}]
      set phases [list $first {rise0 settle {{CLK 1 fixed}}} {fall0 short {{CLK 0 fixed}}} \
                    [list ${lower}_rise short [list [list $data 1 fixed]]] {rise1 long {{CLK 1 var}}} \
                    {fall1 edge {{CLK 0 var}}} [list ${lower}_fall short [list [list $data 0 fixed]]] \
                    {rise2 long {{CLK 1 var}}} $last]
      set measures [list {delay cell_rise CLK rise Q rise rise1} {slew rise_transition Q rise rise1} \
                      {delay cell_fall CLK rise Q fall rise2} {slew fall_transition Q fall rise2} \
                      {charge CLK.rise CLK rise1} {charge CLK.fall CLK fall1} \
                      [list charge $data.rise $data ${lower}_rise] [list charge $data.fall $data ${lower}_fall]]
      if {$scan} {
        lappend measures {charge SCE.rise SCE sce_rise} {charge SCE.fall SCE sce_fall}
      }
      lappend clock_to_q [testbench "SCE=$scan $other=$level" $initial $phases $measures]
    }
  }
  return [list [group $cell clock_to_q CLK Q rising_edge non_unate\
                  {cell_rise rise_transition cell_fall fall_transition} $clock_to_q]]
}

# Constraint groups
#
# A constraint testbench sets the cell's state in its first phases and runs one trial
# in phase 4. The trial places the clock edge (or a pulse's first edge) at a common
# time c, and the constrained edge at c - offset (before), c + offset (after), or the
# pulse's second edge at c + offset (pulse). The check is
#   capture OUT EDGE TRIG TRIG_EDGE: OUT switches to its new level, and TRIG to OUT is
#     no more than 10 % longer than with the constrained edge 2 ns away
#   stand OUT LEVEL: OUT stays within 10 % of the swing of LEVEL
#   stand_from OUT LEVEL TRIG TRIG_EDGE: OUT stands within 10 % of the swing of LEVEL
#     from TRIG's crossing on (its pulse's second edge)
#   follow OUT 0: OUT follows a pulse down within 10 % of the swing of ground and ends
#     within 10 % of the swing of its high level
namespace eval ancor::arcs {
  variable trial_phase 4
  # the trials of one point's search: a widening runs a new end, and narrowing trials
  # repeat until the rechecks
  variable search_steps {reference low_end high_end narrow low_recheck high_recheck scan}
}

proc ancor::arcs::constraint {cell name pin related output timing_type table axis_type
                              seed testbench} {
  return [dict create kind constraint cell $cell name $name pin $pin related $related\
            output $output timing_type $timing_type table $table tables [list $table]\
            axis_type $axis_type seed $seed sense {} testbenches [list $testbench]]
}

proc ancor::arcs::trial_testbench {state initial phases trial check} {
  variable trial_phase
  while {[llength $phases] < $trial_phase} {
    lappend phases [list wait[llength $phases] none {}]
  }
  lappend phases {trial trial {}}
  return [dict create state $state initial $initial phases $phases trial $trial check $check\
            measures {}]
}

proc ancor::arcs::dfrtp_constraints {cell} {
  # Q low: reset released at the start; Q high: then a clock pulse with D high; reset:
  # then RESET_B asserted by an edge while CLK is low
  set q_low {{release short {{RESET_B 1 fixed}}}}
  set q_high {{release short {{RESET_B 1 fixed}}} {rise0 settle {{CLK 1 fixed}}} {fall0 short {{CLK 0 fixed}}}}
  set reset [concat $q_high {{reset short {{RESET_B 0 fixed}}}}]
  set groups {}

  # setup: D settles before CLK rises, and Q must take it
  lappend groups [constraint $cell setup_rise D CLK Q setup_rising rise_constraint pair 0.1e-9\
    [trial_testbench "RESET_B=1" {CLK 0 D 0 RESET_B 0} $q_low\
       {before {CLK rise} {D rise}} {capture Q rise CLK rise}]]
  lappend groups [constraint $cell setup_fall D CLK Q setup_rising fall_constraint pair 0.1e-9\
    [trial_testbench "RESET_B=1" {CLK 0 D 1 RESET_B 0} $q_high\
       {before {CLK rise} {D fall}} {capture Q fall CLK rise}]]

  # hold: D changes after CLK rises, and Q must keep the value before it
  lappend groups [constraint $cell hold_rise D CLK Q hold_rising rise_constraint pair 0.0\
    [trial_testbench "RESET_B=1" {CLK 0 D 1 RESET_B 0} [concat $q_high {{d_fall short {{D 0 fixed}}}}]\
       {after {CLK rise} {D rise}} {capture Q fall CLK rise}]]
  lappend groups [constraint $cell hold_fall D CLK Q hold_rising fall_constraint pair 0.0\
    [trial_testbench "RESET_B=1" {CLK 0 D 0 RESET_B 0} [concat $q_low {{d_rise short {{D 1 fixed}}}}]\
       {after {CLK rise} {D fall}} {capture Q rise CLK rise}]]

  # recovery: reset released before CLK rises, and Q must take D
  lappend groups [constraint $cell recovery RESET_B CLK Q recovery_rising rise_constraint pair 0.1e-9\
    [trial_testbench "D=1" {CLK 0 D 1 RESET_B 0} $reset\
       {before {CLK rise} {RESET_B rise}} {capture Q rise CLK rise}]]
  # removal: reset released after CLK rises, and Q must stay low
  lappend groups [constraint $cell removal RESET_B CLK Q removal_rising rise_constraint pair 0.0\
    [trial_testbench "D=1" {CLK 0 D 1 RESET_B 0} $reset\
       {after {CLK rise} {RESET_B rise}} {stand Q 0}]]

  # pulse widths: CLK high and low must still capture D at either level, RESET_B low
  # must clear Q
  set high_pulse [constraint $cell pulse_clock_high CLK CLK Q min_pulse_width rise_constraint single 0.3e-9\
    [trial_testbench "D=1" {CLK 0 D 1 RESET_B 0} $q_low\
       {pulse {CLK rise}} {capture Q rise CLK rise}]]
  dict lappend high_pulse testbenches \
    [trial_testbench "D=0" {CLK 0 D 1 RESET_B 0} [concat $q_high {{d_fall short {{D 0 fixed}}}}]\
       {pulse {CLK rise}} {capture Q fall CLK rise}]
  lappend groups $high_pulse
  set low_pulse [constraint $cell pulse_clock_low CLK CLK Q min_pulse_width fall_constraint single 0.3e-9\
    [trial_testbench "D=1" {CLK 0 D 0 RESET_B 0} [concat $q_low {{rise0 settle {{CLK 1 fixed}}} {d_rise short {{D 1 fixed}}}}]\
       {pulse {CLK fall}} {capture Q rise CLK rise}]]
  dict lappend low_pulse testbenches \
    [trial_testbench "D=0" {CLK 0 D 1 RESET_B 0} {{release short {{RESET_B 1 fixed}}} {rise0 settle {{CLK 1 fixed}}} {d_fall short {{D 0 fixed}}}}\
       {pulse {CLK fall}} {capture Q fall CLK rise}]
  lappend groups $low_pulse
  set reset_pulse [constraint $cell pulse_reset_low RESET_B RESET_B Q min_pulse_width fall_constraint single 0.3e-9\
    [trial_testbench "CLK=0" {CLK 0 D 1 RESET_B 0} $q_high\
       {pulse {RESET_B fall}} {capture Q fall RESET_B fall}]]
  dict lappend reset_pulse testbenches \
    [trial_testbench "CLK=1" {CLK 0 D 1 RESET_B 0} {{release short {{RESET_B 1 fixed}}} {rise0 settle {{CLK 1 fixed}}}}\
       {pulse {RESET_B fall}} {capture Q fall RESET_B fall}]
  lappend groups $reset_pulse
  return $groups
}

proc ancor::arcs::dlclkp_constraints {cell} {
  return [concat [gate_constraints $cell GATE {CLK 0 GATE 0} "" ""] [gate_pulse $cell {CLK 0 GATE 0}]]
}

proc ancor::arcs::sdlclkp_constraints {cell} {
  return [concat [gate_constraints $cell GATE {CLK 0 GATE 0 SCE 0} "SCE=0" _gate]\
            [gate_constraints $cell SCE {CLK 0 GATE 0 SCE 0} "GATE=0" _sce]\
            [gate_pulse $cell {CLK 0 GATE 0 SCE 0}]]
}

# Setup and hold of a clock gate's enable
proc ancor::arcs::gate_constraints {cell enable initial state suffix} {
  set lower [string tolower $enable]
  set enabled [list [list ${lower}_rise short [list [list $enable 1 fixed]]]]
  set groups {}
  # setup: an enable before CLK rises passes the pulse, a disable stops it
  lappend groups [constraint $cell setup_rise$suffix $enable CLK GCLK setup_rising rise_constraint pair 0.1e-9\
    [trial_testbench $state $initial {}\
       [list before {CLK rise} [list $enable rise]] {capture GCLK rise CLK rise}]]
  lappend groups [constraint $cell setup_fall$suffix $enable CLK GCLK setup_rising fall_constraint pair 0.1e-9\
    [trial_testbench $state $initial $enabled\
       [list before {CLK rise} [list $enable fall]] {stand GCLK 0}]]
  # hold: the enable changing after CLK rises must neither start nor cut the pulse
  lappend groups [constraint $cell hold_rise$suffix $enable CLK GCLK hold_rising rise_constraint pair 0.0\
    [trial_testbench $state $initial {}\
       [list after {CLK rise} [list $enable rise]] {stand GCLK 0}]]
  lappend groups [constraint $cell hold_fall$suffix $enable CLK GCLK hold_rising fall_constraint pair 0.0\
    [trial_testbench $state $initial $enabled\
       [list after {CLK rise} [list $enable fall]] {capture GCLK rise CLK rise}]]
  return $groups
}

# CLK low must be long enough for the latch to take GATE at either level, and for GCLK
# to follow it down and back with GATE held high
proc ancor::arcs::gate_pulse {cell initial} {
  set low_pulse [constraint $cell pulse_clock_low CLK CLK GCLK min_pulse_width fall_constraint single 0.3e-9\
    [trial_testbench "GATE=1" $initial {{rise0 settle {{CLK 1 fixed}}} {gate_rise short {{GATE 1 fixed}}}}\
       {pulse {CLK fall}} {capture GCLK rise CLK rise}]]
  dict lappend low_pulse testbenches \
    [trial_testbench "GATE held high" $initial {{gate_rise short {{GATE 1 fixed}}} {rise0 settle {{CLK 1 fixed}}}}\
       {pulse {CLK fall}} {follow GCLK 0}]
  dict set initial GATE 1
  dict lappend low_pulse testbenches \
    [trial_testbench "GATE=0" $initial {{rise0 settle {{CLK 1 fixed}}} {gate_fall short {{GATE 0 fixed}}}}\
       {pulse {CLK fall}} {stand_from GCLK 0 CLK rise}]
  return [list $low_pulse]
}

# Flops with no reset take their old state from a first clock pulse
namespace eval ancor::arcs {
  variable store {{rise0 settle {{CLK 1 fixed}}} {fall0 short {{CLK 0 fixed}}}}
}

proc ancor::arcs::edge_of {level} {
  return [expr {$level ? "rise" : "fall"}]
}

# Inputs of a flop's testbench: CLK low, PINS at LEVEL, the side inputs as given
proc ancor::arcs::levels {pins level side} {
  set initial [dict create CLK 0]
  foreach pin $pins {
    dict set initial $pin $level
  }
  return [dict merge $initial $side]
}

# Setup and hold of a data pin that the side inputs select. The free pins hold Q's
# old level, so that a capture can come only through PIN.
proc ancor::arcs::data_constraints {cell pin side free suffix} {
  variable store
  set lower [string tolower $pin]
  set state [join [lmap {name level} $side {string cat $name = $level}]]
  set groups {}
  foreach new {1 0} {
    set old [expr {!$new}]
    set edge [edge_of $new]
    set back [edge_of $old]
    # setup: PIN moves to the new level before CLK rises, and Q must take it
    lappend groups [constraint $cell setup_$edge$suffix $pin CLK Q setup_rising ${edge}_constraint pair 0.1e-9\
      [trial_testbench $state [levels [concat $pin $free] $old $side] $store\
         [list before {CLK rise} [list $pin $edge]] [list capture Q $edge CLK rise]]]
    # hold: PIN moves to the new level after CLK rises, and Q must take the old one
    set moved [list ${lower}_$back short [list [list $pin $old fixed]]]
    lappend groups [constraint $cell hold_$edge$suffix $pin CLK Q hold_rising ${edge}_constraint pair 0.0\
      [trial_testbench $state [levels [concat $pin $free] $new $side] [concat $store [list $moved]]\
         [list after {CLK rise} [list $pin $edge]] [list capture Q $back CLK rise]]]
  }
  return $groups
}

# Setup and hold of a select pin, for storing 1 and 0; ONE is the input that it
# selects when high, ZERO when low
proc ancor::arcs::select_constraints {cell select one zero} {
  variable store
  set lower [string tolower $select]
  set groups {}
  foreach new {1 0} {
    set edge [edge_of $new]
    set setup [constraint $cell setup_${edge}_$lower $select CLK Q setup_rising ${edge}_constraint pair 0.1e-9 {}]
    set hold [constraint $cell hold_${edge}_$lower $select CLK Q hold_rising ${edge}_constraint pair 0.0 {}]
    dict set setup testbenches {}
    dict set hold testbenches {}
    set after [expr {$new ? $one : $zero}]
    set before [expr {$new ? $zero : $one}]
    foreach value {1 0} {
      set state "stores $value"
      set other [expr {!$value}]
      # setup: the select moves before CLK rises, and Q must take the input it selects
      set initial [levels $before $other [dict create $select [expr {!$new}] $after $value]]
      dict lappend setup testbenches [trial_testbench $state $initial $store\
        [list before {CLK rise} [list $select $edge]] [list capture Q [edge_of $value] CLK rise]]
      # hold: the select moves after CLK rises, and Q must take the input selected before
      set initial [levels [list $before $after] $other [dict create $select [expr {!$new}]]]
      set moved [list [string tolower $before]_[edge_of $value] short [list [list $before $value fixed]]]
      dict lappend hold testbenches [trial_testbench $state $initial [concat $store [list $moved]]\
        [list after {CLK rise} [list $select $edge]] [list capture Q [edge_of $value] CLK rise]]
    }
    lappend groups $setup $hold
  }
  return $groups
}

# Pulse widths of CLK: high and low must still capture PIN at either level
proc ancor::arcs::clock_pulses {cell pin side} {
  variable store
  set lower [string tolower $pin]
  set high [constraint $cell pulse_clock_high CLK CLK Q min_pulse_width rise_constraint single 0.3e-9 {}]
  set low [constraint $cell pulse_clock_low CLK CLK Q min_pulse_width fall_constraint single 0.3e-9 {}]
  dict set high testbenches {}
  dict set low testbenches {}
  foreach new {1 0} {
    set old [expr {!$new}]
    set state [string trim "$pin=$new [join [lmap {name level} $side {string cat $name = $level}]]"]
    set initial [levels $pin $old $side]
    set moved [list ${lower}_[edge_of $new] short [list [list $pin $new fixed]]]
    dict lappend high testbenches [trial_testbench $state $initial [concat $store [list $moved]]\
      {pulse {CLK rise}} [list capture Q [edge_of $new] CLK rise]]
    dict lappend low testbenches [trial_testbench $state $initial\
      [concat $store [list {high0 settle {{CLK 1 fixed}}} $moved]]\
      {pulse {CLK fall}} [list capture Q [edge_of $new] CLK rise]]
  }
  return [list $high $low]
}

proc ancor::arcs::sdfxtp_constraints {cell} {
  return [concat [data_constraints $cell D {SCE 0} SCD _d] [data_constraints $cell SCD {SCE 1} D _scd]\
            [select_constraints $cell SCE SCD D] [clock_pulses $cell D {SCE 0 SCD 0}]]
}

# The enable flop loads D with DE high and keeps Q with DE low
proc ancor::arcs::edfxtp_groups {cell} {
  set clock_to_q [testbench "DE=1" {CLK 0 D 0 DE 0} {
    {de_rise short {{DE 1 fixed}}}
    {rise0 settle {{CLK 1 fixed}}}
    {fall0 short {{CLK 0 fixed}}}
    {d_rise short {{D 1 fixed}}}
    {rise1 long {{CLK 1 var}}}
    {fall1 edge {{CLK 0 var}}}
    {d_fall short {{D 0 fixed}}}
    {rise2 long {{CLK 1 var}}}
    {de_fall short {{DE 0 fixed}}}
  } {
    {delay cell_rise CLK rise Q rise rise1}
    {slew rise_transition Q rise rise1}
    {delay cell_fall CLK rise Q fall rise2}
    {slew fall_transition Q fall rise2}
    {charge CLK.rise CLK rise1}
    {charge CLK.fall CLK fall1}
    {charge D.rise D d_rise}
    {charge D.fall D d_fall}
    {charge DE.rise DE de_rise}
    {charge DE.fall DE de_fall}
  }]
  return [list [group $cell clock_to_q CLK Q rising_edge non_unate\
                  {cell_rise rise_transition cell_fall fall_transition} [list $clock_to_q]]]
}

# DE for storing 1 and 0: rising, it must load D (setup) or keep Q (hold); falling, it
# must keep Q (setup) or load D (hold)
proc ancor::arcs::enable_constraints {cell} {
  variable store
  set groups {}
  foreach new {1 0} {
    set edge [edge_of $new]
    set setup [constraint $cell setup_${edge}_de DE CLK Q setup_rising ${edge}_constraint pair 0.1e-9 {}]
    set hold [constraint $cell hold_${edge}_de DE CLK Q hold_rising ${edge}_constraint pair 0.0 {}]
    dict set setup testbenches {}
    dict set hold testbenches {}
    foreach value {1 0} {
      set other [expr {!$value}]
      set state "stores $value"
      set loaded [dict create CLK 0 D $other DE 1]
      set load [list [list d_[edge_of $value] short [list [list D $value fixed]]]]
      set kept [dict create CLK 0 D $value DE 1]
      set keep [list [list d_[edge_of $other] short [list [list D $other fixed]]]]
      if {$new} {
        set load [list [list d_[edge_of $value] short [list [list D $value fixed] {DE 0 fixed}]]]
        dict lappend setup testbenches [trial_testbench $state $loaded [concat $store $load]\
          {before {CLK rise} {DE rise}} [list capture Q [edge_of $value] CLK rise]]
        set keep [list [list d_[edge_of $other] short [list [list D $other fixed] {DE 0 fixed}]]]
        dict lappend hold testbenches [trial_testbench $state $kept [concat $store $keep]\
          {after {CLK rise} {DE rise}} [list stand Q $value]]
      } else {
        dict lappend setup testbenches [trial_testbench $state $kept [concat $store $keep]\
          {before {CLK rise} {DE fall}} [list stand Q $value]]
        dict lappend hold testbenches [trial_testbench $state $loaded [concat $store $load]\
          {after {CLK rise} {DE fall}} [list capture Q [edge_of $value] CLK rise]]
      }
    }
    lappend groups $setup $hold
  }
  return $groups
}

proc ancor::arcs::edfxtp_constraints {cell} {
  return [concat [data_constraints $cell D {DE 1} {} _d] [enable_constraints $cell]\
            [clock_pulses $cell D {DE 1}]]
}

# The latch follows D while GATE is high and keeps Q while it is low
proc ancor::arcs::dlxtp_groups {cell} {
  set d_to_q [testbench "GATE=1" {D 0 GATE 1} {
    {wait0 short {}}
    {rise1 long {{D 1 var}}}
    {fall1 long {{D 0 var}}}
  } {
    {delay cell_rise D rise Q rise rise1}
    {slew rise_transition Q rise rise1}
    {delay cell_fall D fall Q fall fall1}
    {slew fall_transition Q fall fall1}
    {charge D.rise D rise1}
    {charge D.fall D fall1}
  }]
  set gate_to_q [testbench "" {D 0 GATE 1} {
    {fall0 settle {{GATE 0 fixed}}}
    {d_rise short {{D 1 fixed}}}
    {rise1 long {{GATE 1 var}}}
    {fall1 edge {{GATE 0 var}}}
    {d_fall short {{D 0 fixed}}}
    {rise2 long {{GATE 1 var}}}
  } {
    {delay cell_rise GATE rise Q rise rise1}
    {slew rise_transition Q rise rise1}
    {delay cell_fall GATE rise Q fall rise2}
    {slew fall_transition Q fall rise2}
    {charge GATE.rise GATE rise1}
    {charge GATE.fall GATE fall1}
  }]
  return [list \
    [group $cell d_to_q D Q combinational positive_unate\
       {cell_rise rise_transition cell_fall fall_transition} [list $d_to_q]] \
    [group $cell gate_to_q GATE Q rising_edge non_unate\
       {cell_rise rise_transition cell_fall fall_transition} [list $gate_to_q]]]
}

# The latch's checks are taken at GATE's falling edge. Setup times D to Q from the
# D edge, hold asks that the stored value stands.
proc ancor::arcs::dlxtp_constraints {cell} {
  set groups {}
  foreach new {1 0} {
    set old [expr {!$new}]
    set edge [edge_of $new]
    set initial [dict create D $old GATE 1]
    lappend groups [constraint $cell setup_$edge D GATE Q setup_falling ${edge}_constraint pair 0.1e-9\
      [trial_testbench "" $initial {}\
         [list before {GATE fall} [list D $edge]] [list capture Q $edge D $edge]]]
    lappend groups [constraint $cell hold_$edge D GATE Q hold_falling ${edge}_constraint pair 0.0\
      [trial_testbench "" $initial {}\
         [list after {GATE fall} [list D $edge]] [list stand Q $old]]]
  }

  # GATE high must pass D at either level
  set pulse [constraint $cell pulse_gate_high GATE GATE Q min_pulse_width rise_constraint single 0.3e-9 {}]
  dict set pulse testbenches {}
  foreach new {1 0} {
    set old [expr {!$new}]
    dict lappend pulse testbenches [trial_testbench "D=$new" [dict create D $old GATE 1]\
      [list {fall0 settle {{GATE 0 fixed}}} [list d_[edge_of $new] short [list [list D $new fixed]]]]\
      {pulse {GATE rise}} [list capture Q [edge_of $new] GATE rise]]
  }
  lappend groups $pulse
  return $groups
}

# Worst side state: the largest value of each quantity at each point
proc ancor::arcs::worst {values} {
  set worst {}
  foreach value $values {
    if {![string is double -strict $value]} {
      error "ancor: '$value' is not a measured value"
    }
    if {$worst eq "" || $value > $worst} {
      set worst $value
    }
  }
  if {$worst eq ""} {
    error "ancor: no side state was measured"
  }
  return $worst
}
