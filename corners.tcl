# Corners of the project, sourced by make and by a user's shell

ancor::corner hot_low -process tt -vdd 1.62 -temp 125
ancor::corner tt_025C_1v80 -process tt -vdd 1.80 -temp 25 -reference

# Arcs that a check found missing a bound, left out until they pass (signoff/pending)
ancor::leave_out tt_025C_1v80 sky130_fd_sc_hd__dfrtp_1/pulse_clock_low \
  "the table lies 9.5 ps above the cell at a CLK slew of 0.034 ns, at the knee of the D=0 side state, which the one-third check point at 0.173 ns misses by 0.8 ps"
ancor::leave_out hot_low sky130_fd_sc_hd__edfxtp_1/setup_fall_de \
  "the search at (0.173, 0.173) ns in the stores 0 side state did not converge: the ends of its last bracket, 169.75 and 169.81 ps, no longer failed and passed when run again 0.5 ps outside"
ancor::leave_out hot_low sky130_fd_sc_hd__sdfxtp_1/setup_rise_sce \
  "the grid still misses after four levels, by 3.2 ps at (0.01, 0.735) ns, between grid lines where stores 0 (the larger at 0.5 ns) gives way to stores 1 (the larger at 0.833 ns)"
ancor::leave_out hot_low sky130_fd_sc_hd__sdfxtp_1/hold_rise_sce \
  "the grid still misses after four levels, by 3.0 ps at (0.064, 0.403) ns"
ancor::leave_out tt_025C_1v80 sky130_fd_sc_hd__sdfxtp_1/hold_rise_sce \
  "the grid still misses after four levels, by 3.54 ps at (0.173, 0.403) ns"
ancor::leave_out tt_025C_1v80 sky130_fd_sc_hd__sdfxtp_1/hold_fall_sce \
  "the grid still misses after four levels, by 3.44 ps at (0.833, 1.302) ns"
ancor::leave_out tt_025C_1v80 sky130_fd_sc_hd__edfxtp_1/setup_rise_de \
  "the grid still misses after four levels, by 3.07 ps at (0.01, 1.302) ns"
ancor::leave_out hot_low sky130_fd_sc_hd__edfxtp_1/setup_rise_de \
  "the grid still misses after four levels, by 3.52 ps at (0.173, 1.302) ns"
ancor::leave_out hot_low sky130_fd_sc_hd__sdfxtp_1/pulse_clock_high \
  "the constraint bench found the table 6.19 ps above a fresh search at a CLK slew of 0.039 ns and 5.86 ps below one at 0.292 ns"
ancor::leave_out hot_low sky130_fd_sc_hd__edfxtp_1/hold_fall_d \
  "the constraint bench found the table 5.62 ps above a fresh search at (0.192, 0.315) ns"
ancor::leave_out tt_025C_1v80 sky130_fd_sc_hd__edfxtp_1/hold_fall_d \
  "the constraint bench found the table 5.84 ps above a fresh search at (0.192, 0.315) ns"
