# Wire bench, run by signoff at each corner: bin/ancor tools/wires.tcl ?ramp|chain?
foreach name {SIGNOFF_CORNER SIGNOFF_DIR} {
  if {![info exists env($name)] || $env($name) eq ""} {
    error "wires: $name is not set"
  }
}
set corner $env(SIGNOFF_CORNER)
set part [expr {[llength $argv] ? [lindex $argv 0] : "ramp"}]
if {$part ni {ramp chain}} {
  error "wires: '$part' is neither ramp nor chain"
}
set started [clock milliseconds]
ancor::corner_info $corner
set folder [file join $env(SIGNOFF_DIR) wires]

# signoff hands over one flop's netlist; the trees' other flop comes from the kit's SPICE
ancor::netlist::use_signoff $corner {sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__sdfxtp_1}

set libraries [file join build lib $corner ancor_$corner.lib]
if {[info exists env(ANCOR_LIB)] && $env(ANCOR_LIB) ne ""} {
  set libraries $env(ANCOR_LIB)
}
set receivers [file join build lib $corner receivers.txt]
if {[info exists env(ANCOR_RECEIVERS)] && $env(ANCOR_RECEIVERS) ne ""} {
  set receivers $env(ANCOR_RECEIVERS)
}
# one ngspice run a core
set jobs [exec nproc]
if {[info exists env(ANCOR_JOBS)] && $env(ANCOR_JOBS) ne ""} {
  set jobs $env(ANCOR_JOBS)
}
if {![string is integer -strict $jobs] || $jobs < 1} {
  error "wires: ANCOR_JOBS '$jobs' is not a positive count"
}

# unseen trees only: the ramp bench's 20 to 29, the chain's 20 to 32
set last [expr {$part eq "chain" ? 32 : 29}]
set trees {}
for {set number 20} {$number <= $last} {incr number} {
  set path [file join $ancor::home tests cases clk_tree_$number.spef]
  if {![file readable $path]} {
    error "wires: tree $path is missing"
  }
  lappend trees $path
}

# slews: the first, middle and last of the clock gate's slew index. ramp: the two-pole
# models under an ideal ramp at the driver pin; chain: the whole chain from the clock
# gate's CLK, timed from the reduced SPEF as written
if {$part eq "ramp"} {
  set lines [ancor::reduce::bench_report [ancor::reduce::wire_bench $corner $trees $libraries $receivers\
                                            [file join $folder ramp] $jobs]]
} else {
  set lines [ancor::reduce::chain_report [ancor::reduce::chain_bench $corner $trees $libraries $receivers\
                                            [file join $folder chain] $jobs]]
}
set figures [lsearch -all -inline -regexp $lines { = }]
foreach line [lsearch -all -inline -not -regexp $lines { = }] {
  puts $line
}
puts "wire bench wall [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
foreach line $figures {
  puts $line
}
