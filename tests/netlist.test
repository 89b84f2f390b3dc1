package require tcltest
namespace import -force tcltest::*

# Device lengths of a subcircuit's text, one {device length} a device
proc device_lengths {text} {
  set lengths {}
  foreach line [split $text \n] {
    if {[regexp -nocase {^X(\S+) .* l=(\S+)} $line -> device length]} {
      lappend lengths [list $device $length]
    }
  }
  return $lengths
}

# The kit's subcircuit as the kit's SPICE file has it
proc kit_subcircuit {cell} {
  set channel [open [ancor::kit::netlist_file]]
  set text [read $channel]
  close $channel
  set start [string first ".subckt $cell " $text]
  set end [string first "\n.ends" $text $start]
  if {$start < 0 || $end < 0} {
    error "no subcircuit $cell in [ancor::kit::netlist_file]"
  }
  return [string range $text $start $end]
}

# CLK to Q rise of sdfxtp_1 at the first grid point, from a standalone deck of the
# project in FOLDER
proc clock_to_q_rise {top folder} {
  file delete -force $folder
  exec [file join $top bin ancor] [file join $top tests deck_point.tcl]\
    sky130_fd_sc_hd__sdfxtp_1 clock_to_q $folder 2>@1
  exec sh -c "cd $folder && ngspice -b deck.cir > deck.log 2>&1"
  set channel [open [file join $folder results.txt]]
  set text [read $channel]
  close $channel
  if {![regexp {cell_rise=(\S+)} $text -> value] || ![string is double -strict $value]} {
    error "no cell_rise from $folder"
  }
  return $value
}

test netlist-lengths-kit {the netlist step leaves every device length of the six cells equal to the kit's} -body {
  set differ {}
  foreach cell [ancor::arcs::cells] {
    set ours [device_lengths [ancor::netlist::cell $cell sky130_fd_sc_hd]]
    set kit [device_lengths [kit_subcircuit $cell]]
    if {![llength $kit] || $ours ne $kit} {
      lappend differ $cell
    }
  }
  set differ
} -result {}

test netlist-inverter-patch {the inverter patch, applied to a copy, moves sdfxtp_1's CLK to Q by more than 5 %} -body {
  set top [file dirname [file dirname [file normalize [info script]]]]
  set copy [file join [pwd] build test-netlist copy]
  file delete -force $copy
  file mkdir $copy
  foreach name {bin ancor decks corners.tcl tests} {
    file copy [file join $top $name] $copy
  }
  exec patch -s -d $copy -p1 -i [file join $top tests faults sdfxtp_q_inverter_length.patch]
  set plain [clock_to_q_rise $top [file join [pwd] build test-netlist plain]]
  set slow [clock_to_q_rise $copy [file join [pwd] build test-netlist patched]]
  puts "netlist: sdfxtp_1 CLK to Q rise [format %.1f [expr {$plain * 1e12}]] ps,\
        [format %.1f [expr {$slow * 1e12}]] ps with the patch"
  expr {$slow > 1.05 * $plain}
} -result 1

test netlist-signoff-netlist {a bench given signoff's netlist takes its cells from it, and a cell it lacks fails} -setup {
  rename ancor::netlist::cell saved_cell
  proc ancor::netlist::cell {name kit} [info body saved_cell]
  set path [file join [pwd] build test-netlist signoff.spice]
  file mkdir [file dirname $path]
  set channel [open $path w]
  puts $channel "[kit_subcircuit sky130_fd_sc_hd__dfrtp_1].ends"
  close $channel
  set saved_env [array get ::env SIGNOFF_*]
  set ::env(SIGNOFF_NETLIST) $path
  set ::env(SIGNOFF_HEADER) ""
} -body {
  ancor::netlist::use_signoff hot_low
  set found [string match ".subckt sky130_fd_sc_hd__dfrtp_1 *" [ancor::netlist::cell sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd]]
  list $found [catch {ancor::netlist::cell sky130_fd_sc_hd__dlclkp_2 sky130_fd_sc_hd} message] $message
} -cleanup {
  rename ancor::netlist::cell {}
  rename saved_cell ancor::netlist::cell
  unset -nocomplain ::env(SIGNOFF_NETLIST) ::env(SIGNOFF_HEADER)
  array set ::env $saved_env
} -match glob -result {1 1 {ancor: no subcircuit sky130_fd_sc_hd__dlclkp_2 in *signoff.spice}}

test netlist-signoff-others {a cell named among the others comes from the kit when signoff's netlist lacks it} -setup {
  rename ancor::netlist::cell saved_cell
  proc ancor::netlist::cell {name kit} {
    return [ancor::kit::subcircuit $name $kit]
  }
  set path [file join [pwd] build test-netlist signoff.spice]
  file mkdir [file dirname $path]
  set channel [open $path w]
  puts $channel "[kit_subcircuit sky130_fd_sc_hd__dfrtp_1].ends"
  close $channel
  set saved_env [array get ::env SIGNOFF_*]
  set ::env(SIGNOFF_NETLIST) $path
  set ::env(SIGNOFF_HEADER) ""
} -body {
  ancor::netlist::use_signoff hot_low {sky130_fd_sc_hd__sdfxtp_1}
  set other [ancor::netlist::cell sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd]
  list [expr {$other eq [ancor::kit::subcircuit sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd]}] \
    [catch {ancor::netlist::cell sky130_fd_sc_hd__dlclkp_2 sky130_fd_sc_hd} message] $message
} -cleanup {
  rename ancor::netlist::cell {}
  rename saved_cell ancor::netlist::cell
  unset -nocomplain ::env(SIGNOFF_NETLIST) ::env(SIGNOFF_HEADER)
  array set ::env $saved_env
} -match glob -result {1 1 {ancor: no subcircuit sky130_fd_sc_hd__dlclkp_2 in *signoff.spice}}

test netlist-signoff-netlist-missing {a signoff netlist that is missing fails} -setup {
  set saved_env [array get ::env SIGNOFF_*]
  set ::env(SIGNOFF_NETLIST) [file join [pwd] build test-netlist none.spice]
} -body {
  ancor::netlist::use_signoff hot_low
} -cleanup {
  unset -nocomplain ::env(SIGNOFF_NETLIST)
  array set ::env $saved_env
} -returnCodes error -match glob -result {couldn't open *none.spice*}

cleanupTests
