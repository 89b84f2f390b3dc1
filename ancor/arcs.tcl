# Arc catalogue: the delay testbenches of each cell
#
# A testbench drives the cell's inputs through phases (short, edge, settle, long; see
# session::phase_starts). Each phase holds input edges, which start 0.1 ns into it.
# An edge's slew is the table's input slew (var) or a fixed 50 ps. Measures name
# their phase:
#   delay NAME IN EDGE OUT EDGE PHASE    50 % of IN to 50 % of OUT
#   slew NAME OUT EDGE PHASE             20 to 80 % of OUT
#   charge NAME PIN PHASE                charge into PIN over the phase

namespace eval ancor::arcs {
  variable fixed_slew 50e-12
}

proc ancor::arcs::cells {} {
  return {sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dlclkp_2}
}

# Groups of a cell. A group is one arc's grid, simulated in every side state
# (one testbench each); the worst state is written.
proc ancor::arcs::groups {cell} {
  switch -- $cell {
    sky130_fd_sc_hd__dfrtp_1 {
      return [dfrtp_groups $cell]
    }
    sky130_fd_sc_hd__dlclkp_2 {
      return [dlclkp_groups $cell]
    }
  }
  error "ancor: no arc catalogue for cell '$cell'"
}

proc ancor::arcs::group {cell name related output timing_type sense tables testbenches} {
  return [dict create cell $cell name $name related $related output $output\
            timing_type $timing_type sense $sense tables $tables testbenches $testbenches]
}

proc ancor::arcs::testbench {state initial phases measures} {
  return [dict create state $state initial $initial phases $phases measures $measures]
}

# Every testbench keeps one plan of phases, so that like edges of all lanes fall
# together: 0 and 1 set-up edges, 2 and 3 the first measured edges, 4 a side edge,
# 5 the second measured edge, 6 a last input edge with no output.
proc ancor::arcs::dfrtp_groups {cell} {
  set clock_to_q [testbench "RESET_B=1" {CLK 0 D 0 RESET_B 0} {
    {short {{RESET_B 1 fixed}}}
    {short {{D 1 fixed}}}
    {long {{CLK 1 var}}}
    {edge {{CLK 0 var}}}
    {short {{D 0 fixed}}}
    {long {{CLK 1 var}}}
  } {
    {delay cell_rise CLK rise Q rise 2}
    {slew rise_transition Q rise 2}
    {delay cell_fall CLK rise Q fall 5}
    {slew fall_transition Q fall 5}
    {charge CLK.rise CLK 2}
    {charge CLK.fall CLK 3}
    {charge D.rise D 1}
    {charge D.fall D 4}
  }]

  set clear {}
  foreach clock {0 1} {
    foreach data {0 1} {
      set clock_edge [expr {$clock == 0 ? {short {{CLK 0 fixed}}} : {none {}}}]
      set data_edge [expr {$data == 0 ? {short {{D 0 fixed}}} : {none {}}}]
      set phases [list {short {{RESET_B 1 fixed}}} {none {}} {settle {{CLK 1 fixed}}}\
                    $clock_edge $data_edge {long {{RESET_B 0 var}}} {edge {{RESET_B 1 var}}}]
      lappend clear [testbench "CLK=$clock D=$data" {CLK 0 D 1 RESET_B 0} $phases {
        {delay cell_fall RESET_B fall Q fall 5}
        {slew fall_transition Q fall 5}
        {charge RESET_B.fall RESET_B 5}
        {charge RESET_B.rise RESET_B 6}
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
    {short {{GATE 1 fixed}}}
    {none {}}
    {long {{CLK 1 var}}}
    {long {{CLK 0 var}}}
    {short {{GATE 0 fixed}}}
  } {
    {delay cell_rise CLK rise GCLK rise 2}
    {slew rise_transition GCLK rise 2}
    {delay cell_fall CLK fall GCLK fall 3}
    {slew fall_transition GCLK fall 3}
    {charge CLK.rise CLK 2}
    {charge CLK.fall CLK 3}
    {charge GATE.rise GATE 0}
    {charge GATE.fall GATE 4}
  }]
  set gate_low [testbench "GATE=0 at CLK fall" {CLK 0 GATE 0} {
    {short {{GATE 1 fixed}}}
    {none {}}
    {long {{CLK 1 var}}}
    {none {}}
    {short {{GATE 0 fixed}}}
    {long {{CLK 0 var}}}
  } {
    {delay cell_rise CLK rise GCLK rise 2}
    {slew rise_transition GCLK rise 2}
    {delay cell_fall CLK fall GCLK fall 5}
    {slew fall_transition GCLK fall 5}
    {charge CLK.rise CLK 2}
    {charge CLK.fall CLK 5}
    {charge GATE.rise GATE 0}
    {charge GATE.fall GATE 4}
  }]
  return [list [group $cell clock_to_gclk CLK GCLK combinational positive_unate\
                  {cell_rise rise_transition cell_fall fall_transition}\
                  [list $gate_high $gate_low]]]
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
