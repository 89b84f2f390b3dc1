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

# A value of one axis inside its range, clear of every index and one-third point
proc ancor::bench::clear_of_grid {axis value} {
  variable clearance
  foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
    if {$value >= $low && $value <= $high} {
      set width [expr {$high - $low}]
      foreach mark [list $low [expr {$low + $width / 3.0}] $high] {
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
      if {![clear_of_grid $axis $value]} {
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

  # one session a table, the points as given
  set folders {}
  set index 0
  foreach group $groups {
    set session_folder [file join $folder b$index]
    ancor::session::create "$corner_name bench [dict get $group id]" $session_folder $corner [list $group]
    lappend folders [file normalize $session_folder]
    incr index
  }
  set errors {}
  set states [ancor::session::run_all $folders $jobs]
  foreach group $groups state $states {
    set kind [dict get $kinds [dict get $group timing_type]]
    set result [dict get $state groups [dict get $group id]]
    foreach job [dict get $group bench_jobs] {
      set key [ancor::grid::key {*}[lindex $job 0]]
      if {[dict get $result status] eq "failed" || ![dict exists $result merged $key]} {
        lappend errors [list $kind undecided]
        continue
      }
      set found [dict get $result merged $key [dict get $group table]]
      set expected [lindex $job 1]
      lappend errors [list $kind [expr {($found - $expected) * 1e12}]]
      ancor::note "bench: [dict get $group id] at ([join [lmap v [lindex $job 0] {format %.4g $v}] {, }]) ns:\
                   bisection [format %.2f [expr {$found * 1e12}]] ps, table [format %.2f [expr {$expected * 1e12}]] ps"
    }
  }
  return [summarise $errors]
}
