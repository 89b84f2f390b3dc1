# make corner: merge the cell files of CORNER into one library
lassign $argv corner
puts [ancor::liberty::merge [file join build lib $corner] $corner]
