# Reports: the pending list's accuracy-gate check

namespace eval ancor::report {
  # row keys of an accuracy gate: the kit median, unseen points, timed paths,
  # signoff's own delay and slew items, and the spec rows of the constraint and wire
  # benches (ending in _error, starting with wire_)
  variable gate_patterns {reference median unseen path arcs accuracy _error wire_}
}

proc ancor::report::pending_rows {path} {
  if {![file readable $path]} {
    error "ancor: pending list $path is missing"
  }
  set channel [open $path]
  set text [read $channel]
  close $channel
  set rows {}
  set number 0
  foreach line [split $text \n] {
    incr number
    if {[regexp {^\s*(#.*)?$} $line]} {
      continue
    }
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
      error "ancor: line $number of $path is no row: '$line'"
    }
    lappend rows [list $key $reason]
  }
  return $rows
}

# Keys of the rows that name an accuracy gate
proc ancor::report::gates_on_pending {path} {
  variable gate_patterns
  set found {}
  foreach row [pending_rows $path] {
    set key [lindex $row 0]
    foreach pattern $gate_patterns {
      if {[string match -nocase *$pattern* $key]} {
        lappend found $key
        break
      }
    }
  }
  return $found
}

# Two Liberty files of one layout compared number by number. Lines must match once
# their numbers are masked. Returns a dict of the largest difference of each kind,
# {time ps capacitance fF index ns other 1} as {difference line}, and the count.
proc ancor::report::liberty_differences {before after} {
  set lines {}
  foreach path [list $before $after] {
    if {![file readable $path]} {
      error "ancor: compare: $path is missing"
    }
    set channel [open $path]
    lappend lines [split [read $channel] \n]
    close $channel
  }
  lassign $lines first second
  if {[llength $first] != [llength $second]} {
    error "ancor: compare: $before has [llength $first] lines and $after [llength $second]"
  }
  set number {-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?}
  set largest {}
  set count 0
  set groups {}
  set continued 0
  set line_number 0
  foreach one $first other $second {
    incr line_number
    if {[string match "/\**" [string trim $one]]} {
      continue
    }
    regsub -all -- $number $one # mask_one
    regsub -all -- $number $other # mask_other
    if {$mask_one ne $mask_other} {
      error "ancor: compare: line $line_number differs beyond its numbers: '[string trim $one]'"
    }
    if {[regexp {^\s*(\w+)\s*\(.*\{\s*$} $one -> group]} {
      lappend groups $group
    }
    # a table's values run on over continued lines
    if {!$continued} {
      set kind [number_kind $groups $one]
    }
    set continued [regexp {\\\s*$} $one]
    if {[regexp {^\s*\}} $one]} {
      set groups [lrange $groups 0 end-1]
    }
    foreach a [regexp -all -inline -- $number $one] b [regexp -all -inline -- $number $other] {
      set difference [expr {abs($b - $a) * [dict get {time 1000.0 capacitance 1000.0 index 1.0 other 1.0} $kind]}]
      incr count
      if {![dict exists $largest $kind] || $difference > [lindex [dict get $largest $kind] 0]} {
        dict set largest $kind [list $difference $line_number]
      }
    }
  }
  if {!$count} {
    error "ancor: compare: no number in $before"
  }
  return [dict create largest $largest count $count]
}

# Kind of the numbers of a line: table values of a timing group (ns), pin capacitances
# (pF), table indexes, or anything else
proc ancor::report::number_kind {groups line} {
  if {[regexp {^\s*index_\d} $line]} {
    return index
  }
  if {[regexp {^\s*(rise_|fall_)?capacitance\s*:} $line]} {
    return capacitance
  }
  if {[lindex $groups end-1] eq "timing" && [regexp {^\s*values} $line]} {
    return time
  }
  return other
}

# Largest move between two tables of one quantity, each {axes values}, over the index
# points of both, each read by its own bilinear interpolation: {difference point}
proc ancor::report::table_move {before after} {
  lassign $before before_axes before_values
  lassign $after after_axes after_values
  if {[llength $before_axes] != [llength $after_axes]} {
    error "ancor: compare: a table of [llength $before_axes] axes against one of [llength $after_axes]"
  }
  foreach table [list $before $after] {
    lassign $table axes values
    set rows [expr {[llength $axes] == 1 ? [list $values] : $values}]
    set width [llength [lindex $axes end]]
    if {[llength $rows] != [llength [lindex $axes 0]] && [llength $axes] == 2} {
      error "ancor: compare: [llength $rows] rows for an axis of [llength [lindex $axes 0]]"
    }
    foreach row $rows {
      if {[llength $row] != $width} {
        error "ancor: compare: a row of [llength $row] values for an axis of $width"
      }
      foreach value $row {
        if {![string is double -strict $value]} {
          error "ancor: compare: '$value' is not a table value"
        }
      }
    }
  }
  set axes [lmap one $before_axes other $after_axes {ancor::grid::sorted_union $one $other}]
  set largest {}
  foreach point [ancor::grid::product {*}$axes] {
    set difference [expr {abs([ancor::grid::interpolate $after_axes $after_values $point]
                              - [ancor::grid::interpolate $before_axes $before_values $point])}]
    if {![llength $largest] || $difference > [lindex $largest 0]} {
      set largest [list $difference $point]
    }
  }
  return $largest
}
