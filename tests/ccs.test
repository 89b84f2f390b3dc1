package require tcltest
namespace import -force tcltest::*

set ccs_build [file join $ancor::home build test-ccs]
file delete -force $ccs_build
file mkdir $ccs_build
set ccs_library [file join $ancor::home liberty hot_low sky130_fd_sc_hd__dlclkp_2.lib]
set ccs_cell sky130_fd_sc_hd__dlclkp_2

proc ccs_write {name text} {
  set path [file join $::ccs_build $name]
  file mkdir [file dirname $path]
  ancor::session::write_file $path $text
  return $path
}

# Sample levels

test ccs-levels {every level of the driver model and each 2 % of the swing is sampled, up to 99.9 %} -body {
  set missing {}
  foreach level {0.01 0.05 0.1 0.15 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.85 0.9 0.95 0.98 0.99 0.995 0.999
                 0.02 0.04 0.46 0.96} {
    if {[lsearch -real -exact $ancor::ccs::levels $level] < 0} {
      lappend missing $level
    }
  }
  list $missing [llength $ancor::ccs::levels] [lindex $ancor::ccs::levels 0] [lindex $ancor::ccs::levels end]\
    [ancor::ccs::sample_count]
} -result {{} 61 0.01 0.999 122}

test ccs-loads {the load axis is the delay grid's and one at twice its last load} -body {
  ancor::ccs::loads {{0.01 1.5} {0.0005 0.1 0.3}}
} -result {0.0005 0.1 0.3 0.6}

# A made table: a test input, not measured. Every vector's times grow with its own
# factor g(slew, load), so that no two corners of a cell agree.

proc ccs_factor {slew load} {
  return [expr {(1 + $slew * $slew) * (1 + 10 * $load * $load) + $slew * $load}]
}

proc ccs_made_currents {} {
  set vectors {}
  foreach slew {0.1 0.5 1.0} {
    foreach load {0.01 0.05 0.2} {
      set reference [expr {0.05 + 0.1 * $slew}]
      set times {}
      set currents {}
      for {set k 0} {$k < [ancor::ccs::sample_count]} {incr k} {
        lappend times [expr {$reference + 0.001 * [ccs_factor $slew $load] * $k}]
        lappend currents [expr {0.5 - 0.001 * $k}]
      }
      lappend vectors [list $slew $load $reference $times $currents]
    }
  }
  return [dict create loads {0.01 0.05 0.2} output_current_rise $vectors output_current_fall $vectors]
}

proc ccs_made_text {} {
  set text "library (\"made\") \{\n    cell (\"made_cell\") \{\n        pin (\"GCLK\") \{\n"
  append text "            timing () \{\n                related_pin : \"CLK\";\n"
  append text [ancor::liberty::current_text [ccs_made_currents] 4]
  append text "            \}\n        \}\n    \}\n\}\n"
  return $text
}

set ccs_made_text [ccs_made_text]
set ccs_made [ccs_write made.lib $ccs_made_text]

# Line of the Nth line holding a pattern
proc ccs_line {text pattern {nth 0}} {
  set found {}
  set number 0
  foreach line [split $text \n] {
    incr number
    if {[string match *$pattern* $line]} {
      lappend found $number
    }
  }
  return [lindex $found $nth]
}

# By hand: time of the 50 % level after the reference at a corner of the made table
proc ccs_corner {slew load} {
  set position [lsearch -real -exact $ancor::ccs::levels 0.5]
  return [expr {0.001 * [ccs_factor $slew $load] * (1 + $ancor::ccs::timed + $position)}]
}

test ccs-read-grid {the reader finds every slew and load of the made table} -body {
  set tables [ancor::ccs::read $ccs_made made_cell GCLK CLK]
  list [dict get $tables rise slews] [dict get $tables rise loads] [dict size [dict get $tables fall vectors]]
} -result {{0.1 0.5 1.0} {0.01 0.05 0.2} 9}

