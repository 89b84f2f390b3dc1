# bin/ancor tests/deck_point.tcl CELL ARC FOLDER: the arc's first grid point at hot_low as a standalone deck
lassign $argv cell arc folder
ancor::deck hot_low $cell $arc -out $folder
