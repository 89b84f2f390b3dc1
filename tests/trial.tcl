# Trials written out by hand, one deck a trial, for the second simulation of constraints.
# Each deck places the edges itself, so it shares no stimulus code with the sessions.

namespace eval trial {
  variable clock_at 4e-9
}

proc trial::ramp {slew} {
  return [expr {$slew / 0.6}]
}

# PWL text of a pin from {time level} edges, each edge a ramp of the given length.
# Six digits place an edge within 0.5 ps only up to 1 ns, so a trial after a long hold
# asks for more.
proc trial::pwl {initial edges {digits 6}} {
  set points [list 0 $initial]
  set level $initial
  foreach edge $edges {
    lassign $edge start to length
    lappend points [format %.${digits}g $start] $level [format %.${digits}g [expr {$start + $length}]] $to
    set level $to
  }
  return "pwl([join $points])"
}

# Deck of one trial. kind: dfrtp_setup_rise, dfrtp_hold_rise or dlclkp_setup_rise
proc trial::deck {kind offset related constrained} {
  variable clock_at
  set corner [ancor::corner_info hot_low]
  set vdd [dict get $corner vdd]
  set fixed [ramp 50e-12]
  set clock_ramp [ramp $related]
  set data_ramp [ramp $constrained]
  set c $clock_at
  set clock_edge [list [expr {$c - $clock_ramp / 2}] $vdd $clock_ramp]
  switch -- $kind {
    dfrtp_setup_rise {
      set cell sky130_fd_sc_hd__dfrtp_1
      set sources [list \
        "vreset reset 0 [pwl 0 [list [list 0.1e-9 $vdd $fixed]]]" \
        "vd d 0 [pwl 0 [list [list [expr {$c - $offset - $data_ramp / 2}] $vdd $data_ramp]]]" \
        "vclk clk 0 [pwl 0 [list $clock_edge]]"]
      set instance "x1 clk d reset 0 0 vpwr vpwr out $cell"
      set stop [expr {$c + 2.5e-9}]
    }
    dfrtp_hold_rise {
      set cell sky130_fd_sc_hd__dfrtp_1
      # Q loaded high by a first clock pulse, D low before the trial edge
      set sources [list \
        "vreset reset 0 [pwl 0 [list [list 0.1e-9 $vdd $fixed]]]" \
        "vd d 0 [pwl $vdd [list [list 2e-9 0 $fixed] [list [expr {$c + $offset - $data_ramp / 2}] $vdd $data_ramp]]]" \
        "vclk clk 0 [pwl 0 [list [list 0.5e-9 $vdd $fixed] [list 1.5e-9 0 $fixed] $clock_edge]]"]
      set instance "x1 clk d reset 0 0 vpwr vpwr out $cell"
      set stop [expr {$c + max($offset, 0) + 2.5e-9}]
    }
    dlclkp_setup_rise {
      set cell sky130_fd_sc_hd__dlclkp_2
      set sources [list \
        "vgate gate 0 [pwl 0 [list [list [expr {$c - $offset - $data_ramp / 2}] $vdd $data_ramp]]]" \
        "vclk clk 0 [pwl 0 [list $clock_edge]]"]
      set instance "x1 clk gate 0 0 vpwr vpwr out $cell"
      set stop [expr {$c + 2.5e-9}]
    }
  }
  set lines [list "* hand trial $kind" {*}[ancor::netlist::models $corner] ".options $ancor::session::options"\
               [ancor::kit::subcircuit $cell] "vpwr vpwr 0 $vdd" {*}$sources $instance "cout out 0 0.5f"\
               .control "tran 1e-12 [format %.6g $stop] 0 10p" "wrdata wave.txt v(clk) v(out)" .endc .end]
  return [join $lines \n]\n
}