test ccs-interpolate-off-grid {off the grid on both axes: linear in load, then in slew, by hand} -body {
  set table [dict get [ancor::ccs::read $ccs_made made_cell GCLK CLK] rise]
  # slew 0.2 lies a quarter into 0.1 to 0.5, load 0.03 half into 0.01 to 0.05
  set low [expr {[ccs_corner 0.1 0.01] + 0.5 * ([ccs_corner 0.1 0.05] - [ccs_corner 0.1 0.01])}]
  set high [expr {[ccs_corner 0.5 0.01] + 0.5 * ([ccs_corner 0.5 0.05] - [ccs_corner 0.5 0.01])}]
  set expected [expr {$low + 0.25 * ($high - $low)}]
  set value [ancor::ccs::level_time $table 0.2 0.03 0.5]
  # the writer rounds times to 1e-7 ns
  expr {abs($value - $expected) < 2e-7 ? "ok" : "$value against $expected"}
} -result ok

test ccs-interpolate-last-interval {in the last interval of both axes} -body {
  set table [dict get [ancor::ccs::read $ccs_made made_cell GCLK CLK] fall]
  # slew 0.9 lies 0.8 into 0.5 to 1.0, load 0.125 half into 0.05 to 0.2
  set low [expr {[ccs_corner 0.5 0.05] + 0.5 * ([ccs_corner 0.5 0.2] - [ccs_corner 0.5 0.05])}]
  set high [expr {[ccs_corner 1.0 0.05] + 0.5 * ([ccs_corner 1.0 0.2] - [ccs_corner 1.0 0.05])}]
  set expected [expr {$low + 0.8 * ($high - $low)}]
  set value [ancor::ccs::level_time $table 0.9 0.125 0.5]
  expr {abs($value - $expected) < 2e-7 ? "ok" : "$value against $expected"}
} -result ok

test ccs-interpolate-corner {at a grid point the reader gives the vector's own time} -body {
  set table [dict get [ancor::ccs::read $ccs_made made_cell GCLK CLK] rise]
  expr {abs([ancor::ccs::level_time $table 1.0 0.2 0.5] - [ccs_corner 1.0 0.2]) < 2e-7}
} -result 1

test ccs-outside-slew {a slew past the table fails} -body {
  ancor::ccs::level_time [dict get [ancor::ccs::read $ccs_made made_cell GCLK CLK] rise] 1.01 0.1 0.5
} -returnCodes error -result {ancor: slew 1.01 ns lies outside the CCS table (0.1 to 1.0 ns)}

test ccs-outside-load {a load below the table fails} -body {
  ancor::ccs::level_time [dict get [ancor::ccs::read $ccs_made made_cell GCLK CLK] rise] 0.5 0.009 0.5
} -returnCodes error -result {ancor: load 0.009 pF lies outside the CCS table (0.01 to 0.2 pF)}

test ccs-unsampled-level {a level that is no sample fails} -body {
  ancor::ccs::level_time [dict get [ancor::ccs::read $ccs_made made_cell GCLK CLK] rise] 0.5 0.1 0.25
} -returnCodes error -result {ancor: 0.25 is no sampled level}

# Garbled vectors fail with their line

proc ccs_broken {name pattern replacement {nth 0}} {
  set lines [split $::ccs_made_text \n]
  set found {}
  set index 0
  foreach line $lines {
    if {[regexp $pattern $line]} {
      lappend found $index
    }
    incr index
  }
  set index [lindex $found $nth]
  lset lines $index [regsub $pattern [lindex $lines $index] $replacement]
  return [ccs_write $name [join $lines \n]]
}

test ccs-no-reference {a vector with no reference_time fails with its line} -body {
  set path [ccs_broken noref.lib {reference_time : [0-9.]+;} {}]
  set line [ccs_line $ccs_made_text "vector (" 0]
  list [catch {ancor::ccs::read $path made_cell GCLK CLK} message] \
    [expr {$message eq "ancor: $path line $line: vector has no reference_time" ? "ok" : $message}]
} -result {1 ok}

test ccs-count {a vector with one value too few fails with its line} -body {
  # the first values line loses its last value
  set path [ccs_broken count.lib {, [0-9.]+"\);$} {");} 1]
  set line [ccs_line $ccs_made_text "vector (" 0]
  list [catch {ancor::ccs::read $path made_cell GCLK CLK} message] \
    [expr {$message eq "ancor: $path line $line: [expr {[ancor::ccs::sample_count] - 1}] values for\
             [ancor::ccs::sample_count] times" ? "ok" : $message}]
} -result {1 ok}

