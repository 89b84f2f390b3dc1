package require tcltest
namespace import -force tcltest::*

# A one-point session state, as the planner sees it after pass 1
proc probe_state {} {
  set group [lindex [ancor::prepare_groups sky130_fd_sc_hd__dlclkp_2 [ancor::corner_info hot_low]] 0]
  set ancor::grid::levels 0
  dict set group plan [ancor::grid::new_plan {{0.01} {0.0005}} {0.05 2e-12}]
  set ancor::grid::levels 4
  dict set group status open
  dict set group merged {}
  dict set group raw {}
  dict set group pending {{0.01 0.0005}}
  set state [dict create groups [dict create g $group] lanes {l1 {g 0} l2 {g 1}} \
               assigned {l1 {{0.01 0.0005}} l2 {{0.01 0.0005}}} runs 1 pass 1 \
               run_count 0 lane_runs 0 busy_lane_runs 0 \
               thresholds [ancor::session::thresholds] corner [ancor::corner_info hot_low]]
  return $state
}

# The waveform samples of a lane at run 0: time K ps, current K uA
proc wave_lines {lane} {
  set lines {}
  foreach name {output_current_rise output_current_fall} {
    for {set k 0} {$k < [ancor::ccs::sample_count]} {incr k} {
      lappend lines "W 0 $lane $name $k [expr {$k * 1e-12}] [expr {$k * 1e-6}]"
    }
  }
  return [join $lines \n]
}

set good "R 0 l1 cell_rise=1.1E-10 rise_transition=2.2E-11 cell_fall=1.2E-10 fall_transition=2.0E-11 CLK.rise=-6.0E-15 CLK.fall=6.0E-15 GATE.rise=-3.0E-15 GATE.fall=3.0E-15\n[wave_lines l1]"

test results-good-line {a well-formed line is read} -body {
  lrange [dict get [ancor::session::parse_results [probe_state] $good] l1 0] 0 7
} -result {1.1E-10 2.2E-11 1.2E-10 2.0E-11 -6.0E-15 6.0E-15 -3.0E-15 3.0E-15}

test results-waveform {a waveform's samples take its measure's place, in order} -body {
  set values [dict get [ancor::session::parse_results [probe_state] $good] l1 0]
  set wave [lindex $values 9]
  set last [expr {[ancor::ccs::sample_count] - 1}]
  list [llength $values] [expr {[llength $wave] == $last + 1}] [lindex $wave 0] \
    [expr {[lindex $wave end] eq [list [expr {$last * 1e-12}] [expr {$last * 1e-6}]]}]
} -result {10 1 {0.0 0.0} 1}

test results-waveform-missing-value {a sample with no time leaves its waveform missing, and the arc out} -body {
  set state [probe_state]
  set parsed [ancor::session::parse_results $state \
                [string map {"output_current_fall 7 7e-12 " "output_current_fall 7  "} $good]]
  dict set parsed l2 0 [dict get $parsed l1 0]
  set missing [lindex [dict get $parsed l1 0] 9]
  ancor::session::absorb state $parsed
  list $missing [dict get $state groups g reason]
} -result {missing {lane l1: measure output_current_fall failed at (0.01,0.0005)}}

test results-waveform-trailing {a sample whose current is missing, the last word, leaves its waveform missing} -body {
  set text [regsub {(W 0 l1 output_current_rise 3 \S+) \S+} $good {\1 }]
  lindex [dict get [ancor::session::parse_results [probe_state] $text] l1 0] 8
} -result missing

test results-waveform-sample-absent {a waveform with a sample not echoed is missing} -body {
  set text [regsub {W 0 l1 output_current_rise 40 [^\n]*\n} $good {}]
  lindex [dict get [ancor::session::parse_results [probe_state] $text] l1 0] 8
} -result missing

