package require tcltest
namespace import -force tcltest::*

set wires_build [file join $ancor::home build test-wires]
file delete -force $wires_build
file mkdir $wires_build
set wires_cases [file join $ancor::home tests cases]

proc wires_write {name text} {
  set path [file join $::wires_build $name]
  file mkdir [file dirname $path]
  ancor::session::write_file $path $text
  return $path
}

proc wires_read {path} {
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

proc wires_case {sink simulated predicted} {
  return [dict create tree t sink $sink slew 1e-11 simulated $simulated predicted $predicted]
}

# Worst pick

# 6 ps off 100 ps is a ratio of 1.2, and 3 ps off 10 ps is 1.5 against the 2 ps floor
test wires-worst-first {the worst ratio is picked when it comes first} -body {
  set worst [ancor::reduce::worst [list [wires_case U1:CLK 10e-12 7e-12] [wires_case U2:CLK 100e-12 106e-12]]]
  list [dict get $worst sink] [format %.3f [dict get $worst ratio]]
} -result {U1:CLK 1.500}

test wires-worst-last {the worst ratio is picked when it comes last} -body {
  set worst [ancor::reduce::worst [list [wires_case U2:CLK 100e-12 106e-12] [wires_case U1:CLK 10e-12 13e-12]]]
  list [dict get $worst sink] [format %.3f [dict get $worst ratio]]
} -result {U1:CLK 1.500}

test wires-worst-garbled {a garbled simulated delay fails the pick} -body {
  ancor::reduce::worst [list [wires_case U1:CLK 10e-12 7e-12] [wires_case U2:CLK nan 1e-12]]
} -returnCodes error -result {ancor: 'nan' is not a delay}

test wires-worst-none {no comparison at all fails} -body {
  ancor::reduce::worst {}
} -returnCodes error -result {ancor: no comparison to pick the worst from}

# Allowance

test wires-ratio-share {5 % of a 100 ps delay: 5.01 ps off is past 1, 4.99 ps off is under} -body {
  list [expr {[ancor::reduce::ratio 100e-12 105.01e-12] > 1}] [expr {[ancor::reduce::ratio 100e-12 94.99e-12] > 1}] \
    [expr {[ancor::reduce::ratio 100e-12 104.99e-12] < 1}] [expr {[ancor::reduce::ratio 100e-12 95.01e-12] < 1}]
} -result {1 1 1 1}

test wires-ratio-floor {2 ps on a 10 ps delay: 2.01 ps off is past 1, 1.99 ps off is under} -body {
  list [expr {[ancor::reduce::ratio 10e-12 12.01e-12] > 1}] [expr {[ancor::reduce::ratio 10e-12 7.99e-12] > 1}] \
    [expr {[ancor::reduce::ratio 10e-12 11.99e-12] < 1}] [expr {[ancor::reduce::ratio 10e-12 8.01e-12] < 1}]
} -result {1 1 1 1}

test wires-figure {a ratio just past 1 never prints as 1.000} -body {
  list [ancor::reduce::figure 1.0002] [ancor::reduce::figure 0.9998] [ancor::reduce::figure 0.5]
} -result {1.001 1.000 0.500}

# ngspice results

set wires_sinks {U1:CLK U2:CLK}

proc wires_results {name text} {
  return [wires_write $name/results.txt $text]
}

test wires-results-good {a deck's results read run by run and sink by sink} -body {
  set path [wires_results good "R 1 U1:CLK 8.81E-12\nR 1 U2:CLK 5.4E-13\nR 2 U2:CLK 5.6E-13\nR 2 U1:CLK 9.3E-12\n"]
  ancor::reduce::deck_results $path 2 $wires_sinks
} -result {1 {U1:CLK 8.81e-12 U2:CLK 5.4e-13} 2 {U2:CLK 5.6e-13 U1:CLK 9.3e-12}}

test wires-results-missing {a missing results file fails} -body {
  ancor::reduce::deck_results [file join $wires_build none results.txt] 2 $wires_sinks
} -returnCodes error -result "ancor: no results $wires_build/none/results.txt"

# a failed measure leaves the value out of the line that ngspice echoes
test wires-results-failed-measure {a sink whose measure failed fails} -body {
  set path [wires_results failed "R 1 U1:CLK \nR 1 U2:CLK 5.4E-13\n"]
  ancor::reduce::deck_results $path 1 $wires_sinks
} -returnCodes error -result "ancor: $wires_build/failed/results.txt:1: unread line 'R 1 U1:CLK '"

test wires-results-garbled {a garbled value fails with its line} -body {
  set path [wires_results garbled "R 1 U1:CLK 8.8lE-12\nR 1 U2:CLK 5.4E-13\n"]
  ancor::reduce::deck_results $path 1 $wires_sinks
} -returnCodes error -result "ancor: $wires_build/garbled/results.txt:1: run 1, sink U1:CLK: '8.8lE-12' is no time"

test wires-results-short {a run that gave no value for a sink fails} -body {
  set path [wires_results short "R 1 U1:CLK 8.8E-12\nR 1 U2:CLK 5.4E-13\nR 2 U1:CLK 9.3E-12\n"]
  ancor::reduce::deck_results $path 2 $wires_sinks
} -returnCodes error -result "ancor: $wires_build/short/results.txt: run 2 gave no value for sink U2:CLK"

test wires-results-negative {a delay that is not positive fails} -body {
  set path [wires_results negative "R 1 U1:CLK -8.8E-12\nR 1 U2:CLK 5.4E-13\n"]
  ancor::reduce::deck_results $path 1 $wires_sinks
} -returnCodes error -result "ancor: $wires_build/negative/results.txt:1: run 1, sink U1:CLK: '-8.8E-12' is no time"

test wires-ngspice-error {a deck that ngspice cannot run fails with its log} -body {
  set folder [file join $wires_build broken]
  wires_write broken/deck.cir "* broken deck\nxu1 a b sky130_fd_sc_hd__nocell\n.control\ntran 1p 10p\n.endc\n.end\n"
  set outcomes [ancor::reduce::run_decks [list $folder] 1]
  ancor::reduce::deck_delays $folder [dict get $outcomes $folder] 1 $wires_sinks
} -returnCodes error -match glob -result "ancor: $wires_build/broken: ngspice failed (*): Error: unknown subckt: xu1 *"

# Histogram

# 2.5 and 1.5 fall in the 2 % and 1 % bins, -0.25 in the -1 % bin, 0 in the 0 % bin
test wires-histogram {a histogram's counts, median and worst against a list counted by hand} -body {
  set histogram [ancor::reduce::histogram errors {2.5 -0.25 1.5 0 1.2 2.9 -3.5 1.7}]
  list [dict get $histogram count] [dict get $histogram median] [dict get $histogram worst] \
    [dict get $histogram bins] [llength [dict get $histogram lines]]
} -result {8 1.35 -3.5 {-4 1 -1 1 0 1 1 3 2 2} 8}

test wires-histogram-tails {errors beyond 100 % go to the end bins} -body {
  dict get [ancor::reduce::histogram errors {-250 -100.5 3 140}] bins
} -result {-100 2 3 1 99 1}

test wires-histogram-garbled {a garbled error fails} -body {
  ancor::reduce::histogram errors {1.5 x2}
} -returnCodes error -result {ancor: errors: 'x2' is not an error value}

# ancor::reduce

# a test input, not measured
set wires_fixture [wires_write flops.lib {library ("fixture") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("CLK") {
            capacitance : 0.0017;
        }
    }
}
}]