# Run a deck in its folder and read its waveform: a list of {time clock out}
proc trial::simulate {folder text} {
  file delete -force $folder
  file mkdir $folder
  ancor::session::write_file [file join $folder deck.cir] $text
  ancor::session::write_file [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
  exec sh -c "cd $folder && ngspice -b deck.cir > deck.log 2>&1"
  set channel [open [file join $folder wave.txt]]
  set rows {}
  foreach line [split [read $channel] \n] {
    if {[llength $line] == 4} {
      lassign $line time clock time_again out
      lappend rows [list $time $clock $out]
    }
  }
  close $channel
  if {[llength $rows] < 10} {
    error "trial: no waveform in $folder"
  }
  return $rows
}

# First time after start at which column crosses level in the given direction
proc trial::crossing {rows column level direction start} {
  set previous {}
  foreach row $rows {
    set time [lindex $row 0]
    set value [lindex $row $column]
    if {$time >= $start && $previous ne ""} {
      lassign $previous last_time last_value
      if {($direction eq "rise" && $last_value < $level && $value >= $level)
          || ($direction eq "fall" && $last_value > $level && $value <= $level)} {
        return [expr {$last_time + ($level - $last_value) / ($value - $last_value) * ($time - $last_time)}]
      }
    }
    set previous [list $time $value]
  }
  return ""
}

# Judge a trial off its waveform: the output ends at its new level, and its delay from
# the clock is within 10 % of the reference delay
proc trial::judge {rows edge reference} {
  variable clock_at
  set vdd [dict get [ancor::corner_info hot_low] vdd]
  set start [expr {$clock_at - 3e-9}]
  set clock [crossing $rows 1 [expr {$vdd / 2}] rise $start]
  set out [crossing $rows 2 [expr {$vdd / 2}] $edge $clock]
  set final [lindex $rows end 2]
  set delay [expr {$out eq "" ? 1.0 : $out - $clock}]
  set settled [expr {$edge eq "rise" ? $final > 0.9 * $vdd : $final < 0.1 * $vdd}]
  set pass [expr {$settled && ($reference eq "" || $delay <= 1.1 * $reference)}]
  return [list $pass $delay]
}

# Deck of one trial after the edges that set the side state and a hold, every edge in
# the netlist. kind: dfrtp_setup_fall (Q set high by a clock pulse, then D falls ahead
# of CLK), dfrtp_removal (Q set high by a clock pulse and cleared by a RESET_B edge,
# then RESET_B rises after CLK) or dlclkp_setup_fall (GATE high, then GATE falls ahead
# of CLK). Returns {text clock_time}.
proc trial::held_deck {kind offset related constrained hold} {
  set corner [ancor::corner_info hot_low]
  set vdd [dict get $corner vdd]
  set fixed [ramp 50e-12]
  set clock_ramp [ramp $related]
  set data_ramp [ramp $constrained]
  switch -- $kind {
    dfrtp_setup_fall {
      set cell sky130_fd_sc_hd__dfrtp_1
      # reset released at 0.1 ns, a clock pulse from 1.1 ns, the history over at 2.694 ns
      set c [expr {2.694333e-9 + $hold + 0.3e-9}]
      set sources [list \
        "vreset reset 0 [pwl 0 [list [list 0.1e-9 $vdd $fixed]] 12]" \
        "vd d 0 [pwl $vdd [list [list [expr {$c - $offset - $data_ramp / 2}] 0 $data_ramp]] 12]" \
        "vclk clk 0 [pwl 0 [list [list 1.1e-9 $vdd $fixed] [list 1.794333e-9 0 $fixed]\
                                [list [expr {$c - $clock_ramp / 2}] $vdd $clock_ramp]] 12]"]
      set instance "x1 clk d reset 0 0 vpwr vpwr out $cell"
    }
    dfrtp_removal {
      set cell sky130_fd_sc_hd__dfrtp_1
      # reset released at 0.1 ns, a clock pulse from 1.1 ns, reset asserted at 2.794 ns,
      # the history over at 3.794 ns; the trial's CLK starts 0.1 ns into its run
      set c [expr {3.794333e-9 + $hold + 0.1e-9 + $clock_ramp / 2}]
      set sources [list \
        "vreset reset 0 [pwl 0 [list [list 0.1e-9 $vdd $fixed] [list 2.794333e-9 0 $fixed]\
                                  [list [expr {$c + $offset - $data_ramp / 2}] $vdd $data_ramp]] 12]" \
        "vd d 0 $vdd" \
        "vclk clk 0 [pwl 0 [list [list 1.1e-9 $vdd $fixed] [list 1.794333e-9 0 $fixed]\
                                [list [expr {$c - $clock_ramp / 2}] $vdd $clock_ramp]] 12]"]
      set instance "x1 clk d reset 0 0 vpwr vpwr out $cell"
    }
    dlclkp_setup_fall {
      set cell sky130_fd_sc_hd__dlclkp_2
      # GATE up at 0.1 ns, the history over at 1 ns
      set c [expr {1e-9 + $hold + 0.3e-9}]
      set sources [list \
        "vgate gate 0 [pwl 0 [list [list 0.1e-9 $vdd $fixed] [list [expr {$c - $offset - $data_ramp / 2}] 0 $data_ramp]] 12]" \
        "vclk clk 0 [pwl 0 [list [list [expr {$c - $clock_ramp / 2}] $vdd $clock_ramp]] 12]"]
      set instance "x1 clk gate 0 0 vpwr vpwr out $cell"
    }
  }
  set stop [expr {$c + max($offset, 0) + 2.5e-9}]
  set lines [list "* hand trial $kind after a hold" {*}[ancor::netlist::models $corner]\
               ".options $ancor::session::options" [ancor::kit::subcircuit $cell] "vpwr vpwr 0 $vdd"\
               {*}$sources $instance "cout out 0 0.5f"\
               .control "tran 1e-12 [format %.9g $stop] 0 10p" "wrdata wave.txt v(clk) v(out)" .endc .end]
  return [list [join $lines \n]\n $c]
}

# Judge a held trial off its waveform. A capture of OUT falling: OUT ends low and its
# delay from CLK is within 10 % of the reference's. A disabled clock gate: OUT stays
# within 10 % of the swing of ground after the clock edge.
proc trial::judge_held {rows check clock reference} {
  set vdd [dict get [ancor::corner_info hot_low] vdd]
  if {$check eq "stand_low"} {
    set highest 0
    foreach row $rows {
      if {[lindex $row 0] >= $clock - 1e-9} {
        set highest [expr {max($highest, [lindex $row 2])}]
      }
    }
    return [list [expr {$highest < 0.1 * $vdd}] $highest]
  }
  set crossing [crossing $rows 1 [expr {$vdd / 2}] rise [expr {$clock - 1e-9}]]
  set out [crossing $rows 2 [expr {$vdd / 2}] fall $crossing]
  set delay [expr {$out eq "" ? 1.0 : $out - $crossing}]
  set pass [expr {[lindex $rows end 2] < 0.1 * $vdd && ($reference eq "" || $delay <= 1.1 * $reference)}]
  return [list $pass $delay]
}
