# Wire bench against ngspice

namespace eval ancor::reduce {
  # error allowance: share or floor (s)
  variable allowance {0.05 2e-12}
  # flop inputs idle, Q open
  variable flop_ties {D 0 RESET_B vpwr SCE 0 SCD 0}
  variable flop_outputs {Q}
  variable bench_edges {rise fall}

  # runs, settle in Elmore delays
  variable bench_start 0.1e-9
  variable bench_step 1e-12
  variable bench_ramp_steps 200
  variable bench_settle 5
  variable bench_margin 0.1e-9
  variable bench_options "klu method=gear reltol=1e-4 chgtol=1e-16"
  # finished decks by SHA-1 of their text
  variable deck_cache [file join build cache decks]

  # playback, settle in time constants
  variable playback_step 0.05e-12
  variable playback_settle 20
  variable playback_options "reltol=1e-6 abstol=1e-15 vntol=1e-9"

  # clock gate held enabled
  variable driver_ties {GATE vpwr SCE 0}
  # CLK held high until the pin is within this share of VDD
  variable chain_settled 0.999
}

# Two-pole playback

# Node names in a deck
proc ancor::reduce::deck_node {tree node} {
  set net [dict get $tree net]
  if {[string match $net:* $node]} {
    set node n_[string range $node [string length $net:] end]
  }
  return [string tolower [string map {: _ / _} $node]]
}

# Playback deck, 50 % times out
proc ancor::reduce::playback_text {result rise} {
  variable playback_step
  variable playback_settle
  variable playback_options
  set model [dict get $result twopole]
  if {![dict get $model valid]} {
    error "ancor: [dict get $result net] has no two-pole model to play back: [dict get $model reason]"
  }
  set poles [dict get $model poles]
  set sections {}
  set slowest 0.0
  set index 0
  foreach pole $poles {
    set tau [expr {-1.0 / $pole}]
    set slowest [expr {max($slowest, $tau)}]
    lappend sections [ancor::deck::fill twopole pole [list INDEX [incr index] POLE [format %.9g $pole]\
                                                       TAU [format %.9g $tau] CAPACITANCE [format %.9g [expr {$tau / 1e3}]]]]
  }

  set sinks {}
  set measures {}
  set number 0
  foreach sink [dict get $result sinks] {
    set node s[incr number]
    set residues [dict get $model residues $sink]
    lappend sinks "* $sink"
    set from 0
    set index 0
    foreach residue $residues {
      incr index
      set to [expr {$index == [llength $residues] ? $node : "${node}_$index"}]
      lappend sinks [ancor::deck::fill twopole term [list NAME $node INDEX $index FROM $from TO $to\
                                                       RESIDUE [format %.12g $residue]]]
      set from $to
    }
    lappend measures [ancor::deck::fill twopole measure [list INDEX $number NODE $node SINK $sink]]
  }
  return [ancor::deck::fill twopole deck [list NET [dict get $result net] CORNER [dict get $result corner]\
            RISE [format %.9g $rise] POLES [join $sections \n] SINKS [join $sinks \n]\
            OPTIONS $playback_options STEP [format %.6g $playback_step]\
            STOP [format %.6g [expr {$rise + $playback_settle * $slowest}]] MEASURES [join $measures \n]]]\n
}

# Comparison

# Error over allowance
proc ancor::reduce::ratio {simulated predicted} {
  variable allowance
  foreach value [list $simulated $predicted] {
    if {[number $value] eq ""} {
      error "ancor: '$value' is not a delay"
    }
  }
  lassign $allowance share floor
  return [expr {abs($predicted - $simulated) / max($share * abs($simulated), $floor)}]
}

# Largest ratio, first of equals
proc ancor::reduce::worst {comparisons} {
  if {![llength $comparisons]} {
    error "ancor: no comparison to pick the worst from"
  }
  set worst {}
  foreach comparison $comparisons {
    set ratio [ratio [dict get $comparison simulated] [dict get $comparison predicted]]
    if {![llength $worst] || $ratio > [dict get $worst ratio]} {
      set worst [dict replace $comparison ratio $ratio]
    }
  }
  return $worst
}

# We round a signoff figure up, so that it never reads better than it is.
proc ancor::reduce::figure {ratio} {
  return [format %.3f [expr {ceil($ratio * 1000.0 - 1e-6) / 1000.0}]]
}