test results-waveform-garbled {a garbled sample, a repeated or unknown index, or an unknown name fails with the lane named} -body {
  set outcome {}
  set past [ancor::ccs::sample_count]
  foreach line [list "W 0 l1 output_current_rise 2 2e-1O 2e-6" "W 0 l1 output_current_rise 2 2e-12 2e-6"\
                  "W 0 l1 output_current_rise $past 1e-10 1e-6" "W 0 l1 output_current_rise -1 1e-10 1e-6"\
                  "W 0 l1 output_current_mid 2 2e-12 2e-6" "W 0 l1 output_current_rise 2 2e-12 2e-6 7"] {
    lappend outcome [catch {ancor::session::parse_results [probe_state] "$good\n$line"} message] \
      [string match "ancor: lane l1: garbled *" $message]
  }
  set outcome
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test results-garbled-value {a garbled value fails with the lane named} -body {
  ancor::session::parse_results [probe_state] [string map {cell_fall=1.2E-10 cell_fall=1.2E-1O} $good]
} -returnCodes error -match glob -result {ancor: lane l1: garbled value '1.2E-1O'*}

test results-garbled-line {a line cut short fails with the lane named} -body {
  ancor::session::parse_results [probe_state] "R 0 l1 cell_rise=1.1E-10 rise_transition=2"
} -returnCodes error -match glob -result {ancor: lane l1: garbled result line 1*}

test results-field-order {a field out of its place fails with the lane named} -body {
  ancor::session::parse_results [probe_state] [string map {cell_rise= cell_fall=} $good]
} -returnCodes error -match glob -result {ancor: lane l1: garbled result line 1*}

test results-trial-line {a trial line is read by its field names} -body {
  set state [probe_state]
  set testbenches [dict get $state groups g testbenches]
  lset testbenches 0 [dict replace [lindex $testbenches 0] trial {before {CLK rise} {GATE rise}}]
  dict set state groups g testbenches $testbenches
  dict get [ancor::session::parse_results $state "C 0 l1 offset=5.5E-11 figure=2.1E-10 final=1.62"] l1 0
} -result {5.5E-11 2.1E-10 1.62}

test results-trial-garbled {a trial line with a field missing, renamed or empty fails with the lane named} -body {
  set state [probe_state]
  set testbenches [dict get $state groups g testbenches]
  lset testbenches 0 [dict replace [lindex $testbenches 0] trial {before {CLK rise} {GATE rise}}]
  dict set state groups g testbenches $testbenches
  set outcome {}
  foreach line {"C 0 l1 offset=5.5E-11 figure=2E-10" "C 0 l1 offset=5.5E-11 figures=2E-10 final=1.6"
                "C 0 l1 offset= figure=2E-10 final=1.6"} {
    lappend outcome [catch {ancor::session::parse_results $state $line} message] \
      [string match "ancor: lane l1: garbled result line 1*" $message]
  }
  set outcome
} -result {1 1 1 1 1 1}

test results-unknown-lane {a line of no lane fails} -body {
  ancor::session::parse_results [probe_state] "R 0 l9 cell_rise=1"
} -returnCodes error -match glob -result {ancor: garbled result line 1*}

test results-missing-measure {a failed measurement leaves the arc out with the lane named} -body {
  set state [probe_state]
  set parsed [ancor::session::parse_results $state [string map {fall_transition=2.0E-11 fall_transition=} $good]]
  dict set parsed l2 0 [dict get $parsed l1 0]
  dict set parsed l2 0 [lreplace [dict get $parsed l2 0] 3 3 2.0E-11]
  ancor::session::absorb state $parsed
  list [dict get $state groups g status] [dict get $state groups g reason]
} -result {failed {lane l1: measure fall_transition failed at (0.01,0.0005)}}

test results-no-line {a lane with no result line leaves the arc out with the lane named} -body {
  set state [probe_state]
  ancor::session::absorb state [ancor::session::parse_results $state [string map {l1 l2} $good]]
  list [dict get $state groups g status] [dict get $state groups g reason]
} -result {failed {lane l1: no result at (0.01,0.0005), run 0 of pass 1}}

# A crashed ngspice: a stand-in that prints and exits with an error
test session-crash {a crashed ngspice fails every arc of its session with the lanes named, and stores nothing} -setup {
  set folder [file join [pwd] build test-crash]
  file delete -force $folder
  set saved $ancor::session::ngspice
  set stand_in [file join $folder fake-ngspice]
  file mkdir $folder
  set channel [open $stand_in w]
  puts $channel "#!/bin/sh\necho 'ancor: pass 1 run 1 of 1'\nexit 3"
  close $channel
  file attributes $stand_in -permissions 0755
  set ancor::session::ngspice $stand_in
} -body {
  ancor::corner probe_crash -process tt -vdd 1.61 -temp 125
  set written [ancor::characterise probe_crash -cells sky130_fd_sc_hd__dlclkp_2 \
                 -out [file join $folder lib] -cache [file join $folder cache] -runs [file join $folder run]]
  set channel [open [file join $folder lib left_out.txt]]
  set left_out [read $channel]
  close $channel
  list $written [string match "*ngspice ended before the session did*lanes l1, l2*" $left_out] \
    [llength [glob -nocomplain [file join $folder cache *]]]
} -cleanup {
  set ancor::session::ngspice $saved
} -result {{} 1 0}


test planner-garbled-results {a garbled result file fails every table of the session with the line named} -body {
  set corner [ancor::corner_info hot_low]
  set group [lindex [ancor::prepare_groups sky130_fd_sc_hd__dlclkp_2 $corner] 0]
  set ancor::grid::levels 0
  dict set group axes {{0.01} {0.0005}}
  set folder [ancor::session::create garbled [file join [pwd] build test-garbled] $corner [list $group]]
  set ancor::grid::levels 4
  ancor::session::write_file [file join $folder results_1.txt] "R 0 l1 cell_rise=oops\n"
  ancor::session::plan_next $folder 1
  set state [ancor::session::load $folder]
  dict get $state groups [dict get $group id] reason
} -result {ancor: lane l1: garbled value 'oops' in result line 1}

test planner-copied-folder {the planner on a copy of a session folder writes the copy alone} -body {
  set corner [ancor::corner_info hot_low]
  set group [lindex [ancor::prepare_groups sky130_fd_sc_hd__dlclkp_2 $corner] 0]
  set ancor::grid::levels 0
  dict set group axes {{0.01} {0.0005}}
  set original [ancor::session::create copy [file join [pwd] build test-copy original] $corner [list $group]]
  set ancor::grid::levels 4
  set copy [file join [pwd] build test-copy copy]
  file delete -force $copy
  file copy $original $copy
  set before [file mtime [file join $original state.tcl]]
  ancor::session::plan_next $copy 1
  list [file exists [file join $copy pass_2.cir]] [file exists [file join $original pass_2.cir]] \
    [dict get [ancor::session::load $copy] folder] [dict get [ancor::session::load $original] pass]
} -result [list 1 0 [file join [pwd] build test-copy copy] 1]

# ngspice drops a long compose line without a word: a vector of 1,200 values must still
# read back whole
test vector-lines-long {a long control vector reads back in ngspice, negative values too} -body {
  set folder [file join [pwd] build test-vector]
  file delete -force $folder
  file mkdir $folder
  set values {}
  for {set index 0} {$index < 1200} {incr index} {
    lappend values [format %.15g [expr {1e-8 + $index * 1e-13 - 5e-9}]]
  }
  lset values 7 -2.5e-11
  set lines [list "* vector" "v1 a 0 1" .control "compose x values 5 6 7" \
               {*}[ancor::session::vector_lines x $values] \
               "let last = x\[1199\]" "let seventh = x\[7\]" "let n = length(x)" \
               "echo \"read \$&last \$&seventh \$&n\"" .endc .end]
  ancor::session::write_file [file join $folder deck.cir] [join $lines \n]\n
  # the deck runs no analysis, so ngspice ends with an error status after the echo
  catch {exec sh -c "cd $folder && ngspice -b deck.cir 2>&1"} output
  regexp {read (\S+) (\S+) (\S+)} $output -> last seventh count
  list [expr {abs($last - [lindex $values end]) < 1e-15}] [expr {abs($seventh + 2.5e-11) < 1e-16}] $count
} -result {1 1 1201}

cleanupTests