test wires-help {help ancor::reduce lists its options} -body {
  set path [file join $wires_build help.txt]
  help ancor::reduce > $path
  string trim [wires_read $path]
} -result {ancor::reduce file -model models -corner corner [-lib paths] [-out folder]
   [-slew driver_slew] [-input_slew driver_input_slew] [-receivers table]
   [-layer layer] [-temperature celsius]}

test wires-model-unknown-pi {a model name next to pi that is not known fails with the known ones} -body {
  ancor::reduce [file join $wires_cases clk_tree_07.spef] -model {pi awe} -corner hot_low -lib $wires_fixture
} -returnCodes error -result {ancor::reduce: unknown model 'awe' (elmore, twopole, pi)}

# clk_tree_07 has a sdfxtp_1 sink, which the fixture leaves out
test wires-cell-missing {a sink whose cell is in no library fails with the cell} -body {
  ancor::reduce [file join $wires_cases clk_tree_07.spef] -model elmore -corner hot_low -lib $wires_fixture \
    -out [file join $wires_build spef]
} -returnCodes error -result "ancor: cell sky130_fd_sc_hd__sdfxtp_1 is in no library ($wires_fixture)"

# Sink capacitances from the receiver table

set wires_receivers [file join $ancor::home liberty hot_low receivers.txt]