# Error histogram, 1 % bins
proc ancor::reduce::histogram {title errors} {
  if {![llength $errors]} {
    error "ancor: $title: no error to count"
  }
  foreach error $errors {
    if {[number $error] eq ""} {
      error "ancor: $title: '$error' is not an error value"
    }
  }
  set sorted [lsort -real $errors]
  set count [llength $sorted]
  set middle [expr {$count / 2}]
  if {$count % 2} {
    set median [lindex $sorted $middle]
  } else {
    set median [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
  }
  set worst [lindex $sorted 0]
  if {abs([lindex $sorted end]) > abs($worst)} {
    set worst [lindex $sorted end]
  }

  set bins [dict create]
  foreach error $sorted {
    set bin [expr {max(-100, min(99, int(floor($error))))}]
    dict incr bins $bin
  }
  set first [lindex [dict keys $bins] 0]
  set last [lindex [dict keys $bins] end]
  set largest [tcl::mathfunc::max {*}[dict values $bins]]
  set scale [expr {$largest > 60 ? 60.0 / $largest : 1.0}]
  set lines [list "$title: $count, median [format %.2f $median] %, worst [format %.2f $worst] %"]
  for {set bin $first} {$bin <= $last} {incr bin} {
    set number [expr {[dict exists $bins $bin] ? [dict get $bins $bin] : 0}]
    set bar [string repeat # [expr {int(ceil($number * $scale))}]]
    if {$bin == -100} {
      set label "     below -99 %"
    } elseif {$bin == 99} {
      set label "    from 99 % up"
    } else {
      set label [format "%4d %% to %4d %%" $bin [expr {$bin + 1}]]
    }
    lappend lines [format "  %s %5d %s" $label $number $bar]
  }
  return [dict create count $count median $median worst $worst bins $bins lines $lines]
}

# Decks and runs

# First, middle and last CLK slew
proc ancor::reduce::bench_slews {texts} {
  set axis [table_slews $texts sky130_fd_sc_hd__dlclkp_2 GCLK CLK combinational cell_rise]
  return [list [lindex $axis 0] [lindex $axis [expr {([llength $axis] - 1) / 2}]] [lindex $axis end]]
}

# Flop at SINK, inputs tied
proc ancor::reduce::flop_line {tree sink cell subcircuit} {
  variable flop_ties
  variable flop_outputs
  set instance [string tolower [lindex [split $sink :] 0]]
  set nodes [dict create VPWR vpwr [lindex [split $sink :] end] [deck_node $tree $sink]]
  foreach port [ancor::kit::ports $subcircuit] {
    if {[dict exists $nodes $port]} {
      continue
    }
    if {[dict exists $flop_ties $port]} {
      dict set nodes $port [dict get $flop_ties $port]
    } elseif {$port in $flop_outputs} {
      dict set nodes $port ${instance}_[string tolower $port]
    }
  }
  return [ancor::netlist::instance $instance $cell $subcircuit $nodes]
}

# Largest Elmore delay without pins
proc ancor::reduce::slowest_elmore {tree} {
  return [tcl::mathfunc::max 0.0 {*}[dict values [elmore $tree [moments $tree {}]]]]
}

# Wire resistors and capacitors
proc ancor::reduce::wire_lines {tree} {
  set wire {}
  set index 0
  foreach branch [dict get $tree branches] {
    lassign $branch node parent ohms
    lappend wire [ancor::deck::fill wire_bench resistor [list INDEX [incr index] FROM [deck_node $tree $parent]\
                                                           TO [deck_node $tree $node] OHMS [format %.9g $ohms]]]
  }
  set index 0
  dict for {node farads} [dict get $tree capacitance] {
    if {$farads > 0} {
      lappend wire [ancor::deck::fill wire_bench capacitor [list INDEX [incr index] NODE [deck_node $tree $node]\
                                                              FARADS [format %.9g $farads]]]
    }
  }
  return $wire
}

# Bench deck, a run a case
proc ancor::reduce::bench_text {tree corner cases} {
  variable bench_start
  variable bench_step
  variable bench_ramp_steps
  variable bench_settle
  variable bench_margin
  variable bench_options
  set vdd [dict get $corner vdd]
  set driver [deck_node $tree [dict get $tree driver]]

  set wire [wire_lines $tree]

  set flops {}
  set subcircuits [dict create]
  set saved [list $driver]
  set measures {}
  set number 0
  foreach sink [dict get $tree sinks] {
    set cell [dict get $tree cells $sink]
    if {![dict exists $subcircuits $cell]} {
      dict set subcircuits $cell [ancor::netlist::cell $cell [dict get $corner kit]]
    }
    lappend flops [flop_line $tree $sink $cell [dict get $subcircuits $cell]]
    lappend saved [deck_node $tree $sink]
    lappend measures [list INDEX [incr number] DRIVER $driver NODE [deck_node $tree $sink] SINK $sink\
                        HALF [format %.6g [expr {$vdd / 2.0}]]]
  }

  set slowest [slowest_elmore $tree]
  set runs {}
  set run 0
  foreach case $cases {
    lassign $case slew edge
    set ramp [ancor::session::ramp $slew]
    set end [expr {$bench_start + $ramp}]
    lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] from to
    incr run
    set lines [lmap values $measures {ancor::deck::fill wire_bench measure [dict replace $values RUN $run EDGE $edge]}]
    lappend runs [ancor::deck::fill wire_bench run [list RUN $run EDGE $edge SLEW [format %.6g [expr {$slew * 1e9}]]\
                    RAMP [format %.6g $ramp] START [format %.9g $bench_start] END [format %.9g $end] FROM $from TO $to\
                    STEP [format %.6g [expr {max($bench_step, $ramp / $bench_ramp_steps)}]]\
                    STOP [format %.6g [expr {$end + $bench_settle * $slowest + $bench_margin}]]\
                    MEASURES [join $lines \n]]]
  }
  set ramp [ancor::session::ramp [lindex $cases 0 0]]
  return [ancor::deck::fill wire_bench deck [list NET [dict get $tree net] CORNER [dict get $corner name]\
            MODELS [join [ancor::netlist::models $corner] \n] OPTIONS $bench_options VDD $vdd DRIVER $driver\
            START [format %.9g $bench_start] END [format %.9g [expr {$bench_start + $ramp}]]\
            WIRE [join $wire \n] FLOPS [join $flops \n] SUBCIRCUITS [join [dict values $subcircuits] \n]\
            SAVED [join $saved] RUNS [join $runs \n]]]\n
}

# ngspice runs, JOBS at once
proc ancor::reduce::run_decks {folders jobs} {
  variable running
  variable ended
  set time_command [auto_execok /usr/bin/time]
  if {$time_command eq ""} {
    error "ancor: /usr/bin/time is missing (Debian package time)"
  }
  set ngspice [auto_execok $ancor::session::ngspice]
  if {$ngspice eq ""} {
    error "ancor: ngspice ($ancor::session::ngspice) is not on PATH"
  }
  set ::env(OMP_NUM_THREADS) 1
  set here [pwd]
  set outcomes [dict create]
  set waiting {}
  foreach folder $folders {
    if {[cached_deck $folder]} {
      dict set outcomes $folder [dict create status ok cpu "" cached 1]
    } else {
      lappend waiting $folder
    }
  }
  set active 0
  array unset running
  while {[llength $waiting] || $active} {
    while {[llength $waiting] && $active < $jobs} {
      set waiting [lassign $waiting folder]
      ancor::session::write_file [file join $folder .spiceinit] $ancor::session::spiceinit
      cd $folder
      set status [catch {open "|[list {*}$time_command -f {%U %S %e} -o cpu.txt {*}$ngspice -b deck.cir]\
                           < /dev/null 2>@1" r} channel]
      cd $here
      if {$status} {
        error "ancor: $folder: ngspice did not start: $channel"
      }
      set running($channel) [list $folder [open [file join $folder deck.log] w]]
      chan configure $channel -blocking 0
      chan event $channel readable [list ancor::reduce::deck_output $channel]
      incr active
    }
    vwait ::ancor::reduce::ended
    lassign $ended folder status
    incr active -1
    set cpu ""
    if {[file readable [file join $folder cpu.txt]]} {
      lassign [file_text [file join $folder cpu.txt]] user system
      if {[number $user] ne "" && [number $system] ne ""} {
        set cpu [expr {$user + $system}]
      }
    }
    dict set outcomes $folder [dict create status $status cpu $cpu cached 0]
    if {$status eq "ok"} {
      cache_deck $folder
    }
  }
  return $outcomes
}

# The decks inline their subcircuits and include the kit's models by fixed paths, so
# the key does not move with the project's folder.
proc ancor::reduce::deck_key {folder} {
  return [ancor::digest [list [file_text [file join $folder deck.cir]] $ancor::session::spiceinit]]
}

# Results of a deck run before
proc ancor::reduce::cached_deck {folder} {
  variable deck_cache
  set stored [file join $deck_cache [deck_key $folder]]
  if {![file readable [file join $stored results.txt]]} {
    return 0
  }
  file copy -force [file join $stored results.txt] $folder
  ancor::session::write_file [file join $folder deck.log] "results from $stored\n"
  return 1
}

proc ancor::reduce::cache_deck {folder} {
  variable deck_cache
  if {![file readable [file join $folder results.txt]]} {
    return
  }
  set stored [file join $deck_cache [deck_key $folder]]
  file mkdir $stored
  file copy -force [file join $folder results.txt] $stored
}

proc ancor::reduce::deck_output {channel} {
  variable running
  variable ended
  lassign $running($channel) folder log
  puts -nonewline $log [read $channel]
  if {[eof $channel]} {
    chan configure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message]} {
      set status $message
    }
    close $log
    unset running($channel)
    set ended [list $folder $status]
  }
}

