package require tcltest
namespace import -force tcltest::*

set reduce_scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] ancor-reduce-[pid]]
file delete -force $reduce_scratch
file mkdir $reduce_scratch
set reduce_cases [file join $ancor::home tests cases]

proc reduce_write {name text} {
  set path [file join $::reduce_scratch $name]
  set channel [open $path w]
  puts -nonewline $channel $text
  close $channel
  return $path
}

proc reduce_read {path} {
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

# A hand tree: CAPACITANCES {node fF ...}, RESISTORS {{from to ohm} ...}
proc reduce_tree {name sinks capacitances resistors} {
  set lines {"*C_UNIT 1 FF" "*R_UNIT 1 OHM" "*D_NET t 0" "*CONN" "*I U0:GCLK O *D sky130_fd_sc_hd__dlclkp_2"}
  foreach sink $sinks {
    lappend lines "*I $sink I *D sky130_fd_sc_hd__dfrtp_1"
  }
  lappend lines *CAP
  set number 0
  foreach {node femtofarads} $capacitances {
    lappend lines "[incr number] $node $femtofarads"
  }
  lappend lines *RES
  set number 0
  foreach resistor $resistors {
    lappend lines "[incr number] [join $resistor]"
  }
  lappend lines *END
  return [ancor::reduce::read_tree [reduce_write $name.spef [join $lines \n]\n]]
}

proc reduce_close {value expected {relative 1e-9}} {
  return [expr {abs($value - $expected) <= $relative * abs($expected)}]
}

# Hand calculations

test reduce-elmore-two-sections {the Elmore delay of a two-section line, by hand} -body {
  set tree [reduce_tree line U1:CLK {t:met1_1 10 U1:CLK 20} \
              {{U0:GCLK t:met1_1 100} {t:met1_1 U1:CLK 200}}]
  set moments [ancor::reduce::moments $tree {U1:CLK 5e-15}]
  # 100 ohm * (10 + 25) fF + 200 ohm * 25 fF
  reduce_close [dict get [ancor::reduce::elmore $tree $moments] U1:CLK] 8.5e-12
} -result 1

test reduce-moments-two-sections {higher moments and admittance moments of a two-section line, by hand} -body {
  set tree [reduce_tree line U1:CLK {t:met1_1 10 U1:CLK 20} \
              {{U0:GCLK t:met1_1 100} {t:met1_1 U1:CLK 200}}]
  set moments [ancor::reduce::moments $tree {U1:CLK 5e-15}]
  lassign [dict get $moments moments] m0 m1 m2 m3
  lassign [dict get $moments admittance] y1 y2 y3 y4
  # m1 is -3.5 ps at t:met1_1 and -8.5 ps at U1:CLK, m3 is -1.92875e-34 at t:met1_1
  list [dict get $m0 U1:CLK] [reduce_close [dict get $m2 t:met1_1] 2.475e-23] \
    [reduce_close [dict get $m2 U1:CLK] 6.725e-23] [reduce_close [dict get $m3 U1:CLK] -5.29125e-34] \
    [reduce_close $y1 35e-15] [reduce_close $y2 -2.475e-25] [reduce_close $y3 1.92875e-36] \
    [reduce_close $y4 -1.5156875e-47]
} -result {1.0 1 1 1 1 1 1 1}

test reduce-poles-rcrc {the poles of an R-C-R-C line with no driver capacitance are the eigenvalues of its state matrix} -body {
  set tree [reduce_tree rcrc U1:CLK {t:met1_1 10 U1:CLK 20} \
              {{U0:GCLK t:met1_1 100} {t:met1_1 U1:CLK 200}}]
  set moments [ancor::reduce::moments $tree {U1:CLK 5e-15}]
  set model [ancor::reduce::twopole $tree $moments]

  set r1 100.0
  set r2 200.0
  set c1 10e-15
  set c2 25e-15
  set a11 [expr {-(1 / $r1 + 1 / $r2) / $c1}]
  set a12 [expr {1 / ($r2 * $c1)}]
  set a21 [expr {1 / ($r2 * $c2)}]
  set a22 [expr {-1 / ($r2 * $c2)}]
  set trace [expr {$a11 + $a22}]
  set determinant [expr {$a11 * $a22 - $a12 * $a21}]
  set root [expr {sqrt($trace * $trace - 4 * $determinant)}]
  set slow [expr {($trace + $root) / 2}]
  set fast [expr {($trace - $root) / 2}]

  lassign [dict get $model poles] first second
  lassign [dict get $model residues U1:CLK] k1 k2
  set elmore [dict get [ancor::reduce::elmore $tree $moments] U1:CLK]
  list [dict get $model valid] [reduce_close $first $slow] [reduce_close $second $fast] \
    [reduce_close [expr {$k1 + $k2}] 1.0] [reduce_close [expr {-($k1 / $first + $k2 / $second)}] $elmore]
} -result {1 1 1 1 1}

# A met1 section from the driver pin straight to a sink pin. A tree file cannot hold
# one, because a resistor between two pins names no layer.
proc reduce_section {ohms driver_farads sink_farads} {
  return [dict create file "" net t driver U0:GCLK driver_cell "" sinks U1:CLK cells {} \
            capacitance [dict create U0:GCLK $driver_farads U1:CLK $sink_farads] \
            branches [list [list U1:CLK U0:GCLK $ohms met1 0]]]
}

# A section puts half its capacitance at the driver, and then b2 comes out as rounding
# only; without it the admittance system is singular
test reduce-single-section {a single section gives one pole at -1/RC with residue 1} -body {
  set outcome {}
  foreach driver {5e-15 0.0} {
    set tree [reduce_section 1000.0 $driver 5e-15]
    set moments [ancor::reduce::moments $tree {U1:CLK 2e-15}]
    set model [ancor::reduce::twopole $tree $moments]
    lappend outcome [dict get $model valid] [llength [dict get $model poles]] \
      [reduce_close [lindex [dict get $model poles] 0] [expr {-1 / (1000 * 7e-15)}]] \
      [reduce_close [lindex [dict get $model residues U1:CLK] 0] 1.0]
  }
  set outcome
} -result {1 1 1 1 1 1 1 1}

# Discriminant

# y3 and y4 are made from y1, y2, b1 and b2 so that b1^2 - 4 b2 is -4e-6 or 4e-6
proc reduce_admittance {b1 b2} {
  set y1 1.0
  set y2 -3.0
  set y3 [expr {-$b1 * $y2 - $b2 * $y1}]
  set y4 [expr {-$b1 * $y3 - $b2 * $y2}]
  return [list $y1 $y2 $y3 $y4]
}

proc reduce_net_model {admittance} {
  set tree [dict create net t sinks U1:CLK]
  set moments [dict create moments {{U1:CLK 1.0} {U1:CLK -1.0}} admittance $admittance]
  return [ancor::reduce::twopole $tree $moments]
}

test reduce-discriminant-below {poles whose discriminant is just below zero make the net invalid} -body {
  set model [reduce_net_model [reduce_admittance 2.0 [expr {1.0 + 1e-6}]]]
  list [dict get $model valid] [string match "net t: complex poles*" [dict get $model reason]] \
    [dict exists $model residues]
} -result {0 1 0}

test reduce-discriminant-above {poles whose discriminant is just above zero keep the net} -body {
  set b2 [expr {1.0 - 1e-6}]
  set model [reduce_net_model [reduce_admittance 2.0 $b2]]
  lassign [dict get $model poles] first second
  list [dict get $model valid] [reduce_close $first [expr {(-1 + 1e-3) / $b2}] 1e-7] \
    [reduce_close $second [expr {(-1 - 1e-3) / $b2}] 1e-7] \
    [llength [dict get $model residues U1:CLK]]
} -result {1 1 1 2}

test reduce-pole-positive {real poles of which one is positive make the net invalid} -body {
  set model [reduce_net_model [reduce_admittance 2.0 -1.0]]
  list [dict get $model valid] [string match "net t: a pole not negative*" [dict get $model reason]]
} -result {0 1}

# Ramp response

test reduce-crossing-step {a one-pole step crosses 50 % at tau ln 2} -body {
  set time [ancor::reduce::crossing {-1e10} {1.0} 0.0]
  expr {abs($time - 1e-10 * log(2)) < 1e-14}
} -result 1

test reduce-crossing-ramp {a one-pole ramp response crosses 50 % where its closed form says} -body {
  set tau 1e-10
  set rise 5e-11
  set time [ancor::reduce::crossing [list [expr {-1 / $tau}]] {1.0} $rise]
  set expected [expr {$rise + $tau * log(2 * $tau * (1 - exp(-$rise / $tau)) / $rise)}]
  expr {abs($time - $expected) < 1e-14}
} -result 1

test reduce-crossing-two-pole {a two-pole sink response crosses 50 % within 0.01 ps of the time found} -body {
  set tree [reduce_tree rcrc U1:CLK {t:met1_1 10 U1:CLK 20} \
              {{U0:GCLK t:met1_1 100} {t:met1_1 U1:CLK 200}}]
  set model [ancor::reduce::twopole $tree [ancor::reduce::moments $tree {U1:CLK 5e-15}]]
  set poles [dict get $model poles]
  set residues [dict get $model residues U1:CLK]
  set time [ancor::reduce::crossing $poles $residues 2e-11]
  list [expr {[ancor::reduce::ramp_response $poles $residues 2e-11 [expr {$time - 1e-14}]] < 0.5}] \
    [expr {[ancor::reduce::ramp_response $poles $residues 2e-11 [expr {$time + 1e-14}]] > 0.5}] \
    [expr {abs([ancor::reduce::ramp_response $poles $residues 2e-11 1e-9] - 1.0) < 1e-9}]
} -result {1 1 1}

test reduce-crossing-positive-pole {a pole that is not negative has no crossing} -body {
  ancor::reduce::crossing {1e10} {1.0} 0.0
} -returnCodes error -result {ancor: pole 1e10 is not negative}

# SPEF errors

set reduce_spef [join {
  {*SPEF "IEEE 1481-1998"}
  {*C_UNIT 1 FF}
  {*R_UNIT 1 OHM}
  {*D_NET t 3}
  {*CONN}
  {*I U0:GCLK O *D sky130_fd_sc_hd__dlclkp_2}
  {*I U1:CLK I *D sky130_fd_sc_hd__dfrtp_1}
  {*I U2:CLK I *D sky130_fd_sc_hd__dfrtp_1}
  {*CAP}
  {1 t:met1_1 1}
  {2 U1:CLK 1}
  {3 U2:CLK 1}
  {*RES}
  {1 U0:GCLK t:met1_1 10}
  {2 t:met1_1 U1:CLK 10}
  {3 t:met1_1 U2:CLK 10}
  {*END}
} \n]

# The good text with line NUMBER replaced by TEXT, or dropped when TEXT is empty
proc reduce_broken {name number text} {
  set lines [split $::reduce_spef \n]
  if {$text eq ""} {
    set lines [lreplace $lines $number-1 $number-1]
  } else {
    set lines [lreplace $lines $number-1 $number-1 $text]
  }
  return [reduce_write $name.spef [join $lines \n]\n]
}

test reduce-spef-good {the text that the SPEF error cases break reads} -body {
  set tree [ancor::reduce::read_tree [reduce_write good.spef $reduce_spef]]
  list [dict get $tree driver] [dict get $tree sinks] [llength [dict get $tree branches]] \
    [lsort -unique [lmap branch [dict get $tree branches] {lindex $branch 3}]]
} -result {U0:GCLK {U1:CLK U2:CLK} 3 met1}

test reduce-spef-short {a resistor line short of a value fails with its file and line} -body {
  set path [reduce_broken short 15 "2 t:met1_1 U1:CLK"]
  list [catch {ancor::reduce::read_tree $path} message] $message
} -result [list 1 "ancor: $reduce_scratch/short.spef:15: resistor 2 is short of a value"]

test reduce-spef-garbled {a garbled resistance fails with its file and line} -body {
  set path [reduce_broken garbled 15 "2 t:met1_1 U1:CLK 1O"]
  list [catch {ancor::reduce::read_tree $path} message] $message
} -result [list 1 "ancor: $reduce_scratch/garbled.spef:15: '1O' is not a number"]

test reduce-spef-garbled-capacitance {a garbled capacitance fails with its file and line} -body {
  set path [reduce_broken garbled_capacitance 11 "2 U1:CLK 1..0"]
  list [catch {ancor::reduce::read_tree $path} message] $message
} -result [list 1 "ancor: $reduce_scratch/garbled_capacitance.spef:11: '1..0' is not a number"]

test reduce-spef-layer {an unknown layer in a node name fails with its file and line} -body {
  set path [reduce_broken layer 16 "3 t:met1_1 t:met9_2 10"]
  list [catch {ancor::reduce::read_tree $path} message] $message
} -result [list 1 "ancor: $reduce_scratch/layer.spef:16: unknown layer 'met9' in node t:met9_2"]

test reduce-spef-loop {a loop fails with the file and the line that closes it} -body {
  set path [reduce_broken loop 17 "4 U1:CLK U2:CLK 10\n*END"]
  list [catch {ancor::reduce::read_tree $path} message] $message
} -result [list 1 "ancor: $reduce_scratch/loop.spef:17: resistor 4 between U1:CLK and U2:CLK closes a loop"]

test reduce-spef-unreached {a sink that no resistor reaches fails with its file and line} -body {
  set path [reduce_broken unreached 16 ""]
  list [catch {ancor::reduce::read_tree $path} message] $message
} -result [list 1 "ancor: $reduce_scratch/unreached.spef:8: no resistor reaches sink U2:CLK from U0:GCLK"]

test reduce-spef-missing {a missing tree file fails} -body {
  ancor::reduce::read_tree [file join $reduce_scratch none.spef]
} -returnCodes error -result "ancor: $reduce_scratch/none.spef is missing"

# Development trees

test reduce-trees-generated {every tree is what make_trees.tcl writes} -body {
  set folder [file join $reduce_scratch trees]
  exec [file join $ancor::home bin ancor] [file join $reduce_cases make_trees.tcl] $folder 2>@1
  set differing {}
  foreach number {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 20 21 22 23 24 25 26 27 28 29 30 31 32} {
    set name [format clk_tree_%02d.spef $number]
    if {[reduce_read [file join $reduce_cases $name]] ne [reduce_read [file join $folder $name]]} {
      lappend differing $name
    }
  }
  set differing
} -result {}

test reduce-trees-development {every development tree reads and gives a valid two-pole model} -body {
  set lef [ancor::reduce::lef_layers]
  set failures {}
  for {set number 1} {$number <= 18} {incr number} {
    set path [file join $reduce_cases [format clk_tree_%02d.spef $number]]
    set text [reduce_read $path]
    set tree [ancor::reduce::read_tree $path]
    set sinks [dict get $tree sinks]
    set pins [dict create]
    foreach sink $sinks {
      dict set pins $sink 1.8e-15
    }
    set moments [ancor::reduce::moments $tree $pins]
    set model [ancor::reduce::twopole $tree $moments]
    set elmore [ancor::reduce::elmore $tree $moments]

    if {![string match "// Generated by tests/cases/make_trees.tcl*" $text]} {
      lappend failures "$path: no generated line"
    }
    if {[dict get $tree driver] ne "U0:GCLK" || [llength $sinks] < 2 || [llength $sinks] > 12} {
      lappend failures "$path: driver or sink count"
    }
    regexp {\*D_NET \S+ (\S+)} $text -> total
    set sum 0.0
    dict for {node farads} [dict get $tree capacitance] {
      set sum [expr {$sum + $farads}]
    }
    if {![reduce_close $sum [expr {$total * 1e-15}] 1e-5]} {
      lappend failures "$path: capacitance $sum against *D_NET $total fF"
    }
    foreach branch [dict get $tree branches] {
      lassign $branch node parent ohms layer
      set longest [expr {[dict get $lef $layer rpersq] / [dict get $lef $layer width] * 10.0}]
      if {$layer ni {li1 met1 met2 met3 met4} || $ohms > $longest * (1 + 1e-5)} {
        lappend failures "$path: resistor to $node, $ohms ohm on $layer"
      }
    }
    if {![dict get $model valid] || [lindex [dict get $model poles] end] >= 0} {
      lappend failures "$path: model [dict get $model reason]"
      continue
    }
    foreach sink $sinks {
      set poles [dict get $model poles]
      set residues [dict get $model residues $sink]
      set delay 0.0
      foreach pole $poles residue $residues {
        set delay [expr {$delay - $residue / $pole}]
      }
      if {![reduce_close [tcl::mathop::+ {*}$residues] 1.0]
          || ![reduce_close $delay [dict get $elmore $sink] 1e-6]} {
        lappend failures "$path: residues of $sink"
      }
    }
  }
  set failures
} -result {}

# ancor::reduce

set reduce_build [file join $ancor::home build test-reduce]
file delete -force $reduce_build
file mkdir $reduce_build

# A Liberty of CELLS {cell {pin capacitance ...} ...}, capacitances in pF
proc reduce_liberty {name cells} {
  set lines [list "library (\"fixture\") \{" "    time_unit : \"1ns\";" \
               "    capacitive_load_unit(1.0000000000, \"pf\");"]
  foreach {cell pins} $cells {
    lappend lines "    cell (\"$cell\") \{"
    foreach {pin capacitance} $pins {
      lappend lines "        pin (\"$pin\") \{" "            direction : \"input\";" \
        "            capacitance : $capacitance;" "        \}"
    }
    lappend lines "    \}"
  }
  lappend lines "\}"
  set path [file join $::reduce_build $name]
  ancor::session::write_file $path [join $lines \n]\n
  return $path
}

# Test inputs near the kit's CLK pin capacitances, not measured
set reduce_fixture [reduce_liberty flops.lib {
  sky130_fd_sc_hd__dfrtp_1 {CLK 0.0017}
  sky130_fd_sc_hd__sdfxtp_1 {CLK 0.0014}
}]

proc reduce_tree07 {} {
  return [ancor::reduce [file join $::reduce_cases clk_tree_07.spef] -model {elmore twopole} -corner hot_low \
            -lib $::reduce_fixture -out [file join $::reduce_build spef]]
}

test reduce-command {ancor::reduce writes the full tree and the model table of clk_tree_07} -body {
  set result [reduce_tree07]
  set full [reduce_read [dict get $result full]]
  set table [split [string trim [reduce_read [dict get $result table]]] \n]
  set pins {}
  foreach sink [dict get $result sinks] {
    lappend pins [list [dict get $result cells $sink] [format %.4f [expr {[dict get $result pins $sink] * 1e15}]]]
  }
  list [dict get $result valid] [file tail [dict get $result full]] [file tail [dict get $result table]] \
    [string match "// Generated by ancor::reduce from */clk_tree_07.spef at hot_low (125.0 C), do not edit\n\*SPEF*" $full] \
    [llength $table] [lindex $table 1] [lsort -unique $pins]
} -result {1 clk_tree_07.full.spef clk_tree_07.models.txt 1 4 {sink    cell                       pin_fF  elmore_ps  pole1_per_ns  pole2_per_ns  residue1   residue2} {{sky130_fd_sc_hd__dfrtp_1 1.7000} {sky130_fd_sc_hd__sdfxtp_1 1.4000}}}

test reduce-full-scaled {the written full tree reads back with every resistor at 125 C and every capacitance kept} -body {
  set result [reduce_tree07]
  set coefficients [ancor::reduce::resistor_coefficients]
  set tree [ancor::reduce::read_tree [file join $reduce_cases clk_tree_07.spef]]
  set expected [ancor::reduce::scale $tree $coefficients 125]
  set full [ancor::reduce::read_tree [dict get $result full] "" "" 1]
  set differing {}
  foreach ohms [lsort -real [lmap branch [dict get $full branches] {lindex $branch 2}]]\
          reference [lsort -real [lmap branch [dict get $expected branches] {lindex $branch 2}]] {
    if {![reduce_close $ohms $reference 1e-8]} {
      lappend differing "$ohms against $reference ohm"
    }
  }
  if {[lsort -real [dict values [dict get $full capacitance]]] ne [lsort -real [dict values [dict get $tree capacitance]]]} {
    lappend differing capacitance
  }
  set named [lsort -unique [lmap node [dict keys [dict get $full capacitance]] {
    expr {[dict exists [dict get $full cells] $node] ? [continue] : [regexp {^clk_tree_07:[0-9]+$} $node]}
  }]]
  list [expr {[llength [dict get $full branches]] > 40}] $named $differing
} -result {1 1 {}}

# The playback runs in ngspice and its 50 % times come back through the bench's reader
test reduce-playback {ngspice plays back the two-pole responses of clk_tree_07 within 0.1 ps of their closed form} -body {
  set result [reduce_tree07]
  set rise 100e-12
  set folder [file join $reduce_build playback]
  file delete -force $folder
  file mkdir $folder
  ancor::session::write_file [file join $folder deck.cir] [ancor::reduce::playback_text $result $rise]
  set outcomes [ancor::reduce::run_decks [list $folder] 1]
  set times [ancor::reduce::deck_delays $folder [dict get $outcomes $folder] 1 [dict get $result sinks]]
  set model [dict get $result twopole]
  set differences {}
  foreach sink [dict get $result sinks] {
    set closed [ancor::reduce::crossing [dict get $model poles] [dict get $model residues $sink] $rise]
    set played [dict get $times 1 $sink]
    if {abs($played - $closed) > 0.1e-12} {
      lappend differences "$sink [expr {$played * 1e12}] ps against [expr {$closed * 1e12}] ps"
    }
  }
  list [llength [dict get $result sinks]] [llength [dict get $model poles]] $differences
} -result {2 2 {}}

test reduce-invalid-net {a net whose two-pole model is invalid is not written, and says why} -setup {
  rename ancor::reduce::twopole reduce_twopole
  proc ancor::reduce::twopole {tree moments} {
    return [dict create valid 0 reason "net [dict get $tree net]: complex poles"]
  }
} -body {
  set result [reduce_tree07]
  list [dict get $result valid] [dict get $result reason] [dict get $result table] \
    [file exists [file join $reduce_build spef clk_tree_07.models.txt]] [file exists [dict get $result full]]
} -cleanup {
  rename ancor::reduce::twopole {}
  rename reduce_twopole ancor::reduce::twopole
} -result {0 {net clk_tree_07: complex poles} {} 0 1}

test reduce-elmore-only {-model elmore writes a table of Elmore delays alone} -body {
  set result [ancor::reduce [file join $reduce_cases clk_tree_07.spef] -model elmore -corner hot_low \
                -lib $reduce_fixture -out [file join $reduce_build elmore]]
  list [dict exists $result twopole] [lindex [split [reduce_read [dict get $result table]] \n] 1]
} -result {0 {sink    cell                       pin_fF  elmore_ps}}

test reduce-library-missing {a missing library fails with its name} -body {
  ancor::reduce [file join $reduce_cases clk_tree_07.spef] -model elmore -corner hot_low \
    -lib [file join $reduce_build none.lib] -out [file join $reduce_build missing]
} -returnCodes error -result "ancor: library $reduce_build/none.lib is missing"

test reduce-pin-missing {a cell without the sink's pin fails with the cell and the pin} -body {
  set path [reduce_liberty no_clk.lib {
    sky130_fd_sc_hd__dfrtp_1 {D 0.0017}
    sky130_fd_sc_hd__sdfxtp_1 {CLK 0.0014}
  }]
  ancor::reduce [file join $reduce_cases clk_tree_07.spef] -model elmore -corner hot_low -lib $path \
    -out [file join $reduce_build missing]
} -returnCodes error -result "ancor: $reduce_build/no_clk.lib: cell sky130_fd_sc_hd__dfrtp_1 has no pin CLK"

test reduce-pin-garbled {a garbled pin capacitance fails with the cell and the pin} -body {
  set path [reduce_liberty garbled.lib {
    sky130_fd_sc_hd__dfrtp_1 {CLK 0.00l7}
    sky130_fd_sc_hd__sdfxtp_1 {CLK 0.0014}
  }]
  ancor::reduce [file join $reduce_cases clk_tree_07.spef] -model elmore -corner hot_low -lib $path \
    -out [file join $reduce_build missing]
} -returnCodes error -result "ancor: $reduce_build/garbled.lib: pin CLK of sky130_fd_sc_hd__dfrtp_1 has no capacitance"

test reduce-model-unknown {an unknown model fails with the known ones} -body {
  ancor::reduce [file join $reduce_cases clk_tree_07.spef] -model {elmore awe} -corner hot_low -lib $reduce_fixture
} -returnCodes error -result {ancor::reduce: unknown model 'awe' (elmore, twopole, pi)}

# Kit data

test reduce-lef-kit {wire data of every layer from the kit's nominal tech LEF} -body {
  set lef [ancor::reduce::lef_layers]
  set expected {
    li1 {12.8 36.9866e-6 40.697e-6 0.17}
    met1 {0.125 25.7784e-6 40.567e-6 0.14}
    met2 {0.125 16.9423e-6 37.759e-6 0.14}
    met3 {0.047 12.3729e-6 40.989e-6 0.3}
    met4 {0.047 8.41537e-6 36.676e-6 0.3}
    met5 {0.0285 6.32063e-6 38.851e-6 1.6}
  }
  set differing {}
  dict for {layer values} $expected {
    foreach key {rpersq cpersqdist edgecapacitance width} value $values {
      if {[dict get $lef $layer $key] != $value} {
        lappend differing "$layer $key [dict get $lef $layer $key]"
      }
    }
  }
  set differing
} -result {}

test reduce-lef-wire {ohm and farad a micron of minimum-width met1} -body {
  lassign [ancor::reduce::wire [ancor::reduce::lef_layers] met1 0.14] ohms farads
  list [reduce_close $ohms [expr {0.125 / 0.14}]] \
    [reduce_close $farads [expr {(25.7784e-6 * 0.14 + 2 * 40.567e-6) * 1e-12}]]
} -result {1 1}

test reduce-lef-missing-layer {a tech LEF without met3 fails with its file and the layer} -body {
  set text [reduce_read [ancor::reduce::tech_lef]]
  regsub {\nLAYER met3\n.*?\nEND met3\n} $text "\n" text
  set path [reduce_write no_met3.tlef $text]
  list [catch {ancor::reduce::lef_layers $path} message] $message
} -result [list 1 "ancor: $reduce_scratch/no_met3.tlef: no layer met3"]

test reduce-lef-missing-value {a layer without EDGECAPACITANCE fails with the file and the layer} -body {
  set text [reduce_read [ancor::reduce::tech_lef]]
  regsub {(\nLAYER met2\n.*?)\n\s*EDGECAPACITANCE [^\n]*} $text {\1} text
  set path [reduce_write no_edge.tlef $text]
  list [catch {ancor::reduce::lef_layers $path} message] $message
} -result [list 1 "ancor: $reduce_scratch/no_edge.tlef: layer met2 has no EDGECAPACITANCE"]

test reduce-lef-garbled {a garbled RPERSQ fails with the file and the layer} -body {
  set text [reduce_read [ancor::reduce::tech_lef]]
  regsub {(\nLAYER met1\n.*?RESISTANCE RPERSQ) 0\.125} $text {\1 0.1x25} text
  set path [reduce_write garbled.tlef $text]
  list [catch {ancor::reduce::lef_layers $path} message] $message
} -result [list 1 "ancor: $reduce_scratch/garbled.tlef: layer met1: RESISTANCE RPERSQ '0.1x25' is not a number"]

test reduce-lef-unknown-kit {a kit with no tech LEF fails} -body {
  ancor::reduce::tech_lef nokit
} -returnCodes error -match glob -result {ancor: unknown kit 'nokit': no nominal tech LEF *}

test reduce-models-kit {temperature coefficients of every layer from the kit's resistor models} -body {
  set coefficients [ancor::reduce::resistor_coefficients]
  set expected {
    li1 {6.045e-4 -3.693e-7 30}
    met1 {3.179e-3 3.094e-7 30}
    met2 {3.161e-3 -7.272e-7 30}
    met3 {3.424e-3 -7.739e-7 30}
    met4 {3.424e-3 -7.739e-7 30}
    met5 {3.500e-3 -7.500e-7 30}
  }
  set differing {}
  dict for {layer values} $expected {
    foreach key {tc1 tc2 tref} value $values {
      if {[dict get $coefficients $layer $key] != $value} {
        lappend differing "$layer $key [dict get $coefficients $layer $key]"
      }
    }
    if {[file tail [dict get $coefficients $layer file]] ne "models_resistors.spice"} {
      lappend differing "$layer file"
    }
  }
  set differing
} -result {}

test reduce-models-unresolved {a coefficient whose .param is missing fails with the file and the layer} -body {
  set files [ancor::reduce::resistor_files]
  set text [reduce_read [lindex $files 0]]
  regsub -line {^\.param\s+tc1rl1\s*=.*$} $text "" text
  set path [reduce_write models_resistors.spice $text]
  list [catch {ancor::reduce::resistor_coefficients [lreplace $files 0 0 $path]} message] \
    [string match "ancor: $path:*: tc1 of layer li1, *" $message]
} -result {1 1}

test reduce-models-garbled {a garbled coefficient fails with the file and the layer} -body {
  set files [ancor::reduce::resistor_files]
  set text [reduce_read [lindex $files 0]]
  regsub -line {^(\.param\s+tc2sky130_fd_pr__res_generic_m2\s*=\s*)\S+$} $text {\1-7.2x72e-7} text
  set path [reduce_write models_resistors.spice $text]
  list [catch {ancor::reduce::resistor_coefficients [lreplace $files 0 0 $path]} message] \
    [string match "ancor: $path:*: tc2 of layer met2, *" $message]
} -result {1 1}

test reduce-models-missing {a missing resistor model fails with the file and the layer} -body {
  set files [ancor::reduce::resistor_files]
  set text [reduce_read [lindex $files 0]]
  regsub -line {^\.model sky130_fd_pr__res_generic_m3 .*$} $text "" text
  set path [reduce_write models_resistors.spice $text]
  list [catch {ancor::reduce::resistor_coefficients [lreplace $files 0 0 $path]} message] $message
} -result [list 1 "ancor: $reduce_scratch/models_resistors.spice: no model sky130_fd_pr__res_generic_m3 for layer met3"]

# ngspice 45 ignores the tref of the kit's resistor models and scales from its tnom
# (27 C), so the deck sets tnom to tref. The kit's res_generic_m1 also carries a width
# bias that the tech LEF does not, so the reference is a plain resistor of the LEF value.
test reduce-scale-ngspice {a met1 segment at 125 C against ngspice's own scaling, within 0.1 %} -body {
  set lef [ancor::reduce::lef_layers]
  set coefficients [ancor::reduce::resistor_coefficients]
  set ohms [expr {[dict get $lef met1 rpersq] / [dict get $lef met1 width] * 10.0}]
  set tree [reduce_section $ohms 0.0 1e-15]
  set scaled [lindex [dict get [ancor::reduce::scale $tree $coefficients 125] branches] 0 2]

  set folder [file join $reduce_scratch ngspice]
  file mkdir $folder
  reduce_write ngspice/.spiceinit $ancor::session::spiceinit
  set tc1 [dict get $coefficients met1 tc1]
  set tc2 [dict get $coefficients met1 tc2]
  set tref [dict get $coefficients met1 tref]
  reduce_write ngspice/segment.cir [join [list \
    "* met1 segment at 125 C" \
    ".model wire r tc1=$tc1 tc2=$tc2 tnom=$tref" \
    ".temp 125" \
    "v1 a 0 1" \
    "r1 a 0 $ohms wire" \
    ".control" \
    "set numdgt=12" \
    "op" \
    "print 1/(-i(v1))" \
    ".endc" \
    ".end"] \n]\n
  set here [pwd]
  cd $folder
  set ::env(OMP_NUM_THREADS) 1
  set status [catch {exec ngspice -b segment.cir 2>@1} output]
  cd $here
  if {$status || ![regexp -line {^1/\(-i\(v1\)\)\s*=\s*(\S+)} $output -> simulated]} {
    error "ngspice gave no resistance: $output"
  }
  list [expr {abs($scaled / $simulated - 1) < 1e-3}] [expr {$scaled / $ohms > 1.25}]
} -result {1 1}

test reduce-scale-unknown-layer {scaling a layer with no coefficients fails} -body {
  ancor::reduce::temperature_factor {met1 {tc1 0 tc2 0 tref 30}} li1 125
} -returnCodes error -result {ancor: no temperature coefficients for layer li1}

cleanupTests

# Bench decks cached by their text

proc reduce_deck {name text} {
  set folder [file join $::reduce_scratch decks $name]
  file delete -force $folder
  file mkdir $folder
  ancor::session::write_file [file join $folder deck.cir] $text
  return $folder
}

test reduce-deck-cache {a deck run before gives its results again and runs no ngspice, a changed one runs} -body {
  set saved $ancor::reduce::deck_cache
  set ancor::reduce::deck_cache [file join $reduce_scratch deck_cache]
  file delete -force $ancor::reduce::deck_cache
  try {
    set deck "* cache test\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"R 1 U1:CLK 1.5e-10\" >> results.txt\n.endc\n.end\n"
    set first [reduce_deck first $deck]
    set second [reduce_deck second $deck]
    set third [reduce_deck third [string map {1.5e-10 2.5e-10} $deck]]
    set outcomes [ancor::reduce::run_decks [list $first] 1]
    dict for {folder outcome} [ancor::reduce::run_decks [list $second $third] 1] {
      dict set outcomes $folder $outcome
    }
    list [dict get $outcomes $first cached] [dict get $outcomes $second cached] [dict get $outcomes $third cached]\
      [string trim [ancor::reduce::file_text [file join $second results.txt]]]\
      [string trim [ancor::reduce::file_text [file join $third results.txt]]]
  } finally {
    set ancor::reduce::deck_cache $saved
  }
} -result {0 1 0 {R 1 U1:CLK 1.5e-10} {R 1 U1:CLK 2.5e-10}}

test reduce-deck-cache-failed {a deck whose ngspice fails is not cached} -body {
  set saved $ancor::reduce::deck_cache
  set ancor::reduce::deck_cache [file join $reduce_scratch deck_cache]
  try {
    # no circuit: ngspice writes the line and ends with an error
    set deck "* failing\n.control\necho \"R 1 U1:CLK 1e-10\" >> results.txt\n.endc\n.end\n"
    set outcome [dict get [ancor::reduce::run_decks [list [reduce_deck failing $deck]] 1] [file join $reduce_scratch decks failing]]
    set again [dict get [ancor::reduce::run_decks [list [reduce_deck failing $deck]] 1] [file join $reduce_scratch decks failing]]
    list [expr {[dict get $outcome status] ne "ok"}] [dict get $again cached]
  } finally {
    set ancor::reduce::deck_cache $saved
  }
} -result {1 0}

# SPEF from users: inner nodes NET:INDEX with -layer, resistances at -temperature

set reduce_user [string map {t:met1_1 t:1} $reduce_spef]

test reduce-user-layer {NET:INDEX nodes take the layer that -layer names} -body {
  set tree [ancor::reduce::read_tree [reduce_write user.spef $reduce_user] met2]
  lsort -unique [lmap branch [dict get $tree branches] {lindex $branch 3}]
} -result met2

test reduce-user-no-layer {NET:INDEX nodes with no -layer fail with the line named} -body {
  set path [reduce_write user.spef $reduce_user]
  list [catch {ancor::reduce::read_tree $path} message] $message
} -result [list 1 "ancor: $reduce_scratch/user.spef:10: node t:1 names no layer, and a node NET:INDEX needs -layer"]

test reduce-user-neither-form {a node of neither form fails with the forms named} -body {
  set path [reduce_broken neither 10 "1 t:a_b_c 1"]
  list [catch {ancor::reduce::read_tree $path} message] $message
} -result [list 1 "ancor: $reduce_scratch/neither.spef:10: node t:a_b_c is neither t:LAYER_INDEX nor t:INDEX"]

test reduce-user-no-cell {a *CONN pin with no *D cell fails with the pin and line named} -body {
  set path [reduce_broken nocell 7 "*I U1:CLK I"]
  list [catch {ancor::reduce::read_tree $path} message] $message
} -result [list 1 "ancor: $reduce_scratch/nocell.spef:7: pin U1:CLK has no *D cell"]

test reduce-user-missing-load {a load that *CONN does not have fails with the line named} -body {
  set path [reduce_broken missing_load 17 "3 t:met1_1 U9:CLK 10"]
  list [catch {ancor::reduce::read_tree $path} message] $message
} -result [list 1 "ancor: $reduce_scratch/missing_load.spef:17: node U9:CLK is neither a pin of *CONN nor a node of t"]

# met2 at 125 C from a file that holds its resistances at 25 C, by the layer's own
# coefficients: R(125) = R(25) f(125) / f(25), f(T) = 1 + tc1 (T - tref) + tc2 (T - tref)^2
test reduce-user-temperature {-temperature scales from the file's temperature, and without it from tref} -body {
  set coefficients [ancor::reduce::resistor_coefficients]
  set data [dict get $coefficients met2]
  set f125 [expr {1 + [dict get $data tc1] * (125 - [dict get $data tref]) + [dict get $data tc2] * (125 - [dict get $data tref]) ** 2}]
  set f25 [expr {1 + [dict get $data tc1] * (25 - [dict get $data tref]) + [dict get $data tc2] * (25 - [dict get $data tref]) ** 2}]
  set path [reduce_write user.spef $reduce_user]
  set at25 [lindex [dict get [ancor::reduce::scale [ancor::reduce::read_tree $path met2 25] $coefficients 125] branches] 0 2]
  set atref [lindex [dict get [ancor::reduce::scale [ancor::reduce::read_tree $path met2] $coefficients 125] branches] 0 2]
  list [reduce_close $at25 [expr {10 * $f125 / $f25}] 1e-12] [reduce_close $atref [expr {10 * $f125}] 1e-12] \
    [expr {abs($f25 - 1) > 1e-3}]
} -result {1 1 1}

test reduce-user-command {ancor::reduce takes -layer and -temperature and refuses an unknown layer} -body {
  set path [reduce_write user.spef $reduce_user]
  set result [ancor::reduce $path -model elmore -corner hot_low -layer met2 -temperature 25 -lib $reduce_fixture\
                -out [file join $reduce_build user]]
  list [dict get $result valid] [catch {ancor::reduce $path -model elmore -corner hot_low -layer met9} message] $message
} -result {1 1 {ancor::reduce: unknown layer 'met9' (li1, met1, met2, met3, met4, met5)}}

# OpenSTA reads the written full tree, whose inner nodes are NET:INDEX, with no warning
test reduce-full-opensta {OpenSTA reads the written full SPEF of clk_tree_11 with no warning, wire capacitance kept} -body {
  set result [ancor::reduce [file join $reduce_cases clk_tree_11.spef] -model elmore -corner hot_low -lib $reduce_fixture\
                -out [file join $reduce_build sta]]
  set tree [ancor::reduce::read_tree [file join $reduce_cases clk_tree_11.spef]]
  set lines [list "module clk_tree_11 (clk);" "  input clk;" "  wire clk_tree_11;"]
  lappend lines "  [dict get $tree driver_cell] U0 (.CLK(clk), .GATE(1'b1), .GCLK(clk_tree_11));"
  foreach sink [dict get $tree sinks] {
    lassign [split $sink :] instance pin
    lappend lines "  [dict get $tree cells $sink] $instance (.${pin}(clk_tree_11));"
  }
  lappend lines endmodule
  set verilog [reduce_write full.v [join $lines \n]\n]
  # the cell files merged into one library, as make merges them
  set folder [file join $reduce_scratch merged]
  file mkdir $folder
  foreach cell {dlclkp_2 dfrtp_1 sdfxtp_1} {
    file copy -force [file join $ancor::home liberty hot_low sky130_fd_sc_hd__$cell.lib] $folder
  }
  set library [ancor::liberty::merge $folder hot_low]
  set script [reduce_write full.tcl [join [list "read_liberty $library"\
    "read_verilog $verilog" "link_design clk_tree_11" "read_spef [dict get $result full]"\
    "report_net -digits 4 clk_tree_11" exit] \n]\n]
  set output [exec sta -no_init -no_splash -exit $script 2>@1]
  list [regexp -nocase {warning|error} $output] [expr {[regexp {Wire capacitance: [0-9.]+-([0-9.]+)} $output -> wire] && $wire > 0.003}]
} -result {0 1}

file delete -force $reduce_scratch $reduce_build
