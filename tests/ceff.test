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
  return [ancor::reduce::driver_waveforms [ancor::reduce::library_texts $::ceff_libraries] \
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

# Region driver

test ceff-pure-capacitor {under a pure capacitor every Ceff is that capacitor and the pin moves as the table says} -body {
  set table [ceff_tables rise]
  set result [ancor::reduce::region_driver $table [ancor::reduce::pi_model 20e-15 0.0 0.0] 0.1e-9]
  set ceffs [concat [dict get $result early] [dict get $result regions]]
  set off 0.0
  foreach point [lrange [dict get $result points] 1 end-$ancor::reduce::tail_points] {
    lassign $point time level
    set off [expr {max($off, abs($time - [ancor::reduce::level_time $table 0.1e-9 20e-15 $level]))}]
  }
  list [dict get $result valid] [dict get $result steps] [lsort -unique [lmap ceff $ceffs {ceff_close $ceff 20e-15 1e-12}]]\
    [expr {$off < 0.1e-12}]
} -result {1 2 1 1}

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

# the 1.5 mm met1 line of clk_tree_14: the resistance shields the far capacitance while
# the pin starts, and the tail sees more than the whole net
test ceff-shielded {on a resistive line the first level's Ceff lies between the near and the total capacitance} -body {
  set pi [ceff_tree_pi clk_tree_14]
  set result [ancor::reduce::region_driver [ceff_tables fall] $pi 0.01e-9]
  set first [lindex [dict get $result early] 0]
  set total [expr {[dict get $pi near] + [dict get $pi far]}]
  list [dict get $result valid] [expr {$first > [dict get $pi near] && $first < $total}]\
    [expr {[lindex [dict get $result regions] end] > $total}]
} -result {1 1 1}

test ceff-steps {a net that needs one step more than the count is invalid, and kept at the count} -body {
  set pi [ceff_tree_pi clk_tree_14]
  set table [ceff_tables fall]
  set steps [dict get [ancor::reduce::region_driver $table $pi 0.01e-9] steps]
  set saved $ancor::reduce::ceff_steps
  try {
    set ancor::reduce::ceff_steps [expr {$steps - 1}]
    set short [ancor::reduce::region_driver $table $pi 0.01e-9]
    set ancor::reduce::ceff_steps $steps
    set enough [ancor::reduce::region_driver $table $pi 0.01e-9]
  } finally {
    set ancor::reduce::ceff_steps $saved
  }
  list $ancor::reduce::ceff_steps [expr {$steps > 2}] [dict get $short valid] [dict get $short reason] [dict get $enough valid]
} -match glob -result {100 1 0 {Ceff did not settle in * steps} 1}

test ceff-max-capacitance {a net just under the driver's max_capacitance is kept, one just over it fails} -body {
  set table [ceff_tables rise]
  set limit [expr {[lindex [dict get $table loads] end-1] * 1e-12}]
  set under [ancor::reduce::region_driver $table [ancor::reduce::pi_model [expr {$limit * (1 - 1e-6)}] 0.0 0.0] 0.1e-9]
  list [dict get $under valid] \
    [catch {ancor::reduce::region_driver $table [ancor::reduce::pi_model [expr {$limit * 1.001}] 0.0 0.0] 0.1e-9} message] $message
} -result {1 1 {ancor: the net's 296 fF lie above the driver's max_capacitance (295.7 fF)}}

test ceff-below-extension {a Ceff past the table's last load below 80 % of the swing fails} -body {
  ancor::reduce::level_time [ceff_tables rise] 0.1e-9 700e-15 0.7
} -returnCodes error -match glob -result {ancor: load 0.7* pF lies outside the CCS table (0.0005 to 0.59145 pF)}

test ceff-extension-by-hand {past the last load a level from 80 % up goes on linearly from the two largest loads} -body {
  set table [ceff_tables rise]
  lassign [lrange [dict get $table loads] end-1 end] before last
  set near [ancor::reduce::level_time $table 0.1e-9 [expr {$before * 1e-12}] 0.9]
  set far [ancor::reduce::level_time $table 0.1e-9 [expr {$last * 1e-12}] 0.9]
  set beyond [expr {$last + 0.5 * ($last - $before)}]
  ceff_close [ancor::reduce::level_time $table 0.1e-9 [expr {$beyond * 1e-12}] 0.9] [expr {$far + 0.5 * ($far - $near)}] 1e-9
} -result 1

# The gate is a resistance in its tail: each region from 80 % up, at the table's last
# load, is what the two loads before it give linearly, within 1 %
test ceff-linear-tail {above 80 % the table's durations are linear in load over its largest loads, within 1 %} -body {
  set misses {}
  foreach edge {rise fall} {
    set table [ceff_tables $edge]
    lassign [lrange [dict get $table loads] end-2 end] first second third
    foreach slew {0.01e-9 0.1224740e-9 1.5e-9} {
      foreach low {0.8 0.85 0.9 0.95 0.98 0.99} high {0.85 0.9 0.95 0.98 0.99 0.995} {
        set durations {}
        foreach load [list $first $second $third] {
          lappend durations [expr {[ancor::reduce::level_time $table $slew [expr {$load * 1e-12}] $high]
                                   - [ancor::reduce::level_time $table $slew [expr {$load * 1e-12}] $low]}]
        }
        lassign $durations d1 d2 d3
        set line [expr {$d2 + ($third - $second) * ($d2 - $d1) / ($second - $first)}]
        if {abs($line - $d3) > 0.01 * $d3} {
          lappend misses [format "%s %.4g ns %s to %s: %.2f against %.2f ps" $edge [expr {$slew * 1e9}] $low $high\
                            [expr {$line * 1e12}] [expr {$d3 * 1e12}]]
        }
      }
    }
  }
  set misses
} -result {}

test ceff-lumped-settles {a net with no resistance keeps every Ceff at its total} -body {
  set result [ancor::reduce::region_driver [ceff_tables fall] [ancor::reduce::pi_model 100e-15 0.0 0.0] 1.5e-9]
  list [dict get $result valid] [lsort -unique [lmap ceff [concat [dict get $result early] [dict get $result regions]] {
    ceff_close $ceff 100e-15 1e-12
  }]]
} -result {1 1}

# Sink responses

test ceff-response-ramp {a one-pole sink's response to a single ramp is the ramp response, by hand} -body {
  set pole -4e9
  set points {{0.0 0.0} {2e-10 1.0}}
  set outcome {}
  foreach time {1e-10 2e-10 6e-10} {
    set tau [expr {-1.0 / $pole}]
    set expected [expr {$time <= 2e-10 ? ($time - $tau * (1 - exp(-$time / $tau))) / 2e-10
                        : 1 - $tau / 2e-10 * exp(-($time - 2e-10) / $tau) * (1 - exp(-2e-10 / $tau))}]
    lappend outcome [ceff_close [ancor::reduce::waveform_response [list $pole] {1.0} $points $time] $expected 1e-9]
  }
  set outcome
} -result {1 1 1}

test ceff-response-never {a sink that never reaches the level fails} -body {
  ancor::reduce::waveform_crossing {-4e9} {1.0} {{0.0 0.0} {2e-10 0.4}} 0.5
} -returnCodes error -match glob -result {ancor: the response does not reach 0.5 within *}

# Second simulation: the pin waveform into clk_tree_14's pi, played back in ngspice as
# a PWL source behind the pi's resistance, against the closed form of the far node

test ceff-second-simulation {the far node of clk_tree_14's pi under its pin waveform, ngspice against the closed form within 0.5 %} -body {
  set pi [ceff_tree_pi clk_tree_14]
  set result [ancor::reduce::region_driver [ceff_tables rise] $pi 0.1e-9]
  set points [dict get $result points]
  set offset [expr {1e-9 - [lindex $points 0 0]}]
  set pwl [join [lmap point $points {format "%.9g %.6g" [expr {[lindex $point 0] + $offset}] [lindex $point 1]}]]
  set charges [ancor::reduce::pi_charges $points $pi]
  set marks [ancor::reduce::level_points $points {0.2 0.5 0.8}]
  set measures {}
  set expected {}
  foreach index $marks name {v20 v50 v80} {
    lappend measures "meas tran $name find v(far) at=[format %.9g [expr {[lindex $points $index 0] + $offset}]]"
    lappend expected [expr {([lindex $charges $index] - [dict get $pi near] * [lindex $points $index 1]) / [dict get $pi far]}]
  }
  set lines [list "* pin waveform into a pi" "vpin pin 0 pwl(0 0 $pwl)" "rpi pin far [dict get $pi ohms]"\
               "cfar far 0 [dict get $pi far]" ".control" "tran 0.05p [expr {[lindex $points end 0] + $offset + 1e-9}]"\
               {*}$measures "echo \"V \$&v20 \$&v50 \$&v80\" > values.txt" ".endc" ".end"]
  set folder [file join $::ceff_build second]
  ceff_write second/deck.cir [join $lines \n]\n
  set outcomes [ancor::reduce::run_decks [list $folder] 1]
  if {[dict get $outcomes $folder status] ne "ok"} {
    error "second simulation failed: [dict get $outcomes $folder status]"
  }
  set simulated [lrange [ancor::reduce::file_text [file join $folder values.txt]] 1 end]
  set misses {}
  foreach value $simulated closed $expected level {20 50 80} {
    if {abs($value - $closed) > 0.005} {
      lappend misses "$level %: ngspice $value, closed form $closed"
    }
  }
  list [expr {[dict get $pi ohms] > 500}] $misses
} -result {1 {}}

# The chain's two pin sets

# clk_tree_32 falling at 0.01 ns: the flops' charge to the threshold lies under the
# capacitance just below it, which the wire's delay sees
test ceff-chain-pins {the driver's pi takes each sink's charge to the threshold, the two-pole the weighted pins} -body {
  set result [ancor::reduce [file join $ceff_cases clk_tree_32.spef] -model {elmore twopole pi} -corner hot_low \
                -lib $ceff_libraries -input_slew 0.01e-9 -receivers $ceff_receivers -out [file join $ceff_build pins]]
  set model [dict get $result edges fall]
  set tree [ancor::reduce::read_tree [dict get $result full] "" "" 1]
  set pins [dict get $model pins]
  set charges [dict get $model charges]
  set wire 0.0
  foreach farads [dict values [dict get $tree capacitance]] {
    set wire [expr {$wire + $farads}]
  }
  set loads $wire
  foreach value [dict values $charges] {
    set loads [expr {$loads + $value}]
  }
  set pi [dict get $model pi]
  set slews [dict map {sink timed} [dict get $model timing sinks] {dict get $timed slew}]
  set own [ancor::reduce::charge_pins $tree [ancor::receiver::read_table $ceff_receivers] fall $slews]
  # the full tree read back keeps its values to about 1e-9
  set weighted [ancor::reduce::elmore $tree [ancor::reduce::moments $tree $pins]]
  set charged [ancor::reduce::elmore $tree [ancor::reduce::moments $tree $charges]]
  list [dict get $model valid] [lsort -unique [lmap {sink value} $charges {expr {$value < [dict get $pins $sink]}}]] \
    [ceff_close [expr {[dict get $pi near] + [dict get $pi far]}] $loads 1e-9] \
    [lsort -unique [lmap {sink value} $own {ceff_close $value [dict get $charges $sink] $ancor::receiver::settle}]] \
    [lsort -unique [lmap {sink delay} [dict get $model elmore] {
      expr {[ceff_close $delay [dict get $weighted $sink] 1e-6] && ![ceff_close $delay [dict get $charged $sink] 1e-6]}
    }]]
} -result {1 1 1 1 1}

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