# Lines R RUN SINK SECONDS, and S RUN PIN VOLTS once for each run of STARTS (run ->
# pin): a list {delays levels}, delays run -> sink -> s and levels run -> V
proc ancor::reduce::run_results {path runs sinks starts} {
  if {![file readable $path]} {
    error "ancor: no results $path"
  }
  set values [dict create]
  set levels [dict create]
  set number 0
  foreach line [split [file_text $path] \n] {
    incr number
    set words [regexp -all -inline {\S+} $line]
    if {![llength $words]} {
      continue
    }
    lassign $words kind run sink value
    if {[llength $words] != 4 || $kind ni {R S} || ![string is integer -strict $run] || $run < 1 || $run > $runs
        || ($kind eq "R" && $sink ni $sinks)
        || ($kind eq "S" && !([dict exists $starts $run] && [dict get $starts $run] eq $sink))} {
      error "ancor: $path:$number: unread line '$line'"
    }
    if {$kind eq "S"} {
      if {[number $value] eq ""} {
        error "ancor: $path:$number: run $run, pin $sink: '$value' is no voltage"
      }
      if {[dict exists $levels $run]} {
        error "ancor: $path:$number: run $run, pin $sink a second time"
      }
      dict set levels $run [expr {double($value)}]
      continue
    }
    if {[number $value] eq "" || $value <= 0} {
      error "ancor: $path:$number: run $run, sink $sink: '$value' is no time"
    }
    if {[dict exists $values $run $sink]} {
      error "ancor: $path:$number: run $run, sink $sink a second time"
    }
    dict set values $run $sink [expr {double($value)}]
  }
  for {set run 1} {$run <= $runs} {incr run} {
    foreach sink $sinks {
      if {![dict exists $values $run $sink]} {
        error "ancor: $path: run $run gave no value for sink $sink"
      }
    }
  }
  dict for {run pin} $starts {
    if {![dict exists $levels $run]} {
      error "ancor: $path: run $run gave no level of pin $pin when CLK falls"
    }
  }
  return [list $values $levels]
}

