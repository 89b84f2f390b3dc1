# Constraint bench: fresh bisections at unseen slew pairs against the written tables

namespace eval ancor::bench {
  variable seed 20261219
  variable points_per_table 4
  variable bound_ps 5.0
  # a drawn point keeps this share of an interval away from index and check points
  variable clearance 0.03
  variable kinds {setup_rising setup hold_rising hold setup_falling setup hold_falling hold
                  recovery_rising recovery removal_rising removal min_pulse_width pulse}
  # Fixed rows, searched at every run whatever the draw, each from a history of its own
  # held HOLD seconds before the trial: {cell arc state name point hold phases}
  variable rows {
    {sky130_fd_sc_hd__dfrtp_1 removal D=1 removal_after_reset_edge {1.278 1.278} 5e-9
      {{release short {{RESET_B 1 fixed}}} {rise0 settle {{CLK 1 fixed}}} {fall0 short {{CLK 0 fixed}}}
       {reset short {{RESET_B 0 fixed}}}}}
  }
}

# Constraint tables of one cell in a written library:
# a list of dicts {pin related timing_type table axes values}, values in ns
proc ancor::bench::tables {path cell_name} {
  if {![file readable $path]} {
    error "ancor: bench: library $path is missing"
  }
  set channel [open $path]
  set cell [ancor::kit::cell_group [read $channel] $cell_name]
  close $channel
  if {$cell eq ""} {
    error "ancor: bench: $path holds no cell $cell_name"
  }
  set found {}
  foreach pin [ancor::kit::subgroups $cell pin] {
    set pin_name [ancor::kit::unquote [lindex $pin 1 0]]
    foreach timing [ancor::kit::subgroups $pin timing] {
      set type [ancor::kit::attribute $timing timing_type]
      if {![dict exists $ancor::bench::kinds $type]} {
        continue
      }
      foreach table {rise_constraint fall_constraint} {
        foreach group [ancor::kit::subgroups $timing $table] {
          lappend found [table_of $group $pin_name [ancor::kit::attribute $timing related_pin] $type $table]
        }
      }
    }
  }
  if {![llength $found]} {
    error "ancor: bench: $cell_name has no constraint table in $path"
  }
  return $found
}

proc ancor::bench::table_of {group pin related type table} {
  set axes {}
  foreach name {index_1 index_2} {
    set index [ancor::kit::complex $group $name]
    if {[llength $index]} {
      lappend axes [ancor::kit::numbers [lindex $index 0]]
    }
  }
  set rows [lmap row [ancor::kit::complex $group values] {ancor::kit::numbers $row}]
  if {![llength $axes] || [llength $rows] != ([llength $axes] == 1 ? 1 : [llength [lindex $axes 0]])} {
    error "ancor: bench: unreadable $table of $pin against $related ($type)"
  }
  foreach row $rows {
    if {[llength $row] != [llength [lindex $axes end]]} {
      error "ancor: bench: unreadable $table of $pin against $related ($type)"
    }
  }
  set values [expr {[llength $axes] == 1 ? [lindex $rows 0] : $rows}]
  return [dict create pin $pin related $related timing_type $type table $table axes $axes values $values]
}

# A value of one axis inside its range, clear of every index and check point of a
# table of DIMENSIONS axes
proc ancor::bench::clear_of_grid {axis value {dimensions 2}} {
  variable clearance
  set fractions [ancor::grid::check_fractions $dimensions]
  foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
    if {$value >= $low && $value <= $high} {
      set width [expr {$high - $low}]
      foreach mark [list $low {*}[ancor::grid::interval_checks $low $high $fractions] $high] {
        if {abs($value - $mark) < $clearance * $width} {
          return 0
        }
      }
      return 1
    }
  }
  return 0
}

