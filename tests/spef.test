package require tcltest
namespace import -force tcltest::*

set spef_build [file join $ancor::home build test-spef]
file delete -force $spef_build
file mkdir $spef_build
set spef_cases [file join $ancor::home tests cases]
set spef_libraries [glob [file join $ancor::home liberty hot_low sky130_fd_sc_hd__*.lib]]
set spef_receivers [file join $ancor::home liberty hot_low receivers.txt]

proc spef_write {name text} {
  set path [file join $::spef_build $name]
  file mkdir [file dirname $path]
  ancor::session::write_file $path $text
  return $path
}

proc spef_read {path} {
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

# clk_tree_07 reduced with the pi model, once for the file
set spef_out [file join $spef_build out]
set spef_result [ancor::reduce [file join $spef_cases clk_tree_07.spef] -model {elmore twopole pi} -corner hot_low \
                   -lib $spef_libraries -receivers $spef_receivers -input_slew 0.1224740e-9 -out $spef_out]
set spef_sinks [dict get $spef_result sinks]

test spef-written {the pi model writes a reduced SPEF an edge, the model table and the full tree} -body {
  list [dict get $spef_result valid] [lsort [glob -tails -directory $spef_out *]]
} -result {1 {clk_tree_07.fall.spef clk_tree_07.full.spef clk_tree_07.models.txt clk_tree_07.spef}}

test spef-read-back {the written file reads back to the model that wrote it} -body {
  set reduced [ancor::reduce::read_reduced [dict get $spef_result spef rise] $spef_sinks]
  set model [dict get $spef_result edges rise]
  set pi [dict get $model pi]
  set outcome {}
  foreach key {near ohms far} {
    lappend outcome [expr {abs([dict get $reduced pi $key] / [dict get $pi $key] - 1) < 1e-5}]
  }
  lassign [dict get $reduced loads U1:CLK] elmore poles residues
  lappend outcome [expr {abs($elmore / [dict get $model elmore U1:CLK] - 1) < 1e-5}] \
    [expr {abs([lindex $poles 1] / [lindex [dict get $model twopole poles] 1] - 1) < 1e-8}] \
    [expr {abs([lindex $residues 0] / [lindex [dict get $model twopole residues U1:CLK] 0] - 1) < 1e-8}] \
    [dict get $reduced driver] [dict get $reduced cell]
} -result {1 1 1 1 1 1 U0:GCLK sky130_fd_sc_hd__dlclkp_2}

test spef-model-table {the model table gives the pi, the Ceffs and the driver's delay and slew of each edge} -body {
  set text [spef_read [file join $spef_out clk_tree_07.models.txt]]
  list [regexp -all -line {^pi [0-9.]+ fF, [0-9.]+ ohm, [0-9.]+ fF; Ceff [0-9.]+ fF at 1 %, [0-9.]+ fF from 40 to 50 %, [0-9.]+ fF from 99 to 99.5 %, in [0-9]+ steps; driver delay [0-9.]+ ps, slew [0-9.]+ ps$} $text] \
    [regexp -all -line {^sink +cell +pin_fF +elmore_ps .* delay_ps$} $text]
} -result {2 2}

# Broken files: the written rising file with one line changed

proc spef_broken {name pattern replacement} {
  set text [spef_read [dict get $::spef_result spef rise]]
  set changed [regsub -line $pattern $text $replacement text]
  if {!$changed} {
    error "spef_broken: '$pattern' is not in the file"
  }
  return [spef_write $name.spef $text]
}

proc spef_line {path pattern} {
  set number 0
  foreach line [split [spef_read $path] \n] {
    incr number
    if {[regexp $pattern $line]} {
      return $number
    }
  }
  error "no line matches '$pattern'"
}

test spef-missing-pi {a reduced SPEF without its *C2_R1_C1 fails at *LOADS} -body {
  set path [spef_broken no_pi {^\*C2_R1_C1 .*\n} ""]
  list [catch {ancor::reduce::read_reduced $path $spef_sinks} message] \
    [expr {$message eq "ancor: $path:[spef_line $path {^\*LOADS}]: *LOADS with no *C2_R1_C1 before it"}]
} -result {1 1}

test spef-garbled {a garbled pi resistance fails with its line} -body {
  set path [spef_broken garbled {^(\*C2_R1_C1 \S+) \S+} {\1 2O0}]
  list [catch {ancor::reduce::read_reduced $path $spef_sinks} message] \
    [expr {$message eq "ancor: $path:[spef_line $path {^\*C2_R1_C1}]: '2O0' in *C2_R1_C1 is no value"}]
} -result {1 1}

test spef-garbled-pole {a garbled pole fails with its line} -body {
  set path [spef_broken garbled_pole {^(\*RC U1:CLK \S+ \*Q 2) \S+} {\1 -1S8.3}]
  list [catch {ancor::reduce::read_reduced $path $spef_sinks} message] \
    [expr {$message eq "ancor: $path:[spef_line $path {^\*RC U1:CLK}]: '-1S8.3' in *RC is no number"}]
} -result {1 1}

test spef-unknown-load {a load that the design does not have fails with its line} -body {
  set path [spef_broken unknown {^\*RC U2:CLK} {*RC U9:CLK}]
  list [catch {ancor::reduce::read_reduced $path $spef_sinks} message] \
    [expr {$message eq "ancor: $path:[spef_line $path {^\*RC U9:CLK}]: load U9:CLK is not in the design"}]
} -result {1 1}

test spef-sink-missing {a sink of the design with no *RC line fails} -body {
  set path [spef_broken short {^\*RC U2:CLK .*\n} ""]
  ancor::reduce::read_reduced $path $spef_sinks
} -returnCodes error -result "ancor: $spef_build/short.spef: sink U2:CLK has no *RC line"

test spef-missing {a missing reduced SPEF fails} -body {
  ancor::reduce::read_reduced [file join $spef_build none.spef] $spef_sinks
} -returnCodes error -result "ancor: reduced SPEF $spef_build/none.spef is missing"

# OpenSTA reads every written file, in a fresh sta, with no error or warning

proc spef_verilog {tree} {
  set lines [list "module [dict get $tree net] (clk);" "  input clk;" "  wire [dict get $tree net];"]
  lassign [split [dict get $tree driver] :] instance pin
  lappend lines "  [dict get $tree driver_cell] $instance (.CLK(clk), .GATE(1'b1), .${pin}([dict get $tree net]));"
  foreach sink [dict get $tree sinks] {
    lassign [split $sink :] instance pin
    lappend lines "  [dict get $tree cells $sink] $instance (.${pin}([dict get $tree net]));"
  }
  lappend lines endmodule
  return [join $lines \n]\n
}

# the cell files merged into one library, as make merges them
test spef-opensta {OpenSTA reads both written files of clk_tree_07 with no error or warning} -body {
  set folder [file join $spef_build sta]
  file mkdir $folder
  foreach path $spef_libraries {
    file copy -force $path $folder
  }
  set library [ancor::liberty::merge $folder hot_low]
  set tree [ancor::reduce::read_tree [file join $spef_cases clk_tree_07.spef]]
  set verilog [spef_write sta/design.v [spef_verilog $tree]]
  set outcome {}
  foreach edge {rise fall} {
    set script [spef_write sta/$edge.tcl [join [list "read_liberty $library" "read_verilog $verilog"\
                  "link_design clk_tree_07" "read_spef [dict get $spef_result spef $edge]"\
                  "report_net -digits 4 clk_tree_07" exit] \n]\n]
    set output [exec sta -no_init -no_splash -exit $script 2>@1]
    lappend outcome [regexp -nocase {warning|error} $output] \
      [expr {[regexp {Wire capacitance: [0-9.]+-([0-9.]+)} $output -> wire] && $wire > 0.03}]
  }
  set outcome
} -result {0 1 0 1}

# ancor::reduce -model pi

test spef-slew-with-pi {the pi model refuses a driver pin slew} -body {
  ancor::reduce [file join $spef_cases clk_tree_07.spef] -model {twopole pi} -corner hot_low -lib $spef_libraries \
    -slew 1e-10
} -returnCodes error -result {ancor::reduce: the pi model takes the driver's input slew (-input_slew), not -slew}

test spef-input-slew-alone {-input_slew without the pi model fails} -body {
  ancor::reduce [file join $spef_cases clk_tree_07.spef] -model twopole -corner hot_low -lib $spef_libraries \
    -input_slew 1e-10
} -returnCodes error -result {ancor::reduce: -input_slew is for the pi model}

# dlclkp_2's CLK slew index at hot_low: 0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507,
# 0.9338, 1.123 and 1.5 ns
test spef-default-slew {without an input slew the pi model takes the middle of the driver's index} -body {
  set result [ancor::reduce [file join $spef_cases clk_tree_11.spef] -model pi -corner hot_low -lib $spef_libraries \
                -receivers $spef_receivers -out [file join $spef_build default]]
  format %.4g [expr {[dict get $result slew] * 1e9}]
} -result 0.2823

# A net with no resistance: capacitance on its pins and the net, no *RES

set spef_lumped [spef_write lumped/clk_lumped.spef [join {
  {*SPEF "IEEE 1481-1998"} {*DESIGN "clk_lumped"} {*DATE ""} {*VENDOR ""} {*PROGRAM "spef.test"}
  {*VERSION "1"} {*DESIGN_FLOW "PIN_CAP NONE"} {*DIVIDER /} {*DELIMITER :} {*BUS_DELIMITER [ ]}
  {*T_UNIT 1 NS} {*C_UNIT 1 FF} {*R_UNIT 1 OHM} {*L_UNIT 1 HENRY} {}
  {*D_NET clk_lumped 6.5} {} {*CONN} {*I U0:GCLK O *D sky130_fd_sc_hd__dlclkp_2}
  {*I U1:CLK I *D sky130_fd_sc_hd__dfrtp_1} {*I U2:CLK I *D sky130_fd_sc_hd__sdfxtp_1} {}
  {*CAP} {1 U0:GCLK 2.5} {2 U1:CLK 1.5} {3 U2:CLK 2.5} {*END}
} \n]\n]
set spef_lumped_result [ancor::reduce $spef_lumped -model {elmore twopole pi} -corner hot_low \
                          -lib $spef_libraries -receivers $spef_receivers -input_slew 0.1224740e-9 \
                          -out [file join $spef_build lumped out]]

test spef-lumped-valid {a net with no resistance is valid, its pi all near capacitance} -body {
  set model [dict get $spef_lumped_result edges rise]
  set pi [dict get $model pi]
  set total [expr {6.5e-15 + [tcl::mathfunc::double [dict get $model pins U1:CLK]] + [dict get $model pins U2:CLK]}]
  list [dict get $spef_lumped_result valid] [dict get $pi ohms] [dict get $pi far]\
    [expr {abs([dict get $pi near] / $total - 1) < 1e-9}] [dict get $model twopole poles]
} -result {1 0.0 0.0 1 {}}

test spef-lumped-ceff {every Ceff is the total, and each sink is the driver pin's own waveform} -body {
  set outcome {}
  foreach edge {rise fall} {
    set model [dict get $spef_lumped_result edges $edge]
    set total [dict get $model pi near]
    set timing [dict get $model timing]
    set ceffs [concat [dict get $timing early] [dict get $timing regions]]
    lappend outcome [expr {[tcl::mathfunc::max {*}[lmap ceff $ceffs {expr {abs($ceff / $total - 1)}}]] < 1e-9}]
    foreach sink {U1:CLK U2:CLK} {
      lappend outcome [expr {abs([dict get $timing sinks $sink delay] - [dict get $timing delay]) < 1e-15}]
    }
  }
  set outcome
} -result {1 1 1 1 1 1}

test spef-lumped-table {the lumped driver's 50 % time is the table's at the total load within 0.1 ps} -body {
  set model [dict get $spef_lumped_result edges rise]
  set table [ancor::reduce::driver_waveforms [ancor::reduce::library_texts $spef_libraries]\
               sky130_fd_sc_hd__dlclkp_2 GCLK CLK rise]
  set expected [ancor::reduce::level_time $table 0.1224740e-9 [dict get $model pi near] 0.5]
  expr {abs([dict get $model timing delay] - $expected) < 0.1e-12}
} -result 1

test spef-lumped-written {the reduced SPEF has no resistance, no far capacitance and no poles, and reads back} -body {
  set text [spef_read [dict get $spef_lumped_result spef rise]]
  set reduced [ancor::reduce::read_reduced [dict get $spef_lumped_result spef rise] {U1:CLK U2:CLK}]
  list [regexp -line {^\*C2_R1_C1 [0-9.]+ 0 0$} $text] [regexp -all -line {^\*RC U[12]:CLK 0$} $text]\
    [dict get $reduced loads U1:CLK]
} -result {1 2 {0.0 {} {}}}

test spef-lumped-opensta {OpenSTA reads the lumped net's reduced SPEF with no error or warning} -body {
  set folder [file join $spef_build sta]
  set library [file join $folder ancor_hot_low.lib]
  set tree [ancor::reduce::read_tree $spef_lumped]
  set verilog [spef_write sta/lumped.v [spef_verilog $tree]]
  set script [spef_write sta/lumped.tcl [join [list "read_liberty $library" "read_verilog $verilog"\
                "link_design clk_lumped" "read_spef [dict get $spef_lumped_result spef rise]"\
                "report_net -digits 4 clk_lumped" exit] \n]\n]
  set output [exec sta -no_init -no_splash -exit $script 2>@1]
  regexp -nocase {warning|error} $output
} -result 0

test spef-lumped-twopole {without the pi model the lumped net gives zero Elmore delays and no poles} -body {
  set result [ancor::reduce $spef_lumped -model {elmore twopole} -corner hot_low -lib $spef_libraries\
                -out [file join $spef_build lumped plain]]
  list [dict get $result valid] [dict get $result elmore] [dict get $result twopole poles]
} -result {1 {U1:CLK 0.0 U2:CLK 0.0} {}}

# The planted faults of the reduction, each applied to a copy: clk_tree_07 reduced there
# with the pi model at hot_low, one line of the outcome printed

proc spef_planted {patch} {
  set top $::ancor::home
  set copy [file join $::spef_build copy-[file rootname $patch]]
  file delete -force $copy
  file mkdir $copy
  foreach name {bin ancor decks corners.tcl tests liberty} {
    file copy [file join $top $name] $copy
  }
  exec patch -s -d $copy -p1 -i [file join $top tests faults $patch]
  set script [spef_write [file rootname $patch].tcl [join [list \
    "set result \[ancor::reduce [file join $copy tests cases clk_tree_07.spef] -model pi -corner hot_low\
       -lib \[glob [file join $copy liberty hot_low sky130_fd_sc_hd__*.lib]\] -input_slew 1e-10\
       -out [file join $copy out]\]" \
    "if {!\[dict get \$result valid\]} {puts \"INVALID \[dict get \$result reason\]\"; exit}" \
    "puts \"PI \[dict get \$result edges rise pi ohms\]\"" \
    "set channel \[open \[dict get \$result spef rise\]\]" \
    "regexp -line {^\\*C2_R1_C1 \\S+ (\\S+)} \[read \$channel\] -> written" \
    "puts \"WRITTEN \$written\""] \n]\n]
  set output [exec [file join $copy bin ancor] $script 2>@1]
  return [lsearch -all -inline -regexp [split $output \n] {^(PI|WRITTEN|INVALID) }]
}

test spef-planted-scale {the SPEF scale patch, applied to a copy, writes the pi resistance 1000 times too large} -body {
  lassign [spef_planted spef_scale_1000.patch] model written
  set ohms [lindex $model 1]
  set value [lindex $written 1]
  expr {abs($value / ($ohms * 1000) - 1) < 1e-5}
} -result 1

test spef-planted-sign {the pi sign patch, applied to a copy, leaves the net invalid and unwritten} -body {
  spef_planted pi_second_moment_sign.patch
} -match glob -result {{INVALID net clk_tree_07: pi resistance -* ohm is not positive}}

file delete -force $spef_build
cleanupTests
