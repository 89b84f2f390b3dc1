# Deck templates: reading, blocks and filling, and ancor::deck for one standalone point

namespace eval ancor::deck {
  variable folder [file join $ancor::home decks]
  variable texts
  array set texts {}
}

# Text of a template file, read once
proc ancor::deck::text {name} {
  variable folder
  variable texts
  set path [file join $folder $name.cir]
  if {![info exists texts($path)]} {
    if {![file readable $path]} {
      error "ancor: deck template $path is missing"
    }
    set channel [open $path]
    set texts($path) [read $channel]
    close $channel
  }
  return $texts($path)
}

# One block of a template: the lines after "*@ BLOCK" up to the next such line.
# A template with no blocks is one block of its own, its title line included.
proc ancor::deck::block {name {block ""}} {
  set lines [split [string trimright [text $name] \n] \n]
  if {$block eq ""} {
    return [join $lines \n]
  }
  set found {}
  set inside 0
  set seen 0
  foreach line $lines {
    if {[regexp {^\*@ (\S+)} $line -> title]} {
      set inside [expr {$title eq $block}]
      incr seen $inside
      continue
    }
    if {$inside} {
      lappend found $line
    }
  }
  if {!$seen} {
    error "ancor: deck template $name has no block '$block'"
  }
  return [join $found \n]
}

# Placeholders of a text, each once
proc ancor::deck::placeholders {text} {
  return [lsort -unique [regexp -all -inline {%[A-Z][A-Z0-9_]*%} $text]]
}

# Fill a text with values {KEY value ...}. Every placeholder needs a value and every
# value a placeholder. string map fills in one sweep, so ngspice's own $&vector,
# [index] and @device[param] in a template or a value are left alone.
proc ancor::deck::fill_text {where text values} {
  set found [placeholders $text]
  set map {}
  dict for {key value} $values {
    set placeholder %$key%
    if {$placeholder ni $found} {
      error "ancor: value $key fills no placeholder in $where"
    }
    lappend map $placeholder $value
  }
  foreach placeholder $found {
    if {![dict exists $values [string trim $placeholder %]]} {
      error "ancor: placeholder $placeholder in $where has no value"
    }
  }
  return [string map $map $text]
}

proc ancor::deck::fill {name block values} {
  set where [expr {$block eq "" ? "$name.cir" : "$name.cir block $block"}]
  return [fill_text $where [block $name $block] $values]
}

# Lines of a filled text, with the lines that an empty list left blank taken out
proc ancor::deck::lines {text} {
  return [lmap line [split $text \n] {expr {[string trim $line] eq "" ? [continue] : $line}}]
}

# ancor::deck: one point of one arc as a standalone deck

ancor::define_cmd_args "ancor::deck" {corner cell arc [-slews slews] [-load load] [-state state]\
                                        [-offset offset] [-hold time] [-out folder]}