# Lines R RUN SINK SECONDS
proc ancor::reduce::deck_results {path runs sinks} {
  return [lindex [run_results $path $runs $sinks {}] 0]
}

# A deck that ngspice failed fails with its log
proc ancor::reduce::deck_status {folder outcome} {
  set status [dict get $outcome status]
  if {$status ne "ok"} {
    set lines {}
    set log [file join $folder deck.log]
    if {[file readable $log]} {
      foreach line [split [file_text $log] \n] {
        if {[regexp -nocase {error|fail} $line] && [llength $lines] < 5} {
          lappend lines [string trim $line]
        }
      }
    }
    error "ancor: $folder: ngspice failed ($status)[expr {[llength $lines] ? ": [join $lines {; }]" : ""}]"
  }
}

# Delays of a deck that ran
proc ancor::reduce::deck_delays {folder outcome runs sinks} {
  deck_status $folder $outcome
  return [deck_results [file join $folder results.txt] $runs $sinks]
}

# Every slew with every edge
proc ancor::reduce::bench_cases {slews} {
  variable bench_edges
  set cases {}
  foreach slew $slews {
    foreach edge $bench_edges {
      lappend cases [list $slew $edge]
    }
  }
  return $cases
}

# PATH reduced at every slew
proc ancor::reduce::bench_reductions {path models key slews corner_name libraries receivers folder} {
  set results [dict create]
  set index 0
  foreach slew $slews {
    dict set results $slew [::ancor::reduce $path -model $models -corner $corner_name -lib $libraries $key $slew\
                              -receivers $receivers -out [file join $folder spef slew[incr index]]]
  }
  return $results
}

