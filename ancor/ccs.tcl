# CCS driver tables: the clock gates' output current, written and read back

namespace eval ancor::ccs {
  # levels of the swing sampled after the input's threshold: each 2 %, the driver
  # model's levels, four more in the tail, where the current bends, and the end at 99.9 %
  variable levels {}
  variable load_factor 2
  # samples evenly in time between the start of the input's ramp and the first level
  variable timed 60
  variable table_names {output_current_rise output_current_fall}
}

proc ancor::ccs::make_levels {} {
  set levels {}
  for {set step 1} {$step < 50} {incr step} {
    lappend levels [expr {$step * 2}]
  }
  lappend levels 1 5 10 15 20 30 40 50 60 70 80 85 90 95 98 99 99.5 99.9 97 98.5 99.25 99.75
  # as decimal text, so that 99.9 % is the double nearest 0.999
  return [lmap level [lsort -real -unique $levels] {expr {double([format %.4f [expr {$level / 100.0}]])}}]
}
set ancor::ccs::levels [ancor::ccs::make_levels]

# Samples of a vector: the start of the input's ramp, those in time and the levels
proc ancor::ccs::sample_count {} {
  variable levels
  variable timed
  return [expr {1 + $timed + [llength $levels]}]
}

# Waveform measures of a group's first side state
proc ancor::ccs::measures {group} {
  return [ancor::session::waveforms [lindex [dict get $group testbenches] 0]]
}

# Load axis of the CCS tables: the delay grid's loads and one at twice the last
proc ancor::ccs::loads {axes} {
  variable load_factor
  set loads [lindex $axes 1]
  return [concat $loads [expr {$load_factor * [lindex $loads end]}]]
}

# Points a delay grid adds for its waveforms: each slew at the extra load
proc ancor::ccs::extra_points {group} {
  if {![llength [measures $group]]} {
    return {}
  }
  set axes [dict get $group plan axes]
  set load [lindex [loads $axes] end]
  return [lmap slew [lindex $axes 0] {list $slew $load}]
}

# Tables of a finished group, {loads LOADS NAME VECTORS ...}: a vector {slew load
# reference times currents} per slew and load, in ns, pF and mA, each from the side
# state whose delay the NLDM table holds (the largest)
proc ancor::ccs::tables {group} {
  set measures [measures $group]
  if {![llength $measures]} {
    return {}
  }
  set axes [dict get $group plan axes]
  set loads [loads $axes]
  set result [dict create loads $loads]
  set count [llength [dict get $group testbenches]]
  foreach measure $measures {
    lassign $measure kind name in in_edge out out_edge
    set delay cell_$out_edge
    set vectors {}
    foreach slew [lindex $axes 0] {
      set reference [expr {[ancor::session::ramp [expr {$slew * 1e-9}]] / 2}]
      foreach load $loads {
        set key [ancor::grid::key $slew $load]
        set best ""
        for {set index 0} {$index < $count} {incr index} {
          if {![dict exists $group raw $index $key $delay] || ![dict exists $group waves $index $key $name]} {
            error "ancor: [dict get $group id]: no $name at ($key) in side state $index"
          }
          set value [dict get $group raw $index $key $delay]
          if {$best eq "" || $value > [lindex $best 0]} {
            set best [list $value $index]
          }
        }
        set wave [dict get $group waves [lindex $best 1] $key $name]
        set times [lmap sample $wave {expr {($reference + [lindex $sample 0]) * 1e9}}]
        set currents [lmap sample $wave {expr {[lindex $sample 1] * 1e3}}]
        lappend vectors [list $slew $load [expr {$reference * 1e9}] $times $currents]
      }
    }
    dict set result $name $vectors
  }
  return $result
}

# Charge of a vector over its load, as OpenSTA integrates it (trapezoids from the
# first sample): the swing it gives, in volts
proc ancor::ccs::swing {vector} {
  lassign $vector slew load reference times currents
  set charge 0.0
  foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end]\
          i0 [lrange $currents 0 end-1] i1 [lrange $currents 1 end] {
    set charge [expr {$charge + ($i0 + $i1) / 2.0 * ($t1 - $t0)}]
  }
  return [expr {abs($charge) / $load}]
}

# Reading back

