# make corner: characterise CELLS at CORNER with JOBS sessions
lassign $argv corner jobs
set cells [lrange $argv 2 end]
set command "make lib (ancor::characterise $corner -jobs $jobs -cells {$cells})"
if {$corner eq "tt_025C_1v80"} {
  set command "make lib-reference (ancor::characterise $corner -jobs $jobs -cells {$cells})"
}
set written [ancor::characterise $corner -cells $cells -jobs $jobs -command $command]
if {[llength $written] != [llength $cells]} {
  ancor::warn "[expr {[llength $cells] - [llength $written]}] of [llength $cells] cells left out at $corner"
}
