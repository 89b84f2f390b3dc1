package require tcltest
namespace import -force tcltest::*

set receiver_build [file join $ancor::home build test-receiver]
file delete -force $receiver_build
file mkdir $receiver_build
set receiver_cases [file join $ancor::home tests cases]
set receiver_table [file join $ancor::home liberty hot_low receivers.txt]

proc receiver_write {name text} {
  set path [file join $::receiver_build $name]
  file mkdir [file dirname $path]
  ancor::session::write_file $path $text
  return $path
}

proc receiver_close {value expected {relative 1e-9}} {
  return [expr {abs($value - $expected) <= $relative * abs($expected)}]
}

# Table file

# a test input, not measured: every slew's curve differs at every level
set receiver_made [receiver_write made.txt {# made for the tests
x CLK rise 0.1 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9
x CLK rise 0.5 2.0 2.2 2.4 2.6 2.8 3.0 3.2 3.4 3.6 3.8
x CLK rise 2.5 3.0 3.1 3.2 3.3 3.4 3.5 3.6 3.7 3.8 4.5
x CLK fall 0.1 1 1 1 1 1 1 1 1 1 1
x CLK fall 2.5 1.2 1.2 1.2 1.2 1.2 1.2 1.2 1.2 1.2 1.2
}]

test receiver-read {a table reads in farads, its slews in seconds and in rising order} -body {
  set table [ancor::receiver::read_table $receiver_made]
  list [lmap slew [dict keys [dict get $table x CLK rise]] {format %.2g [expr {$slew * 1e9}]}] \
    [format %.3g [expr {[lindex [dict values [dict get $table x CLK rise]] 1 end] * 1e15}]]
} -result {{0.1 0.5 2.5} 3.8}

# 0.3 ns is halfway between 0.1 and 0.5 ns; 2.0 ns is three quarters of the last interval
test receiver-curve-between {a curve off the grid, in the first interval, by hand} -body {
  set curve [ancor::receiver::curve [ancor::receiver::read_table $receiver_made] x CLK rise 0.3e-9]
  list [receiver_close [lindex $curve 0] 1.5e-15] [receiver_close [lindex $curve end] 2.85e-15]
} -result {1 1}

test receiver-curve-last {a curve in the last interval, by hand} -body {
  set curve [ancor::receiver::curve [ancor::receiver::read_table $receiver_made] x CLK rise 2.0e-9]
  list [receiver_close [lindex $curve 0] 2.75e-15] [receiver_close [lindex $curve end] 4.325e-15]
} -result {1 1}

test receiver-curve-below {a slew below the table fails} -body {
  ancor::receiver::curve [ancor::receiver::read_table $receiver_made] x CLK rise 0.099e-9
} -returnCodes error -result {ancor: a slew of 0.099 ns at x CLK is outside the receiver table (0.1 to 2.5 ns)}

test receiver-curve-above {a slew above the table fails} -body {
  ancor::receiver::curve [ancor::receiver::read_table $receiver_made] x CLK fall 2.51e-9
} -returnCodes error -result {ancor: a slew of 2.51 ns at x CLK is outside the receiver table (0.1 to 2.5 ns)}

test receiver-curve-unknown {a cell the table lacks fails} -body {
  ancor::receiver::curve [ancor::receiver::read_table $receiver_made] y CLK fall 1e-9
} -returnCodes error -result {ancor: the receiver table has no y CLK fall}

test receiver-read-missing {a missing table fails} -body {
  ancor::receiver::read_table [file join $receiver_build none.txt]
} -returnCodes error -result "ancor: receiver table $receiver_build/none.txt is missing"

test receiver-read-garbled {a garbled capacitance fails with its file and line} -body {
  ancor::receiver::read_table [receiver_write garbled.txt "x CLK rise 0.1 1 1 1 1 1 1 1 1 1.O 1\nx CLK rise 1 1 1 1 1 1 1 1 1 1 1\n"]
} -returnCodes error -result "ancor: $receiver_build/garbled.txt:1: '1.O' is no capacitance"

test receiver-read-short {a row short of a level fails with its file and line} -body {
  ancor::receiver::read_table [receiver_write short.txt "x CLK rise 0.1 1 1 1 1 1 1 1 1 1 1\nx CLK rise 1 1 1 1 1 1 1 1 1 1\n"]
} -returnCodes error -result "ancor: $receiver_build/short.txt:2: unread line 'x CLK rise 1 1 1 1 1 1 1 1 1 1'"

test receiver-read-twice {a slew given twice fails with its file and line} -body {
  ancor::receiver::read_table [receiver_write twice.txt "x CLK rise 0.1 1 1 1 1 1 1 1 1 1 1\nx CLK rise 0.1 2 2 2 2 2 2 2 2 2 2\n"]
} -returnCodes error -result "ancor: $receiver_build/twice.txt:2: x CLK rise at 0.1 ns a second time"

