package require tcltest
namespace import -force tcltest::*

# A template folder of our own, so that the tests change no deck of the project
proc with_templates {files body} {
  set folder [file join [pwd] build test-decks]
  file delete -force $folder
  file mkdir $folder
  dict for {name text} $files {
    ancor::session::write_file [file join $folder $name.cir] $text
  }
  set saved $ancor::deck::folder
  set ancor::deck::folder $folder
  array unset ancor::deck::texts
  set code [catch {uplevel 1 $body} result]
  set ancor::deck::folder $saved
  array unset ancor::deck::texts
  return -code $code $result
}

set probe "* probe\n*@ line\n  let %LANE%_off = p%SLOT% + \$&step\[run\]\n*@ other\nv%LANE% a 0 1\n"

test fill-good {a block is filled and ngspice syntax in it is left alone} -body {
  with_templates [list probe $probe] {
    ancor::deck::fill probe line {LANE l3 SLOT 4}
  }
} -result {  let l3_off = p4 + $&step[run]}

test fill-unfilled {a placeholder that no value fills fails with the placeholder named} -body {
  with_templates [list probe $probe] {
    ancor::deck::fill probe line {LANE l3}
  }
} -returnCodes error -result {ancor: placeholder %SLOT% in probe.cir block line has no value}

test fill-unused {a value that no placeholder takes fails with the value named} -body {
  with_templates [list probe $probe] {
    ancor::deck::fill probe line {LANE l3 SLOT 4 LOAD 1e-15}
  }
} -returnCodes error -result {ancor: value LOAD fills no placeholder in probe.cir block line}

test fill-no-block {a block that the template lacks fails with both named} -body {
  with_templates [list probe $probe] {
    ancor::deck::fill probe measure {LANE l3}
  }
} -returnCodes error -result {ancor: deck template probe has no block 'measure'}

test template-missing {a missing template file fails with its path named} -body {
  with_templates {} {
    ancor::deck::fill lane lane {LANE l1}
  }
} -returnCodes error -match glob -result "ancor: deck template [file join [pwd] build test-decks lane.cir] is missing"

test templates-filled {every placeholder of the project's templates is filled in a session's decks} -body {
  set corner [ancor::corner_info hot_low]
  set folder [file join [pwd] build test-templates]
  set left {}
  foreach cell [ancor::arcs::cells] {
    foreach group [ancor::prepare_groups $cell $corner] {
      ancor::session::create probe $folder $corner [list $group]
      set names {circuit.cir pass_1.cir}
      if {[file exists [file join $folder settle settle.cir]]} {
        ancor::session::settled $folder [ancor::session::run_one [file join $folder settle] settle.cir settle.log]
        lappend names [file join settle settle.cir]
      }
      foreach name $names {
        set channel [open [file join $folder $name]]
        set text [read $channel]
        close $channel
        lappend left {*}[ancor::deck::placeholders $text]
      }
    }
  }
  set left
} -result {}

test deck-unknown-cell {ancor::deck with an unknown cell fails with the cells named} -body {
  ancor::deck hot_low sky130_fd_sc_hd__nocell_1 clock_to_q
} -returnCodes error -match glob -result {ancor::deck: unknown cell 'sky130_fd_sc_hd__nocell_1' (cells: sky130_fd_sc_hd__dfrtp_1, *)}

test deck-unknown-arc {ancor::deck with an unknown arc fails with the arcs named} -body {
  ancor::deck hot_low sky130_fd_sc_hd__dfrtp_1 clock_to_qn
} -returnCodes error -match glob -result {ancor::deck: unknown arc 'clock_to_qn' of sky130_fd_sc_hd__dfrtp_1 (arcs: clock_to_q, clear, *)}

test deck-slew-outside {ancor::deck with a slew past the grid fails with the range named} -body {
  ancor::deck hot_low sky130_fd_sc_hd__dfrtp_1 clock_to_q -slews 1.6
} -returnCodes error -match glob -result {ancor::deck: input_net_transition 1.6 ns lies outside the grid of sky130_fd_sc_hd__dfrtp_1/clock_to_q (0.01 to 1.5 ns)}

test deck-slew-below {ancor::deck with a slew under the grid fails} -body {
  ancor::deck hot_low sky130_fd_sc_hd__dlclkp_2 setup_rise -slews {0.01 0.009} -offset 0.1
} -returnCodes error -match glob -result {ancor::deck: constrained_pin_transition 0.009 ns lies outside the grid of *}

test deck-unknown-state {ancor::deck with an unknown side state fails with the states named} -body {
  ancor::deck hot_low sky130_fd_sc_hd__dlclkp_2 clock_to_gclk -state GATE=1
} -returnCodes error -result {ancor::deck: unknown state 'GATE=1' of sky130_fd_sc_hd__dlclkp_2/clock_to_gclk (states: GATE=1 at CLK fall, GATE=0 at CLK fall)}

test deck-constraint-offset {a constraint deck without -offset fails} -body {
  ancor::deck hot_low sky130_fd_sc_hd__dfrtp_1 hold_rise -slews {0.01 0.01}
} -returnCodes error -result {ancor::deck: sky130_fd_sc_hd__dfrtp_1 hold_rise is a constraint and needs -offset (ns)}

test deck-garbled-load {a load that is no number fails} -body {
  ancor::deck hot_low sky130_fd_sc_hd__dfrtp_1 clock_to_q -load 1fF
} -returnCodes error -result {ancor::deck: -load '1fF' is not a number}

test deck-help {help ancor::deck lists its options} -body {
  set ::sta::cmd_args(ancor::deck)
} -result {corner cell arc [-slews slews] [-load load] [-state state] [-offset offset] [-hold time] [-out folder]}

cleanupTests
