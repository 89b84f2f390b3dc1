# Kit reader: shipped points, Liberty header, cell logic and index grids, netlists, models

namespace eval ancor::kit {
  variable kit sky130_fd_sc_hd
  variable liberty_cache
  array set liberty_cache {}
}

proc ancor::kit::pdk_root {} {
  if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
    set root $::env(PDK_ROOT)
  } else {
    set root /opt/pdk
  }
  set pdk sky130A
  if {[info exists ::env(PDK)] && [string match sky130* $::env(PDK)]} {
    set pdk $::env(PDK)
  }
  return [file join $root $pdk]
}

proc ancor::kit::library_dir {{kit ""}} {
  if {$kit eq ""} {
    set kit $ancor::kit::kit
  }
  set dir [file join [pdk_root] libs.ref $kit]
  if {![file isdirectory [file join $dir lib]] || ![file isdirectory [file join $dir spice]]} {
    error "ancor: unknown kit '$kit': no Liberty and SPICE under [file join [pdk_root] libs.ref]"
  }
  return $dir
}

proc ancor::kit::models_file {} {
  return [file join [pdk_root] libs.tech combined sky130.lib.spice]
}

proc ancor::kit::netlist_file {{kit ""}} {
  if {$kit eq ""} {
    set kit $ancor::kit::kit
  }
  return [file join [library_dir $kit] spice $kit.spice]
}

# The kit's tt 25 C library carries the header and the cell logic that we read.
proc ancor::kit::reference_liberty {{kit ""}} {
  if {$kit eq ""} {
    set kit $ancor::kit::kit
  }
  set path [file join [library_dir $kit] lib ${kit}__tt_025C_1v80.lib]
  if {![file readable $path]} {
    error "ancor: kit '$kit' has no tt 25 C Liberty ($path)"
  }
  return $path
}

# Shipped points

proc ancor::kit::shipped_points {{kit ""}} {
  if {$kit eq ""} {
    set kit $ancor::kit::kit
  }
  set points {}
  foreach path [lsort [glob -nocomplain [file join [library_dir $kit] lib *.lib]]] {
    set channel [open $path]
    set head [read $channel 20000]
    close $channel
    if {![regexp {library\s*\(\s*"?([^")\s]+)"?\s*\)} $head -> name]} {
      error "ancor: no library name in $path"
    }
    if {![regexp "^${kit}__(\[a-z\]+)_" $name -> process]} {
      error "ancor: library name '$name' does not give a process"
    }
    if {![regexp {operating_conditions\s*\([^)]*\)\s*\{([^\}]*)\}} $head -> body]
        || ![regexp {voltage\s*:\s*([-0-9.eE+]+)} $body -> voltage]
        || ![regexp {temperature\s*:\s*([-0-9.eE+]+)} $body -> temperature]} {
      error "ancor: no operating_conditions in $path"
    }
    set key [list $process [expr {double($voltage)}] [expr {double($temperature)}]]
    if {[lsearch -exact -index 1 $points $key] < 0} {
      lappend points [list $name $key]
    }
  }
  if {![llength $points]} {
    error "ancor: kit '$kit' ships no Liberty"
  }
  return $points
}

# Liberty parsing
#
# A group is a list {type arguments items}. Each item is {attribute NAME VALUE},
# {complex NAME ARGUMENTS} or {group GROUP}.

proc ancor::kit::tokenize {text} {
  regsub -all {/\*.*?\*/} $text " " text
  regsub -all {\\\s*\n} $text " " text
  return [regexp -all -inline {"[^"]*"|[{}():;,]|[^\s{}():;,"]+} $text]
}

proc ancor::kit::unquote {token} {
  if {[string index $token 0] eq "\""} {
    return [string range $token 1 end-1]
  }
  return $token
}

proc ancor::kit::parse_items {tokens indexVar} {
  upvar 1 $indexVar index
  set items {}
  set count [llength $tokens]
  while {$index < $count} {
    set token [lindex $tokens $index]
    if {$token eq "\}"} {
      incr index
      return $items
    }
    if {$token eq ";"} {
      incr index
      continue
    }
    set name $token
    set next [lindex $tokens [expr {$index + 1}]]
    if {$next eq ":"} {
      set value {}
      set index [expr {$index + 2}]
      while {$index < $count && [lindex $tokens $index] ni {";" "\}"}} {
        lappend value [lindex $tokens $index]
        incr index
      }
      if {[lindex $tokens $index] eq ";"} {
        incr index
      }
      lappend items [list attribute $name [join $value " "]]
    } elseif {$next eq "("} {
      set arguments {}
      set index [expr {$index + 2}]
      while {$index < $count && [lindex $tokens $index] ne ")"} {
        set token [lindex $tokens $index]
        if {$token ne ","} {
          lappend arguments $token
        }
        incr index
      }
      if {$index >= $count} {
        error "ancor: Liberty: unclosed argument list of '$name'"
      }
      incr index
      if {[lindex $tokens $index] eq "\{"} {
        incr index
        set body [parse_items $tokens index]
        lappend items [list group [list $name $arguments $body]]
      } else {
        lappend items [list complex $name $arguments]
      }
    } else {
      error "ancor: Liberty: unexpected '$next' after '$name'"
    }
  }
  return $items
}

proc ancor::kit::parse_group_text {text} {
  set tokens [tokenize $text]
  set index 0
  set items [parse_items $tokens index]
  if {[llength $items] != 1 || [lindex $items 0 0] ne "group"} {
    error "ancor: Liberty: text is not one group"
  }
  return [lindex $items 0 1]
}

# Group accessors

