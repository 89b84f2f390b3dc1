package require tcltest
namespace import -force tcltest::*

test bench-worst-first {the worst error is found when it comes first} -body {
  lindex [ancor::bench::summarise {{setup -4.2} {setup 1.0} {setup 0.5}}] 0
} -result {setup 4.2}

test bench-worst-last {the worst error is found when it comes last} -body {
  lindex [ancor::bench::summarise {{setup 0.5} {setup 1.0} {setup -4.2}}] 0
} -result {setup 4.2}

test bench-just-past-bound {a table that misses by 5.1 ps fails} -body {
  ancor::bench::misses [ancor::bench::summarise {{hold 1.0} {hold -5.1}}]
} -result {{hold 5.10 ps}}

test bench-just-inside-bound {a table that misses by 4.9 ps passes} -body {
  ancor::bench::misses [ancor::bench::summarise {{hold 1.0} {hold -4.9}}]
} -result {}

test bench-undecided {an undecided point fails} -body {
  ancor::bench::misses [ancor::bench::summarise {{pulse 1.0} {pulse undecided}}]
} -result {{1 undecided}}

test bench-garbled-error {a garbled error fails} -body {
  ancor::bench::summarise {{setup 1.0} {setup 1,5}}
} -returnCodes error -match glob -result {*is not an error in ps}

proc library_file {text} {
  set path [file join [pwd] build test-bench.lib]
  file mkdir [file dirname $path]
  set channel [open $path w]
  puts -nonewline $channel $text
  close $channel
  return $path
}

set table_cell {library ("x") {
  cell ("c") {
    pin ("D") {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("t") {
          index_1("0.01, 0.5, 1.5");
          index_2("0.01, 0.5, 1.5");
          values("0.1, 0.2, 0.3", "0.1, 0.2, 0.3", "0.1, 0.2, 0.3");
        }
      }
    }
  }
}}

test bench-table-read {a written table is read with its axes} -body {
  set table [lindex [ancor::bench::tables [library_file $table_cell] c] 0]
  list [dict get $table timing_type] [dict get $table axes] [lindex [dict get $table values] 2]
} -result {setup_rising {{0.01 0.5 1.5} {0.01 0.5 1.5}} {0.1 0.2 0.3}}

test bench-table-latch {a latch's setup_falling table is read as a setup} -body {
  set table [lindex [ancor::bench::tables [library_file [string map {setup_rising setup_falling} $table_cell]] c] 0]
  list [dict get $table timing_type] [dict get $ancor::bench::kinds [dict get $table timing_type]]
} -result {setup_falling setup}

test bench-table-unreadable {a table whose rows do not fit its axes fails} -body {
  ancor::bench::tables [library_file [string map {{"0.1, 0.2, 0.3", "0.1, 0.2, 0.3", "0.1, 0.2, 0.3"} {"0.1, 0.2", "0.1, 0.2, 0.3", "0.1, 0.2, 0.3"}} $table_cell]] c
} -returnCodes error -match glob -result {*unreadable rise_constraint*}

test bench-table-missing {a missing library fails} -body {
  ancor::bench::tables [file join [pwd] build no-such.lib] c
} -returnCodes error -match glob -result {*is missing}

test bench-draw-clear {drawn points are interior and clear of index and one-third points} -body {
  set axes {{0.01 0.5 1.5} {0.01 0.5 1.5}}
  set bad 0
  foreach point [ancor::bench::draw $axes 40 7] {
    foreach value $point axis $axes {
      if {![ancor::bench::clear_of_grid $axis $value]} {
        incr bad
      }
      foreach mark {0.01 0.1733333 0.5 0.8333333 1.5} {
        if {abs($value - $mark) < 1e-4} {
          incr bad
        }
      }
    }
  }
  set bad
} -result 0

test bench-draw-fixed-seed {the same seed draws the same points} -body {
  expr {[ancor::bench::draw {{0.01 1.5}} 4 11] eq [ancor::bench::draw {{0.01 1.5}} 4 11]}
} -result 1

test bench-seeded-garbled {the seeded bench with a seed that is no integer fails before it simulates} -body {
  set status [catch {exec [file join $ancor::home bin ancor] [file join $ancor::home tools bench_seeded.tcl]\
                       90211x sky130_fd_sc_hd__dfrtp_1 2>@1} output]
  list $status [regexp {bench seed '90211x' is no integer} $output]
} -result {1 1}

# Fixed rows

proc removal_group {} {
  foreach group [ancor::prepare_groups sky130_fd_sc_hd__dfrtp_1 [ancor::corner_info hot_low]] {
    if {[dict get $group name] eq "removal"} {
      return $group
    }
  }
}

# a table whose corners all differ; at (1.0, 0.5) bilinear interpolation by hand gives
# 0.2 (0.3356)(0.6711) + 0.3 (0.3356)(0.3289) + 0.4 (0.6644)(0.6711) + 0.7 (0.6644)(0.3289) = 0.4095
set row_table [dict create pin RESET_B related CLK timing_type removal_rising table rise_constraint\
                 axes {{0.01 1.5} {0.01 1.5}} values {{0.2 0.3} {0.4 0.7}}]
set row {sky130_fd_sc_hd__dfrtp_1 removal D=1 edge_row {1.0 0.5} 5e-9 {{release short {{RESET_B 1 fixed}}} {reset short {{RESET_B 0 fixed}}}}}

test bench-row-group {a fixed row searches its point from its own history held before the trial, predicted by the table} -body {
  set group [ancor::bench::row_group [removal_group] $row_table $row]
  set testbench [lindex [dict get $group testbenches] 0]
  lassign [lindex [dict get $group bench_jobs] 0] point expected
  list [llength [dict get $group testbenches]] [dict get $testbench start] [dict get $testbench history phases]\
    [dict get $testbench trial] $point [format %.4f [expr {$expected * 1e9}]]
} -result {1 {history 5e-9} {{release short {{RESET_B 1 fixed}}} {reset short {{RESET_B 0 fixed}}} {wait2 none {}} {wait3 none {}}} {after {CLK rise} {RESET_B rise}} {1.0 0.5} 0.4095}

test bench-row-unknown-state {a fixed row of a side state that the table lacks fails} -body {
  ancor::bench::row_group [removal_group] $row_table [lreplace $row 2 2 D=0]
} -returnCodes error -result {ancor: bench: row edge_row: sky130_fd_sc_hd__dfrtp_1/removal has no side state 'D=0'}

test bench-row-no-table {a library without the table of a fixed row fails before it simulates} -body {
  set text [string map {{cell ("c")} {cell ("sky130_fd_sc_hd__dfrtp_1")}} $table_cell]
  ancor::bench::run hot_low sky130_fd_sc_hd__dfrtp_1 [library_file $text] [file join [pwd] build test-bench-row] 1
} -returnCodes error -result "ancor: bench: row removal_after_reset_edge: [file join [pwd] build test-bench.lib] has no table of sky130_fd_sc_hd__dfrtp_1/removal"

cleanupTests
