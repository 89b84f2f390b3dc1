package require tcltest
namespace import -force tcltest::*

# Cache entries made up for every arc of the cells, and an ngspice that always
# crashes: any arc that is simulated shows up as left out.
proc fill_cache {folder corner} {
  foreach cell [ancor::arcs::cells] {
    foreach group [ancor::prepare_groups $cell [ancor::corner_info $corner]] {
      set axes [dict get $group axes]
      set values {}
      foreach table [dict get $group tables] {
        if {[llength $axes] == 1} {
          dict set values $table [lmap x [lindex $axes 0] {expr {1e-10 + $x * 1e-10}}]
        } else {
          dict set values $table [lmap x [lindex $axes 0] {lmap y [lindex $axes 1] {expr {1e-10 + $x * 1e-10 + $y * 1e-9}}}]
        }
      }
      set capacitances {}
      foreach pin {CLK D RESET_B GATE SCD SCE DE} {
        dict set capacitances $pin.rise 2e-15
        dict set capacitances $pin.fall 2e-15
      }
      ancor::cache_write $folder [dict get $group key] \
        [dict create axes $axes values $values capacitances $capacitances levels 1 runs 1]
    }
  }
}

proc crashing_ngspice {folder} {
  set path [file join $folder fake-ngspice]
  set channel [open $path w]
  puts $channel "#!/bin/sh\nexit 3"
  close $channel
  file attributes $path -permissions 0755
  return $path
}

proc run_cached {folder} {
  set written [ancor::characterise probe_cache -out [file join $folder lib] \
                 -cache [file join $folder cache] -runs [file join $folder run]]
  set channel [open [file join $folder lib left_out.txt]]
  set left_out [read $channel]
  close $channel
  return [list [lmap path $written {file tail $path}] $left_out]
}

set cache_setup {
  set folder [file join [pwd] build test-cache]
  file delete -force $folder
  file mkdir $folder
  ancor::corner probe_cache -process tt -vdd 1.61 -temp 125
  fill_cache [file join $folder cache] probe_cache
  set saved_ngspice $ancor::session::ngspice
  set ancor::session::ngspice [crashing_ngspice $folder]
}
set cache_cleanup {
  set ancor::session::ngspice $saved_ngspice
}

test cache-hit-runs-nothing {with every arc cached no session runs} -setup $cache_setup -body {
  run_cached $folder
} -cleanup $cache_cleanup -result {{sky130_fd_sc_hd__dfrtp_1.lib sky130_fd_sc_hd__dlclkp_2.lib sky130_fd_sc_hd__sdfxtp_1.lib sky130_fd_sc_hd__edfxtp_1.lib sky130_fd_sc_hd__dlxtp_1.lib sky130_fd_sc_hd__sdlclkp_4.lib} {}}

test cache-writer-change {a change in the Liberty writer re-runs nothing} -setup $cache_setup -body {
  rename ancor::liberty::number saved_number
  proc ancor::liberty::number {value} {
    return [format %.4f $value]
  }
  set outcome [run_cached $folder]
  set channel [open [file join $folder lib sky130_fd_sc_hd__dfrtp_1.lib]]
  set text [read $channel]
  close $channel
  lappend outcome [regexp {nom_voltage : 1.6100;} $text]
} -cleanup {
  rename ancor::liberty::number {}
  rename saved_number ancor::liberty::number
  eval $cache_cleanup
} -result {{sky130_fd_sc_hd__dfrtp_1.lib sky130_fd_sc_hd__dlclkp_2.lib sky130_fd_sc_hd__sdfxtp_1.lib sky130_fd_sc_hd__edfxtp_1.lib sky130_fd_sc_hd__dlxtp_1.lib sky130_fd_sc_hd__sdlclkp_4.lib} {} 1}

test cache-netlist-change {a change in one cell's netlist re-runs only that cell} -setup $cache_setup -body {
  rename ancor::netlist::cell saved_cell
  proc ancor::netlist::cell {name kit} {
    set text [saved_cell $name $kit]
    if {$name eq "sky130_fd_sc_hd__dfrtp_1"} {
      regsub {l=150000u} $text {l=160000u} text
    }
    return $text
  }
  lassign [run_cached $folder] written left_out
  # the delay session crashes, and every constraint session already in its settling run
  list $written [regexp -all -line {^sky130_fd_sc_hd__dfrtp_1/\S+: (ngspice ended|lanes [^:]*: the settling run)} $left_out] \
    [regexp {dlclkp_2} $left_out]
} -cleanup {
  rename ancor::netlist::cell {}
  rename saved_cell ancor::netlist::cell
  eval $cache_cleanup
} -result {{sky130_fd_sc_hd__dlclkp_2.lib sky130_fd_sc_hd__sdfxtp_1.lib sky130_fd_sc_hd__edfxtp_1.lib sky130_fd_sc_hd__dlxtp_1.lib sky130_fd_sc_hd__sdlclkp_4.lib} 11 0}

test liberty-max-capacitance {max_capacitance is the last load index of the output's tables} -setup $cache_setup -body {
  run_cached $folder
  set channel [open [file join $folder lib sky130_fd_sc_hd__dfrtp_1.lib]]
  set text [read $channel]
  close $channel
  set group [lindex [ancor::prepare_groups sky130_fd_sc_hd__dfrtp_1 [ancor::corner_info probe_cache]] 0]
  regexp {max_capacitance : ([0-9.]+);} $text -> written
  expr {abs($written - [lindex [dict get $group axes] 1 end]) < 1e-7}
} -cleanup $cache_cleanup -result 1

