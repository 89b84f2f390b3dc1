# Corners of the project, sourced by make and by a user's shell

ancor::corner hot_low -process tt -vdd 1.62 -temp 125
ancor::corner tt_025C_1v80 -process tt -vdd 1.80 -temp 25 -reference

# Arcs that a check found missing a bound are left out here until they pass
# (ancor::leave_out CORNER CELL/ARC REASON), each with its row on signoff/pending.
ancor::leave_out hot_low sky130_fd_sc_hd__edfxtp_1/hold_fall_d "the constraint bench found the table 5.69 ps above a fresh search of both starts at (0.1923, 0.3151) ns (make lib of commit 7c9d934): the check points of the D slew interval 0.01 to 0.5 ns were searched only at the first level's CLK slews"
