# Reports: the pending list's accuracy-gate check

namespace eval ancor::report {
  # kit median, unseen points, timed paths, and signoff's own delay and slew items
  variable gate_patterns {reference median unseen path arcs accuracy}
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
