# One constraint trial of ancor::deck at hot_low, run alone and judged as the planner
# judges it: {reference_passes trial_passes trial_figure}
proc deck_trial {cell arc slews state offset folder} {
  file delete -force $folder
  set options [list -slews $slews -offset $offset -out $folder]
  if {$state ne ""} {
    lappend options -state $state
  }
  ancor::deck hot_low $cell $arc {*}$options
  exec sh -c "cd $folder && ngspice -b deck.cir > deck.log 2>&1"
  set channel [open [file join $folder results.txt]]
  set lines [split [string trim [read $channel]] \n]
  close $channel

  # the side state's check
  foreach group [ancor::prepare_groups $cell [ancor::corner_info hot_low]] {
    if {[dict get $group name] eq $arc} {
      set check [dict get [ancor::deck::side_state $group $state] check]
    }
  }

  # reference, then the trial
  set vdd [dict get [ancor::corner_info hot_low] vdd]
  set results {}
  foreach run {0 1} {
    set line [lsearch -inline -regexp $lines "^C $run "]
    if {![regexp {figure=(\S+) final=(\S+)} $line -> figure final]} {
      error "no result of run $run in $folder"
    }
    lappend results [list $figure $final]
  }
  lassign [lindex $results 0] reference final
  set outcome [list [lindex [ancor::bisect::outcome $check $vdd "" $reference $final] 0]]
  if {[lindex $check 0] ne "capture"} {
    set reference ""
  }
  lassign [lindex $results 1] figure final
  lappend outcome [lindex [ancor::bisect::outcome $check $vdd $reference $figure $final] 0] $figure
  return $outcome
}
