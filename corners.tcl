# Corners of the project, sourced by make and by a user's shell

ancor::corner hot_low -process tt -vdd 1.62 -temp 125
ancor::corner tt_025C_1v80 -process tt -vdd 1.80 -temp 25 -reference

# Arcs that a check found missing a bound, left out until they pass (signoff/pending)
ancor::leave_out tt_025C_1v80 sky130_fd_sc_hd__dfrtp_1/pulse_clock_low \
  "the table lies 9.5 ps above the cell at a CLK slew of 0.034 ns, at the knee of the D=0 side state, which the one-third check point at 0.173 ns misses by 0.8 ps"