proc ancor::deck {args} {
  ancor::parse_key_args "ancor::deck" args keys {-slews -load -state -offset -hold -out} flags {}
  if {[llength $args] != 3} {
    error "ancor::deck: a corner, a cell and an arc are needed"
  }
  lassign $args corner_name cell arc
  set corner [corner_info $corner_name]
  if {$cell ni [ancor::arcs::cells]} {
    error "ancor::deck: unknown cell '$cell' (cells: [join [ancor::arcs::cells] {, }])"
  }
  set groups [ancor::prepare_groups $cell $corner]
  set names [lmap group $groups {dict get $group name}]
  set index [lsearch -exact $names $arc]
  if {$index < 0} {
    error "ancor::deck: unknown arc '$arc' of $cell (arcs: [join $names {, }])"
  }
  set group [lindex $groups $index]
  set testbench [deck::side_state $group [expr {[info exists keys(-state)] ? $keys(-state) : ""}]]
  # -hold runs the edges that set the state and holds it, instead of the operating point
  if {[info exists keys(-hold)]} {
    if {[dict get $group kind] ne "constraint"} {
      error "ancor::deck: $cell $arc is no constraint; -hold does not apply"
    }
    set testbench [ancor::settle::held $testbench [expr {[deck::number -hold $keys(-hold)] * 1e-9}]]
  }
  dict set group testbenches [list $testbench]
  set point [deck::point $group [array get keys]]
  set folder [expr {[info exists keys(-out)] ? $keys(-out)
                    : [file join build deck $corner_name $cell $arc]}]
  file mkdir $folder

  # one lane, one point: a delay run, or a reference trial and one at the offset
  lassign [ancor::session::new_state "deck" $folder $corner [list $group] ""] state lanes subcircuits
  if {[dict get $state groups [dict get $group id] status] eq "failed"} {
    error "ancor::deck: [dict get $state groups [dict get $group id] reason]"
  }
  set lane [lindex [dict keys [dict get $state lanes]] 0]
  if {[dict get $group kind] eq "delay"} {
    dict set state assigned $lane [list $point]
    dict set state runs 1
  } else {
    if {![info exists keys(-offset)]} {
      error "ancor::deck: $cell $arc is a constraint and needs -offset (ns)"
    }
    set offset [deck::number -offset $keys(-offset)]
    set trials {}
    foreach {step value} [list reference $ancor::bisect::reference_offset low_end [expr {$offset * 1e-9}]] {
      lappend trials [dict create kind search key [ancor::grid::key {*}$point] step $step\
                        point $point offset $value reference ""]
    }
    dict set state trials $lane $trials
    dict set state runs 2
  }
  set title "deck $corner_name $cell $arc, [dict get $testbench state], at ([join $point {, }])"
  if {[info exists offset]} {
    append title ", offset $offset ns"
  }
  file mkdir $folder
  set path [file join $folder deck.cir]
  ancor::session::write_file $path [ancor::session::circuit_text $title $corner $lanes $subcircuits\
                                      [ancor::session::loop_text $state 1 results.txt]]
  ancor::session::write_file [file join $folder .spiceinit] $ancor::session::spiceinit
  file delete [file join $folder results.txt]
  return $path
}

# The side state that -state names, or the first, from its operating point
proc ancor::deck::side_state {group name} {
  set testbenches [lmap testbench [dict get $group testbenches] {
    expr {[ancor::history::hold $testbench] eq "" ? $testbench : [continue]}
  }]
  set states [lmap testbench $testbenches {dict get $testbench state}]
  if {$name eq ""} {
    return [lindex $testbenches 0]
  }
  set index [lsearch -exact $states $name]
  if {$index < 0} {
    error "ancor::deck: unknown state '$name' of [dict get $group id] (states: [join $states {, }])"
  }
  return [lindex $testbenches $index]
}

proc ancor::deck::number {option value} {
  if {![string is double -strict $value]} {
    error "ancor::deck: $option '$value' is not a number"
  }
  return $value
}

# The point in library units: the slews, and a delay arc's load, each inside its axis
proc ancor::deck::point {group options} {
  set axes [dict get $group axes]
  set id [dict get $group id]
  set delay [expr {[dict get $group kind] eq "delay"}]
  set count [expr {$delay ? 1 : [llength $axes]}]
  set slews [expr {[dict exists $options -slews] ? [dict get $options -slews]
                   : [lmap axis [lrange $axes 0 [expr {$count - 1}]] {lindex $axis 0}]}]
  if {[llength $slews] != $count} {
    error "ancor::deck: $id takes $count slews, not [llength $slews]"
  }
  set point {}
  foreach slew $slews axis $axes variable [dict get $group variables] {
    if {[llength $point] == $count} {
      break
    }
    lappend point [inside $id $variable [number -slews $slew] $axis ns]
  }
  if {$delay} {
    set load [expr {[dict exists $options -load] ? [dict get $options -load] : [lindex $axes 1 0]}]
    # an arc with CCS tables reaches their extra load
    set loads [expr {[llength [ancor::ccs::measures $group]] ? [ancor::ccs::loads $axes] : [lindex $axes 1]}]
    lappend point [inside $id [lindex [dict get $group variables] 1] [number -load $load] $loads pF]
  } elseif {[dict exists $options -load]} {
    error "ancor::deck: $id is a constraint, whose lane carries a fixed load; -load does not apply"
  }
  return $point
}

proc ancor::deck::inside {id variable value axis unit} {
  set first [lindex $axis 0]
  set last [lindex $axis end]
  if {$value < $first || $value > $last} {
    error "ancor::deck: $variable $value $unit lies outside the grid of $id ($first to $last $unit)"
  }
  return $value
}
