# Corners of the project, sourced by make and by a user's shell

ancor::corner hot_low -process tt -vdd 1.62 -temp 125
ancor::corner tt_025C_1v80 -process tt -vdd 1.80 -temp 25 -reference

# Arcs that a check found missing a bound, left out until they pass (signoff/pending)
ancor::leave_out tt_025C_1v80 sky130_fd_sc_hd__dfrtp_1/pulse_clock_low \
  "the constraint bench found the table 9.4 ps above a fresh bisection at a CLK slew of 0.034 ns"
foreach corner {hot_low tt_025C_1v80} {
  ancor::leave_out $corner sky130_fd_sc_hd__dlclkp_2/pulse_clock_low \
    "after 4 levels its grid still misses a check point by 4.43 ps (hot_low) and 4.75 ps (tt_025C_1v80)"
}
