package require tcltest
namespace import -force tcltest::*

proc group_of {cell name} {
  foreach group [ancor::prepare_groups $cell [ancor::corner_info hot_low]] {
    if {[dict get $group name] eq $name} {
      return $group
    }
  }
  error "no group $name of $cell"
}

# made-up testbench: Q set high by a clock pulse, then D falls, and the trial
proc made_testbench {} {
  return [ancor::arcs::trial_testbench "RESET_B=1" {CLK 0 D 1 RESET_B 0}\
            {{release short {{RESET_B 1 fixed}}} {rise0 settle {{CLK 1 fixed}}} {fall0 short {{CLK 0 fixed}}}
             {d_fall short {{D 0 fixed}}}}\
            {after {CLK rise} {D rise}} {capture Q fall CLK rise}]
}

# Settled testbenches

test levels-after-history {the levels before the trial are those that the last edges left} -body {
  ancor::settle::levels [made_testbench]
} -result {CLK 0 D 0 RESET_B 1}

test operating-point-form {a trial starts at its settled levels with no edge before it, its history kept} -body {
  set settled [ancor::settle::from_operating_point [made_testbench]]
  list [dict get $settled initial] [lmap phase [dict get $settled phases] {lindex $phase 1}]\
    [dict get $settled history initial] [llength [dict get $settled history phases]]
} -result {{CLK 0 D 0 RESET_B 1} {none none none none trial} {CLK 0 D 1 RESET_B 0} 4}

test operating-point-delay {a delay testbench has no trial and is left as it is} -body {
  set group [lindex [ancor::arcs::groups sky130_fd_sc_hd__dfrtp_1] 0]
  set testbench [lindex [dict get $group testbenches] 0]
  expr {[ancor::settle::from_operating_point $testbench] eq $testbench}
} -result 1

test held-form {the held form runs the history again and holds the state before the trial} -body {
  set held [ancor::settle::held [ancor::settle::from_operating_point [made_testbench]] 100e-9]
  list [dict get $held initial] [lmap phase [dict get $held phases] {lindex $phase 0}] [dict get $held hold]
} -result {{CLK 0 D 1 RESET_B 0} {release rise0 fall0 d_fall trial} 100e-9}

test held-without-history {a testbench with no history cannot be held} -body {
  ancor::settle::held [made_testbench] 100e-9
} -returnCodes error -result {ancor: the testbench of RESET_B=1 has no history to hold}

test held-garbled {a hold that is no time fails} -body {
  ancor::settle::held [ancor::settle::from_operating_point [made_testbench]] 100ns
} -returnCodes error -result {ancor: hold '100ns' is not a time}

test hold-delays-trial {a hold moves the trial's edges later by the hold and no more} -body {
  set testbench [ancor::settle::from_operating_point [made_testbench]]
  set info {related 0.1e-9 constrained 0.1e-9 offset 50e-12 load 0.5e-15}
  lassign [ancor::bisect::trial_extent $testbench $info] pre post
  lassign [ancor::bisect::trial_extent [ancor::settle::held $testbench 20e-9] $info] held_pre held_post
  list [format %.4g [expr {($held_pre - $pre) * 1e9}]] [expr {$held_post == $post}]
} -result {20 1}

# Nodes of a cell

