# Constraint bench: fresh bisections at unseen slew pairs against the written tables

namespace eval ancor::bench {
  variable seed 20261219
  variable points_per_table 4
  variable bound_ps 5.0
  # a drawn point keeps this share of an interval away from index and check points
  variable clearance 0.03
  variable kinds {setup_rising setup hold_rising hold setup_falling setup hold_falling hold
                  recovery_rising recovery removal_rising removal min_pulse_width pulse}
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

# The bench at one corner for one cell: prints "KIND_worst_ps = X" and "undecided = N"
proc ancor::bench::run {corner_name cell_name library folder jobs} {
  variable seed
  variable points_per_table
  variable kinds
  set corner [ancor::corner_info $corner_name]
  set written [tables $library $cell_name]
  set catalogue [lmap group [ancor::prepare_groups $cell_name $corner] {
    expr {[dict get $group kind] eq "constraint" ? $group : [continue]}
  }]

  # every constraint table of the library, with the testbench that made it
  set groups {}
  foreach table $written {
    set match {}
    foreach group $catalogue {
      if {[dict get $table pin] eq [dict get $group pin] && [dict get $table related] eq [dict get $group related]
          && [dict get $table timing_type] eq [dict get $group timing_type]
          && [dict get $table table] eq [dict get $group table]} {
        set match $group
      }
    }
    if {$match eq ""} {
      error "ancor: bench: no testbench for the [dict get $table table] of [dict get $table pin]\
             ([dict get $table timing_type]) in $library"
    }
    set points [draw [dict get $table axes] $points_per_table [expr {$seed + [llength $groups]}]]
    set jobs_of_group {}
    foreach point $points {
      set expected [expr {[ancor::grid::interpolate [dict get $table axes] [dict get $table values] $point] * 1e-9}]
      lappend jobs_of_group [list $point $expected]
    }
    dict set match bench_jobs $jobs_of_group
    lappend groups $match
  }

  set errors {}
  set states [sessions $corner_name $corner $groups bench [file join $folder operating_point] $jobs]
  set second [after_history $corner_name $corner $groups $states [file join $folder history] $jobs]
  foreach group $groups state $states {
    set kind [dict get $kinds [dict get $group timing_type]]
    set id [dict get $group id]
    set table [dict get $group table]
    set result [dict get $state groups $id]
    foreach job [dict get $group bench_jobs] {
      set key [ancor::grid::key {*}[lindex $job 0]]
      if {[dict get $result status] eq "failed" || ![dict exists $result merged $key]
          || ![dict exists $second $id $key]} {
        lappend errors [list $kind undecided]
        continue
      }
      set first [dict get $result merged $key $table]
      set later [dict get $second $id $key]
      set found [expr {max($first, $later)}]
      set expected [lindex $job 1]
      lappend errors [list $kind [expr {($found - $expected) * 1e12}]]
      ancor::note "bench: $id at ([join [lmap v [lindex $job 0] {format %.4g $v}] {, }]) ns:\
                   bisection [format %.2f [expr {$first * 1e12}]] ps from the operating point and\
                   [format %.2f [expr {$later * 1e12}]] ps after the history,\
                   table [format %.2f [expr {$expected * 1e12}]] ps"
    }
  }
  return [summarise $errors]
}

# Fresh searches again right after their history, each side state from its first
# search's last bracket: id -> key -> the larger side state's value. A table whose
# first searches failed runs no second one.
proc ancor::bench::after_history {corner_name corner groups states folder jobs} {
  set held {}
  foreach group $groups state $states {
    set result [dict get $state groups [dict get $group id]]
    if {[dict get $result status] eq "failed"} {
      continue
    }
    set points [lmap job [dict get $group bench_jobs] {
      set key [ancor::grid::key {*}[lindex $job 0]]
      expr {[dict exists $result merged $key] ? [lindex $job 0] : [continue]}
    }]
    set count [llength [dict get $group testbenches]]
    set jobs_of_group [ancor::history::jobs $points $count [dict get $result found] {}]
    lappend held [ancor::history::held_group $group $ancor::history::hold $jobs_of_group]
  }
  set second {}
  if {![llength $held]} {
    return $second
  }
  foreach group $held state [sessions $corner_name $corner $held "bench after the history" $folder $jobs] {
    set id [dict get $group id]
    set result [dict get $state groups $id]
    if {[dict get $result status] eq "failed"} {
      continue
    }
    dict for {key merged} [dict get $result merged] {
      dict set second $id $key [dict get $merged [dict get $group table]]
    }
  }
  return $second
}

# Settling probe: one point of every table searched from the operating point and again
# after a hold of the side state

# One point of a table: the middle of each axis on a log scale
proc ancor::bench::probe_point {axes} {
  return [lmap axis $axes {
    format %.4g [expr {sqrt([lindex $axis 0] * [lindex $axis end])}]
  }]
}

# Searches at one point of every constraint table that PATTERNS name (CELL or CELL/ARC,
# with * allowed): from the operating point, right after the history, and with each
# side state held HOLD seconds after its history. The later searches start from the
# first one's last bracket, so they find the same value wherever their start fails and
# passes as the first did. Returns records {id state operating history held} in
# seconds, "undecided" where a search did not converge.
proc ancor::bench::settle_probe {corner_name patterns hold folder jobs} {
  set corner [ancor::corner_info $corner_name]
  set groups {}
  set cells [lsort -unique [lmap pattern $patterns {lindex [split $pattern /] 0}]]
  foreach cell $cells {
    foreach group [ancor::prepare_groups $cell $corner] {
      set named 0
      foreach pattern $patterns {
        if {$pattern eq $cell || [string match $pattern [dict get $group id]]} {
          set named 1
        }
      }
      if {$named && [dict get $group kind] eq "constraint"} {
        set point [probe_point [dict get $group axes]]
        dict set group bench_jobs [list [list $point [dict get $group seed]]]
        lappend groups $group
      }
    }
  }
  if {![llength $groups]} {
    error "ancor: probe: no constraint table is named by [join $patterns {, }]"
  }
  set first [probe_run $corner_name $corner $groups [file join $folder operating_point] $jobs]
  set later {}
  foreach {name wait} [list history $ancor::history::hold held $hold] {
    set held_groups [lmap group $groups {probe_held $group [dict get $first [dict get $group id]] $wait}]
    lappend later [probe_run $corner_name $corner $held_groups [file join $folder $name] $jobs]
  }
  lassign $later history held

  set records {}
  foreach group $groups {
    set id [dict get $group id]
    foreach testbench [dict get $group testbenches] a [dict get $first $id] b [dict get $history $id]\
      c [dict get $held $id] {
      lappend records [list $id [dict get $testbench state] [lindex $a 0] [lindex $b 0] [lindex $c 0]]
    }
  }
  return $records
}

# The probe's group held HOLD seconds after its history, from the first searches' FOUND
proc ancor::bench::probe_held {group found hold} {
  lassign [lindex [dict get $group bench_jobs] 0] point
  set key [ancor::grid::key {*}$point]
  set records {}
  set fallback {}
  set index 0
  foreach search $found {
    lassign $search value low
    if {$value eq "undecided"} {
      dict set fallback $key [dict get $group seed]
    } else {
      dict set records $index $key [list $value $low]
    }
    incr index
  }
  set jobs [ancor::history::jobs [list $point] $index $records $fallback]
  return [ancor::history::held_group $group $hold $jobs]
}

# The larger of the first two starts against the held one: {id state larger held}
proc ancor::bench::probe_larger {record} {
  if {[llength $record] != 5} {
    error "ancor: garbled probe record '$record'"
  }
  lassign $record id state operating history held
  foreach value [list $operating $history] {
    if {$value ne "undecided" && ![string is double -strict $value]} {
      error "ancor: garbled probe record '$record'"
    }
  }
  if {$operating eq "undecided" || $history eq "undecided"} {
    return [list $id $state undecided $held]
  }
  return [list $id $state [expr {max($operating, $history)}] $held]
}

# Sessions of the probe: id -> {value low} of each side state's search, the passing and
# failing ends of its last bracket
proc ancor::bench::probe_run {corner_name corner groups folder jobs} {
  set found {}
  foreach group $groups state [sessions $corner_name $corner $groups probe $folder $jobs] {
    set id [dict get $group id]
    set result [dict get $state groups $id]
    set key [ancor::grid::key {*}[lindex [dict get $group bench_jobs] 0 0]]
    set values {}
    for {set index 0} {$index < [llength [dict get $group testbenches]]} {incr index} {
      if {[dict exists $result found $index $key]} {
        lappend values [lrange [dict get $result found $index $key] 0 1]
      } else {
        lappend values undecided
      }
    }
    dict set found $id $values
  }
  return $found
}

# How far the second start moved each search: {worst misses undecided}, worst as
# {moved_ps id state}, misses the records that moved by LIMIT_PS or more
proc ancor::bench::settle_moves {records limit_ps} {
  set worst {}
  set misses {}
  set undecided 0
  foreach record $records {
    if {[llength $record] != 4} {
      error "ancor: garbled probe record '$record'"
    }
    lassign $record id state first second
    if {$first eq "undecided" || $second eq "undecided"} {
      incr undecided
      continue
    }
    if {![string is double -strict $first] || ![string is double -strict $second]} {
      error "ancor: garbled probe record '$record'"
    }
    set moved [expr {($second - $first) * 1e12}]
    if {$worst eq "" || abs($moved) > abs([lindex $worst 0])} {
      set worst [list $moved $id $state]
    }
    if {abs($moved) >= $limit_ps} {
      lappend misses $record
    }
  }
  return [list $worst $misses $undecided]
}
