# make corner: characterise CELLS at CORNER with JOBS sessions; "cached" as JOBS
# writes the Liberty from the result cache and simulates nothing. ARCS, when set in the
# environment, keeps only the named arcs (the CI sample).
lassign $argv corner jobs
set cells [lrange $argv 2 end]
set options {}
set sample [expr {[info exists env(ARCS)] && $env(ARCS) ne ""}]
if {$sample} {
  lappend options -arcs $env(ARCS)
}
if {$jobs eq "cached"} {
  set jobs 1
  lappend options -cache_only
}
set target [expr {$corner eq "tt_025C_1v80" ? "make lib-reference" : "make lib"}]
set command "$target (ancor::characterise $corner -cells {$cells})"
if {$sample} {
  # the arc patterns hold "*/", which would end the Liberty comment that names the command
  set command "make sample (ancor::characterise $corner -cells {$cells} -arcs SAMPLE_ARCS of the Makefile)"
}
set written [ancor::characterise $corner -cells $cells -jobs $jobs -command $command {*}$options]
if {[llength $written] != [llength $cells]} {
  ancor::warn "[expr {[llength $cells] - [llength $written]}] of [llength $cells] cells left out at $corner"
}
