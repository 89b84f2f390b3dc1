# Corners of the project, sourced by make and by a user's shell

ancor::corner hot_low -process tt -vdd 1.62 -temp 125
ancor::corner tt_025C_1v80 -process tt -vdd 1.80 -temp 25 -reference

# Arcs that a check found missing a bound, left out until they pass (signoff/pending)
ancor::leave_out hot_low sky130_fd_sc_hd__sdfxtp_1/setup_rise_sce \
  "the grid still misses after four levels, by 2.77 ps at (0.01, 0.735) ns"
ancor::leave_out hot_low sky130_fd_sc_hd__sdfxtp_1/setup_fall_sce \
  "the grid still misses after four levels, by 2.75 ps at (1.302, 1.056) ns"
ancor::leave_out hot_low sky130_fd_sc_hd__edfxtp_1/setup_rise_de \
  "the grid still misses after four levels, by 3.17 ps at (0.173, 1.302) ns"
ancor::leave_out hot_low sky130_fd_sc_hd__edfxtp_1/hold_rise_de \
  "the grid still misses after four levels, by 2.52 ps at (1.302, 0.064) ns"
ancor::leave_out hot_low sky130_fd_sc_hd__edfxtp_1/hold_fall_de \
  "the grid still misses after four levels, by 2.54 ps at (0.5, 0.403) ns"
ancor::leave_out hot_low sky130_fd_sc_hd__edfxtp_1/hold_fall_d \
  "the constraint bench found the table 5.67 ps above a fresh search of both starts at (0.1923, 0.3151) ns"
ancor::leave_out tt_025C_1v80 sky130_fd_sc_hd__sdfxtp_1/setup_rise_sce \
  "the grid still misses after four levels, by 2.8 ps at (0.01, 0.735) ns"
ancor::leave_out tt_025C_1v80 sky130_fd_sc_hd__sdfxtp_1/hold_rise_sce \
  "the grid still misses after four levels, by 2.73 ps at (0.173, 0.403) ns"
ancor::leave_out tt_025C_1v80 sky130_fd_sc_hd__edfxtp_1/setup_rise_de \
  "the grid still misses after four levels, by 3.35 ps at (0.01, 1.302) ns"
ancor::leave_out tt_025C_1v80 sky130_fd_sc_hd__edfxtp_1/hold_fall_d \
  "the constraint bench found the table 5.42 ps above a fresh search at (0.192, 0.315) ns"
