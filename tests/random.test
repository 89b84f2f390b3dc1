package require tcltest
namespace import -force tcltest::*

# A stand-in dfrtp_1 whose Q is 0 or 1 at random every 0.2 ns, so that its trials pass
# and fail at random: no point can converge, and the arc must be left out and named.
test random-cell-left-out {a table whose trials pass and fail at random is left out and named} -setup {
  set folder [file join [pwd] build test-random]
  file delete -force $folder
  rename ancor::netlist::cell saved_cell
  proc ancor::netlist::cell {name kit} {
    return ".subckt $name CLK D RESET_B VGND VNB VPB VPWR Q
vrandom random VGND dc 0 trrandom(1 0.2n 0 1)
bq Q VGND v = v(VPWR) * u(v(random))
.ends"
  }
} -body {
  set corner [ancor::corner_info hot_low]
  foreach group [ancor::prepare_groups sky130_fd_sc_hd__dfrtp_1 $corner] {
    if {[dict get $group name] eq "setup_rise"} {
      break
    }
  }
  set jobs {}
  foreach point {{0.01 0.01} {0.5 0.5} {1.5 0.01} {0.01 1.5}} {
    lappend jobs [list $point 100e-12]
  }
  dict set group bench_jobs $jobs
  set session [ancor::session::create random $folder $corner [list $group]]
  set state [lindex [ancor::session::run_all [list $session]] 0]
  set result [dict get $state groups [dict get $group id]]
  # the reference trial fails at random as often as the search does
  list [dict get $result status] [regexp {^lane l[12]: (point \(\S+\) did not converge|the reference trial at \(\S+\), .* fails$)} \
                                    [dict get $result reason]]
} -cleanup {
  rename ancor::netlist::cell {}
  rename saved_cell ancor::netlist::cell
} -result {failed 1}

cleanupTests