# Points drawn with a fixed seed, log-uniform over each axis's range
proc ancor::bench::draw {axes count seed} {
  expr {srand($seed)}
  set points {}
  set tries 0
  while {[llength $points] < $count} {
    if {[incr tries] > 10000} {
      error "ancor: bench: no interior point clear of the grid"
    }
    set point {}
    set clear 1
    foreach axis $axes {
      set low [lindex $axis 0]
      set high [lindex $axis end]
      set value [expr {exp(log($low) + rand() * (log($high) - log($low)))}]
      if {![clear_of_grid $axis $value [llength $axes]]} {
        set clear 0
      }
      lappend point $value
    }
    if {$clear} {
      lappend points $point
    }
  }
  return $points
}

# One session a table, its points as given; returns their final states
proc ancor::bench::sessions {corner_name corner groups label folder jobs} {
  set folders {}
  set index 0
  foreach group $groups {
    set session_folder [file join $folder s$index]
    ancor::session::create "$corner_name $label [dict get $group id]" $session_folder $corner [list $group]
    lappend folders [file normalize $session_folder]
    incr index
  }
  return [ancor::session::run_all $folders $jobs]
}

# Worst error (ps) of each arc kind, and the count of undecided points.
# errors: list of {kind error_ps} or {kind undecided}
proc ancor::bench::summarise {errors} {
  set worst {}
  set undecided 0
  foreach record $errors {
    lassign $record kind value
    if {$value eq "undecided"} {
      incr undecided
      if {![dict exists $worst $kind]} {
        dict set worst $kind 0.0
      }
      continue
    }
    if {![string is double -strict $value]} {
      error "ancor: bench: '$value' is not an error in ps"
    }
    set magnitude [expr {abs($value)}]
    if {![dict exists $worst $kind] || $magnitude > [dict get $worst $kind]} {
      dict set worst $kind $magnitude
    }
  }
  return [list $worst $undecided]
}

# Kinds that miss the bound, and a note for undecided points
proc ancor::bench::misses {summary} {
  variable bound_ps
  lassign $summary worst undecided
  set misses {}
  dict for {kind value} $worst {
    if {$value > $bound_ps} {
      lappend misses "$kind [format %.2f $value] ps"
    }
  }
  if {$undecided} {
    lappend misses "$undecided undecided"
  }
  return $misses
}

# A fixed row's group: the table's side state STATE from its history PHASES, held HOLD
# seconds, searched at POINT with the table's interpolation as the prediction
proc ancor::bench::row_group {group table row} {
  lassign $row cell arc state name point hold phases
  set operating {}
  foreach testbench [dict get $group testbenches] {
    if {[ancor::history::hold $testbench] eq "" && [dict get $testbench state] eq $state} {
      set operating $testbench
    }
  }
  if {$operating eq ""} {
    error "ancor: bench: row $name: [dict get $group id] has no side state '$state'"
  }
  set testbench [ancor::arcs::trial_testbench $state [dict get $operating history initial] $phases\
                   [dict get $operating trial] [dict get $operating check]]
  set testbench [ancor::settle::from_operating_point $testbench]
  dict set group testbenches [list [dict replace $testbench start [list history $hold] side 0]]
  dict set group sides 1
  dict set group id "[dict get $group id] $name"
  dict set group row $name
  set expected [expr {[ancor::grid::interpolate [dict get $table axes] [dict get $table values] $point] * 1e-9}]
  dict set group bench_jobs [list [list $point $expected]]
  return $group
}

# Whether a written table is the one that a catalogue group makes
proc ancor::bench::made_by {table group} {
  foreach name {pin related timing_type table} {
    if {[dict get $table $name] ne [dict get $group $name]} {
      return 0
    }
  }
  return 1
}

# The catalogue group that made a written table
proc ancor::bench::match {catalogue table library} {
  foreach group $catalogue {
    if {[made_by $table $group]} {
      return $group
    }
  }
  error "ancor: bench: no testbench for the [dict get $table table] of [dict get $table pin]\
         ([dict get $table timing_type]) in $library"
}

