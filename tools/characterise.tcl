# make corner: characterise CELLS at CORNER with JOBS sessions; "cached" as JOBS
# writes the Liberty from the result cache and simulates nothing
lassign $argv corner jobs
set cells [lrange $argv 2 end]
set options {}
if {$jobs eq "cached"} {
  set jobs 1
  set options -cache_only
}
set command "make lib (ancor::characterise $corner -jobs $jobs -cells {$cells})"
if {$corner eq "tt_025C_1v80"} {
  set command "make lib-reference (ancor::characterise $corner -jobs $jobs -cells {$cells})"
}
set written [ancor::characterise $corner -cells $cells -jobs $jobs -command $command {*}$options]
if {[llength $written] != [llength $cells]} {
  ancor::warn "[expr {[llength $cells] - [llength $written]}] of [llength $cells] cells left out at $corner"
}
