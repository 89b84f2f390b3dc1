package require tcltest
namespace import -force tcltest::*

set ceff_build [file join $ancor::home build test-ceff]
file delete -force $ceff_build
file mkdir $ceff_build
set ceff_cases [file join $ancor::home tests cases]
set ceff_libraries [glob [file join $ancor::home liberty hot_low sky130_fd_sc_hd__*.lib]]
set ceff_receivers [file join $ancor::home liberty hot_low receivers.txt]
set ceff_levels [ancor::session::thresholds]

proc ceff_write {name text} {
  set path [file join $::ceff_build $name]
  file mkdir [file dirname $path]
  ancor::session::write_file $path $text
  return $path
}

proc ceff_close {value expected {relative 1e-9}} {
  return [expr {abs($value - $expected) <= $relative * abs($expected)}]
}

proc ceff_tables {edge} {
  return [ancor::reduce::driver_tables [ancor::reduce::library_texts $::ceff_libraries] \
            sky130_fd_sc_hd__dlclkp_2 GCLK CLK $edge]
}

# Pi model

# a single section: 3 fF at the driver, 1 kohm, 5 fF at the sink. m1 at the sink is
# -R Cb, m2 is (R Cb)^2, so y2 = -R Cb^2 and y3 = R^2 Cb^3
test ceff-pi-section {the pi of a single RC section is the section, by hand} -body {
  set pi [ancor::reduce::pi_model 8e-15 [expr {-1000 * 25e-30}] [expr {1e6 * 125e-45}]]
  list [dict get $pi valid] [ceff_close [dict get $pi near] 3e-15] [ceff_close [dict get $pi ohms] 1000] \
    [ceff_close [dict get $pi far] 5e-15]
} -result {1 1 1 1}

test ceff-pi-section-moments {the pi of a section from its own moments} -body {
  set tree [dict create file "" net t driver U0:GCLK driver_cell "" sinks U1:CLK cells {} \
              capacitance [dict create U0:GCLK 3e-15 U1:CLK 5e-15] branches [list [list U1:CLK U0:GCLK 1000.0 met1 0]]]
  set moments [ancor::reduce::moments $tree {}]
  set pi [ancor::reduce::pi_model {*}[lrange [dict get $moments admittance] 0 2]]
  list [ceff_close [dict get $pi near] 3e-15 1e-9] [ceff_close [dict get $pi ohms] 1000 1e-9] \
    [ceff_close [dict get $pi far] 5e-15 1e-9]
} -result {1 1 1}

test ceff-pi-lumped {a net with no resistance is its total capacitance} -body {
  set pi [ancor::reduce::pi_model 8e-15 0.0 0.0]
  list [dict get $pi valid] [dict get $pi near] [dict get $pi ohms] [dict get $pi far]
} -result {1 8e-15 0.0 0.0}

# far 5 fF, R 1 mohm: |y2| = R far^2 and y3 = y2^2 / far; y2 of the wrong sign turns R
# to -1 mohm
proc ceff_pi_resistance {sign} {
  set y2 [expr {$sign * 1e-3 * 25e-30}]
  return [ancor::reduce::pi_model 10e-15 $y2 [expr {$y2 * $y2 / 5e-15}]]
}

test ceff-pi-resistance-above {a pi resistance just above zero is kept} -body {
  set pi [ceff_pi_resistance -1]
  list [dict get $pi valid] [ceff_close [dict get $pi ohms] 1e-3 1e-9]
} -result {1 1}

test ceff-pi-resistance-below {a pi resistance just below zero is invalid} -body {
  set pi [ceff_pi_resistance 1]
  list [dict get $pi valid] [dict get $pi reason]
} -result {0 {pi resistance -0.001 ohm is not positive}}

test ceff-pi-near-negative {a near capacitance below zero is invalid} -body {
  set pi [ancor::reduce::pi_model 4e-15 [expr {-1000 * 25e-30}] [expr {1e6 * 125e-45}]]
  list [dict get $pi valid] [string match "pi near capacitance * is negative" [dict get $pi reason]]
} -result {0 1}

# Driver tables

# a test input, not measured: every corner of every cell differs
set ceff_made [ceff_write made.lib {library ("fixture") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("drv") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : combinational;
                cell_rise ("t") {
                    index_1("0.1, 0.2, 0.4");
                    index_2("0.001, 0.003, 0.009");
                    values("0.10, 0.13, 0.22", "0.12, 0.16, 0.27", "0.15, 0.21, 0.36");
                }
                rise_transition ("t") {
                    index_1("0.1, 0.2, 0.4");
                    index_2("0.001, 0.003, 0.009");
                    values("0.05, 0.09, 0.21", "0.06, 0.10, 0.23", "0.08, 0.13, 0.27");
                }
            }
        }
    }
}
}]

proc ceff_made_delay {} {
  return [dict get [ancor::reduce::driver_tables [ancor::reduce::library_texts [list $::ceff_made]] drv Y CLK rise] delay]
}