test receiver-read-one-slew {an edge with one slew alone fails} -body {
  ancor::receiver::read_table [receiver_write one.txt \
    "x CLK rise 0.1 1 1 1 1 1 1 1 1 1 1\nx CLK rise 1 1 1 1 1 1 1 1 1 1 1\nx CLK fall 0.1 1 1 1 1 1 1 1 1 1 1\n"]
} -returnCodes error -result "ancor: $receiver_build/one.txt: x CLK has fewer than two fall slews"

# Capacitance through a wire

test receiver-capacitance-linear {a linear capacitor is itself at any wire time constant} -body {
  set curve [lrepeat 10 1.5e-15]
  lmap tau {1e-15 1e-10 1e-6} {receiver_close [ancor::receiver::capacitance $curve 1e-9 $tau] 1.5e-15}
} -result {1 1 1}

# charge to 0.9 of the threshold 0.9 * 1.2 = 1.08, to the threshold 1.3: the last tenth
# is (1.3 - 1.08) / 0.1 = 2.2
test receiver-capacitance-ends {a slow wire sees the charge to the threshold, a fast one the last tenth} -body {
  set curve {1.2e-15 1.2e-15 1.2e-15 1.2e-15 1.2e-15 1.2e-15 1.2e-15 1.2e-15 1.2e-15 1.3e-15}
  list [receiver_close [ancor::receiver::capacitance $curve 1e-9 1e-3] 1.3e-15 1e-6] \
    [receiver_close [ancor::receiver::capacitance $curve 1e-9 1e-13] 2.2e-15 1e-6]
} -result {1 1}

# two tenths, weights e^-1.5 and e^-0.5 for a 0.6 ns slew (a 1 ns ramp, 0.5 ns to the
# threshold) and a 0.25 ns wire: charges 1.0 * 0.5 and 1.4 * 1.0 - 0.5
test receiver-capacitance-hand {the weighted capacitance of a two-level curve, by hand} -body {
  set w1 [expr {exp(-1.5)}]
  set w2 [expr {exp(-0.5)}]
  set expected [expr {(0.5e-15 * $w1 + 0.9e-15 * $w2) / (0.5 * $w1 + 0.5 * $w2)}]
  receiver_close [ancor::receiver::capacitance {1.0e-15 1.4e-15} 0.6e-9 0.25e-9] $expected 1e-9
} -result 1

test receiver-capacitance-tau {a wire time constant that is not positive fails} -body {
  ancor::receiver::capacitance [lrepeat 10 1e-15] 1e-9 0
} -returnCodes error -result {ancor: a wire time constant of 0 s}

# Deck results

proc receiver_results {name lines} {
  return [receiver_write $name/results.txt [join $lines \n]\n]
}

proc receiver_lines {runs} {
  set lines {}
  for {set run 1} {$run <= $runs} {incr run} {
    foreach edge {rise fall} sign {-1 1} {
      for {set level 1} {$level <= 10} {incr level} {
        lappend lines "R $run $edge $level [expr {$sign * 0.081e-15 * $level}]"
      }
    }
  }
  return $lines
}

# 0.081 fC a tenth of 0.81 V is 1 fF at every level
test receiver-results-good {a deck's charges read as capacitances to each tenth} -body {
  set curves [ancor::receiver::deck_curves [receiver_results good [receiver_lines 12]] 1.62]
  list [dict size [dict get $curves rise]] \
    [lsort -unique [lmap value [dict get $curves fall 3.0e-9] {format %.6g [expr {$value * 1e15}]}]]
} -result {12 1}

test receiver-results-short {a run short of a level fails} -body {
  ancor::receiver::deck_curves [receiver_results short [lrange [receiver_lines 12] 0 end-1]] 1.62
} -returnCodes error -result "ancor: $receiver_build/short/results.txt: run 12 gave no fall charge to level 10"

test receiver-results-garbled {a garbled charge fails with its line} -body {
  ancor::receiver::deck_curves [receiver_results garbled [lreplace [receiver_lines 12] 4 4 "R 1 rise 5 4.O5e-16"]] 1.62
} -returnCodes error -result "ancor: $receiver_build/garbled/results.txt:5: unread line 'R 1 rise 5 4.O5e-16'"

test receiver-results-missing {missing results fail} -body {
  ancor::receiver::deck_curves [file join $receiver_build none results.txt] 1.62
} -returnCodes error -result "ancor: no results $receiver_build/none/results.txt"

# Second simulation: the charge to the threshold at 0.1 ns, rising, by an integrator in
# a deck of its own (a current-controlled source into 1 pF), against the table