test wires-receivers-slew {with a driver slew, the model table holds both edges, each from the receiver table} -body {
  set out [file join $wires_build slew]
  set result [ancor::reduce [file join $wires_cases clk_tree_11.spef] -model {elmore twopole} -corner hot_low \
                -lib $wires_fixture -slew 0.5e-9 -receivers $wires_receivers -out $out]
  set text [wires_read [file join $out clk_tree_11.models.txt]]
  list [dict keys [dict get $result edges]] [regexp -all -line {^# clk_tree_11 at hot_low .*, (rise|fall) at a 0.5 ns driver slew} $text] \
    [expr {[dict get $result edges rise pins U1:CLK] != [dict get $result edges fall pins U1:CLK]}]
} -result {{rise fall} 2 1}

test wires-receivers-alone {-receivers without -slew or the pi model fails} -body {
  ancor::reduce [file join $wires_cases clk_tree_11.spef] -model elmore -corner hot_low -lib $wires_fixture \
    -receivers $wires_receivers
} -returnCodes error -result {ancor::reduce: -receivers needs -slew or the pi model}

test wires-receivers-garbled-slew {a garbled driver slew fails} -body {
  ancor::reduce [file join $wires_cases clk_tree_11.spef] -model elmore -corner hot_low -lib $wires_fixture \
    -slew 0.5n
} -returnCodes error -result {ancor::reduce: -slew '0.5n' is not a slew in seconds}

test wires-receivers-missing {a missing receiver table fails} -body {
  ancor::reduce [file join $wires_cases clk_tree_11.spef] -model elmore -corner hot_low -lib $wires_fixture \
    -slew 0.5e-9 -receivers [file join $wires_build none.txt] -out [file join $wires_build spef]
} -returnCodes error -result "ancor: receiver table $wires_build/none.txt is missing"

test wires-deck-edges {the bench deck drives a falling run from the rail down and times it on falling edges} -body {
  set tree [ancor::reduce::read_tree [file join $wires_cases clk_tree_11.spef]]
  set text [ancor::reduce::bench_text $tree [ancor::corner_info hot_low] {{1e-10 rise} {1e-10 fall}}]
  list [regexp -all {alter @vdriver\[pwl\] = \[ 0 0 [^ ]+ 0 [^ ]+ 1.62 \]} $text] \
    [regexp -all {alter @vdriver\[pwl\] = \[ 0 1.62 [^ ]+ 1.62 [^ ]+ 0 \]} $text] \
    [regexp -all {val=0.81 fall=1 targ v\([a-z0-9_]+\) val=0.81 fall=1} $text] \
    [regexp -all {val=0.81 rise=1 targ v\([a-z0-9_]+\) val=0.81 rise=1} $text]
} -result {1 1 2 2}

set wires_texts [ancor::reduce::library_texts [glob [file join $ancor::home liberty hot_low sky130_fd_sc_hd__*.lib]]]
set wires_table [ancor::receiver::read_table $wires_receivers]

test wires-chain-deck {the chain deck drives the clock gate's CLK, rising, and falling after a rise} -body {
  set tree [ancor::reduce::read_tree [file join $wires_cases clk_tree_11.spef]]
  set text [ancor::reduce::chain_text $tree [ancor::corner_info hot_low] {{1e-10 rise} {1e-10 fall}} $wires_texts $wires_table]
  list [regexp -all -line {^Xu0 clk vpwr 0 0 vpwr vpwr u0_gclk sky130_fd_sc_hd__dlclkp_2$} $text] \
    [regexp -all {alter @vclock\[pwl\] = \[ 0 0 [^ ]+ 0 [^ ]+ 1.62 \]} $text] \
    [regexp -all {alter @vclock\[pwl\] = \[ 0 0 [^ ]+ 0 [^ ]+ 1.62 [^ ]+ 1.62 [^ ]+ 0 \]} $text] \
    [regexp -all {trig v\(clk\) val=0.81 fall=1 targ v\(u0_gclk\) val=0.81 fall=1} $text] \
    [regexp -all {trig v\(clk\) val=0.81 rise=1 targ v\([a-z0-9_]+\) val=0.81 rise=1} $text]
} -result {1 1 1 1 3}

# CLK falls once the driver alone would have brought the net's total within 0.1 % of
# VDD, and the wire settled behind it; the 99.9 % time counts from CLK's 50 %
test wires-chain-hold {the falling run holds CLK high past the rising table's 99.9 % time at the net's total} -body {
  set tree [ancor::reduce::read_tree [file join $wires_cases clk_tree_11.spef]]
  set table [ancor::reduce::driver_waveforms $wires_texts sky130_fd_sc_hd__dlclkp_2 GCLK CLK rise]
  set total 0.0
  foreach farads [dict values [dict get $tree capacitance]] {
    set total [expr {$total + $farads}]
  }
  foreach sink [dict get $tree sinks] {
    set curves [dict get $wires_table [dict get $tree cells $sink] CLK rise]
    set total [expr {$total + [tcl::mathfunc::max {*}[lmap curve [dict values $curves] {lindex $curve end}]]}]
  }
  set wire [expr {5 * [ancor::reduce::slowest_elmore $tree]}]
  set outcome {}
  foreach slew {1e-11 1.5e-9} {
    set text [ancor::reduce::chain_text $tree [ancor::corner_info hot_low] [list [list $slew fall]] $wires_texts $wires_table]
    regexp {alter @vclock\[pwl\] = \[ 0 0 ([^ ]+) 0 ([^ ]+) 1.62 ([^ ]+) 1.62 [^ ]+ 0 \]} $text -> start end fall
    set half [expr {($start + $end) / 2.0}]
    set settled [ancor::reduce::level_time $table $slew $total 0.999]
    lappend outcome [expr {$fall - $half >= $settled + $wire}] \
      [regexp -all -line "^meas tran start1 find v\\(u0_gclk\\) at=$fall\$" $text] \
      [regexp -all -line {^echo "S 1 U0:GCLK \$&start1" >> results.txt$} $text]
  }
  set outcome
} -result {1 1 1 1 1 1}

proc wires_chain_results {name text} {
  set path [wires_results $name $text]
  set cpu 0.0
  return [ancor::reduce::chain_delays [file dirname $path] {status ok cpu ""} clk_tree_32 U0:GCLK {U1:CLK} \
            {{1e-11 rise} {1e-11 fall}} 1.62 cpu]
}

set wires_chain_delays "R 1 U0:GCLK 6.1E-11\nR 1 U1:CLK 6.4E-11\nR 2 U0:GCLK 5.9E-11\nR 2 U1:CLK 6.2E-11\n"

# 1.62 V less 0.1 % is 1.61838 V
test wires-chain-settled {a falling run whose pin is within 0.1 % of VDD when CLK falls gives its delays} -body {
  dict get [wires_chain_results settled "${wires_chain_delays}S 2 U0:GCLK 1.6185\n"] 2
} -result {U0:GCLK 5.9e-11 U1:CLK 6.2e-11}

test wires-chain-unsettled {a falling run whose pin is short of VDD when CLK falls fails with the tree, edge and level} -body {
  wires_chain_results unsettled "${wires_chain_delays}S 2 U0:GCLK 1.5816\n"
} -returnCodes error -result {ancor: clk_tree_32: CLK falls before the pin is within 0.1 % of 1.62 V: run 2, fall at a 0.01 ns CLK slew, U0:GCLK at 1.5816 V}

test wires-chain-start-missing {a falling run that gave no pin level fails} -body {
  wires_chain_results missing $wires_chain_delays
} -returnCodes error -result "ancor: $wires_build/missing/results.txt: run 2 gave no level of pin U0:GCLK when CLK falls"

test wires-chain-start-rise {a pin level on a rising run is an unread line} -body {
  wires_chain_results rising "${wires_chain_delays}S 1 U0:GCLK 1.62\nS 2 U0:GCLK 1.62\n"
} -returnCodes error -result "ancor: $wires_build/rising/results.txt:5: unread line 'S 1 U0:GCLK 1.62'"

test wires-chain-development {the chain bench runs clk_tree_11 from the clock gate's CLK at all three slews and both edges} -body {
  set libraries [glob [file join $ancor::home liberty hot_low sky130_fd_sc_hd__*.lib]]
  set summary [ancor::reduce::chain_bench hot_low [list [file join $wires_cases clk_tree_11.spef]] $libraries \
                 $wires_receivers [file join $wires_build chain] 2]
  set report [ancor::reduce::chain_report $summary]
  list [llength [dict get $summary comparisons pi]] [llength [dict get $summary comparisons sink]] \
    [dict get $summary invalid] [lmap line [lrange $report end-3 end] {regsub {[0-9.]+$} $line N}] \
    [file exists [file join $wires_build chain spef slew1 clk_tree_11.fall.spef]]
} -result {6 12 {} {{chain_pi_worst_ratio = N} {chain_sink_worst_ratio = N} {chain_elmore_worst_ratio = N} {chain_invalid_nets = N}} 1}

# Slews

set wires_driver [wires_write driver.lib {library ("fixture") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("sky130_fd_sc_hd__dlclkp_2") {
        pin ("GCLK") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : combinational;
                cell_rise ("delay") {
                    index_1("0.01, 0.02, 0.05, 0.12, 0.28, 1.5");
                    index_2("0.0005, 0.3");
                    values("0.1, 0.2", "0.1, 0.2", "0.1, 0.2", "0.1, 0.2", "0.1, 0.2", "0.1, 0.2");
                }
            }
        }
    }
}
}]

