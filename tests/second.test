package require tcltest
namespace import -force tcltest::*
source [file join [file dirname [info script]] trial.tcl]

# One point of one table in a session of its own; returns {value failing passing}, the
# offsets of the last bracket's recheck trials, which failed and passed in the session
proc session_point {name cell group_name point center} {
  set corner [ancor::corner_info hot_low]
  foreach group [ancor::prepare_groups $cell $corner] {
    if {[dict get $group name] eq $group_name} {
      break
    }
  }
  dict set group bench_jobs [list [list $point $center]]
  set folder [ancor::session::create $name [file join [pwd] build test-second $name] $corner [list $group]]
  set state [lindex [ancor::session::run_all [list $folder]] 0]
  set result [dict get $state groups [dict get $group id]]
  if {[dict get $result status] eq "failed"} {
    error "session $name: [dict get $result reason]"
  }
  set key [ancor::grid::key {*}$point]
  lassign [dict get $result found 0 $key] value low
  set margin $ancor::bisect::recheck_margin
  return [list $value [expr {$low - $margin}] [expr {$value + $margin}]]
}

test second-simulation-setup {dfrtp_1 setup at one point: the session's bisection equals one run a trial at a time in separate decks} -body {
  lassign [session_point second_setup sky130_fd_sc_hd__dfrtp_1 setup_rise {0.01 0.01} 50e-12] value
  set folder [file join [pwd] build test-second hand]
  lassign [trial::judge [trial::simulate $folder [trial::deck dfrtp_setup_rise 2e-9 10e-12 10e-12]] rise {}] ok reference
  set low [expr {$value - 50e-12}]
  set high [expr {$value + 50e-12}]
  foreach {offset expected} [list $low 0 $high 1] {
    if {[lindex [trial::judge [trial::simulate $folder [trial::deck dfrtp_setup_rise $offset 10e-12 10e-12]] rise $reference] 0] != $expected} {
      error "the hand bracket ends do not fail and pass"
    }
  }
  while {$high - $low >= 0.25e-12} {
    set middle [expr {($low + $high) / 2}]
    if {[lindex [trial::judge [trial::simulate $folder [trial::deck dfrtp_setup_rise $middle 10e-12 10e-12]] rise $reference] 0]} {
      set high $middle
    } else {
      set low $middle
    }
  }
  puts "second simulation: setup [format %.2f [expr {$value * 1e12}]] ps in the session,\
        [format %.2f [expr {$high * 1e12}]] ps a deck a trial"
  expr {abs($high - $value) <= 0.5e-12}
} -result 1

test hand-trial-flop-hold {dfrtp_1 hold: the session's two boundary trials judged off their waveforms} -body {
  lassign [session_point hand_hold sky130_fd_sc_hd__dfrtp_1 hold_rise {0.01 0.01} -20e-12] value failing passing
  set folder [file join [pwd] build test-second hold]
  lassign [trial::judge [trial::simulate $folder [trial::deck dfrtp_hold_rise 2e-9 10e-12 10e-12]] fall {}] ok reference
  set outcome {}
  foreach offset [list $failing $passing] {
    lassign [trial::judge [trial::simulate $folder [trial::deck dfrtp_hold_rise $offset 10e-12 10e-12]] fall $reference] pass delay
    puts "hand trial: hold offset [format %.2f [expr {$offset * 1e12}]] ps, CLK to Q [format %.1f [expr {$delay * 1e12}]] ps,\
          reference [format %.1f [expr {$reference * 1e12}]] ps, pass $pass"
    lappend outcome $pass
  }
  set outcome
} -result {0 1}

test hand-trial-gate-setup {dlclkp_2 setup on GATE: the session's two boundary trials judged off their waveforms} -body {
  lassign [session_point hand_gate sky130_fd_sc_hd__dlclkp_2 setup_rise {0.01 0.01} 0.1e-9] value failing passing
  set folder [file join [pwd] build test-second gate]
  lassign [trial::judge [trial::simulate $folder [trial::deck dlclkp_setup_rise 2e-9 10e-12 10e-12]] rise {}] ok reference
  set outcome {}
  foreach offset [list $failing $passing] {
    lassign [trial::judge [trial::simulate $folder [trial::deck dlclkp_setup_rise $offset 10e-12 10e-12]] rise $reference] pass delay
    puts "hand trial: gate setup offset [format %.2f [expr {$offset * 1e12}]] ps, CLK to GCLK [format %.1f [expr {$delay * 1e12}]] ps,\
          reference [format %.1f [expr {$reference * 1e12}]] ps, pass $pass"
    lappend outcome $pass
  }
  set outcome
} -result {0 1}

cleanupTests