test receiver-second-simulation {dfrtp_1's CLK charge to the threshold at 0.1 ns within 1 % of the table} -body {
  set corner [ancor::corner_info hot_low]
  set vdd [dict get $corner vdd]
  set ramp [ancor::session::ramp 0.1e-9]
  set lines [list "* dfrtp_1 CLK charge, integrated on a capacitor"]
  lappend lines {*}[ancor::netlist::models $corner]
  lappend lines "vdd vpwr 0 $vdd" "vsource drive 0 pwl(0 0 0.2n 0 [expr {0.2e-9 + $ramp}] $vdd)"
  lappend lines "vsense drive clk 0" "fcopy 0 sum vsense 1" "csum sum 0 1p" "rsum sum 0 1e15"
  lappend lines "xflop clk 0 vpwr 0 0 vpwr vpwr q sky130_fd_sc_hd__dfrtp_1"
  lappend lines [ancor::netlist::cell sky130_fd_sc_hd__dfrtp_1 [dict get $corner kit]]
  lappend lines ".control" "tran 0.05p [expr {0.2e-9 + $ramp}]"\
    "meas tran total find v(sum) at=[expr {0.2e-9 + $ramp / 2}]" "echo \"Q \$&total\" > charge.txt" ".endc" ".end"
  set folder [file join $::receiver_build second]
  receiver_write second/deck.cir [join $lines \n]\n
  set outcomes [ancor::reduce::run_decks [list $folder] 1]
  if {[dict get $outcomes $folder status] ne "ok"} {
    error "second simulation failed: [dict get $outcomes $folder status]"
  }
  lassign [ancor::reduce::file_text [file join $folder charge.txt]] word volts
  set simulated [expr {abs($volts) * 1e-12 / ($vdd / 2)}]
  set table [lindex [ancor::receiver::curve [ancor::receiver::read_table $::receiver_table] sky130_fd_sc_hd__dfrtp_1\
                       CLK rise 0.1e-9] end]
  list [expr {abs($simulated / $table - 1) < 0.01}] [format %.2f [expr {$table * 1e15}]]
} -result {1 1.22}

# The sinks' capacitances of a development tree

proc receiver_tree {name} {
  set corner [ancor::corner_info hot_low]
  set tree [ancor::reduce::read_tree [file join $::receiver_cases $name.spef]]
  set coefficients [ancor::reduce::resistor_coefficients [ancor::reduce::resistor_files [dict get $corner process]]]
  return [ancor::reduce::scale $tree $coefficients [dict get $corner temp]]
}

# the li1 line of clk_tree_13: its sinks' capacitances grow with the driver slew,
# rising more than falling, as the first stage switches nearer the threshold
test receiver-model-settles {the sinks of clk_tree_13 settle, their capacitance growing with the slew} -body {
  set tree [receiver_tree clk_tree_13]
  set table [ancor::receiver::read_table $receiver_table]
  set values {}
  foreach edge {rise fall} {
    foreach slew {0.01e-9 1.5e-9} {
      set model [ancor::reduce::receiver_model $tree $table $edge $slew]
      if {![dict get $model valid]} {
        error [dict get $model reason]
      }
      lappend values [expr {[dict get $model pins U1:CLK] * 1e15}]
    }
  }
  lassign $values rise_fast rise_slow fall_fast fall_slow
  list [expr {$rise_slow > $rise_fast + 0.2}] [expr {$fall_slow > $fall_fast}] [expr {$rise_slow > $fall_slow}]
} -result {1 1 1}

test receiver-model-count {a net that needs one step more than the count is invalid, and valid with it} -body {
  set tree [receiver_tree clk_tree_13]
  set table [ancor::receiver::read_table $receiver_table]
  set steps [dict get [ancor::reduce::receiver_model $tree $table rise 1.5e-9] steps]
  set saved $ancor::receiver::iterations
  try {
    set ancor::receiver::iterations [expr {$steps - 1}]
    set short [ancor::reduce::receiver_model $tree $table rise 1.5e-9]
    set ancor::receiver::iterations $steps
    set enough [ancor::reduce::receiver_model $tree $table rise 1.5e-9]
  } finally {
    set ancor::receiver::iterations $saved
  }
  list [expr {$steps > 1}] [dict get $short valid] [string match "*did not settle in [expr {$steps - 1}] steps" \
    [dict get $short reason]] [dict get $enough valid]
} -result {1 0 1 1}

# one pole and a step: 20 to 80 % of 1 - exp(-t/tau) is tau ln 4
test receiver-response-slew {the slew of a one-pole step response is tau ln 4, by hand} -body {
  set levels [ancor::session::thresholds]
  set slew [ancor::reduce::response_slew {-1e10} {1} 1e-18 $levels]
  receiver_close $slew [expr {1e-10 * log(4) / (([dict get $levels upper] - [dict get $levels lower])\
                                                  * $ancor::session::ramp_factor)}] 1e-4
} -result 1

file delete -force $receiver_build
cleanupTests