test wires-slews {the bench slews are the first, middle and last of the driver's input slew axis} -body {
  lmap slew [ancor::reduce::bench_slews [ancor::reduce::library_texts [list $wires_fixture $wires_driver]]] {
    format %.3g [expr {$slew * 1e9}]
  }
} -result {0.01 0.05 1.5}

test wires-slews-missing {a library without the driver's cell_rise fails} -body {
  ancor::reduce::bench_slews [ancor::reduce::library_texts [list $wires_fixture]]
} -returnCodes error -result "ancor: cell sky130_fd_sc_hd__dlclkp_2 is in no library ($wires_fixture)"

# Bench on a development tree

test wires-bench-development {the bench runs clk_tree_11 with its flops at all three slews and both edges} -body {
  set libraries [glob [file join $ancor::home liberty hot_low sky130_fd_sc_hd__*.lib]]
  set summary [ancor::reduce::wire_bench hot_low [list [file join $wires_cases clk_tree_11.spef]] $libraries \
                 $wires_receivers [file join $wires_build bench] 2]
  set report [ancor::reduce::bench_report $summary]
  set simulated [lmap comparison [dict get $summary comparisons twopole] {
    expr {[dict get $comparison simulated] > 0 && [dict get $comparison simulated] < 50e-12}
  }]
  set edges [lsort -unique [lmap comparison [dict get $summary comparisons twopole] {dict get $comparison edge}]]
  list [llength [dict get $summary comparisons elmore]] [lsort -unique $simulated] $edges [dict get $summary invalid] \
    [lmap line [lrange $report end-2 end] {regsub {[0-9.]+$} $line N}]
} -result {12 1 {fall rise} {} {{twopole_worst_ratio = N} {elmore_worst_ratio = N} {invalid_nets = N}}}

file delete -force $wires_build
cleanupTests