test ccs-not-rising {times that do not rise fail with the vector's line} -body {
  # the second vector's first time set past its second
  set path [ccs_broken falling.lib {index_3\("[0-9.]+} {index_3("9.0} 1]
  set line [ccs_line $ccs_made_text "vector (" 1]
  list [catch {ancor::ccs::read $path made_cell GCLK CLK} message] \
    [expr {[string match "ancor: $path line $line: times do not rise (9.0 then *)" $message] ? "ok" : $message}]
} -result {1 ok}

test ccs-garbled {a garbled number fails with its own line} -body {
  set path [ccs_broken garbled.lib {values\("[0-9.]+} {values("0.5x} 2]
  set line [ccs_line $ccs_made_text "values(" 2]
  list [catch {ancor::ccs::read $path made_cell GCLK CLK} message] \
    [expr {$message eq "ancor: $path line $line: '0.5x' is not a number" ? "ok" : $message}]
} -result {1 ok}

test ccs-missing-vector {a slew without every load fails} -body {
  set text $ccs_made_text
  set start [string first "                vector (" $text [string first "output_current_fall" $text]]
  set end [expr {[string first "                \}\n" $text $start] + 17}]
  set path [ccs_write hole.lib [string replace $text $start $end]]
  list [catch {ancor::ccs::read $path made_cell GCLK CLK} message] \
    [string match "ancor: $path line *: no vector at (0.1,0.01)" $message]
} -result {1 1}

test ccs-no-table {an arc with no output_current_fall fails} -body {
  set text [regsub {output_current_fall \(\) \{.*\n            \}\n        \}} $ccs_made_text "\}\n        \}"]
  set path [ccs_write nofall.lib $text]
  ancor::ccs::read $path made_cell GCLK CLK
} -returnCodes error -match glob -result {ancor: */nofall.lib: made_cell CLK to GCLK has no output_current_fall}

test ccs-missing-file {a missing Liberty fails} -body {
  ancor::ccs::read [file join $ccs_build none.lib] made_cell GCLK CLK
} -returnCodes error -match glob -result {ancor: Liberty */none.lib is missing}

# The delivered table

proc ccs_delivered {} {
  return [ancor::ccs::read $::ccs_library $::ccs_cell GCLK CLK]
}

test ccs-charge {every vector of dlclkp_2's tables at hot_low carries the swing within 1 %} -body {
  set tables [ccs_delivered]
  set worst {0 {}}
  set count 0
  foreach edge {rise fall} {
    dict for {key vector} [dict get $tables $edge vectors] {
      lassign [split $key ,] slew load
      set swing [ancor::ccs::swing [list $slew $load {*}$vector]]
      set error [expr {abs($swing / 1.62 - 1)}]
      if {$error > [lindex $worst 0]} {
        set worst [list $error "$edge at ($key): [format %.4f $swing] V"]
      }
      incr count
    }
  }
  set expected [expr {2 * [llength [dict get $tables rise slews]] * [llength [dict get $tables rise loads]]}]
  list [expr {$count == $expected && $count >= 8}] [expr {[lindex $worst 0] < 0.01 ? "ok" : [lindex $worst 1]}]
} -result {1 ok}

test ccs-swing-by-hand {the charge of a made vector, by hand} -body {
  # 1 mA for 1 ns then 0 over 1 ns into 1 pF: 1 V + 0.5 V
  ancor::ccs::swing {0.1 1.0 0 {0 1 2} {1 1 0}}
} -result 1.5

test ccs-swing-fall {a falling vector's charge counts as a swing} -body {
  ancor::ccs::swing {0.1 2.0 0 {0 1} {-2 -2}}
} -result 1.0

# A second simulation: standalone decks off the grid on both axes, and in the last
# load interval (the extra load), against the reader's 20, 50 and 80 % times

proc ccs_deck_times {slew load} {
  set folder [file join $::ccs_build deck_${slew}_$load]
  ancor::deck hot_low $::ccs_cell clock_to_gclk -slews $slew -load $load -out $folder
  set here [pwd]
  cd $folder
  set status [catch {exec ngspice -b deck.cir >& ngspice.log} message]
  cd $here
  if {$status} {
    error "ngspice failed in $folder: $message"
  }
  set channel [open [file join $folder results.txt]]
  set text [read $channel]
  close $channel
  set times {}
  foreach line [split $text \n] {
    lassign $line kind run lane name index time
    if {$kind eq "W"} {
      dict set times $name $index $time
    }
  }
  set result {}
  foreach edge {rise fall} {
    foreach level {0.2 0.5 0.8} {
      set index [expr {1 + $ancor::ccs::timed + [lsearch -real -exact $ancor::ccs::levels $level]}]
      if {![dict exists $times output_current_$edge $index]} {
        error "the deck in $folder gave no $edge time at $level"
      }
      dict set result $edge $level [expr {[dict get $times output_current_$edge $index] * 1e9}]
    }
  }
  return $result
}

proc ccs_against_deck {slew load} {
  set tables [ccs_delivered]
  set simulated [ccs_deck_times $slew $load]
  set misses {}
  foreach edge {rise fall} {
    foreach level {0.2 0.5 0.8} {
      set deck [dict get $simulated $edge $level]
      set read [ancor::ccs::level_time [dict get $tables $edge] $slew $load $level]
      if {abs($read - $deck) > max(0.01 * abs($deck), 0.001)} {
        lappend misses "$edge $level: table [format %.4f $read] ns, deck [format %.4f $deck] ns"
      }
    }
  }
  return $misses
}

test ccs-second-simulation-inside {off the grid on both axes, the reader is within 1 % or 1 ps of a standalone deck} -body {
  ccs_against_deck 0.2 0.02
} -result {}

test ccs-second-simulation-last-load {in the last load interval, up to the extra load} -body {
  ccs_against_deck 1.2 0.45
} -result {}

# OpenSTA's ccs_ceff in a fresh sta. With no parasitics, or with a pi whose near
# capacitance lies below the table's first load, it takes the NLDM tables and gives
# their figures to the last digit, so the load sits behind 1 ohm of SPEF with 1 fF at
# the pin.

# Axes and rows of one NLDM table of dlclkp_2's CLK to GCLK arc
proc ccs_nldm {path table} {
  set channel [open $path]
  set text [read $channel]
  close $channel
  set index 0
  set top [ancor::ccs::parse [ancor::ccs::tokens $text] index $path]
  set cell [lindex [ancor::ccs::subgroups [lindex [ancor::ccs::subgroups $top library] 0 2] cell $::ccs_cell] 0]
  set pin [lindex [ancor::ccs::subgroups [lindex $cell 2] pin GCLK] 0]
  set timing [lindex [ancor::ccs::subgroups [lindex $pin 2] timing] 0]
  set group [lindex [ancor::ccs::subgroups [lindex $timing 2] $table] 0]
  set values {}
  foreach name {index_1 index_2 values} {
    set item [ancor::ccs::item [lindex $group 2] complex $name]
    lappend values [lmap row [lindex $item 2] {ancor::ccs::numbers $path 0 $row}]
  }
  lassign $values slews loads rows
  return [list [lindex $slews 0] [lindex $loads 0] $rows]
}

proc ccs_sta_run {name calculator slew load extra} {
  set folder [file join $::ccs_build sta_$name]
  file mkdir $folder
  ccs_write sta_$name/top.v "module top (clk, gclk);\n  input clk;\n  output gclk;\n\
    sky130_fd_sc_hd__dlclkp_2 u1 (.CLK(clk), .GATE(1'b1), .GCLK(gclk));\nendmodule\n"
  set near 0.001
  set far [expr {$load - $near}]
  ccs_write sta_$name/top.spef [join [list {*SPEF "IEEE 1481-1998"} {*DESIGN "top"} {*DATE "0"}\
    {*VENDOR "ancor tests"} {*PROGRAM "ancor tests"} {*VERSION "0"} {*DESIGN_FLOW "PIN_CAP NONE"}\
    {*DIVIDER /} {*DELIMITER :} {*BUS_DELIMITER [ ]} {*T_UNIT 1 NS} {*C_UNIT 1 PF} {*R_UNIT 1 OHM}\
    {*L_UNIT 1 HENRY} {} {*PORTS} {gclk O} {} "*D_NET gclk $load" {*CONN} {*I u1:GCLK O} {*P gclk O}\
    {*CAP} "1 u1:GCLK $near" "2 gclk $far" {*RES} {1 u1:GCLK gclk 1} {*END} {}] \n]
  set script [ccs_write sta_$name/run.tcl [join [list "read_liberty $::ccs_library" "read_verilog $folder/top.v"\
    "link_design top" "read_spef $folder/top.spef" "create_clock -name v -period 10"\
    "set_input_delay 0 -clock v \[get_ports clk\]" "set_output_delay 0 -clock v \[get_ports gclk\]"\
    "set_input_transition $slew \[get_ports clk\]" "set_delay_calculator $calculator"\
    "report_checks -rise_from \[get_ports clk\] -fields {slew} -digits 5"\
    "report_checks -fall_from \[get_ports clk\] -fields {slew} -digits 5" {*}$extra exit] \n]\n]
  return [exec sta -no_init -no_splash -exit $script 2>@1]
}

# Slew and delay of u1/GCLK in a report_checks text, one pair an edge in order
proc ccs_gate_figures {output} {
  set figures {}
  foreach line [split $output \n] {
    if {[regexp {^\s*([0-9.]+)\s+([0-9.]+)\s+[0-9.]+\s+[\^v]\s+u1/GCLK } $line -> slew delay]} {
      lappend figures $slew $delay
    }
  }
  return $figures
}

test ccs-opensta-ceff {OpenSTA's ccs_ceff on a lumped load at a grid point agrees with the NLDM table within 1 %, both edges} -body {
  lassign [ccs_nldm $ccs_library cell_rise] slews loads
  set slew [lindex $slews 4]
  set load [lindex $loads 4]
  set output [ccs_sta_run ceff ccs_ceff $slew $load {}]
  if {[regexp -nocase {warning|error} $output]} {
    error "sta: $output"
  }
  set figures [ccs_gate_figures $output]
  if {[llength $figures] != 4} {
    error "sta gave no gate figures: $output"
  }
  set misses {}
  foreach {slew_table delay_table} {rise_transition cell_rise fall_transition cell_fall} {slew_read delay_read} $figures {
    foreach table [list $slew_table $delay_table] read [list $slew_read $delay_read] {
      lassign [ccs_nldm $ccs_library $table] - - rows
      set value [lindex $rows 4 4]
      if {abs($read - $value) > 0.01 * $value} {
        lappend misses "$table: ccs_ceff $read ns, table $value ns"
      }
    }
  }
  set misses
} -result {}

test ccs-opensta-dcalc {report_dcalc under ccs_ceff runs without a crash} -body {
  lassign [ccs_nldm $ccs_library cell_rise] slews loads
  set status [catch {ccs_sta_run dcalc ccs_ceff [lindex $slews 4] [lindex $loads 4]\
                       [list "report_dcalc -from u1/CLK -to u1/GCLK -digits 5"]} output]
  list $status [regexp {Delay\s*=} $output]
} -result {0 1}

# Session parts

proc ccs_group {cell name} {
  foreach group [ancor::prepare_groups $cell [ancor::corner_info hot_low]] {
    if {[dict get $group name] eq $name} {
      return $group
    }
  }
}

test ccs-lane-sense {a clock gate's lane loads GCLK behind a sense source, a flop's lane keeps its plain load} -body {
  set corner [ancor::corner_info hot_low]
  set gate [ccs_group sky130_fd_sc_hd__dlclkp_2 clock_to_gclk]
  set flop [ccs_group sky130_fd_sc_hd__dfrtp_1 clock_to_q]
  set gate_text [ancor::session::lane_netlist l1 $gate [lindex [dict get $gate testbenches] 0] $corner ""]
  set flop_text [ancor::session::lane_netlist l1 $flop [lindex [dict get $flop testbenches] 0] $corner ""]
  list [regexp -line {^vl1sense l1_gclk l1_gclk_load 0$} $gate_text] [regexp -line {^cl1load l1_gclk_load 0 1e-15$} $gate_text]\
    [regexp -line {^cl1load l1_q 0 1e-15$} $flop_text] [regexp {sense} $flop_text]
} -result {1 1 1 0}

test ccs-extra-points {each slew of the grid gets the extra load, and a flop's arc none} -body {
  set gate [ccs_group sky130_fd_sc_hd__dlclkp_2 clock_to_gclk]
  dict set gate plan [dict create axes {{0.01 0.5 1.5} {0.0005 0.1 0.3}}]
  set flop [ccs_group sky130_fd_sc_hd__dfrtp_1 clock_to_q]
  dict set flop plan [dict create axes {{0.01 1.5} {0.0005 0.3}}]
  list [ancor::ccs::extra_points $gate] [ancor::ccs::extra_points $flop]
} -result {{{0.01 0.6} {0.5 0.6} {1.5 0.6}} {}}

# A finished group with two side states whose delays differ, for ancor::ccs::tables
proc ccs_finished {first second} {
  set group [ccs_group sky130_fd_sc_hd__dlclkp_2 clock_to_gclk]
  dict set group plan [dict create axes {{0.01 0.5} {0.001 0.002}}]
  foreach slew {0.01 0.5} {
    foreach load {0.001 0.002 0.004} {
      set key [ancor::grid::key $slew $load]
      foreach index {0 1} delay [list $first $second] {
        dict set group raw $index $key [dict create cell_rise $delay cell_fall $delay]
        foreach name {output_current_rise output_current_fall} {
          # the side state's number as its current
          dict set group waves $index $key $name [list [list -1e-11 $index] [list 0 $index] [list 1e-11 $index]]
        }
      }
    }
  }
  return $group
}

test ccs-tables-worst-state {each vector comes from the side state with the larger delay, in both orders} -body {
  set picked {}
  foreach order {{1e-10 2e-10} {2e-10 1e-10}} {
    set tables [ancor::ccs::tables [ccs_finished {*}$order]]
    lappend picked [lindex [dict get $tables output_current_rise] 0 4 0]
  }
  set picked
} -result {1000.0 0.0}

test ccs-tables-vector {a vector holds the slew, load, half the ramp and the times from the ramp's start, in ns and mA} -body {
  set tables [ancor::ccs::tables [ccs_finished 1e-10 2e-10]]
  lassign [lindex [dict get $tables output_current_fall] end] slew load reference times currents
  list $slew $load [format %.6f $reference] [lmap time $times {format %.6f $time}] [dict get $tables loads]
} -result {0.5 0.004 0.416667 {0.406667 0.416667 0.426667} {0.001 0.002 0.004}}

test ccs-tables-missing {a point with no waveform in a side state fails} -body {
  set group [ccs_finished 1e-10 2e-10]
  dict unset group waves 1 [ancor::grid::key 0.5 0.004] output_current_rise
  ancor::ccs::tables $group
} -returnCodes error -result {ancor: sky130_fd_sc_hd__dlclkp_2/clock_to_gclk: no output_current_rise at (0.5,0.004) in side state 1}

test ccs-opensta-needs-vdd {without the VDD supply ccs_ceff stops, so the test above took the CCS tables} -body {
  set channel [open $ccs_library]
  set text [read $channel]
  close $channel
  set saved $ccs_library
  set ccs_library [ccs_write no_vdd.lib [regsub {\n\s*voltage_map\("VDD", [0-9.]+\);} $text ""]]
  lassign [ccs_nldm $ccs_library cell_rise] slews loads
  set status [catch {ccs_sta_run novdd ccs_ceff [lindex $slews 4] [lindex $loads 4] {}} output]
  set ccs_library $saved
  regexp {VDD not defined} $output
} -result 1

test ccs-rounding-at-end {a slew a rounding past the table's end reads as the end, one just past it fails} -body {
  set table [dict get [ancor::ccs::read $ccs_made made_cell GCLK CLK] rise]
  list [expr {abs([ancor::ccs::level_time $table 1.0000000001 0.2 0.5] - [ccs_corner 1.0 0.2]) < 2e-7}] \
    [catch {ancor::ccs::level_time $table 1.000001 0.2 0.5}]
} -result {1 1}
