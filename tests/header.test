package require tcltest
namespace import -force tcltest::*

proc written_header {corner} {
  set items [ancor::liberty::header_items $corner {{ancor_7_7 {input_net_transition total_output_net_capacitance} {7 7}}}]
  return [list library [list "\"[ancor::library_name $corner]\""] $items]
}

proc header_lines {group} {
  set lines {}
  foreach item [lindex $group 2] {
    if {[lindex $item 0] in {attribute complex}} {
      lappend lines [lrange $item 0 2]
    }
  }
  return $lines
}

set corner_dependent {nom_voltage nom_temperature nom_process default_operating_conditions voltage_map}

test header-independent-lines {every corner-independent line of the kit header is written as the kit has it} -body {
  set kit [header_lines [ancor::kit::header]]
  set ours [header_lines [written_header hot_low]]
  set missing {}
  foreach line $kit {
    if {[lindex $line 1] in $corner_dependent || [lindex $line 1] in $ancor::liberty::dropped_attributes} {
      continue
    }
    if {$line ni $ours} {
      lappend missing $line
    }
  }
  set missing
} -result {}

test header-no-extra-lines {we add no attribute of our own to the kit's} -body {
  set kit [lmap line [header_lines [ancor::kit::header]] {lindex $line 1}]
  set extra {}
  foreach line [header_lines [written_header hot_low]] {
    if {[lindex $line 1] ni $kit} {
      lappend extra [lindex $line 1]
    }
  }
  set extra
} -result {}

test header-hot-low-supplies {at hot_low every supply of voltage_map is 1.62 V and grounds stay 0} -body {
  set supplies {}
  foreach line [header_lines [written_header hot_low]] {
    if {[lindex $line 1] eq "voltage_map"} {
      lassign [lindex $line 2] name volts
      lappend supplies [ancor::kit::unquote $name] [expr {double($volts)}]
    }
  }
  set supplies
} -result {VSS 0.0 KAPWR 1.62 LOWLVPWR 1.62 VGND 0.0 VNB 0.0 VPB 1.62 VPWR 1.62 VPWRIN 1.62 VDD 1.62}

test header-vdd-reference {the supply named VDD, which OpenSTA's ccs_ceff looks up, follows the corner} -body {
  set supplies {}
  foreach line [header_lines [written_header tt_025C_1v80]] {
    if {[lindex $line 1] eq "voltage_map"} {
      lassign [lindex $line 2] name volts
      if {[ancor::kit::unquote $name] eq "VDD"} {
        lappend supplies [expr {double($volts)}]
      }
    }
  }
  set supplies
} -result 1.8

test header-hot-low-conditions {nominal and operating conditions come from the corner} -body {
  set header [written_header hot_low]
  set conditions [lindex [ancor::kit::subgroups $header operating_conditions] 0]
  list [expr {double([ancor::kit::attribute $header nom_temperature])}] \
    [expr {double([ancor::kit::attribute $header nom_voltage])}] \
    [ancor::kit::attribute $header default_operating_conditions] \
    [ancor::kit::unquote [lindex $conditions 1 0]] \
    [expr {double([ancor::kit::attribute $conditions voltage])}] \
    [expr {double([ancor::kit::attribute $conditions temperature])}]
} -result {125.0 1.62 tt_125C_1v62 tt_125C_1v62 1.62 125.0}

test header-driver-waveform {our ramp written from its definition equals the kit's normalized_driver_waveform} -body {
  set kit [lindex [ancor::kit::subgroups [ancor::kit::header] normalized_driver_waveform] 0]
  set ours [ancor::liberty::driver_waveform [ancor::kit::header]]
  set kit_values [ancor::kit::numbers [join [ancor::kit::complex $kit values] ,]]
  set our_values {}
  foreach row [lindex [lsearch -inline -index 0 [lindex $ours 2] values_rows] 1] {
    lappend our_values {*}[ancor::kit::numbers [ancor::kit::unquote $row]]
  }
  set worst 0
  foreach a $kit_values b $our_values {
    set worst [expr {max($worst, abs($a - $b))}]
  }
  list [llength $kit_values] [llength $our_values] [expr {$worst < 1e-6}]
} -result {24 24 1}

test header-hot-low-comment {a corner outside the model range carries its warning as a comment} -body {
  ancor::corner probe_header_hot -process tt -vdd 1.62 -temp 130
  set capacitances {CLK {2e-15 2e-15} D {2e-15 2e-15} RESET_B {3e-15 3e-15}}
  set text [ancor::liberty::cell_text probe_header_hot sky130_fd_sc_hd__dfrtp_1 {} $capacitances test]
  regexp -line {^/\* Warning: 130.0 C lies outside -40 to 125 C, so the device models are extrapolated. \*/$} $text
} -result 1

cleanupTests
