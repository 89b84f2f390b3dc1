# Constraints right after their history: the larger of the two starts is written

namespace eval ancor::history {
  # the held start: no wait after the edges that set the side state
  variable hold 0.0
  # what shapes a second search besides the first one's key
  variable version 1
}

# Cache key of a table's second searches
proc ancor::history::key {group} {
  variable hold
  variable version
  return [sha1::sha1 -hex [list [dict get $group key] history $hold $version]]
}

# Jobs of the second searches at POINTS, {point centers brackets}: each side state
# starts from its first search's last bracket (FOUND: index -> key -> {value low ...}),
# or from the first bracket about FALLBACK (key -> value) where it has no record
proc ancor::history::jobs {points count found fallback} {
  set jobs {}
  foreach point $points {
    set key [ancor::grid::key {*}$point]
    set centers {}
    set brackets {}
    for {set index 0} {$index < $count} {incr index} {
      if {[dict exists $found $index $key]} {
        lassign [dict get $found $index $key] value low
        if {![string is double -strict $value] || ![string is double -strict $low] || $low >= $value} {
          error "ancor: garbled first search at ($key): '$value' above '$low'"
        }
        lappend centers $value
        lappend brackets [list $low $value]
      } elseif {[dict exists $fallback $key]} {
        set value [dict get $fallback $key]
        if {![string is double -strict $value]} {
          error "ancor: garbled first value at ($key): '$value'"
        }
        lappend centers $value
        lappend brackets {}
      } else {
        error "ancor: no first search at ($key) to start a second one from"
      }
    }
    lappend jobs [list $point $centers $brackets]
  }
  return $jobs
}

# The group run right after its history, held HOLD seconds, with JOBS as its points
proc ancor::history::held_group {group hold jobs} {
  dict set group testbenches [lmap testbench [dict get $group testbenches] {
    ancor::settle::held $testbench $hold
  }]
  dict set group bench_jobs $jobs
  return $group
}

# A table's values by point, key -> value, from its axes and nested values
proc ancor::history::by_key {axes values} {
  set table {}
  if {[llength $axes] == 1} {
    if {[llength $values] != [llength [lindex $axes 0]]} {
      error "ancor: [llength $values] values on an axis of [llength [lindex $axes 0]]"
    }
    foreach x [lindex $axes 0] value $values {
      dict set table [ancor::grid::key $x] $value
    }
    return $table
  }
  if {[llength $values] != [llength [lindex $axes 0]]} {
    error "ancor: [llength $values] rows on an axis of [llength [lindex $axes 0]]"
  }
  foreach x [lindex $axes 0] row $values {
    if {[llength $row] != [llength [lindex $axes 1]]} {
      error "ancor: a row of [llength $row] values on an axis of [llength [lindex $axes 1]]"
    }
    foreach y [lindex $axes 1] value $row {
      dict set table [ancor::grid::key $x $y] $value
    }
  }
  return $table
}

# The second searches of a table at every point of its first result's grid
proc ancor::history::group {group entry} {
  variable hold
  set table [dict get $group table]
  set axes [dict get $entry axes]
  set first [by_key $axes [dict get $entry values $table]]
  set found [expr {[dict exists $entry found] ? [dict get $entry found] : {}}]
  set points [ancor::grid::product {*}$axes]
  set count [llength [dict get $group testbenches]]
  return [held_group $group $hold [jobs $points $count $found $first]]
}

# Cache entry of a finished second search: values key -> value, the larger side state
proc ancor::history::result {group} {
  set table [dict get $group table]
  set values {}
  dict for {key merged} [dict get $group merged] {
    dict set values $key [dict get $merged $table]
  }
  return [dict create values $values found [dict get $group found]\
            trials [ancor::bisect::trial_counts $group]]
}

# The first result with each point the larger of the two starts, and the second's
# figures: history {raised N points P worst {ps key} trials T}
proc ancor::history::written {table entry second} {
  set axes [dict get $entry axes]
  set first [by_key $axes [dict get $entry values $table]]
  set later [dict get $second values]
  set raised 0
  set worst {}
  set larger {}
  dict for {key value} $first {
    if {![dict exists $later $key]} {
      error "ancor: the search after the history has no value at ($key)"
    }
    set other [dict get $later $key]
    if {![string is double -strict $other] || ![string is double -strict $value]} {
      error "ancor: garbled constraint at ($key): '$value' and '$other'"
    }
    set moved [expr {($other - $value) * 1e12}]
    if {$worst eq "" || $moved > [lindex $worst 0]} {
      set worst [list $moved $key]
    }
    if {$other > $value} {
      incr raised
    }
    dict set larger $key [expr {max($value, $other)}]
  }
  set nested [ancor::grid::table_values $axes [dict map {key value} $larger {list $table $value}] $table]
  dict set entry values $table $nested
  dict set entry history [dict create raised $raised points [dict size $first] worst $worst\
                            trials [dict get $second trials]]
  return $entry
}