# Tokens of a Liberty text with their lines, {token line ...}; comments and line
# continuations are blanks
proc ancor::ccs::tokens {text} {
  set tokens {}
  set number 0
  set comment 0
  foreach line [split $text \n] {
    incr number
    set rest $line
    set clean ""
    while {$rest ne ""} {
      if {$comment} {
        set end [string first "*/" $rest]
        if {$end < 0} {
          set rest ""
          break
        }
        set rest [string range $rest [expr {$end + 2}] end]
        set comment 0
        continue
      }
      set start [string first "/*" $rest]
      if {$start < 0} {
        append clean $rest
        break
      }
      append clean [string range $rest 0 [expr {$start - 1}]] " "
      set rest [string range $rest [expr {$start + 2}] end]
      set comment 1
    }
    foreach token [regexp -all -inline {"[^"]*"|[{}():;,]|[^\s{}():;,"\\]+} $clean] {
      lappend tokens $token $number
    }
  }
  return $tokens
}

# Groups of a token list: {type arguments items line}, an item {attribute NAME VALUE
# LINE}, {complex NAME ARGUMENTS LINE} or {group GROUP}
proc ancor::ccs::parse {tokens indexVar where} {
  upvar 1 $indexVar index
  set items {}
  set count [llength $tokens]
  while {$index < $count} {
    set token [lindex $tokens $index]
    set line [lindex $tokens [expr {$index + 1}]]
    if {$token eq "\}"} {
      incr index 2
      return $items
    }
    if {$token eq ";"} {
      incr index 2
      continue
    }
    set next [lindex $tokens [expr {$index + 2}]]
    if {$next eq ":"} {
      set value [lindex $tokens [expr {$index + 4}]]
      lappend items [list attribute $token [unquote $value] $line]
      incr index 6
      if {[lindex $tokens $index] eq ";"} {
        incr index 2
      }
      continue
    }
    if {$next ne "("} {
      error "ancor: $where line $line: '$token' is neither an attribute nor a group"
    }
    set arguments {}
    incr index 4
    while {$index < $count && [lindex $tokens $index] ne ")"} {
      set argument [lindex $tokens $index]
      if {$argument ne ","} {
        lappend arguments [unquote $argument]
      }
      incr index 2
    }
    incr index 2
    if {[lindex $tokens $index] eq "\{"} {
      incr index 2
      set body [parse $tokens index $where]
      lappend items [list group [list $token $arguments $body $line]]
    } else {
      lappend items [list complex $token $arguments $line]
      if {[lindex $tokens $index] eq ";"} {
        incr index 2
      }
    }
  }
  return $items
}

proc ancor::ccs::unquote {token} {
  if {[string index $token 0] eq "\""} {
    return [string range $token 1 end-1]
  }
  return $token
}

proc ancor::ccs::subgroups {items type {name ""}} {
  set found {}
  foreach item $items {
    if {[lindex $item 0] eq "group" && [lindex $item 1 0] eq $type
        && ($name eq "" || [lindex $item 1 1 0] eq $name)} {
      lappend found [lindex $item 1]
    }
  }
  return $found
}

proc ancor::ccs::item {items kind name} {
  foreach item $items {
    if {[lindex $item 0] eq $kind && [lindex $item 1] eq $name} {
      return $item
    }
  }
  return ""
}

# Numbers of a quoted list; a garbled one fails with its line
proc ancor::ccs::numbers {where line text} {
  set values {}
  foreach word [split $text ,] {
    set word [string trim $word]
    if {![string is double -strict $word]} {
      error "ancor: $where line $line: '$word' is not a number"
    }
    lappend values [expr {double($word)}]
  }
  return $values
}

# CCS tables of one arc from a Liberty file: {rise TABLE fall TABLE}, a table a dict
# {slews loads vectors}, vectors keyed by "slew,load" as {reference times currents}
proc ancor::ccs::read {path cell pin related} {
  if {![file readable $path]} {
    error "ancor: Liberty $path is missing"
  }
  set channel [open $path]
  set text [::read $channel]
  close $channel
  set tokens [tokens $text]
  set index 0
  set top [parse $tokens index $path]
  set library [lindex [subgroups $top library] 0]
  set cell_group [lindex [subgroups [lindex $library 2] cell $cell] 0]
  if {$cell_group eq ""} {
    error "ancor: $path has no cell $cell"
  }
  set pin_group [lindex [subgroups [lindex $cell_group 2] pin $pin] 0]
  if {$pin_group eq ""} {
    error "ancor: $path: $cell has no pin $pin"
  }
  set timing ""
  foreach candidate [subgroups [lindex $pin_group 2] timing] {
    if {[lindex [item [lindex $candidate 2] attribute related_pin] 2] eq $related} {
      set timing $candidate
    }
  }
  if {$timing eq ""} {
    error "ancor: $path: $cell $pin has no arc from $related"
  }
  set result {}
  foreach edge {rise fall} {
    set group [lindex [subgroups [lindex $timing 2] output_current_$edge] 0]
    if {$group eq ""} {
      error "ancor: $path: $cell $related to $pin has no output_current_$edge"
    }
    dict set result $edge [table $path $group]
  }
  return $result
}

