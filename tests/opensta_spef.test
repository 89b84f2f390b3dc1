package require tcltest
namespace import -force tcltest::*

set osta_build [file join $ancor::home build test-opensta-spef]
file delete -force $osta_build
file mkdir $osta_build
set osta_cases [file join $ancor::home tests cases]
set osta_libraries [glob [file join $ancor::home liberty hot_low sky130_fd_sc_hd__*.lib]]
set osta_receivers [file join $ancor::home liberty hot_low receivers.txt]

proc osta_write {name text} {
  set path [file join $::osta_build $name]
  file mkdir [file dirname $path]
  ancor::session::write_file $path $text
  return $path
}

proc osta_read {path} {
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

proc osta_verilog {tree} {
  set lines [list "module [dict get $tree net] (clk);" "  input clk;" "  wire [dict get $tree net];"]
  lassign [split [dict get $tree driver] :] instance pin
  lappend lines "  [dict get $tree driver_cell] $instance (.CLK(clk), .GATE(1'b1), .${pin}([dict get $tree net]));"
  foreach sink [dict get $tree sinks] {
    lassign [split $sink :] instance pin
    lappend lines "  [dict get $tree cells $sink] $instance (.${pin}([dict get $tree net]));"
  }
  lappend lines endmodule
  return [join $lines \n]\n
}

# clk_tree_07 reduced as tests/spef.test reduces it
set osta_result [ancor::reduce [file join $osta_cases clk_tree_07.spef] -model {elmore twopole pi} -corner hot_low \
                   -lib $osta_libraries -receivers $osta_receivers -input_slew 0.1224740e-9 \
                   -out [file join $osta_build out]]
set osta_sinks [dict get $osta_result sinks]
set osta_rise [ancor::reduce::read_reduced [dict get $osta_result spef rise] $osta_sinks]
set osta_fall [ancor::reduce::read_reduced [dict get $osta_result spef fall] $osta_sinks]

# the rising file with bare *RC lines
set osta_text [osta_read [dict get $osta_result spef rise]]
if {[regsub -all -line {^(\*RC \S+ \S+) \*Q .*$} $osta_text {\1} osta_text] != 2} {
  error "opensta_spef.test: the rising file has no two *RC lines with poles"
}
set osta_bare [osta_write bare.spef $osta_text]

# library and netlist
set osta_folder [file join $osta_build lib]
file mkdir $osta_folder
foreach path $osta_libraries {
  file copy -force $path $osta_folder
}
set osta_library [ancor::liberty::merge $osta_folder hot_low]
set osta_verilog [osta_write design.v [osta_verilog [ancor::reduce::read_tree [file join $osta_cases clk_tree_07.spef]]]]

# A fresh sta on the design with the driver's input slew, then LINES. A failed
# command, a crash or a missing DONE line fails.
proc osta_exec {name lines} {
  set head [list "read_liberty $::osta_library" "read_verilog $::osta_verilog" "link_design clk_tree_07" \
              "set_input_transition 0.122474 \[get_ports clk\]"]
  set script [osta_write $name.tcl [join [concat $head $lines [list "puts DONE"]] \n]\n]
  set output [exec sta -no_init -no_splash -exit $script 2>@1]
  if {![regexp -line {^DONE$} $output]} {
    error "sta stopped before the end of $script:\n$output"
  }
  return $output
}

set osta_probe {
  set osta_driver [get_pins U0/GCLK]
  foreach rf {rise fall} {
    foreach mm {min max} {
      puts "PI $rf $mm [sta::find_pi_elmore $osta_driver $rf $mm]"
      puts "ELMORE $rf $mm [sta::find_elmore $osta_driver [get_pins U1/CLK] $rf $mm]"
    }
  }
  report_edges -from U0/CLK -to U0/GCLK -digits 6
  report_edges -from U0/GCLK -to U1/CLK -digits 6
  report_slews -digits 6 U0/GCLK
  report_slews -digits 6 U1/CLK
  report_parasitic_annotation -report_unannotated
}

# What sta keeps and times after SETUP: a dict of pi and elmore (rf mm, in F, ohm, s),
# delay (cell|wire rf, {min max} in ps), slew (pin rf, {min max} in ps) and text.
proc osta_run {name setup} {
  set output [osta_exec $name [concat $setup [list $::osta_probe]]]
  if {[regexp -nocase {warning|error} $output]} {
    error "sta warned on $name:\n$output"
  }
  set result [dict create text $output]
  set kind ""
  foreach line [split $output \n] {
    if {[regexp {^PI (rise|fall) (min|max) ?(.*)$} $line -> rf mm values]} {
      dict set result pi $rf $mm $values
    } elseif {[regexp {^ELMORE (rise|fall) (min|max) (\S+)$} $line -> rf mm value]} {
      dict set result elmore $rf $mm $value
    } elseif {[regexp {^\S+ -> \S+ (combinational|wire)$} $line -> type]} {
      set kind [expr {$type eq "wire" ? "wire" : "cell"}]
    } elseif {[regexp {^\s+([\^v]) -> [\^v] ([0-9.]+):([0-9.]+)$} $line -> edge min max]} {
      dict set result delay $kind [expr {$edge eq "^" ? "rise" : "fall"}] [list [expr {$min * 1e3}] [expr {$max * 1e3}]]
    } elseif {[regexp {^(\S+) \^ ([0-9.]+):([0-9.]+) v ([0-9.]+):([0-9.]+)$} $line -> pin rmin rmax fmin fmax]} {
      dict set result slew $pin rise [list [expr {$rmin * 1e3}] [expr {$rmax * 1e3}]]
      dict set result slew $pin fall [list [expr {$fmin * 1e3}] [expr {$fmax * 1e3}]]
    }
  }
  foreach {key first} {pi {rise fall} elmore {rise fall} delay {cell wire} slew {U0/GCLK U1/CLK}} {
    foreach one $first {
      foreach two [expr {$key in {pi elmore} ? {min max} : {rise fall}}] {
        if {![dict exists $result $key $one $two]} {
          error "no $key $one $two in the output of $name:\n$output"
        }
      }
    }
  }
  return $result
}

proc osta_close {a b} {
  expr {abs($a / $b - 1) < 1e-6}
}

# the pi as sta::set_pi_model takes it, in pF and kohm
proc osta_pi_args {reduced} {
  dict with reduced pi {
    return [format "%.9g %.9g %.9g" [expr {$near * 1e12}] [expr {$ohms / 1e3}] [expr {$far * 1e12}]]
  }
}

proc osta_set {flags reduced} {
  set lines [list "sta::set_pi_model $flags U0/GCLK [osta_pi_args $reduced]"]
  dict for {sink load} [dict get $reduced loads] {
    lappend lines [format "sta::set_elmore %s U0/GCLK %s %.9g" $flags [string map {: /} $sink] \
                     [expr {[lindex $load 0] * 1e9}]]
  }
  return $lines
}

proc osta_same_pi {kept reduced} {
  if {[llength $kept] != 3} {
    return 0
  }
  set pi [dict get $reduced pi]
  foreach value $kept key {near ohms far} {
    if {![osta_close $value [dict get $pi $key]]} {
      return 0
    }
  }
  return 1
}

# read_spef

test opensta-spef-reads {sta 3.1 reads the reduced rising file with no warning and counts the net annotated} -body {
  set none [osta_run none {}]
  set read [osta_run spef [list "read_spef [dict get $osta_result spef rise]"]]
  list [regexp -line {^ U0/GCLK$} [dict get $none text]] [regexp -line {^ U0/GCLK$} [dict get $read text]]
} -result {1 0}

test opensta-spef-slots {read_spef keeps the pi and the Elmore delays at the rising edge and max point only} -body {
  set read [osta_run spef [list "read_spef [dict get $osta_result spef rise]"]]
  set outcome {}
  foreach rf {rise fall} {
    foreach mm {min max} {
      lappend outcome $rf $mm [llength [dict get $read pi $rf $mm]] [expr {[dict get $read elmore $rf $mm] > 0}]
    }
  }
  lappend outcome [osta_same_pi [dict get $read pi rise max] $osta_rise] \
    [osta_close [dict get $read elmore rise max] [lindex [dict get $osta_rise loads U1:CLK] 0]]
} -result {rise min 0 0 rise max 3 1 fall min 0 0 fall max 0 0 1 1}

test opensta-spef-fall-file {the falling file's pi lands at the rising edge too} -body {
  set read [osta_run fall [list "read_spef [dict get $osta_result spef fall]"]]
  list [osta_same_pi [dict get $read pi rise max] $osta_fall] [llength [dict get $read pi fall max]] \
    [osta_close [dict get $read elmore rise max] [lindex [dict get $osta_fall loads U1:CLK] 0]]
} -result {1 0 1}

test opensta-spef-fall-unwired {with the reduced SPEF a falling arc times as with no parasitics} -body {
  set none [osta_run none {}]
  set read [osta_run spef [list "read_spef [dict get $osta_result spef rise]"]]
  list [expr {[dict get $read delay cell fall] == [dict get $none delay cell fall]}] \
    [expr {[dict get $read slew U0/GCLK fall] == [dict get $none slew U0/GCLK fall]}] \
    [dict get $read delay wire fall] \
    [expr {[lindex [dict get $read delay cell rise] 1] - [lindex [dict get $none delay cell rise] 1] > 100}]
} -result {1 1 {0.0 0.0} 1}

test opensta-spef-min-unwired {with the reduced SPEF the min point times as with no parasitics} -body {
  set none [osta_run none {}]
  set read [osta_run spef [list "read_spef [dict get $osta_result spef rise]"]]
  list [expr {[lindex [dict get $read delay cell rise] 0] == [lindex [dict get $none delay cell rise] 0]}] \
    [expr {[lindex [dict get $read slew U0/GCLK rise] 0] == [lindex [dict get $none slew U0/GCLK rise] 0]}] \
    [lindex [dict get $read delay wire rise] 0]
} -result {1 1 0.0}

test opensta-spef-read-min {read_spef -min keeps nothing of the reduced SPEF} -body {
  set none [osta_run none {}]
  set read [osta_run read_min [list "read_spef -min [dict get $osta_result spef rise]"]]
  set outcome [lmap {rf mm} {rise min rise max fall min fall max} {llength [dict get $read pi $rf $mm]}]
  lappend outcome [expr {[dict get $read delay] eq [dict get $none delay]}]
} -result {0 0 0 0 1}

test opensta-spef-elmore {the rising wire delay at max is the Elmore delay's single pole, just under it} -body {
  set read [osta_run spef [list "read_spef [dict get $osta_result spef rise]"]]
  set wire [lindex [dict get $read delay wire rise] 1]
  set elmore [expr {[lindex [dict get $osta_rise loads U1:CLK] 0] * 1e12}]
  list [expr {$wire < $elmore}] [expr {$wire > 0.99 * $elmore}] \
    [expr {[lindex [dict get $read slew U1/CLK rise] 1] > [lindex [dict get $read slew U0/GCLK rise] 1]}]
} -result {1 1 1}

test opensta-spef-poles {the poles and residues change nothing, under dmp_ceff_elmore or dmp_ceff_two_pole} -body {
  set outcome {}
  foreach calculator {dmp_ceff_elmore dmp_ceff_two_pole} {
    set poles [osta_run poles_$calculator [list "set_delay_calculator $calculator" \
                                             "read_spef [dict get $osta_result spef rise]"]]
    set bare [osta_run bare_$calculator [list "set_delay_calculator $calculator" "read_spef $osta_bare"]]
    lappend outcome [expr {[dict get $poles delay] eq [dict get $bare delay]}] \
      [expr {[dict get $poles slew] eq [dict get $bare slew]}] [lindex [dict get $poles delay wire rise] 1]
  }
  lset outcome 2 [expr {[lindex $outcome 2] > 0}]
  set outcome
} -result {1 1 1 1 1 0.0}

test opensta-spef-default-calculator {the default delay calculator gives dmp_ceff_elmore's figures} -body {
  set default [osta_run spef [list "read_spef [dict get $osta_result spef rise]"]]
  set named [osta_run poles_dmp_ceff_elmore [list "set_delay_calculator dmp_ceff_elmore" \
                                              "read_spef [dict get $osta_result spef rise]"]]
  list [expr {[dict get $default delay] eq [dict get $named delay]}] \
    [expr {[dict get $default slew] eq [dict get $named slew]}]
} -result {1 1}

# sta::set_pi_model and sta::set_elmore

test opensta-spef-set-names {set_pi_model and set_elmore are in the sta namespace only, with no edge option} -body {
  set output [osta_exec names {
    {puts "GLOBAL [info commands ::set_pi_model][info commands ::set_elmore]"}
    {puts "STA [info commands ::sta::set_pi_model] [info commands ::sta::set_elmore]"}
    {puts "RISE [catch {sta::set_pi_model -rise U0/GCLK 0.013 0.22 0.027}]"}
    {puts "FALL [catch {sta::set_elmore -fall U0/GCLK U1/CLK 0.008}]"}
  }]
  lmap key {GLOBAL STA RISE FALL} {
    if {![regexp -line "^$key ?(.*)$" $output -> value]} {
      error "no $key line:\n$output"
    }
    set value
  }
} -result {{} {::sta::set_pi_model ::sta::set_elmore} 1 1}

test opensta-spef-set-same {set_pi_model and set_elmore with the file's values time the rise at max as read_spef does} -body {
  set read [osta_run spef [list "read_spef [dict get $osta_result spef rise]"]]
  set set [osta_run set [osta_set "" $osta_rise]]
  list [expr {[lindex [dict get $set delay cell rise] 1] == [lindex [dict get $read delay cell rise] 1]}] \
    [expr {[lindex [dict get $set delay wire rise] 1] == [lindex [dict get $read delay wire rise] 1]}] \
    [expr {[lindex [dict get $set slew U1/CLK rise] 1] == [lindex [dict get $read slew U1/CLK rise] 1]}]
} -result {1 1 1}

test opensta-spef-set-both {without -min or -max the pi and Elmore go on both edges at both points} -body {
  set none [osta_run none {}]
  set set [osta_run set [osta_set "" $osta_rise]]
  set outcome [lmap {rf mm} {rise min rise max fall min fall max} {osta_same_pi [dict get $set pi $rf $mm] $osta_rise}]
  lassign [dict get $set delay cell fall] min max
  lappend outcome [expr {$min == $max}] [expr {$max - [lindex [dict get $none delay cell fall] 1] > 50}] \
    [expr {[lindex [dict get $set delay wire fall] 1] > 0}]
} -result {1 1 1 1 1 1 1}

test opensta-spef-set-max {with -max the min point keeps timing as with no parasitics} -body {
  set none [osta_run none {}]
  set set [osta_run set_max [osta_set -max $osta_rise]]
  list [llength [dict get $set pi rise min]] [osta_same_pi [dict get $set pi fall max] $osta_rise] \
    [expr {[lindex [dict get $set delay cell rise] 0] == [lindex [dict get $none delay cell rise] 0]}]
} -result {0 1 1}

test opensta-spef-set-units {set_pi_model takes the library's pF and kohm, so the file's fF and ohm give a pi 1000 times too large} -body {
  set pi [dict get $osta_rise pi]
  set set [osta_run set_units [list [format "sta::set_pi_model U0/GCLK %.9g %.9g %.9g" [expr {[dict get $pi near] * 1e15}]\
                                       [dict get $pi ohms] [expr {[dict get $pi far] * 1e15}]]]]
  lassign [dict get $set pi rise max] near ohms far
  list [osta_close $near [expr {[dict get $osta_rise pi near] * 1e3}]] [osta_close $ohms [expr {[dict get $osta_rise pi ohms] * 1e3}]]
} -result {1 1}

test opensta-spef-set-edge {sta::set_pi_model_cmd takes an edge, so the falling pi times the fall in the same run} -body {
  set lines [list "set osta_pin \[get_pins U0/GCLK\]"]
  foreach rf {rise fall} reduced [list $osta_rise $osta_fall] {
    dict with reduced pi {
      lappend lines "sta::set_pi_model_cmd \$osta_pin $rf all $near $ohms $far"
    }
    lappend lines "sta::set_elmore_cmd \$osta_pin \[get_pins U1/CLK\] $rf all [lindex [dict get $reduced loads U1:CLK] 0]"
  }
  set edge [osta_run set_edge $lines]
  set set [osta_run set [osta_set "" $osta_rise]]
  list [osta_same_pi [dict get $edge pi fall max] $osta_fall] [osta_same_pi [dict get $edge pi rise max] $osta_rise] \
    [expr {[dict get $edge delay cell rise] eq [dict get $set delay cell rise]}] \
    [expr {[dict get $edge delay cell fall] ne [dict get $set delay cell fall]}]
} -result {1 1 1 1}

file delete -force $osta_build
cleanupTests