# (0.15 ns, 2 fF): halfway on both axes of the first cell: (0.10 + 0.13 + 0.12 + 0.16) / 4
test ceff-table-first {the delay table off the grid on both axes, by hand} -body {
  ceff_close [ancor::reduce::table_value [ceff_made_delay] 0.15e-9 2e-15] 0.1275e-9 1e-9
} -result 1

# (0.35 ns, 7.5 fF): three quarters along the last slew interval and the last load one:
# rows 0.12 0.16 0.27 and 0.15 0.21 0.36, u 0.75, v 0.75
test ceff-table-last {the delay table in the last interval of both axes, by hand} -body {
  set low [expr {0.25 * 0.16 + 0.75 * 0.27}]
  set high [expr {0.25 * 0.21 + 0.75 * 0.36}]
  ceff_close [ancor::reduce::table_value [ceff_made_delay] 0.35e-9 7.5e-15] [expr {(0.25 * $low + 0.75 * $high) * 1e-9}] 1e-9
} -result 1

test ceff-table-outside {a load past the table fails} -body {
  ancor::reduce::table_value [ceff_made_delay] 0.2e-9 9.1e-15
} -returnCodes error -result {ancor: a slew of 0.2 ns and a load of 9.1 fF lie outside the driver's table (0.1 to 0.4 ns, 1 to 9 fF)}

test ceff-table-slew-outside {a slew below the table fails} -body {
  ancor::reduce::table_value [ceff_made_delay] 0.09e-9 2e-15
} -returnCodes error -match glob -result {ancor: a slew of 0.09 ns and a load of 2 fF lie outside the driver's table *}

test ceff-table-garbled {a garbled slew fails as garbled, not as outside the table} -body {
  ancor::reduce::table_value [ceff_made_delay] 0.2n 2e-15
} -returnCodes error -result {ancor: '0.2n' is not a number}

# Effective capacitance

test ceff-pure-capacitor {the Ceff of a pure capacitor is that capacitor, and the pin moves as the table says} -body {
  set tables [ceff_tables rise]
  set pi [ancor::reduce::pi_model 20e-15 0.0 0.0]
  set result [ancor::reduce::effective_capacitance $tables $pi 0.1e-9 $ceff_levels]
  set delay [ancor::reduce::table_value [dict get $tables delay] 0.1e-9 20e-15]
  set slew [ancor::reduce::table_value [dict get $tables slew] 0.1e-9 20e-15]
  list [dict get $result valid] [dict get $result steps] [ceff_close [dict get $result ceff] 20e-15 1e-12] \
    [ceff_close [dict get $result delay] $delay 1e-4] [ceff_close [dict get $result slew] $slew 1e-4]
} -result {1 1 1 1 1}

proc ceff_tree_pi {name} {
  set corner [ancor::corner_info hot_low]
  set coefficients [ancor::reduce::resistor_coefficients [ancor::reduce::resistor_files [dict get $corner process]]]
  set tree [ancor::reduce::scale [ancor::reduce::read_tree [file join $::ceff_cases $name.spef]] $coefficients 125]
  set pins [dict create]
  foreach sink [dict get $tree sinks] {
    dict set pins $sink 1.4e-15
  }
  set moments [ancor::reduce::moments $tree $pins]
  return [ancor::reduce::pi_model {*}[lrange [dict get $moments admittance] 0 2]]
}

# the 1.5 mm met1 line of clk_tree_14: Ceff lies between the near and the total capacitance
test ceff-shielded {the Ceff of a resistive line lies between its near and its total capacitance} -body {
  set pi [ceff_tree_pi clk_tree_14]
  set result [ancor::reduce::effective_capacitance [ceff_tables fall] $pi 0.01e-9 $ceff_levels]
  set ceff [dict get $result ceff]
  list [dict get $result valid] [expr {$ceff > [dict get $pi near] && $ceff < [dict get $pi near] + [dict get $pi far]}]
} -result {1 1}

test ceff-steps {a Ceff search that needs one step more than its count is invalid, and valid with it} -body {
  set pi [ceff_tree_pi clk_tree_14]
  set tables [ceff_tables fall]
  set steps [dict get [ancor::reduce::effective_capacitance $tables $pi 0.01e-9 $ceff_levels] steps]
  set saved $ancor::reduce::ceff_steps
  try {
    set ancor::reduce::ceff_steps [expr {$steps - 1}]
    set short [ancor::reduce::effective_capacitance $tables $pi 0.01e-9 $ceff_levels]
    set ancor::reduce::ceff_steps $steps
    set enough [ancor::reduce::effective_capacitance $tables $pi 0.01e-9 $ceff_levels]
  } finally {
    set ancor::reduce::ceff_steps $saved
  }
  list $ancor::reduce::ceff_steps [expr {$steps > 2}] [dict get $short valid] [dict get $short reason] [dict get $enough valid]
} -match glob -result {20 1 0 {Ceff did not settle in * steps} 1}

test ceff-above-table {a net heavier than the driver's table fails} -body {
  ancor::reduce::effective_capacitance [ceff_tables rise] [ancor::reduce::pi_model 400e-15 0.0 0.0] 0.1e-9 $ceff_levels
} -returnCodes error -result {ancor: the net's 400 fF lie above the driver's table (to 295.7 fF)}

# Chain

# one pole at the pin (q) and one at the sink (p): the step response is
# 1 - (p e^(q t) - q e^(p t)) / (p - q)
test ceff-chain-hand {two first-order sections in a row, against their step response by hand} -body {
  set q -2e9
  set p -5e9
  lassign [ancor::reduce::chain [list [list $q] {1.0}] [list [list $p] {1.0}]] poles residues
  set time 0.4e-9
  set expected [expr {1 - ($p * exp($q * $time) - $q * exp($p * $time)) / ($p - $q)}]
  ceff_close [ancor::reduce::ramp_response $poles $residues 0.0 $time] $expected 1e-9
} -result 1

test ceff-chain-shared-pole {a driver and a wire that share a pole fail} -body {
  ancor::reduce::chain [list {-2e9} {1.0}] [list {-2e9} {1.0}]
} -returnCodes error -result {ancor: the driver and the wire share a pole (-2e+09 /s)}

# Second simulation: the Thevenin driver into the pi of an unseen tree, played back in
# ngspice as a ramp source behind a resistor, against the closed form

test ceff-second-simulation {the Thevenin pin waveform into clk_tree_20's pi, ngspice against the closed form within 0.5 ps} -body {
  set pi [ceff_tree_pi clk_tree_20]
  set result [ancor::reduce::effective_capacitance [ceff_tables rise] $pi 0.1e-9 $ceff_levels]
  set driver [dict get $result driver]
  set start [dict get $driver start]
  set offset [expr {1e-9 - $start}]
  set ramp [dict get $driver ramp]
  set lower [dict get $ceff_levels lower]
  set upper [dict get $ceff_levels upper]
  set lines [list "* Thevenin driver into a pi" \
               "vsource s 0 pwl(0 0 1n 0 [expr {1e-9 + $ramp}] 1)" \
               "rdrive s pin [dict get $driver ohms]" \
               "cnear pin 0 [dict get $pi near]" \
               "rpi pin far [dict get $pi ohms]" \
               "cfar far 0 [dict get $pi far]" \
               ".control" "tran 0.05p [expr {1e-9 + $ramp + 20e-9}]" \
               "meas tran half when v(pin)=0.5 rise=1" \
               "meas tran low when v(pin)=$lower rise=1" \
               "meas tran high when v(pin)=$upper rise=1" \
               "echo \"T \$&half \$&low \$&high\" > times.txt" ".endc" ".end"]
  set folder [file join $::ceff_build second]
  ceff_write second/deck.cir [join $lines \n]\n
  set outcomes [ancor::reduce::run_decks [list $folder] 1]
  if {[dict get $outcomes $folder status] ne "ok"} {
    error "second simulation failed: [dict get $outcomes $folder status]"
  }
  lassign [ancor::reduce::file_text [file join $folder times.txt]] word half low high
  set simulated_delay [expr {$half - $offset}]
  set simulated_slew [expr {($high - $low) / [dict get $ceff_levels derate]}]
  list [expr {abs($simulated_delay - [dict get $result delay]) < 0.5e-12}] \
    [expr {abs($simulated_slew - [dict get $result slew]) < 0.5e-12}] [expr {[dict get $pi ohms] > 500}]
} -result {1 1 1}

# Worst net and sink

proc ceff_case {tree sink simulated predicted} {
  return [dict create tree $tree sink $sink slew 1e-10 edge rise simulated $simulated predicted $predicted]
}

test ceff-worst-net-first {the worst driver delay is picked when its net comes first} -body {
  set worst [ancor::reduce::worst [list [ceff_case clk_tree_20 U0:GCLK 300e-12 318e-12] \
                                      [ceff_case clk_tree_21 U0:GCLK 200e-12 208e-12]]]
  dict get $worst tree
} -result clk_tree_20

test ceff-worst-net-last {the worst driver delay is picked when its net comes last} -body {
  set worst [ancor::reduce::worst [list [ceff_case clk_tree_21 U0:GCLK 200e-12 208e-12] \
                                      [ceff_case clk_tree_20 U0:GCLK 300e-12 318e-12]]]
  dict get $worst tree
} -result clk_tree_20

test ceff-worst-sink-orders {the worst sink is picked in both orders} -body {
  set one [ceff_case clk_tree_20 U3:CLK 400e-12 412e-12]
  set two [ceff_case clk_tree_20 U7:CLK 400e-12 426e-12]
  list [dict get [ancor::reduce::worst [list $one $two]] sink] [dict get [ancor::reduce::worst [list $two $one]] sink]
} -result {U7:CLK U7:CLK}

file delete -force $ceff_build
cleanupTests