# The bench at one corner for one cell: prints "KIND_worst_ps = X", "undecided = N" and
# "ROW_ps = X" for each fixed row of the cell
proc ancor::bench::run {corner_name cell_name library folder jobs} {
  variable seed
  variable points_per_table
  variable kinds
  variable rows
  set corner [ancor::corner_info $corner_name]
  set written [tables $library $cell_name]
  set catalogue [lmap group [ancor::prepare_groups $cell_name $corner] {
    expr {[dict get $group kind] eq "constraint" ? $group : [continue]}
  }]

  # every constraint table of the library, with the testbench that made it
  set groups {}
  foreach table $written {
    set match [match $catalogue $table $library]
    set points [draw [dict get $table axes] $points_per_table [expr {$seed + [llength $groups]}]]
    set jobs_of_group {}
    foreach point $points {
      set expected [expr {[ancor::grid::interpolate [dict get $table axes] [dict get $table values] $point] * 1e-9}]
      lappend jobs_of_group [list $point $expected]
    }
    dict set match bench_jobs $jobs_of_group
    lappend groups $match
  }
  # the fixed rows of the cell
  foreach row $rows {
    lassign $row cell arc state name
    if {$cell ne $cell_name} {
      continue
    }
    set group {}
    foreach candidate $catalogue {
      if {[dict get $candidate name] eq $arc} {
        set group $candidate
      }
    }
    set table {}
    foreach candidate $written {
      if {$group ne "" && [made_by $candidate $group]} {
        set table $candidate
      }
    }
    if {$table eq ""} {
      error "ancor: bench: row $name: $library has no table of $cell_name/$arc"
    }
    lappend groups [row_group $group $table $row]
  }

  set errors {}
  set row_errors {}
  set states [sessions $corner_name $corner $groups bench $folder $jobs]
  foreach group $groups state $states {
    set kind [dict get $kinds [dict get $group timing_type]]
    set id [dict get $group id]
    set table [dict get $group table]
    set result [dict get $state groups $id]
    set row [expr {[dict exists $group row] ? [dict get $group row] : ""}]
    foreach job [dict get $group bench_jobs] {
      set key [ancor::grid::key {*}[lindex $job 0]]
      if {[dict get $result status] eq "failed" || ![dict exists $result merged $key]} {
        if {$row ne ""} {
          dict set row_errors $row undecided
        }
        lappend errors [list $kind undecided]
        continue
      }
      set found [dict get $result merged $key $table]
      set expected [lindex $job 1]
      if {$row ne ""} {
        dict set row_errors $row [expr {($found - $expected) * 1e12}]
      } else {
        lappend errors [list $kind [expr {($found - $expected) * 1e12}]]
      }
      set starts [lmap {name value} [start_values $group $result $key] {
        format "%.2f ps %s" [expr {$value * 1e12}] $name
      }]
      ancor::note "bench: $id at ([join [lmap v [lindex $job 0] {format %.4g $v}] {, }]) ns:\
                   bisection [join $starts {, }], table [format %.2f [expr {$expected * 1e12}]] ps"
    }
  }
  return [list {*}[summarise $errors] $row_errors]
}

# The larger side state of each start at one point of a finished group:
# {operating V history-0 V ...}, a start that did not search the point left out
proc ancor::bench::start_values {group result key} {
  set values {}
  set index 0
  foreach testbench [dict get $group testbenches] {
    set hold [ancor::history::hold $testbench]
    set name [expr {$hold eq "" ? "from the operating point" : "held [format %.4g [expr {$hold * 1e9}]] ns"}]
    if {[dict exists $result found $index $key]} {
      set value [lindex [dict get $result found $index $key] 0]
      if {![dict exists $values $name] || $value > [dict get $values $name]} {
        dict set values $name $value
      }
    }
    incr index
  }
  return $values
}

# Settling probe: two index points of every table searched from every start and after
# holds of the side state, each search narrowed to a last bracket of 0.1 ps

