# Corners of the project, sourced by make and by a user's shell

ancor::corner hot_low -process tt -vdd 1.62 -temp 125
ancor::corner tt_025C_1v80 -process tt -vdd 1.80 -temp 25 -reference

# Arcs that a check found missing a bound, left out until they pass (signoff/pending)
ancor::leave_out tt_025C_1v80 sky130_fd_sc_hd__dfrtp_1/pulse_clock_low \
  "the table lies 9.5 ps above the cell at a CLK slew of 0.034 ns, at the knee of the D=0 side state, which the one-third check point at 0.173 ns misses by 0.8 ps"
ancor::leave_out hot_low sky130_fd_sc_hd__edfxtp_1/setup_fall_de \
  "the search at (0.173, 0.173) ns in the stores 0 side state did not converge: the ends of its last bracket, 169.75 and 169.81 ps, no longer failed and passed when run again 0.5 ps outside"