test inner-nodes {inner nodes are read through continuations, comments and parameters, ports and ground left out} -body {
  ancor::settle::inner_nodes ".subckt cell A Y VPWR VGND\n* comment x1 a\nX1 A n#1 VPWR VPWR pfet w=1\n+ l=0.15\nR1 n#1 N2 1k\nC1 N2 0 1f\nX2 VGND n2 Y VGND\n+ nfet w=1 l=0.15\n.ends"
} -result {n#1 n2}

test inner-nodes-unknown {a device that the reader does not know fails with its name} -body {
  ancor::settle::inner_nodes ".subckt cell A Y\nZ1 A n1 Y zmodel\n.ends"
} -returnCodes error -result {ancor: unknown device 'Z1' in the subcircuit of cell}

test settling-crash {a settling run that crashes fails the session's table with its lanes named} -setup {
  set folder [file join [pwd] build test-settle-crash]
  file delete -force $folder
  file mkdir $folder
  set saved $ancor::session::ngspice
  set stand_in [file join $folder fake-ngspice]
  ancor::session::write_file $stand_in "#!/bin/sh\nexit 3\n"
  file attributes $stand_in -permissions 0755
  set ancor::session::ngspice $stand_in
} -body {
  set group [group_of sky130_fd_sc_hd__dfrtp_1 pulse_clock_high]
  lassign [ancor::session::new_state crash $folder [ancor::corner_info hot_low] [list $group] ""] state
  set result [dict get $state groups [dict get $group id]]
  list [dict get $result status] [string match "lanes l1, l2, l3, l4: the settling run in * failed: *" [dict get $result reason]]\
    [dict get $state runs]
} -cleanup {
  set ancor::session::ngspice $saved
} -result {failed 1 0}

test settling-crash-pool {a settling run that crashes in the pool fails the session's table with its lanes named, and starts no session} -setup {
  set folder [file join [pwd] build test-settle-crash-pool]
  file delete -force $folder
  file mkdir $folder
  set saved $ancor::session::ngspice
  set stand_in [file join $folder fake-ngspice]
  ancor::session::write_file $stand_in "#!/bin/sh\necho \"\$2\" >> [file join $folder calls]\nexit 3\n"
  file attributes $stand_in -permissions 0755
  set ancor::session::ngspice $stand_in
} -body {
  set group [group_of sky130_fd_sc_hd__dfrtp_1 pulse_clock_high]
  set session [ancor::session::create crash [file join $folder s0] [ancor::corner_info hot_low] [list $group]]
  set state [lindex [ancor::session::run_all [list $session] 1] 0]
  set result [dict get $state groups [dict get $group id]]
  set channel [open [file join $folder calls]]
  set calls [read $channel]
  close $channel
  list [dict get $result status] [string match "lanes l1, l2, l3, l4: the settling run in * failed: *" [dict get $result reason]]\
    [string trim $calls]
} -cleanup {
  set ancor::session::ngspice $saved
} -result {failed 1 settle.cir}

# A recording ngspice: each call notes its deck and how many calls were running at
# once, waiting up to 40 polls for a second to start and for it to note itself before
# leaving, and then fails, so that no session follows its settling run
proc recording_ngspice {folder} {
  set path [file join $folder fake-ngspice]
  ancor::session::write_file $path [string map [list @ $folder] {#!/bin/sh
mkdir -p @/running
touch @/running/$$
polls=0
while [ "$(ls @/running | wc -l)" -lt 2 ] && [ $polls -lt 40 ]; do sleep 0.05; polls=$((polls + 1)); done
echo "$2 $(ls @/running | wc -l)" >> @/calls
polls=0
while [ "$(wc -l < @/calls)" -lt 2 ] && [ $polls -lt 40 ]; do sleep 0.05; polls=$((polls + 1)); done
rm @/running/$$
exit 3
}]
  file attributes $path -permissions 0755
  return $path
}

# a made cache entry: every start 100 ps at every index point, the held start 101 ps
# at the first, so that each side state has one probe point
proc probe_entry {group} {
  set axes [lmap axis [dict get $group axes] {lrange $axis 0 1}]
  set found {}
  set index 0
  foreach testbench [dict get $group testbenches] {
    foreach point [ancor::grid::product {*}$axes] {
      set first [expr {$point eq [lmap axis $axes {lindex $axis 0}]}]
      set value [expr {[ancor::history::hold $testbench] ne "" && $first ? 101e-12 : 100e-12}]
      dict set found $index [ancor::grid::key {*}$point] [list $value [expr {$value - 0.1e-12}] 9]
    }
    incr index
  }
  return [dict create axes $axes values {} found $found]
}

test probe-settling-pool {the probe of two cells with JOBS=2 starts its settling runs two at a time} -setup {
  set folder [file join [pwd] build test-probe-pool]
  file delete -force $folder
  file mkdir $folder
  set saved $ancor::session::ngspice
  set ancor::session::ngspice [recording_ngspice $folder]
} -body {
  set corner [ancor::corner_info hot_low]
  set tables {sky130_fd_sc_hd__dfrtp_1/setup_fall sky130_fd_sc_hd__dlclkp_2/setup_fall}
  foreach table $tables {
    lassign [split $table /] cell name
    set group [group_of $cell $name]
    ancor::cache_write [file join $folder cache] [dict get $group key] [probe_entry $group]
  }
  set records [ancor::bench::settle_probe hot_low $tables {1e-8} [file join $folder cache]\
                 [file join $folder probe] 2 {converged 0.1e-12 recheck_margin 0.1e-12 settled 0.1e-12 nudge 0.04e-12}]
  set channel [open [file join $folder calls]]
  set calls [split [string trim [read $channel]] \n]
  close $channel
  list [llength $records] [llength $calls] [lsort -unique [lmap call $calls {lindex $call 0}]]\
    [lrange [lmap call $calls {lindex $call 1}] 0 1]
} -cleanup {
  set ancor::session::ngspice $saved
} -result {2 2 settle.cir {2 2}}

test deck-hold-delay {-hold on a delay arc fails} -body {
  ancor::deck hot_low sky130_fd_sc_hd__dfrtp_1 clock_to_q -hold 100
} -returnCodes error -result {ancor::deck: sky130_fd_sc_hd__dfrtp_1 clock_to_q is no constraint; -hold does not apply}

# Settling run's readings

proc readings {text} {
  set path [file join [pwd] build test-settle settled.txt]
  file mkdir [file dirname $path]
  ancor::session::write_file $path $text
  return $path
}

test read-values {every node asked for gets its value} -body {
  ancor::settle::read_values [readings "S l1_q 1.62\nS xl1.a_1# 0.33\n"] {l1_q xl1.a_1#}
} -result {l1_q 1.62 xl1.a_1# 0.33}

test read-missing-node {a node with no reading fails with the node named} -body {
  ancor::settle::read_values [readings "S l1_q 1.62\n"] {l1_q xl1.a_1#}
} -returnCodes error -match glob -result {ancor: settling run * has no voltage of node xl1.a_1#}

test read-garbled {a reading that is no number fails with its line} -body {
  ancor::settle::read_values [readings "S l1_q 1.62\nS xl1.a_1# \$&s1\n"] {l1_q xl1.a_1#}
} -returnCodes error -match glob -result {ancor: garbled settling line 2 of *: 'S xl1.a_1# $&s1'}

test read-no-file {a settling run that wrote nothing fails} -body {
  ancor::settle::read_values [file join [pwd] build test-settle none.txt] {l1_q}
} -returnCodes error -match glob -result {ancor: settling run wrote no *none.txt}

test start-node-lines {the readings become nodesets or initial conditions} -body {
  list [ancor::settle::start_node_lines nodeset {l1_q xl1.a_1#} {l1_q 1.62 xl1.a_1# 0.33}]\
    [ancor::settle::start_node_lines ic {l2_q} {l2_q 0.01}]
} -result {{{.nodeset v(l1_q)=1.62} {.nodeset v(xl1.a_1#)=0.33}} {{.ic v(l2_q)=0.01}}}

test start-node-unknown {an unknown start fails} -body {
  ancor::settle::start_node_lines uic {l2_q} {l2_q 0.01}
} -returnCodes error -result {ancor: unknown start 'uic'}

# Probe figures

test probe-point {the probe point is the index point nearest the middle of each axis on a log scale} -body {
  ancor::bench::probe_point {{0.01 0.1 1} {0.01 0.05 0.5}}
} -result {0.1 0.05}

test probe-most-raised {the probe's second point is the index point that the held start raised most} -body {
  set group [group_of sky130_fd_sc_hd__dfrtp_1 setup_fall]
  set entry [dict create axes {{0.01 0.1} {0.01 0.1}} found [dict create\
    0 {0.01,0.01 {101e-12 0 1} 0.01,0.1 {104e-12 0 1} 0.1,0.01 {100e-12 0 1} 0.1,0.1 {99e-12 0 1}}\
    1 {0.01,0.01 {100e-12 0 1} 0.01,0.1 {100e-12 0 1} 0.1,0.01 {100e-12 0 1} 0.1,0.1 {100e-12 0 1}}]]
  ancor::bench::most_raised $group $entry 0
} -result {0.01 0.1}

test probe-group {the probe group holds one side state from both starts and each hold, at one point} -body {
  set group [group_of sky130_fd_sc_hd__dfrtp_1 pulse_clock_high]
  set probe [ancor::bench::probe_group $group 1 {0.1} {10e-9 1e-6}]
  list [lmap testbench [dict get $probe testbenches] {list [dict get $testbench state] [dict get $testbench start]}]\
    [lindex [dict get $probe bench_jobs] 0 0]
} -result {{{D=0 {history 0.0}} {D=0 {history 10e-9}} {D=0 {history 1e-6}} {D=0 operating}} 0.1}

# made probe records: operating point 100 ps, right after the history 101 ps
proc probe_record {holds} {
  return [list sky130_fd_sc_hd__dfrtp_1/setup_fall RESET_B=1 {0.1 0.1}\
            [dict merge {operating 100e-12 0.0 101e-12} $holds]]
}

test probe-limit {a need of 0.49 ps above the larger start passes and one of 0.51 ps fails} -body {
  set under [ancor::bench::probe_summary [list [probe_record {1e-8 101.49e-12}]]]
  set over [ancor::bench::probe_summary [list [probe_record {1e-8 101.51e-12}]]]
  list [ancor::bench::probe_over [lindex $under 0] 0.5] [ancor::bench::probe_over [lindex $over 0] 0.5]
} -result {{} sky130_fd_sc_hd__dfrtp_1/setup}

test probe-largest-every-order {the largest of three held starts is picked in every order} -body {
  set values {1e-8 100.2e-12 1e-7 101.7e-12 1e-6 101.3e-12}
  set picked {}
  foreach order {{0 1 2} {0 2 1} {1 0 2} {1 2 0} {2 0 1} {2 1 0}} {
    set holds [concat {*}[lmap index $order {lrange $values [expr {2 * $index}] [expr {2 * $index + 1}]}]]
    lassign [ancor::bench::probe_need [probe_record $holds]] need hold
    lappend picked [format "%.2f %s" $need $hold]
  }
  lsort -unique $picked
} -result {{0.70 1e-7}}

test probe-larger-start {the need is taken above the larger of the two starts, whichever it is} -body {
  list [format %.2f [lindex [ancor::bench::probe_need [list a s {0.1} {operating 103e-12 0.0 100e-12 1e-8 104e-12}]] 0]]\
    [format %.2f [lindex [ancor::bench::probe_need [list a s {0.1} {operating 100e-12 0.0 103e-12 1e-8 104e-12}]] 0]]
} -result {1.00 1.00}

test probe-worst-kind-both-orders {the largest need of a kind is found whichever record comes first} -body {
  set small [probe_record {1e-8 101.2e-12}]
  set large [lreplace [probe_record {1e-8 102.5e-12}] 1 1 other]
  list [lindex [dict get [lindex [ancor::bench::probe_summary [list $small $large]] 0] sky130_fd_sc_hd__dfrtp_1/setup] 3]\
    [lindex [dict get [lindex [ancor::bench::probe_summary [list $large $small]] 0] sky130_fd_sc_hd__dfrtp_1/setup] 3]
} -result {other other}

test probe-undecided {a search that did not converge leaves its record undecided, named} -body {
  lassign [ancor::bench::probe_summary [list [probe_record {1e-8 undecided}]]] largest undecided
  list [dict size $largest] [lrange [lindex $undecided 0] 0 1]
} -result {0 {sky130_fd_sc_hd__dfrtp_1/setup_fall RESET_B=1}}

test probe-garbled {a record whose value is no number fails with its side state named} -body {
  ancor::bench::probe_need [probe_record {1e-8 101ps}]
} -returnCodes error -result {ancor: probe: sky130_fd_sc_hd__dfrtp_1/setup_fall [RESET_B=1] has a garbled value '101ps' from start 1e-8}

test probe-missing-start {a record without the search right after the history fails with its side state named} -body {
  ancor::bench::probe_need [list sky130_fd_sc_hd__dfrtp_1/setup_fall RESET_B=1 {0.1 0.1} {operating 100e-12 1e-8 101e-12}]
} -returnCodes error -result {ancor: probe: sky130_fd_sc_hd__dfrtp_1/setup_fall [RESET_B=1] has no search from start 0.0}

test probe-short {a record with a field missing fails} -body {
  ancor::bench::probe_need {a s {0.1}}
} -returnCodes error -result {ancor: garbled probe record 'a s {0.1}'}

test probe-run-folder {a probe session whose result line is missing or garbled leaves its side state undecided} -body {
  set group [group_of sky130_fd_sc_hd__dfrtp_1 setup_fall]
  set probe [ancor::bench::probe_group $group 0 {0.1 0.1} {1e-8}]
  set folder [file join [pwd] build test-probe-folder]
  lassign [ancor::session::new_state probe $folder [ancor::corner_info hot_low] [list $probe] ""] state
  set outcomes {}
  foreach text [list "" "C 0 l3 offset=1E-10 figure=garbled final=1.62\n"] {
    set copy $state
    if {[catch {ancor::session::absorb copy [ancor::session::parse_results $copy $text]}]} {
      dict set copy groups [dict get $probe id] status failed
    }
    set record [ancor::bench::probe_record $probe [dict get $copy groups [dict get $probe id]]]
    lappend outcomes [lindex $record 1] [lindex [ancor::bench::probe_need $record] 0]
  }
  set outcomes
} -result {RESET_B=1 undecided RESET_B=1 undecided}

# The sign-off draw's point: dlclkp_2's GATE setup fall at hot_low, CLK 282.2 ps and
# GATE 173.3 ps. From the operating point GCLK still pulses fully 105.7 ps ahead of CLK
# and stays low at 108 ps.

proc gate_trial {offset args} {
  set folder [file join [pwd] build test-settle-deck $offset[join $args ""]]
  ancor::deck hot_low sky130_fd_sc_hd__dlclkp_2 setup_fall -slews {0.2822 0.1733} -offset $offset\
    -out $folder {*}$args
  set here [pwd]
  cd $folder
  catch {exec ngspice -b deck.cir > deck.log 2>@1}
  cd $here
  set channel [open [file join $folder results.txt]]
  set lines [split [string trim [read $channel]] \n]
  close $channel
  regexp {figure=(\S+)} [lindex $lines 1] -> figure
  return [format %.2f $figure]
}

test sign-off-point {from the operating point the gate fails at 105.7 ps and holds at 108 ps} -body {
  list [gate_trial 0.1057] [gate_trial 0.108]
} -match regexp -result {^1\.62 0\.0[0-9]$}

test sign-off-point-nodeset {the deck starts from the operating point guided by the settling run} -body {
  set channel [open [file join [pwd] build test-settle-deck 0.108 deck.cir]]
  set text [read $channel]
  close $channel
  list [regexp {vl1gate l1_gate 0 pwl\(0 1.62 1 1.62\)} $text] [regexp {\.nodeset v\(xl1\.a_381_369#\)=} $text]
} -result {1 1}

# After a 100 ns hold the .ic start (104.53 ps) and hand decks with every edge in the netlist
# (failing at 104.43 ps, holding at 104.63 ps, tests/history.test) agree, and the same trial with
# its edges set by alter in the deck's run loop still fails at 104.8 ps
test deck-hold-gate {the deck's held trial holds 104.8 ps after a 100 ns hold, as hand decks do} -body {
  gate_trial 0.1048 -hold 100
} -match regexp -result {^0\.0[0-9]$}

test sign-off-point-history {the trial 1.3 ns after GATE rises, as it was run before, passes at 100.6 ps} -body {
  gate_trial 0.1006 -hold 0
} -match regexp -result {^0\.0[0-9]$}

# dfrtp_1's D setup fall at hot_low and slews of 0.1225 ns: the settling probe found
# 108.44 ps from the operating point and 111.98 ps with D held high 100 ns after Q was
# set, so the flop's setup still depends on how long its state was held
proc flop_trial {offset args} {
  set folder [file join [pwd] build test-settle-flop $offset[join $args ""]]
  ancor::deck hot_low sky130_fd_sc_hd__dfrtp_1 setup_fall -slews {0.1225 0.1225} -offset $offset\
    -out $folder {*}$args
  set here [pwd]
  cd $folder
  catch {exec ngspice -b deck.cir > deck.log 2>@1}
  cd $here
  set channel [open [file join $folder results.txt]]
  set lines [split [string trim [read $channel]] \n]
  close $channel
  set values {}
  foreach line $lines {
    regexp {figure=(\S+) final=(\S+)} $line -> figure final
    lappend values $figure $final
  }
  lassign $values reference - figure final
  return [lindex [ancor::bisect::outcome {capture Q fall CLK rise} 1.62 $reference $figure $final] 0]
}

test flop-hold-independent {D falling 110 ps ahead of CLK is captured from the operating point and after a 100 ns hold alike} -body {
  list [flop_trial 0.110] [flop_trial 0.110 -hold 100]
} -result {1 1}

# Right after the history the flop needs more: D falling 111.5 ps ahead of CLK is
# captured from the operating point but not with D's fall right after Q was set
# (one-off decks: right after the history it fails at 111.5 ps and holds at 112 ps)
test flop-history-start {D falling 111.5 ps ahead of CLK is captured from the operating point, not right after the history} -body {
  list [flop_trial 0.1115] [flop_trial 0.1115 -hold 0]
} -result {1 0}

test delivered-flop-setup {the delivered D setup fall at (0.1225, 0.1225) ns lies above 111.5 ps} -body {
  set path [file join $ancor::home liberty hot_low sky130_fd_sc_hd__dfrtp_1.lib]
  set found {}
  foreach table [ancor::bench::tables $path sky130_fd_sc_hd__dfrtp_1] {
    if {[dict get $table pin] eq "D" && [dict get $table timing_type] eq "setup_rising"
        && [dict get $table table] eq "fall_constraint"} {
      set found [ancor::grid::interpolate [dict get $table axes] [dict get $table values] {0.1225 0.1225}]
    }
  }
  expr {$found ne "" && $found > 0.1115}
} -result 1

# The library as delivered at the sign-off draw's point
test delivered-gate-setup {the delivered GATE setup fall at (0.2822, 0.1733) ns lies above 105.7 ps} -body {
  set path [file join $ancor::home liberty hot_low sky130_fd_sc_hd__dlclkp_2.lib]
  set found {}
  foreach table [ancor::bench::tables $path sky130_fd_sc_hd__dlclkp_2] {
    if {[dict get $table pin] eq "GATE" && [dict get $table timing_type] eq "setup_rising"
        && [dict get $table table] eq "fall_constraint"} {
      set found [ancor::grid::interpolate [dict get $table axes] [dict get $table values] {0.2822 0.1733}]
    }
  }
  expr {$found ne "" && $found > 0.1057}
} -result 1

cleanupTests