# Delays, CPU seconds added up
proc ancor::reduce::bench_delays {folder outcome runs names cpuVar} {
  upvar 1 $cpuVar cpu
  set delays [deck_delays $folder $outcome $runs $names]
  if {[dict get $outcome cpu] ne ""} {
    set cpu [expr {$cpu + [dict get $outcome cpu]}]
  }
  return $delays
}

# Reduce, write and run every tree
proc ancor::reduce::run_bench {deck models key trees slews corner_name libraries receivers folder jobs {deck_args {}}} {
  set corner [ancor::corner_info $corner_name]
  set cases [bench_cases $slews]
  file delete -force $folder
  file mkdir $folder
  set nets {}
  set folders {}
  foreach path $trees {
    set results [bench_reductions $path $models $key $slews $corner_name $libraries $receivers $folder]
    set first [dict get $results [lindex $slews 0]]
    set deck_folder [file join $folder [dict get $first net]]
    file mkdir $deck_folder
    set tree [read_tree [dict get $first full] "" "" 1]
    ancor::session::write_file [file join $deck_folder deck.cir] [$deck $tree $corner $cases {*}$deck_args]
    lappend nets $results
    lappend folders $deck_folder
  }
  return [list $nets $folders [run_decks $folders $jobs]]
}

# Models against ngspice, every sink
proc ancor::reduce::wire_bench {corner_name trees libraries receivers folder jobs} {
  set slews [bench_slews [library_texts $libraries]]
  set cases [bench_cases $slews]
  lassign [run_bench bench_text {elmore twopole} -slew $trees $slews $corner_name $libraries $receivers $folder $jobs]\
    nets folders outcomes
  set cpu 0.0
  set comparisons {elmore {} twopole {}}
  set invalid {}
  foreach results $nets deck_folder $folders {
    set first [dict get $results [lindex $slews 0]]
    set sinks [dict get $first sinks]
    set net [dict get $first net]
    set delays [bench_delays $deck_folder [dict get $outcomes $deck_folder] [llength $cases] $sinks cpu]
    set run 0
    foreach case $cases {
      lassign $case slew edge
      incr run
      set ramp [ancor::session::ramp $slew]
      set model [dict get $results $slew edges $edge]
      if {![dict get $model valid]} {
        lappend invalid [list $net [dict get $model reason]]
        continue
      }
      set twopole [dict get $model twopole]
      foreach sink $sinks {
        set case [dict create tree $net sink $sink slew $slew edge $edge simulated [dict get $delays $run $sink]]
        dict lappend comparisons elmore [dict replace $case predicted [dict get $model elmore $sink]]
        set time [crossing [dict get $twopole poles] [dict get $twopole residues $sink] $ramp]
        dict lappend comparisons twopole [dict replace $case predicted [expr {$time - $ramp / 2.0}]]
      }
    }
  }
  set nets_invalid [lsort -unique -index 0 $invalid]
  return [dict create slews $slews comparisons $comparisons invalid $nets_invalid cpu $cpu]
}

