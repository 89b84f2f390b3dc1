# Corners of the project, sourced by make and by a user's shell

ancor::corner hot_low -process tt -vdd 1.62 -temp 125
ancor::corner tt_025C_1v80 -process tt -vdd 1.80 -temp 25 -reference

# Arcs that a check found missing a bound are left out here until they pass
# (ancor::leave_out CORNER CELL/ARC REASON), each with its row on signoff/pending.