test cache-key-netlist-only {the netlist change moves the keys of that cell alone} -body {
  set corner [ancor::corner_info hot_low]
  set before [lmap group [concat [ancor::prepare_groups sky130_fd_sc_hd__dfrtp_1 $corner] \
                            [ancor::prepare_groups sky130_fd_sc_hd__dlclkp_2 $corner]] {dict get $group key}]
  rename ancor::netlist::cell saved_cell
  proc ancor::netlist::cell {name kit} {
    set text [saved_cell $name $kit]
    return [expr {$name eq "sky130_fd_sc_hd__dlclkp_2" ? "$text\n* changed" : $text}]
  }
  set after [lmap group [concat [ancor::prepare_groups sky130_fd_sc_hd__dfrtp_1 $corner] \
                           [ancor::prepare_groups sky130_fd_sc_hd__dlclkp_2 $corner]] {dict get $group key}]
  rename ancor::netlist::cell {}
  rename saved_cell ancor::netlist::cell
  lmap a $before b $after {expr {$a eq $b}}
} -result {1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0}

test cache-key-refinement {the refinement's code moves the key of a delay table} -body {
  set corner [ancor::corner_info hot_low]
  set group [lindex [ancor::prepare_groups sky130_fd_sc_hd__dlclkp_2 $corner] 0]
  set before [ancor::cache_key $group $corner]
  set saved [ancor::grid::source_text]
  set ancor::grid::source_text "$saved\n# changed"
  set after [ancor::cache_key $group $corner]
  set ancor::grid::source_text $saved
  list [dict get $group kind] [expr {$before eq $after}] [expr {$before eq [ancor::cache_key $group $corner]}]
} -result {delay 0 1}

cleanupTests

# The key digest against tcllib's sha1, which made every key before it
test digest-as-tcllib {the digest equals tcllib's sha1 of ASCII text, of text past ASCII and of none} -body {
  package require sha1
  lmap text [list "abc" "a\u00b5b\n" "x\u2014y" "" [ancor::bisect::source_text]] {
    expr {[ancor::digest $text] eq [sha1::sha1 -hex $text]}
  }
} -result {1 1 1 1 1}

test digest-missing-tool {a digest with no sha1sum to run fails} -body {
  set saved $ancor::sha1sum
  set ancor::sha1sum [file join [pwd] build no-such-sha1sum]
  set status [catch {ancor::digest abc} message]
  set ancor::sha1sum $saved
  list $status [string match "ancor: *no-such-sha1sum gave no digest: *" $message]
} -result {1 1}

test cache-session-done {a session's done table is cached as the session ends, and its failed one is not} -body {
  set folder [file join [pwd] build test-cache-session]
  file delete -force $folder
  set done [dict create kind constraint status done key k_done tables rise_constraint\
              plan {axes {{0.01 0.5}} level 1} found {} reference_trials 2\
              merged [dict create [ancor::grid::key 0.01] {rise_constraint 1e-10}\
                        [ancor::grid::key 0.5] {rise_constraint 2e-10}]]
  set failed [dict replace $done status failed key k_failed reason "no bracket"]
  ancor::cache_session $folder [dict create groups [dict create a $done b $failed]]
  list [dict get [ancor::cache_read $folder k_done] values] [ancor::cache_read $folder k_failed]
} -result {{rise_constraint {1e-10 2e-10}} {}}

test run-all-done-each {run_all hands each session's final state on as it ends, once, and returns them in folder order} -setup {
  set folder [file join [pwd] build test-run-all]
  file delete -force $folder
  file mkdir $folder
  set saved $ancor::session::ngspice
  set ancor::session::ngspice [crashing_ngspice $folder]
} -body {
  ancor::corner probe_done -process tt -vdd 1.61 -temp 125
  set corner [ancor::corner_info probe_done]
  set folders {}
  foreach cell {sky130_fd_sc_hd__dlclkp_2 sky130_fd_sc_hd__dfrtp_1} {
    set group [lindex [ancor::prepare_groups $cell $corner] 0]
    set session [file join $folder $cell]
    ancor::session::create "probe_done $cell" $session $corner [list $group]
    lappend folders [file normalize $session]
  }
  set ::handed {}
  proc hand {state} { lappend ::handed [lindex [dict get $state name] 1] }
  set states [ancor::session::run_all $folders 1 hand]
  list $::handed [lmap state $states {lindex [dict get $state name] 1}]
} -cleanup {
  set ancor::session::ngspice $saved
} -result {{sky130_fd_sc_hd__dlclkp_2 sky130_fd_sc_hd__dfrtp_1} {sky130_fd_sc_hd__dlclkp_2 sky130_fd_sc_hd__dfrtp_1}}

test session-order {delay sessions first, one a cell, then the tables with the most testbenches, in catalogue order among equals} -body {
  set groups {}
  foreach {kind cell id count} {constraint c1 c1/setup 2 delay c1 c1/clock_to_q 1 constraint c1 c1/setup_sce 4
                                delay c2 c2/clock_to_q 1 constraint c2 c2/hold 2 constraint c1 c1/hold_sce 4
                                delay c1 c1/clear 1} {
    lappend groups [dict create kind $kind cell $cell id $id testbenches [lrepeat $count {}]]
  }
  set shares [ancor::session_shares $groups]
  list [dict keys $shares] [llength [dict get $shares c1/delay]]
} -result {{c1/delay c2/delay c1/setup_sce c1/hold_sce c1/setup c2/hold} 2}