# The index point nearest the middle of each axis on a log scale
proc ancor::bench::probe_point {axes} {
  return [lmap axis $axes {
    set middle [expr {log([lindex $axis 0] * [lindex $axis end]) / 2}]
    set best [lindex $axis 0]
    foreach value $axis {
      if {abs(log($value) - $middle) < abs(log($best) - $middle)} {
        set best $value
      }
    }
    set best
  }]
}

# The index point that a side state's held start raised most over its operating point,
# from a table's cache entry: key of the point, or "" when no point was searched from both
proc ancor::bench::most_raised {group entry side} {
  set found [dict get $entry found]
  set axes [dict get $entry axes]
  set held ""
  set operating ""
  set index 0
  foreach testbench [dict get $group testbenches] {
    if {[dict get $testbench side] == $side} {
      if {[ancor::history::hold $testbench] eq ""} {
        set operating $index
      } elseif {[ancor::history::hold $testbench] == 0} {
        set held $index
      }
    }
    incr index
  }
  if {$held eq "" || $operating eq ""} {
    error "ancor: probe: [dict get $group id] has no two starts of side state $side"
  }
  set best {}
  foreach point [ancor::grid::product {*}$axes] {
    set key [ancor::grid::key {*}$point]
    if {![dict exists $found $held $key] || ![dict exists $found $operating $key]} {
      continue
    }
    set raise [expr {[lindex [dict get $found $held $key] 0] - [lindex [dict get $found $operating $key] 0]}]
    if {![llength $best] || $raise > [lindex $best 0]} {
      set best [list $raise $point]
    }
  }
  return [lindex $best 1]
}

# The probe's group of one side state at one point: the two starts, and each hold
proc ancor::bench::probe_group {group side point holds} {
  set sides [lmap testbench [dict get $group testbenches] {
    expr {[ancor::history::hold $testbench] eq "" && [dict get $testbench side] == $side
          ? [dict remove $testbench start side] : [continue]}
  }]
  dict set group testbenches $sides
  set probe [ancor::history::with_starts $group [concat 0.0 $holds]]
  dict set probe bench_jobs [list [list $point [dict get $group seed]]]
  dict set probe scan 1
  dict set probe id "[dict get $group id] [dict get [lindex $sides 0] state] at ([join $point {, }])"
  return $probe
}

# Searches of the probe at two index points of every side state of every table that
# PATTERNS name (CELL or CELL/ARC, with * allowed), the table's cache entry in CACHE
# giving the point that the held start raised most, each search to RESOLUTION (a dict
# of ancor::bisect::resolution). Returns records {id state point {start value ...}},
# value "undecided" where a search did not converge.
proc ancor::bench::settle_probe {corner_name patterns holds cache folder jobs resolution} {
  set corner [ancor::corner_info $corner_name]
  set probes {}
  set cells [lsort -unique [lmap pattern $patterns {lindex [split $pattern /] 0}]]
  foreach cell $cells {
    foreach group [ancor::prepare_groups $cell $corner] {
      set named 0
      foreach pattern $patterns {
        if {$pattern eq $cell || [string match $pattern [dict get $group id]]} {
          set named 1
        }
      }
      if {!$named || [dict get $group kind] ne "constraint"
          || [ancor::left_out_reason $corner_name [dict get $group id]] ne ""} {
        continue
      }
      set entry [ancor::cache_read $cache [dict get $group key]]
      if {$entry eq ""} {
        error "ancor: probe: [dict get $group id] is not in the result cache $cache"
      }
      for {set side 0} {$side < [dict get $group sides]} {incr side} {
        set points [list [probe_point [dict get $entry axes]]]
        set raised [most_raised $group $entry $side]
        if {$raised ne "" && [ancor::grid::key {*}$raised] ne [ancor::grid::key {*}[lindex $points 0]]} {
          lappend points $raised
        }
        foreach point $points {
          lappend probes [probe_group $group $side $point $holds]
        }
      }
    }
  }
  if {![llength $probes]} {
    error "ancor: probe: no constraint table is named by [join $patterns {, }]"
  }
  # the tables' cache keys hold the search's own resolution, so the probe's is set after
  set saved [ancor::bisect::resolution]
  ancor::bisect::use_resolution $resolution
  set failed [catch {sessions $corner_name $corner $probes probe $folder $jobs} states]
  ancor::bisect::use_resolution $saved
  if {$failed} {
    error $states
  }
  set records {}
  foreach probe $probes state $states {
    lappend records [probe_record $probe [dict get $state groups [dict get $probe id]]]
  }
  return $records
}