# Attribute values keep their quotes in the tree; this returns them without
proc ancor::kit::attribute {group name {default ""}} {
  foreach item [lindex $group 2] {
    if {[lindex $item 0] eq "attribute" && [lindex $item 1] eq $name} {
      return [unquote [lindex $item 2]]
    }
  }
  return $default
}

proc ancor::kit::complex {group name} {
  foreach item [lindex $group 2] {
    if {[lindex $item 0] eq "complex" && [lindex $item 1] eq $name} {
      return [lmap argument [lindex $item 2] {unquote $argument}]
    }
  }
  return {}
}

proc ancor::kit::subgroups {group type {argument *}} {
  set found {}
  foreach item [lindex $group 2] {
    if {[lindex $item 0] eq "group"} {
      set child [lindex $item 1]
      if {[lindex $child 0] eq $type && [string match $argument [unquote [lindex $child 1 0]]]} {
        lappend found $child
      }
    }
  }
  return $found
}

# Header and cells of the kit's reference Liberty

proc ancor::kit::liberty_text {path} {
  variable liberty_cache
  if {![info exists liberty_cache($path)]} {
    set channel [open $path]
    set liberty_cache($path) [read $channel]
    close $channel
  }
  return $liberty_cache($path)
}

proc ancor::kit::matching_brace {text start} {
  set depth 0
  foreach pair [regexp -all -inline -indices -start $start {[{}]} $text] {
    set position [lindex $pair 0]
    if {[string index $text $position] eq "\{"} {
      incr depth
    } else {
      incr depth -1
      if {$depth == 0} {
        return $position
      }
    }
  }
  error "ancor: Liberty: unbalanced braces"
}

# The library group with its attributes and templates, cells left out
proc ancor::kit::header {{kit ""}} {
  set text [liberty_text [reference_liberty $kit]]
  set first [string first "cell (" $text]
  if {$first < 0} {
    error "ancor: kit Liberty has no cell"
  }
  return [parse_group_text "[string range $text 0 [expr {$first - 1}]]\}"]
}

proc ancor::kit::cell {name {kit ""}} {
  set group [cell_group [liberty_text [reference_liberty $kit]] $name]
  if {$group eq ""} {
    error "ancor: kit has no cell '$name'"
  }
  return $group
}

# The parsed group of one cell in a Liberty text, or nothing
proc ancor::kit::cell_group {text name} {
  set start [string first "cell (\"$name\")" $text]
  if {$start < 0} {
    return ""
  }
  set close [matching_brace $text [string first "\{" $text $start]]
  return [parse_group_text [string range $text $start $close]]
}

# Pin, timing and table lookups on a parsed cell

proc ancor::kit::pin {cell name} {
  set found [subgroups $cell pin $name]
  if {![llength $found]} {
    error "ancor: cell [lindex $cell 1 0] has no pin '$name'"
  }
  return [lindex $found 0]
}

proc ancor::kit::timing {cell pin_name related type} {
  foreach group [subgroups [pin $cell $pin_name] timing] {
    if {[attribute $group related_pin] eq $related && [attribute $group timing_type] eq $type} {
      return $group
    }
  }
  error "ancor: cell [lindex $cell 1 0] has no $type timing from $related to $pin_name"
}

proc ancor::kit::numbers {text} {
  set values {}
  foreach word [split $text ", "] {
    if {$word ne ""} {
      if {![string is double -strict $word]} {
        error "ancor: '$word' is not a number"
      }
      lappend values [expr {double($word)}]
    }
  }
  return $values
}

# Index values of a table of the kit; no table value is read
proc ancor::kit::axes {cell pin_name related type table} {
  set timing [timing $cell $pin_name $related $type]
  set groups [subgroups $timing $table]
  if {![llength $groups]} {
    error "ancor: no $table in the $type timing from $related to $pin_name"
  }
  set group [lindex $groups 0]
  set axes [list [numbers [lindex [complex $group index_1] 0]]]
  set index_2 [complex $group index_2]
  if {[llength $index_2]} {
    lappend axes [numbers [lindex $index_2 0]]
  }
  return $axes
}

# Subcircuit of a cell, as the kit ships it
proc ancor::kit::subcircuit {name {kit ""}} {
  set path [netlist_file $kit]
  set text [liberty_text $path]
  if {![regexp -indices -line "^\\.subckt ${name}( .*)?\$" $text range]} {
    error "ancor: no subcircuit '$name' in $path"
  }
  set start [lindex $range 0]
  if {![regexp -indices -line -start $start {^\.ends} $text ends]} {
    error "ancor: subcircuit '$name' has no .ends"
  }
  return [string range $text $start [lindex $ends 1]]
}

proc ancor::kit::ports {subcircuit} {
  set first [lindex [split $subcircuit \n] 0]
  return [lrange $first 2 end]
}

# Files of one process section of combined/sky130.lib.spice, read by us so that
# ngspice parses one section only
proc ancor::kit::model_section {process} {
  set path [models_file]
  set text [liberty_text $path]
  if {![regexp -line "^\\.lib $process\$" $text]} {
    error "ancor: unknown process '$process': no section in $path"
  }
  set lines {}
  set inside 0
  foreach line [split $text \n] {
    set line [string trim $line]
    if {$line eq ".lib $process"} {
      set inside 1
      continue
    }
    if {!$inside} {
      continue
    }
    if {[string match ".endl*" $line]} {
      break
    }
    if {[regexp {^\.include\s+"?([^"\s]+)"?} $line -> file]} {
      lappend lines ".include [file join [file dirname $path] $file]"
    } elseif {[string match .param* $line]} {
      lappend lines $line
    }
  }
  return $lines
}

proc ancor::kit::processes {} {
  set names {}
  foreach {line name} [regexp -all -inline -line {^\.lib (\S+)$} [liberty_text [models_file]]] {
    lappend names $name
  }
  return $names
}