# Report, signoff figures last
proc ancor::reduce::bench_report {summary} {
  set lines {}
  set figures {}
  foreach model {twopole elmore} {
    set worst [worst [dict get $summary comparisons $model]]
    lappend lines [format "%s worst: %s %s, %s at a %.4g ns slew, ngspice %.3f ps, model %.3f ps, ratio %.4f" \
                     $model [dict get $worst tree] [dict get $worst sink] [dict get $worst edge]\
                     [expr {[dict get $worst slew] * 1e9}] \
                     [expr {[dict get $worst simulated] * 1e12}] [expr {[dict get $worst predicted] * 1e12}] \
                     [dict get $worst ratio]]
    lappend figures "${model}_worst_ratio = [figure [dict get $worst ratio]]"
  }
  set trees [dict create]
  foreach comparison [dict get $summary comparisons twopole] {
    dict lappend trees [dict get $comparison tree] $comparison
  }
  dict for {tree comparisons} $trees {
    set worst [worst $comparisons]
    lappend lines [format "  %s: two-pole worst %.4f, %s %s at %.4g ns" $tree [dict get $worst ratio]\
                     [dict get $worst sink] [dict get $worst edge] [expr {[dict get $worst slew] * 1e9}]]
  }
  foreach net [dict get $summary invalid] {
    lappend lines "invalid net [lindex $net 0]: [lindex $net 1]"
  }
  set errors [lmap comparison [dict get $summary comparisons elmore] {
    expr {100.0 * ([dict get $comparison predicted] / [dict get $comparison simulated] - 1.0)}
  }]
  lappend lines {*}[dict get [histogram "elmore error against ngspice (%), sinks at every slew" $errors] lines]
  lappend lines "ngspice CPU [format %.1f [dict get $summary cpu]] s"
  lappend figures "invalid_nets = [llength [dict get $summary invalid]]"
  return [concat $lines $figures]
}

# Whole chain

# Wire and pins (F), each pin its largest rising charge to the threshold in the
# receiver table, so that the hold covers every slew
proc ancor::reduce::net_total {tree receivers} {
  set total 0.0
  foreach farads [dict values [dict get $tree capacitance]] {
    set total [expr {$total + $farads}]
  }
  foreach sink [dict get $tree sinks] {
    set cell [dict get $tree cells $sink]
    set pin [lindex [split $sink :] end]
    if {![dict exists $receivers $cell $pin rise]} {
      error "ancor: the receiver table has no $cell $pin rise"
    }
    set charges [lmap curve [dict values [dict get $receivers $cell $pin rise]] {lindex $curve end}]
    set total [expr {$total + [tcl::mathfunc::max {*}$charges]}]
  }
  return $total
}

# CLK held high after its rising ramp, at a SLEW: the driver's time to the settled
# level of the rising TABLE at the net's total, a decade further down its tail so
# that the check at that level has room, then the wire's settle
proc ancor::reduce::fall_hold {tree table receivers slew} {
  variable bench_settle
  variable bench_margin
  variable chain_settled
  set total [net_total $tree $receivers]
  set tail [tail_constant $table $slew [dict create near $total ohms 0.0 far 0.0]]
  set driver [expr {[level_time $table $slew $total $chain_settled] + log(10.0) * $tail}]
  return [expr {$driver + $bench_settle * [slowest_elmore $tree] + $bench_margin}]
}

