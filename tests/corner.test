package require tcltest
namespace import -force tcltest::*

proc defined {name} {
  return [info exists ancor::corners($name)]
}

test corner-shipped-refused {a point that the kit ships is refused and named} -body {
  ancor::corner probe_shipped -process tt -vdd 1.80 -temp 25
} -returnCodes error -match glob -result {*shipped by the kit as sky130_fd_sc_hd__tt_025C_1v80}

test corner-within-5mv-refused {5 mV and 0.5 C from a shipped point is still that point} -body {
  ancor::corner probe_near -process tt -vdd 1.805 -temp 25.5
} -returnCodes error -match glob -result {*shipped by the kit*}

test corner-6mv-accepted {6 mV away is a new point} -body {
  ancor::corner probe_6mv -process tt -vdd 1.806 -temp 25
  dict get [ancor::corner_info probe_6mv] vdd
} -result 1.806

test corner-reference-accepts-shipped {-reference takes a shipped point} -body {
  ancor::corner probe_reference -process tt -vdd 1.80 -temp 25 -reference
  dict get [ancor::corner_info probe_reference] shipped
} -result sky130_fd_sc_hd__tt_025C_1v80

test corner-reference-needs-shipped {-reference refuses a point that is not shipped} -body {
  ancor::corner probe_bad_reference -process tt -vdd 1.70 -temp 25 -reference
} -returnCodes error -match glob -result {*needs a shipped point*}

test corner-125-no-warning {125 C is inside the model range} -body {
  ancor::corner probe_125 -process tt -vdd 1.62 -temp 125
  dict get [ancor::corner_info probe_125] warning
} -result {}

test corner-125.5-warned {125.5 C is accepted with an extrapolation warning} -body {
  ancor::corner probe_hot -process tt -vdd 1.62 -temp 125.5
  dict get [ancor::corner_info probe_hot] warning
} -match glob -result {*outside -40 to 125 C*extrapolated}

test corner-minus-40.5-warned {-40.5 C is accepted with an extrapolation warning} -body {
  ancor::corner probe_cold -process tt -vdd 1.62 -temp -40.5
  dict get [ancor::corner_info probe_cold] warning
} -match glob -result {*extrapolated}

test corner-garbled-vdd {a garbled -vdd is refused and defines nothing} -body {
  list [catch {ancor::corner probe_garbled -process tt -vdd 1.6x2 -temp 25} message] \
    [string match {*-vdd*not a number*} $message] [defined probe_garbled]
} -result {1 1 0}

test corner-missing-temp {a missing -temp is refused and defines nothing} -body {
  list [catch {ancor::corner probe_missing -process tt -vdd 1.62} message] \
    [string match {*-temp is missing*} $message] [defined probe_missing]
} -result {1 1 0}

test corner-unknown-process {an unknown process is refused and defines nothing} -body {
  list [catch {ancor::corner probe_process -process xx -vdd 1.62 -temp 25} message] \
    [string match {*unknown process 'xx'*} $message] [defined probe_process]
} -result {1 1 0}

test corner-wrong-kit {a kit that is not on this machine is refused} -body {
  list [catch {ancor::corner probe_kit -process tt -vdd 1.62 -temp 25 -kit nokit} message] \
    [string match {*unknown kit 'nokit'*} $message] [defined probe_kit]
} -result {1 1 0}

test corner-library-name {library named after the point in the kit's fashion} -body {
  ancor::corner probe_minus40 -process tt -vdd 1.62 -temp -40
  list [ancor::library_name hot_low] [ancor::library_name tt_025C_1v80] [ancor::library_name probe_minus40]
} -result {ancor_sky130_fd_sc_hd__tt_125C_1v62 ancor_sky130_fd_sc_hd__tt_025C_1v80 ancor_sky130_fd_sc_hd__tt_n40C_1v62}

cleanupTests