# One output_current group: every slew with every load, each vector checked
proc ancor::ccs::table {path group} {
  set vectors {}
  set slews {}
  set loads {}
  foreach vector [subgroups [lindex $group 2] vector] {
    set items [lindex $vector 2]
    set line [lindex $vector 3]
    set values {}
    foreach name {index_1 index_2 index_3 values} {
      set found [item $items complex $name]
      if {$found eq ""} {
        error "ancor: $path line $line: vector has no $name"
      }
      dict set values $name [numbers $path [lindex $found 3] [join [lindex $found 2] ,]]
    }
    set reference [item $items attribute reference_time]
    if {$reference eq ""} {
      error "ancor: $path line $line: vector has no reference_time"
    }
    set reference [numbers $path [lindex $reference 3] [lindex $reference 2]]
    set times [dict get $values index_3]
    set currents [dict get $values values]
    if {[llength $times] != [llength $currents]} {
      error "ancor: $path line $line: [llength $currents] values for [llength $times] times"
    }
    if {[llength $times] != [sample_count]} {
      error "ancor: $path line $line: [llength $times] samples, not [sample_count]"
    }
    foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
      if {$later <= $earlier} {
        error "ancor: $path line $line: times do not rise ($earlier then $later)"
      }
    }
    set slew [lindex [dict get $values index_1] 0]
    set load [lindex [dict get $values index_2] 0]
    set key [ancor::grid::key $slew $load]
    if {[dict exists $vectors $key]} {
      error "ancor: $path line $line: a second vector at ($key)"
    }
    dict set vectors $key [list $reference $times $currents]
    lappend slews $slew
    lappend loads $load
  }
  set slews [lsort -real -unique $slews]
  set loads [lsort -real -unique $loads]
  foreach slew $slews {
    foreach load $loads {
      if {![dict exists $vectors [ancor::grid::key $slew $load]]} {
        error "ancor: $path line [lindex $group 3]: no vector at ([ancor::grid::key $slew $load])"
      }
    }
  }
  return [dict create slews $slews loads $loads vectors $vectors]
}

# Time (ns after the input's threshold) at which the output reaches a sampled level,
# at a slew and load inside the table: linear in load at a fixed level, then in slew
proc ancor::ccs::level_time {table slew load level} {
  variable levels
  variable timed
  set position [lsearch -real -exact $levels $level]
  if {$position < 0} {
    error "ancor: $level is no sampled level"
  }
  set slews [dict get $table slews]
  set loads [dict get $table loads]
  # a value a rounding off an end is at that end
  foreach {name value axis unit} [list slew $slew $slews ns load $load $loads pF] {
    set first [lindex $axis 0]
    set last [lindex $axis end]
    set tolerance [expr {1e-9 * $last}]
    if {$value < $first - $tolerance || $value > $last + $tolerance} {
      error "ancor: $name $value $unit lies outside the CCS table ($first to $last $unit)"
    }
    set $name [expr {min(max($value, $first), $last)}]
  }
  lassign [ancor::grid::locate $slews $slew] slew_index slew_fraction
  lassign [ancor::grid::locate $loads $load] load_index load_fraction
  set by_slew {}
  foreach s [list [lindex $slews $slew_index] [lindex $slews [expr {$slew_index + 1}]]] {
    set by_load {}
    foreach c [list [lindex $loads $load_index] [lindex $loads [expr {$load_index + 1}]]] {
      lassign [dict get $table vectors [ancor::grid::key $s $c]] reference times
      lappend by_load [expr {[lindex $times [expr {$position + 1 + $timed}]] - $reference}]
    }
    lassign $by_load low high
    lappend by_slew [expr {$low + $load_fraction * ($high - $low)}]
  }
  lassign $by_slew low high
  return [expr {$low + $slew_fraction * ($high - $low)}]
}
