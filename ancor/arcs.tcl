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

namespace eval ancor::arcs {
  variable fixed_slew 50e-12
}

proc ancor::arcs::cells {} {
  return {sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dlclkp_2 sky130_fd_sc_hd__sdfxtp_1}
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
      return [sdfxtp_groups $cell]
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
  # GATE high or low while the latch opens again on the falling CLK edge
  set gate_high [testbench "GATE=1 at CLK fall" {CLK 0 GATE 0} {
    {gate_rise short {{GATE 1 fixed}}}
    {wait1 none {}}
    {rise1 long {{CLK 1 var}}}
    {fall1 long {{CLK 0 var}}}
    {gate_fall short {{GATE 0 fixed}}}
  } {
    {delay cell_rise CLK rise GCLK rise rise1}
    {slew rise_transition GCLK rise rise1}
    {delay cell_fall CLK fall GCLK fall fall1}
    {slew fall_transition GCLK fall fall1}
    {charge CLK.rise CLK rise1}
    {charge CLK.fall CLK fall1}
    {charge GATE.rise GATE gate_rise}
    {charge GATE.fall GATE gate_fall}
  }]
  set gate_low [testbench "GATE=0 at CLK fall" {CLK 0 GATE 0} {
    {gate_rise short {{GATE 1 fixed}}}
    {wait1 none {}}
    {rise1 long {{CLK 1 var}}}
    {wait3 none {}}
    {gate_fall short {{GATE 0 fixed}}}
    {fall1 long {{CLK 0 var}}}
  } {
    {delay cell_rise CLK rise GCLK rise rise1}
    {slew rise_transition GCLK rise rise1}
    {delay cell_fall CLK fall GCLK fall fall1}
    {slew fall_transition GCLK fall fall1}
    {charge CLK.rise CLK rise1}
    {charge CLK.fall CLK fall1}
    {charge GATE.rise GATE gate_rise}
    {charge GATE.fall GATE gate_fall}
  }]
  return [list [group $cell clock_to_gclk CLK GCLK combinational positive_unate\
                  {cell_rise rise_transition cell_fall fall_transition}\
                  [list $gate_high $gate_low]]]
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
#   stand_after OUT LEVEL: the same from the pulse's second edge on
namespace eval ancor::arcs {
  variable trial_phase 4
  # the trials of one point's search: a widening runs a new end, and narrowing trials
  # repeat until the rechecks
  variable search_steps {reference low_end high_end narrow low_recheck high_recheck}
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
  # Q low: reset released at the start; Q high: then a clock pulse with D high
  set q_low {{release short {{RESET_B 1 fixed}}}}
  set q_high {{release short {{RESET_B 1 fixed}}} {rise0 settle {{CLK 1 fixed}}} {fall0 short {{CLK 0 fixed}}}}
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
    [trial_testbench "D=1" {CLK 0 D 1 RESET_B 0} {}\
       {before {CLK rise} {RESET_B rise}} {capture Q rise CLK rise}]]
  # removal: reset released after CLK rises, and Q must stay low
  lappend groups [constraint $cell removal RESET_B CLK Q removal_rising rise_constraint pair 0.0\
    [trial_testbench "D=1" {CLK 0 D 1 RESET_B 0} {}\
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
  set groups {}
  # setup: an enable before CLK rises passes the pulse, a disable stops it
  lappend groups [constraint $cell setup_rise GATE CLK GCLK setup_rising rise_constraint pair 0.1e-9\
    [trial_testbench "" {CLK 0 GATE 0} {}\
       {before {CLK rise} {GATE rise}} {capture GCLK rise CLK rise}]]
  lappend groups [constraint $cell setup_fall GATE CLK GCLK setup_rising fall_constraint pair 0.1e-9\
    [trial_testbench "" {CLK 0 GATE 0} {{gate_rise short {{GATE 1 fixed}}}}\
       {before {CLK rise} {GATE fall}} {stand GCLK 0}]]
  # hold: GATE changing after CLK rises must neither start nor cut the pulse
  lappend groups [constraint $cell hold_rise GATE CLK GCLK hold_rising rise_constraint pair 0.0\
    [trial_testbench "" {CLK 0 GATE 0} {}\
       {after {CLK rise} {GATE rise}} {stand GCLK 0}]]
  lappend groups [constraint $cell hold_fall GATE CLK GCLK hold_rising fall_constraint pair 0.0\
    [trial_testbench "" {CLK 0 GATE 0} {{gate_rise short {{GATE 1 fixed}}}}\
       {after {CLK rise} {GATE fall}} {capture GCLK rise CLK rise}]]
  # pulse width: CLK low must be long enough for the latch to take GATE at either level
  set low_pulse [constraint $cell pulse_clock_low CLK CLK GCLK min_pulse_width fall_constraint single 0.3e-9\
    [trial_testbench "GATE=1" {CLK 0 GATE 0} {{rise0 settle {{CLK 1 fixed}}} {gate_rise short {{GATE 1 fixed}}}}\
       {pulse {CLK fall}} {capture GCLK rise CLK rise}]]
  dict lappend low_pulse testbenches \
    [trial_testbench "GATE=0" {CLK 0 GATE 1} {{rise0 settle {{CLK 1 fixed}}} {gate_fall short {{GATE 0 fixed}}}}\
       {pulse {CLK fall}} {stand_after GCLK 0}]
  lappend groups $low_pulse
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
