# Starts of constraint trials: the operating point, and the state held after its history

namespace eval ancor::history {
  # holds after the history (s) that every constraint table takes as starts
  variable holds {0.0}
  # third starts: a hold (s) for the tables of a cell and timing type, from the probe
  variable third {}
}

# Holds that a group takes besides its operating point
proc ancor::history::holds_of {group} {
  variable holds
  variable third
  set list $holds
  dict for {pattern hold} $third {
    if {[string match $pattern "[dict get $group cell]/[dict get $group timing_type]"]} {
      lappend list $hold
    }
  }
  return $list
}

# A constraint group's testbenches as every start of every side state: the held starts
# first, hold by hold, then the operating points, each in side-state order
proc ancor::history::with_starts {group {holds ""}} {
  if {[dict get $group kind] ne "constraint"} {
    return $group
  }
  if {$holds eq ""} {
    set holds [holds_of $group]
  }
  set sides [dict get $group testbenches]
  set testbenches {}
  foreach hold $holds {
    if {![string is double -strict $hold] || $hold < 0} {
      error "ancor: hold '$hold' is not a time"
    }
    set side 0
    foreach testbench $sides {
      if {![dict exists $testbench history]} {
        error "ancor: the testbench of [dict get $testbench state] has no history to start after"
      }
      lappend testbenches [dict replace $testbench start [list history $hold] side $side]
      incr side
    }
  }
  set side 0
  foreach testbench $sides {
    lappend testbenches [dict replace $testbench start operating side $side]
    incr side
  }
  dict set group testbenches $testbenches
  dict set group sides [llength $sides]
  return $group
}

# Hold of a testbench's start, or "" from the operating point
proc ancor::history::hold {testbench} {
  if {![dict exists $testbench start] || [dict get $testbench start] eq "operating"} {
    return ""
  }
  return [lindex [dict get $testbench start] 1]
}

# The testbench index from whose search a later start of the same side state begins,
# or "" for an operating-point start and a held start that has none beside it
proc ancor::history::partner {group index} {
  set testbenches [dict get $group testbenches]
  set testbench [lindex $testbenches $index]
  if {[hold $testbench] eq ""} {
    return ""
  }
  set other 0
  foreach candidate $testbenches {
    if {[hold $candidate] eq "" && [dict get $candidate side] == [dict get $testbench side]} {
      return $other
    }
    incr other
  }
  return ""
}

# Whether a later start searches a check point: only where it raised an end of the
# check point's interval above its partner's. ENDS are the interval's end keys; OWN and
# PARTNER map key -> {value low trials}. Returns 1, 0, or "" while an end is missing.
proc ancor::history::searches_check {ends own partner} {
  set raised 0
  foreach key $ends {
    if {![dict exists $own $key] || ![dict exists $partner $key]} {
      return ""
    }
    set mine [lindex [dict get $own $key] 0]
    set theirs [lindex [dict get $partner $key] 0]
    if {![string is double -strict $mine] || ![string is double -strict $theirs]} {
      error "ancor: garbled search at ($key): '$mine' and '$theirs'"
    }
    if {$mine > $theirs} {
      set raised 1
    }
  }
  return $raised
}

# What the held starts raised at the index points of a finished table, from its cache
# entry and the group's testbenches: {raised N points P worst {ps key} checks C}, the
# raise over the larger operating-point side state, checks the check points that a
# held start searched
proc ancor::history::raised {group entry} {
  set axes [dict get $entry axes]
  set found [dict get $entry found]
  set testbenches [dict get $group testbenches]
  set points [lmap point [ancor::grid::product {*}$axes] {ancor::grid::key {*}$point}]
  set raised 0
  set worst {}
  foreach key $points {
    set operating {}
    set held {}
    set index 0
    foreach testbench $testbenches {
      if {![dict exists $found $index $key]} {
        error "ancor: [dict get $group id]: side state $index has no search at ($key)"
      }
      set value [lindex [dict get $found $index $key] 0]
      if {[hold $testbench] eq ""} {
        lappend operating $value
      } else {
        lappend held $value
      }
      incr index
    }
    set moved [expr {([ancor::arcs::worst $held] - [ancor::arcs::worst $operating]) * 1e12}]
    if {$moved > 0} {
      incr raised
    }
    if {$worst eq "" || $moved > [lindex $worst 0]} {
      set worst [list $moved $key]
    }
  }
  set checks 0
  set index 0
  foreach testbench $testbenches {
    if {[hold $testbench] ne "" && [dict exists $found $index]} {
      dict for {key record} [dict get $found $index] {
        if {$key ni $points} {
          incr checks
        }
      }
    }
    incr index
  }
  return [dict create raised $raised points [llength $points] worst $worst checks $checks]
}