# Clock gate, wire and flops. TEXTS are the libraries' texts, RECEIVERS the receiver
# table.
proc ancor::reduce::chain_text {tree corner cases texts receivers} {
  variable bench_start
  variable bench_step
  variable bench_ramp_steps
  variable bench_options
  variable driver_ties
  variable driver_input
  set vdd [dict get $corner vdd]
  set kit [dict get $corner kit]
  set driver_pin [dict get $tree driver]
  set driver_cell [dict get $tree driver_cell]
  set subcircuits [dict create $driver_cell [ancor::netlist::cell $driver_cell $kit]]
  set nodes [dict create VPWR vpwr CLK clk [lindex [split $driver_pin :] end] [deck_node $tree $driver_pin]]
  foreach port [ancor::kit::ports [dict get $subcircuits $driver_cell]] {
    if {[dict exists $nodes $port] || $port in {VPB VGND VNB}} {
      continue
    }
    if {![dict exists $driver_ties $port]} {
      error "ancor: $driver_cell port $port has no tie in the chain bench"
    }
    dict set nodes $port [dict get $driver_ties $port]
  }
  set driver [ancor::netlist::instance [string tolower [lindex [split $driver_pin :] 0]] $driver_cell\
                [dict get $subcircuits $driver_cell] $nodes]

  set flops {}
  set saved [list [deck_node $tree $driver_pin]]
  set targets [list $driver_pin [deck_node $tree $driver_pin]]
  foreach sink [dict get $tree sinks] {
    set cell [dict get $tree cells $sink]
    if {![dict exists $subcircuits $cell]} {
      dict set subcircuits $cell [ancor::netlist::cell $cell $kit]
    }
    lappend flops [flop_line $tree $sink $cell [dict get $subcircuits $cell]]
    lappend saved [deck_node $tree $sink]
    lappend targets $sink [deck_node $tree $sink]
  }

  set table [driver_waveforms $texts $driver_cell [lindex [split $driver_pin :] end] $driver_input rise]
  set runs {}
  set run 0
  foreach case $cases {
    lassign $case slew edge
    set hold [fall_hold $tree $table $receivers $slew]
    set ramp [ancor::session::ramp $slew]
    set end [expr {$bench_start + $ramp}]
    set pwl [list 0 0 $bench_start 0 $end $vdd]
    set last $end
    incr run
    set measures {}
    if {$edge eq "fall"} {
      set fall [expr {$end + $hold}]
      set last [expr {$fall + $ramp}]
      lappend pwl $fall $vdd $last 0
      lappend measures [ancor::deck::fill chain_bench start\
                          [list RUN $run NODE [deck_node $tree $driver_pin] FALL [format %.9g $fall] NAME $driver_pin]]
    }
    set index 0
    foreach {name node} $targets {
      lappend measures [ancor::deck::fill chain_bench measure [list INDEX [incr index] HALF [format %.6g [expr {$vdd / 2.0}]]\
                          EDGE $edge NODE $node RUN $run NAME $name]]
    }
    lappend runs [ancor::deck::fill chain_bench run [list RUN $run EDGE $edge SLEW [format %.6g [expr {$slew * 1e9}]]\
                    RAMP [format %.6g $ramp] PWL [join [lmap value $pwl {format %.9g $value}]]\
                    STEP [format %.6g [expr {max($bench_step, $ramp / $bench_ramp_steps)}]]\
                    STOP [format %.6g [expr {$last + $hold}]] MEASURES [join $measures \n]]]
  }
  set ramp [ancor::session::ramp [lindex $cases 0 0]]
  return [ancor::deck::fill chain_bench deck [list NET [dict get $tree net] CORNER [dict get $corner name]\
            MODELS [join [ancor::netlist::models $corner] \n] OPTIONS $bench_options VDD $vdd\
            START [format %.9g $bench_start] END [format %.9g [expr {$bench_start + $ramp}]]\
            DRIVER $driver WIRE [join [wire_lines $tree] \n] FLOPS [join $flops \n]\
            SUBCIRCUITS [join [dict values $subcircuits] \n] SAVED [join $saved] RUNS [join $runs \n]]]\n
}

# Delays of a chain deck, CPU seconds added up. A falling run whose pin had not
# settled when CLK fell times the edge from a wrong level, so it fails the bench.
proc ancor::reduce::chain_delays {folder outcome net driver sinks cases vdd cpuVar} {
  variable chain_settled
  upvar 1 $cpuVar cpu
  deck_status $folder $outcome
  set starts [dict create]
  set run 0
  foreach case $cases {
    incr run
    if {[lindex $case 1] eq "fall"} {
      dict set starts $run $driver
    }
  }
  lassign [run_results [file join $folder results.txt] [llength $cases] [concat [list $driver] $sinks] $starts]\
    delays levels
  set unsettled {}
  dict for {run volts} $levels {
    if {abs($vdd - $volts) > (1.0 - $chain_settled) * $vdd} {
      lassign [lindex $cases $run-1] slew edge
      lappend unsettled [format "run %d, %s at a %.4g ns CLK slew, %s at %.4f V" $run $edge [expr {$slew * 1e9}]\
                           $driver $volts]
    }
  }
  if {[llength $unsettled]} {
    error [format "ancor: %s: CLK falls before the pin is within %.3g %% of %.4g V: %s" $net\
             [expr {(1.0 - $chain_settled) * 100.0}] $vdd [join $unsettled {; }]]
  }
  if {[dict get $outcome cpu] ne ""} {
    set cpu [expr {$cpu + [dict get $outcome cpu]}]
  }
  return $delays
}

