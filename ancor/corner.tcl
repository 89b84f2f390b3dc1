# Corner definition and the shipped-point check

namespace eval ancor {
  variable vdd_match 0.005
  variable temp_match 0.5
  variable temp_range {-40 125}
}

ancor::define_cmd_args "ancor::corner" {name -process process -vdd volts -temp celsius\
                                          [-kit library] [-reference]}

proc ancor::corner {args} {
  variable corners
  ancor::parse_key_args "ancor::corner" args keys {-process -vdd -temp -kit} flags {-reference}
  if {[llength $args] != 1} {
    error "ancor::corner: one corner name is needed, got '[join $args]'"
  }
  set name [lindex $args 0]
  if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
    error "ancor::corner: '$name' is not a corner name (letters, digits and _)"
  }
  foreach key {-process -vdd -temp} {
    if {![info exists keys($key)]} {
      error "ancor::corner $name: $key is missing"
    }
  }
  foreach key {-vdd -temp} {
    if {![string is double -strict $keys($key)]} {
      error "ancor::corner $name: $key '$keys($key)' is not a number"
    }
  }
  set vdd [expr {double($keys(-vdd))}]
  set temp [expr {double($keys(-temp))}]
  if {$vdd <= 0.0 || $vdd > 2.0} {
    error "ancor::corner $name: -vdd $vdd V is outside the 1.8 V devices' range"
  }
  set kit [expr {[info exists keys(-kit)] ? $keys(-kit) : $ancor::kit::kit}]
  set shipped [ancor::kit::shipped_points $kit]
  set process $keys(-process)
  if {$process ni [ancor::kit::processes]} {
    error "ancor::corner $name: unknown process '$process'"
  }

  ancor::note "shipped points of $kit: [join [lmap point $shipped {string map [list ${kit}__ {}] [lindex $point 0]}] {, }]"
  set match [ancor::shipped_match $shipped $process $vdd $temp]
  set reference [info exists flags(-reference)]
  if {$match ne "" && !$reference} {
    error "ancor::corner $name: $process, $vdd V, $temp C is shipped by the kit as $match"
  }
  if {$reference && $match eq ""} {
    error "ancor::corner $name: -reference needs a shipped point, and $process, $vdd V, $temp C is none"
  }

  set warning ""
  lassign $ancor::temp_range low high
  if {$temp < $low || $temp > $high} {
    set warning "$temp C lies outside $low to $high C, so the device models are extrapolated"
    ancor::warn "corner $name: $warning"
  }
  set corners($name) [dict create name $name process $process vdd $vdd temp $temp kit $kit\
                        reference $reference shipped $match warning $warning]
  return $name
}

proc ancor::shipped_match {shipped process vdd temp} {
  foreach point $shipped {
    lassign [lindex $point 1] shipped_process shipped_vdd shipped_temp
    if {$shipped_process eq $process
        && abs($shipped_vdd - $vdd) <= $ancor::vdd_match + 1e-9
        && abs($shipped_temp - $temp) <= $ancor::temp_match + 1e-9} {
      return [lindex $point 0]
    }
  }
  return ""
}

proc ancor::corner_info {name} {
  variable corners
  if {![info exists corners($name)]} {
    error "ancor: corner '$name' is not defined (ancor::corner)"
  }
  return $corners($name)
}

# Library name in the kit's fashion, for example ancor_sky130_fd_sc_hd__tt_125C_1v62
proc ancor::library_name {name} {
  set corner [corner_info $name]
  set temp [dict get $corner temp]
  set degrees [expr {round(abs($temp))}]
  if {$temp < 0} {
    set temp_text n${degrees}C
  } else {
    set temp_text [format %03dC $degrees]
  }
  set millivolts [expr {round([dict get $corner vdd] * 100)}]
  set volt_text [expr {$millivolts / 100}]v[format %02d [expr {$millivolts % 100}]]
  return "ancor_[dict get $corner kit]__[dict get $corner process]_${temp_text}_$volt_text"
}

# Arcs left out of a corner's library after a check found them missing a bound; each
# stands on signoff/pending with its measured error
ancor::define_cmd_args "ancor::leave_out" {corner arc reason}

proc ancor::leave_out {corner arc reason} {
  variable left_out
  dict set left_out $corner $arc $reason
}

proc ancor::left_out_reason {corner arc} {
  variable left_out
  if {[info exists left_out] && [dict exists $left_out $corner $arc]} {
    return [dict get $left_out $corner $arc]
  }
  return ""
}