# A probe group's record from its session's RESULT: {id state point {start value ...}},
# a start whose search did not converge "undecided"
proc ancor::bench::probe_record {probe result} {
  set point [lindex [dict get $probe bench_jobs] 0 0]
  set key [ancor::grid::key {*}$point]
  set values {}
  set index 0
  foreach testbench [dict get $probe testbenches] {
    set hold [ancor::history::hold $testbench]
    set name [expr {$hold eq "" ? "operating" : $hold}]
    if {[dict get $result status] ne "failed" && [dict exists $result found $index $key]} {
      dict set values $name [lindex [dict get $result found $index $key] 0]
    } else {
      dict set values $name undecided
    }
    incr index
  }
  return [list [dict get $probe cell]/[dict get $probe name]\
            [dict get [lindex [dict get $probe testbenches] 0] state] $point $values]
}

# What a probe record needs above the larger of its two starts: {need_ps hold}, the
# largest over its holds and the hold that sets it, or {undecided START} when a search
# did not converge. A record names its starts operating, 0 and each hold in seconds.
proc ancor::bench::probe_need {record} {
  if {[llength $record] != 4 || [catch {dict size [lindex $record 3]}]} {
    error "ancor: garbled probe record '$record'"
  }
  lassign $record id state point values
  foreach start {operating 0.0} {
    if {![dict exists $values $start]} {
      error "ancor: probe: $id \[$state\] has no search from start $start"
    }
  }
  dict for {start value} $values {
    if {$value eq "undecided"} {
      return [list undecided $start]
    }
    if {![string is double -strict $value]} {
      error "ancor: probe: $id \[$state\] has a garbled value '$value' from start $start"
    }
  }
  set larger [expr {max([dict get $values operating], [dict get $values 0.0])}]
  set need {}
  dict for {start value} $values {
    if {$start in {operating 0.0}} {
      continue
    }
    set above [expr {($value - $larger) * 1e12}]
    if {![llength $need] || $above > [lindex $need 0]} {
      set need [list $above $start]
    }
  }
  if {![llength $need]} {
    error "ancor: probe: $id \[$state\] has no held start to judge"
  }
  return $need
}

# The largest need of each cell and kind over probe records:
# cell/kind -> {need_ps hold id state point}, and the undecided records
proc ancor::bench::probe_summary {records} {
  variable kinds
  set largest {}
  set undecided {}
  foreach record $records {
    lassign $record id state point
    lassign [split $id /] cell arc
    set need [probe_need $record]
    if {[lindex $need 0] eq "undecided"} {
      lappend undecided $record
      continue
    }
    set kind [lindex [split $arc _] 0]
    set name $cell/$kind
    if {![dict exists $largest $name] || [lindex $need 0] > [lindex [dict get $largest $name] 0]} {
      dict set largest $name [list {*}$need $id $state $point]
    }
  }
  return [list $largest $undecided]
}

# Cells and kinds whose largest need lies above LIMIT_PS
proc ancor::bench::probe_over {largest limit_ps} {
  set over {}
  dict for {name record} $largest {
    if {[lindex $record 0] > $limit_ps} {
      lappend over $name
    }
  }
  return $over
}