# We time from the reduced SPEF as written and read back, so the writer is under
# test too.
proc ancor::reduce::chain_bench {corner_name trees libraries receivers folder jobs} {
  variable driver_input
  set texts [library_texts $libraries]
  set slews [bench_slews $texts]
  set levels [ancor::session::thresholds]
  set cases [bench_cases $slews]
  set vdd [dict get [ancor::corner_info $corner_name] vdd]
  lassign [run_bench chain_text {elmore twopole pi} -input_slew $trees $slews $corner_name $libraries $receivers\
             $folder $jobs [list $texts [ancor::receiver::read_table $receivers]]] nets folders outcomes
  set cpu 0.0
  set comparisons {pi {} sink {} elmore {}}
  set invalid {}
  set tables [dict create]
  foreach results $nets deck_folder $folders {
    set first [dict get $results [lindex $slews 0]]
    set net [dict get $first net]
    set driver [dict get $first driver]
    set sinks [dict get $first sinks]
    set delays [chain_delays $deck_folder [dict get $outcomes $deck_folder] $net $driver $sinks $cases $vdd cpu]
    set run 0
    foreach case $cases {
      lassign $case slew edge
      incr run
      set result [dict get $results $slew]
      if {![dict get $result valid]} {
        lappend invalid [list $net [dict get $result reason]]
        continue
      }
      set reduced [read_reduced [dict get $result spef $edge] $sinks]
      set cell [dict get $reduced cell]
      if {![dict exists $tables $cell $edge]} {
        dict set tables $cell $edge [driver_waveforms $texts $cell [lindex [split $driver :] end] $driver_input $edge]
      }
      set loads [dict map {sink load} [dict get $reduced loads] {lrange $load 1 2}]
      set timing [predict [dict get $tables $cell $edge] [dict get $reduced pi] $loads $slew $levels]
      if {![dict get $timing valid]} {
        lappend invalid [list $net "from [dict get $result spef $edge]: [dict get $timing reason]"]
        continue
      }
      set base [dict create tree $net slew $slew edge $edge]
      dict lappend comparisons pi [dict replace $base sink $driver simulated [dict get $delays $run $driver]\
                                     predicted [dict get $timing delay]]
      foreach sink $sinks {
        set case [dict replace $base sink $sink simulated [dict get $delays $run $sink]]
        dict lappend comparisons sink [dict replace $case predicted [dict get $timing sinks $sink delay]]
        dict lappend comparisons elmore [dict replace $case predicted\
                                           [expr {[dict get $timing delay] + [lindex [dict get $reduced loads $sink] 0]}]]
      }
    }
  }
  return [dict create slews $slews comparisons $comparisons invalid [lsort -unique -index 0 $invalid] cpu $cpu]
}

# Chain report, figures last
proc ancor::reduce::chain_report {summary} {
  set lines {}
  set figures {}
  foreach {model title figure} {pi "pi and Ceff driver" chain_pi_worst_ratio sink "two-pole sink" chain_sink_worst_ratio
                                 elmore "Elmore chain" chain_elmore_worst_ratio} {
    set comparisons [dict get $summary comparisons $model]
    if {![llength $comparisons]} {
      lappend lines "$title: no comparison, every net invalid"
      continue
    }
    set worst [worst $comparisons]
    lappend lines [format "%s worst: %s %s, %s at a %.4g ns CLK slew, ngspice %.3f ps, model %.3f ps, ratio %.4f"\
                     $title [dict get $worst tree] [dict get $worst sink] [dict get $worst edge]\
                     [expr {[dict get $worst slew] * 1e9}] [expr {[dict get $worst simulated] * 1e12}]\
                     [expr {[dict get $worst predicted] * 1e12}] [dict get $worst ratio]]
    lappend figures "$figure = [figure [dict get $worst ratio]]"
  }
  foreach model {pi sink} {
    set trees [dict create]
    foreach comparison [dict get $summary comparisons $model] {
      dict lappend trees [dict get $comparison tree] $comparison
    }
    dict for {tree comparisons} $trees {
      set worst [worst $comparisons]
      lappend lines [format "  %s: %s worst %.4f, %s %s at %.4g ns" $tree $model [dict get $worst ratio]\
                       [dict get $worst sink] [dict get $worst edge] [expr {[dict get $worst slew] * 1e9}]]
    }
  }
  foreach net [dict get $summary invalid] {
    lappend lines "invalid net [lindex $net 0]: [lindex $net 1]"
  }
  set errors [lmap comparison [dict get $summary comparisons elmore] {
    expr {100.0 * ([dict get $comparison predicted] / [dict get $comparison simulated] - 1.0)}
  }]
  if {[llength $errors]} {
    lappend lines {*}[dict get [histogram "Elmore chain error against ngspice (%), sinks at every CLK slew" $errors] lines]
  }
  lappend lines "ngspice CPU [format %.1f [dict get $summary cpu]] s"
  lappend figures "chain_invalid_nets = [llength [dict get $summary invalid]]"
  return [concat $lines $figures]
}
