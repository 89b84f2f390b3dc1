package require tcltest
namespace import -force tcltest::*

# Halving the 10 ps step limit at each cell's fastest slew and lightest load must move
# every delay by less than 0.5 ps.
proc corner_point_session {name step} {
  set corner [ancor::corner_info hot_low]
  set groups {}
  foreach cell [ancor::arcs::cells] {
    foreach group [ancor::prepare_groups $cell $corner] {
      if {[dict get $group kind] ne "delay"} {
        continue
      }
      lassign [dict get $group axes] slews loads
      dict set group axes [list [list [lindex $slews 0]] [list [lindex $loads 0]]]
      lappend groups $group
    }
  }
  set ancor::grid::levels 0
  set folder [ancor::session::create $name [file join [pwd] build test-step $name] $corner $groups $step]
  set ancor::grid::levels 4
  return [lindex [ancor::session::run_all [list $folder]] 0]
}

test step-halved {the delays move by less than 0.5 ps when the step limit is halved} -body {
  set coarse [corner_point_session limit10 10e-12]
  set ::step_session $coarse
  set fine [corner_point_session limit5 5e-12]
  set moves {}
  dict for {group_id group} [dict get $coarse groups] {
    if {[dict get $group status] ne "done" || [dict get $fine groups $group_id status] ne "done"} {
      lappend moves "$group_id failed"
      continue
    }
    set point [lindex [dict keys [dict get $group merged]] 0]
    dict for {quantity value} [dict get $group merged $point] {
      if {![string match cell_* $quantity]} {
        continue
      }
      set other [dict get $fine groups $group_id merged $point $quantity]
      set move [expr {abs($value - $other) * 1e12}]
      puts "step: $group_id $quantity [format %.1f [expr {$value * 1e12}]] ps, moved [format %.3f $move] ps"
      if {$move >= 0.5} {
        lappend moves "$group_id $quantity moved [format %.3f $move] ps"
      }
    }
  }
  set moves
} -result {}

# One point of the session above as a standalone deck of ancor::deck, run alone
test deck-standalone {dfrtp_1 CLK to Q from a standalone deck equals the session's within 0.5 ps} -body {
  set folder [file join [pwd] build test-deck-standalone]
  file delete -force $folder
  set group [dict get $::step_session groups sky130_fd_sc_hd__dfrtp_1/clock_to_q]
  set key [lindex [dict keys [dict get $group merged]] 0]
  lassign [split $key ,] slew load
  ancor::deck hot_low sky130_fd_sc_hd__dfrtp_1 clock_to_q -slews $slew -load $load -out $folder
  exec sh -c "cd $folder && ngspice -b deck.cir > deck.log 2>&1"
  set channel [open [file join $folder results.txt]]
  set text [read $channel]
  close $channel
  set moves {}
  foreach quantity {cell_rise cell_fall} {
    if {![regexp "$quantity=(\\S+)" $text -> value] || ![string is double -strict $value]} {
      error "no $quantity from the standalone deck"
    }
    set session [dict get $group merged $key $quantity]
    puts "deck: $quantity [format %.3f [expr {$value * 1e12}]] ps standalone,\
          [format %.3f [expr {$session * 1e12}]] ps in the session at ($key)"
    if {abs($value - $session) >= 0.5e-12} {
      lappend moves $quantity
    }
  }
  set moves
} -result {}

# Second simulation of a pin capacitance: a deck written out by hand, one dfrtp_1,
# CLK rising in 16.7 ps with D high and Q low, as the clock_to_q lane has it
test capacitance-second-simulation {CLK rise capacitance of the session equals a hand-written deck within 1 %} -body {
  set corner [ancor::corner_info hot_low]
  set folder [file join [pwd] build test-capacitance]
  file delete -force $folder
  file mkdir $folder
  set deck [list "* dfrtp_1 CLK charge" {*}[ancor::netlist::models $corner] \
    ".options $ancor::session::options" \
    [ancor::kit::subcircuit sky130_fd_sc_hd__dfrtp_1] \
    "vpwr vpwr 0 1.62" \
    "vreset reset 0 pwl(0 0 0.5n 0 0.55n 1.62)" \
    "vd d 0 pwl(0 0 1n 0 1.05n 1.62)" \
    "vclk clk 0 pwl(0 0 2n 0 2.0166667n 1.62)" \
    "x1 clk d reset 0 0 vpwr vpwr q sky130_fd_sc_hd__dfrtp_1" \
    "cq q 0 0.5f" \
    ".control" "tran 1e-12 4n 0 10p" "meas tran charge integ i(vclk) from=2n to=4n" \
    "echo \"charge=\$&charge\"" ".endc" ".end"]
  ancor::session::write_file [file join $folder deck.cir] [join $deck \n]\n
  ancor::session::write_file [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
  set output [exec sh -c "cd $folder && ngspice -b deck.cir 2>&1"]
  if {![regexp {charge=(\S+)} $output -> charge] || ![string is double -strict $charge]} {
    error "no charge from the hand-written deck"
  }
  set hand [expr {abs($charge) / 1.62}]
  set group [dict get $::step_session groups sky130_fd_sc_hd__dfrtp_1/clock_to_q]
  set session [dict get [lindex [dict values [dict get $group merged]] 0] CLK.rise]
  puts "capacitance: CLK rise [format %.4f [expr {$session * 1e15}]] fF in the session,\
        [format %.4f [expr {$hand * 1e15}]] fF by hand"
  expr {abs($session - $hand) / $hand < 0.01}
} -result 1

cleanupTests
