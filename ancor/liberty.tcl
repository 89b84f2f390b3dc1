# Liberty writer and merge

namespace eval ancor::liberty {
  # set by the corner
  variable corner_attributes {nom_voltage nom_temperature nom_process default_operating_conditions}
  # groups of the kit header that we write from our own data, or not at all
  variable own_groups {operating_conditions lu_table_template power_lut_template
                       normalized_driver_waveform wire_load wire_load_selection}
  variable dropped_attributes {default_wire_load default_wire_load_mode default_wire_load_selection}
  variable ccs_template ancor_ccs
  variable pin_attributes {direction clock function state_function internal_node
                           related_power_pin related_ground_pin power_down_function three_state
                           clock_gate_clock_pin clock_gate_enable_pin clock_gate_out_pin
                           clock_gate_test_pin clock_gate_obs_pin}
  variable cell_attributes {area cell_footprint clock_gating_integrated_cell dont_touch dont_use
                            driver_waveform_rise driver_waveform_fall}
}

proc ancor::liberty::number {value} {
  return [format %.7f $value]
}

proc ancor::liberty::quoted_list {values} {
  return "\"[join [lmap value $values {number $value}] {, }]\""
}

proc ancor::liberty::write_item {item indent} {
  set pad [string repeat "    " $indent]
  switch -- [lindex $item 0] {
    attribute {
      return "$pad[lindex $item 1] : [lindex $item 2];\n"
    }
    complex {
      return "$pad[lindex $item 1]([join [lindex $item 2] {, }]);\n"
    }
    group {
      return [write_group [lindex $item 1] $indent]
    }
  }
  error "ancor: unknown Liberty item '$item'"
}

proc ancor::liberty::write_group {group indent} {
  set pad [string repeat "    " $indent]
  lassign $group type arguments items
  set text "$pad$type ([join $arguments {, }]) \{\n"
  foreach item $items {
    append text [write_item $item [expr {$indent + 1}]]
  }
  append text "$pad\}\n"
  return $text
}

# Header: the kit's corner-independent lines, the corner's conditions and supplies, and
# templates and driver waveform of our own
proc ancor::liberty::header_items {corner_name templates} {
  variable corner_attributes
  variable own_groups
  variable dropped_attributes
  set corner [ancor::corner_info $corner_name]
  set kit_header [ancor::kit::header [dict get $corner kit]]
  set condition [string map [list "ancor_[dict get $corner kit]__" {}] [ancor::library_name $corner_name]]
  set vdd [dict get $corner vdd]
  set temp [dict get $corner temp]

  set items {}
  set placed 0
  set supplies {}
  foreach item [lindex $kit_header 2] {
    lassign $item kind name value
    if {$kind eq "attribute"} {
      if {$name in $dropped_attributes} {
        continue
      }
      switch -- $name {
        nom_voltage {
          set value [number $vdd]
        }
        nom_temperature {
          set value [number $temp]
        }
        nom_process {
          set value [number 1.0]
        }
        default_operating_conditions {
          set value "\"$condition\""
        }
      }
      lappend items [list attribute $name $value]
    } elseif {$kind eq "complex"} {
      if {$name eq "voltage_map"} {
        lassign $value supply volts
        if {$volts != 0} {
          set volts [number $vdd]
        }
        set value [list $supply $volts]
        lappend supplies [ancor::kit::unquote $supply]
      }
      lappend items [list complex $name $value]
      if {$name eq "voltage_map"} {
        set last_supply [expr {[llength $items] - 1}]
      }
    } elseif {$kind eq "group"} {
      set type [lindex $name 0]
      if {$type in $own_groups} {
        if {!$placed} {
          lappend items {*}[own_header_groups $corner $condition $kit_header $templates]
          set placed 1
        }
        continue
      }
      lappend items $item
    }
  }
  if {!$placed} {
    lappend items {*}[own_header_groups $corner $condition $kit_header $templates]
  }
  # OpenSTA's ccs_ceff looks up a supply named VDD and stops without one
  if {[info exists last_supply] && "VDD" ni $supplies} {
    set items [linsert $items [expr {$last_supply + 1}] [list complex voltage_map [list "\"VDD\"" [number $vdd]]]]
  }
  return $items
}

proc ancor::liberty::own_header_groups {corner condition kit_header templates} {
  set groups {}
  lappend groups [list group [list operating_conditions [list "\"$condition\""] [list \
    [list attribute voltage [number [dict get $corner vdd]]] \
    [list attribute process [number 1.0]] \
    [list attribute temperature [number [dict get $corner temp]]] \
    [list attribute tree_type {"balanced_tree"}]]]]
  foreach template $templates {
    lassign $template name variables sizes type
    if {$type eq ""} {
      set type lu_table_template
    }
    set body {}
    set axis 1
    foreach variable $variables size $sizes {
      lappend body [list attribute variable_$axis $variable]
      incr axis
    }
    set axis 1
    foreach size $sizes {
      set placeholder {}
      for {set index 1} {$index <= $size} {incr index} {
        lappend placeholder $index
      }
      lappend body [list complex index_$axis [list "\"[join $placeholder {, }]\""]]
      incr axis
    }
    lappend groups [list group [list $type [list "\"$name\""] $body]]
  }
  set waveform [driver_waveform $kit_header]
  set waveform_template [ancor::kit::unquote [lindex $waveform 1 0]]
  foreach template [ancor::kit::subgroups $kit_header lu_table_template $waveform_template] {
    lappend groups [list group $template]
  }
  lappend groups [list group $waveform]
  return $groups
}

# The kit's driver is a straight ramp from rail to rail whose 20 to 80 % time is the
# slew; we write it from that definition on the kit's own axes.
proc ancor::liberty::driver_waveform {kit_header} {
  set kit [lindex [ancor::kit::subgroups $kit_header normalized_driver_waveform] 0]
  if {$kit eq ""} {
    error "ancor: kit header has no normalized_driver_waveform"
  }
  set slews [ancor::kit::numbers [lindex [ancor::kit::complex $kit index_1] 0]]
  set voltages [ancor::kit::numbers [lindex [ancor::kit::complex $kit index_2] 0]]
  set rows {}
  foreach slew $slews {
    lappend rows [quoted_list [lmap voltage $voltages {
      expr {$voltage * [ancor::session::ramp $slew]}
    }]]
  }
  set body [list \
    [list complex index_1 [list [quoted_list $slews]]] \
    [list complex index_2 [list [quoted_list $voltages]]] \
    [list attribute driver_waveform_name "\"[ancor::kit::attribute $kit driver_waveform_name ramp]\""] \
    [list values_rows $rows]]
  return [list normalized_driver_waveform [lindex $kit 1] $body]
}

proc ancor::liberty::template_name {variables sizes} {
  if {[lindex $variables 0] eq "input_net_transition"} {
    set kind delay
  } elseif {[llength $variables] == 1} {
    set kind pulse
  } else {
    set kind constraint
  }
  return "ancor_${kind}_[join $sizes _]"
}

proc ancor::liberty::table_text {type template axes values indent} {
  set pad [string repeat "    " $indent]
  set text "$pad$type (\"$template\") \{\n"
  set axis 1
  foreach index $axes {
    append text "$pad    index_${axis}([quoted_list $index]);\n"
    incr axis
  }
  if {[llength $axes] == 1} {
    set rows [list [quoted_list $values]]
  } else {
    set rows [lmap row $values {quoted_list $row}]
  }
  append text "$pad    values([join $rows ", \\\n$pad           "]);\n"
  append text "$pad\}\n"
  return $text
}

# Library text of one cell. results: dict group name -> {axes tables} with values in
# seconds; capacitances: dict pin -> {rise fall} in farads; left_out: arcs not written.
proc ancor::liberty::cell_text {corner_name cell_name arcs capacitances command} {
  variable pin_attributes
  variable cell_attributes
  variable ccs_template
  set corner [ancor::corner_info $corner_name]
  set kit_cell [ancor::kit::cell $cell_name [dict get $corner kit]]
  set kit_header [ancor::kit::header [dict get $corner kit]]

  # Templates of the written tables
  set templates {}
  foreach arc $arcs {
    set axes [dict get $arc axes]
    set sizes [lmap axis $axes {llength $axis}]
    set kit_variables [dict get $arc variables]
    set name [template_name $kit_variables $sizes]
    if {[lsearch -exact -index 0 $templates $name] < 0} {
      lappend templates [list $name $kit_variables $sizes]
    }
    if {[dict exists $arc currents] && [lsearch -exact -index 0 $templates $ccs_template] < 0} {
      lappend templates [list $ccs_template {input_net_transition total_output_net_capacitance time}\
                           {} output_current_template]
    }
  }

  set text "/* Generated by ANCOR with $command; do not edit. */\n"
  set warning [dict get $corner warning]
  if {$warning ne ""} {
    append text "/* Warning: $warning. */\n"
  }
  append text "library (\"[ancor::library_name $corner_name]\") \{\n"
  foreach item [header_items $corner_name $templates] {
    if {[lindex $item 0] eq "group" && [lindex $item 1 0] eq "normalized_driver_waveform"} {
      append text [waveform_text [lindex $item 1] 1]
    } else {
      append text [write_item $item 1]
    }
  }
  append text "\n"
  append text [cell_body $kit_cell $arcs $capacitances 1]
  append text "\}\n"
  return $text
}

proc ancor::liberty::waveform_text {group indent} {
  set pad [string repeat "    " $indent]
  lassign $group type arguments items
  set text "$pad$type ([lindex $arguments 0]) \{\n"
  foreach item $items {
    if {[lindex $item 0] eq "values_rows"} {
      append text "$pad    values([join [lindex $item 1] ", \\\n$pad           "]);\n"
    } else {
      append text [write_item $item [expr {$indent + 1}]]
    }
  }
  append text "$pad\}\n"
  return $text
}

proc ancor::liberty::cell_body {kit_cell arcs capacitances indent} {
  variable pin_attributes
  variable cell_attributes
  set pad [string repeat "    " $indent]
  set cell_name [ancor::kit::unquote [lindex $kit_cell 1 0]]
  set text "${pad}cell (\"$cell_name\") \{\n"
  foreach item [lindex $kit_cell 2] {
    if {[lindex $item 0] eq "attribute" && [lindex $item 1] in $cell_attributes} {
      append text [write_item $item [expr {$indent + 1}]]
    }
  }
  foreach item [lindex $kit_cell 2] {
    if {[lindex $item 0] ne "group"} {
      continue
    }
    set group [lindex $item 1]
    switch -- [lindex $group 0] {
      ff - latch - statetable - pg_pin {
        append text [write_group $group [expr {$indent + 1}]]
      }
      pin {
        append text [pin_text $group $arcs $capacitances [expr {$indent + 1}]]
      }
    }
  }
  append text "$pad\}\n"
  return $text
}

proc ancor::liberty::pin_text {kit_pin arcs capacitances indent} {
  variable pin_attributes
  set pad [string repeat "    " $indent]
  set inner "$pad    "
  set name [ancor::kit::unquote [lindex $kit_pin 1 0]]
  set text "${pad}pin (\"$name\") \{\n"
  foreach item [lindex $kit_pin 2] {
    if {[lindex $item 0] eq "attribute" && [lindex $item 1] in $pin_attributes} {
      append text [write_item $item [expr {$indent + 1}]]
    }
  }
  set direction [ancor::kit::attribute $kit_pin direction]
  if {$direction eq "input"} {
    if {![dict exists $capacitances $name]} {
      error "ancor: no capacitance measured for input $name"
    }
    lassign [dict get $capacitances $name] rise fall
    append text "${inner}capacitance : [number [expr {($rise + $fall) / 2 * 1e12}]];\n"
    append text "${inner}rise_capacitance : [number [expr {$rise * 1e12}]];\n"
    append text "${inner}fall_capacitance : [number [expr {$fall * 1e12}]];\n"
    set slews {}
    foreach arc $arcs {
      if {[dict get $arc related] eq $name} {
        lappend slews [lindex [dict get $arc axes] 0 end]
      }
    }
    if {[llength $slews]} {
      append text "${inner}max_transition : [number [tcl::mathfunc::min {*}$slews]];\n"
    }
  }
  if {$direction eq "output"} {
    set loads {}
    foreach arc $arcs {
      if {[dict get $arc kind] eq "delay" && [dict get $arc output] eq $name} {
        lappend loads [lindex [dict get $arc axes] 1 end]
      }
    }
    if {[llength $loads]} {
      append text "${inner}max_capacitance : [number [tcl::mathfunc::min {*}$loads]];\n"
    }
    foreach arc $arcs {
      if {[dict get $arc kind] ne "delay" || [dict get $arc output] ne $name} {
        continue
      }
      set axes [dict get $arc axes]
      set template [template_name [dict get $arc variables] [lmap axis $axes {llength $axis}]]
      append text "${inner}timing () \{\n"
      append text "${inner}    related_pin : \"[dict get $arc related]\";\n"
      append text "${inner}    timing_type : [dict get $arc timing_type];\n"
      append text "${inner}    timing_sense : [dict get $arc sense];\n"
      foreach table [dict get $arc tables] {
        set values [lmap row [dict get $arc values $table] {lmap value $row {expr {$value * 1e9}}}]
        append text [table_text $table $template $axes $values [expr {$indent + 2}]]
      }
      if {[dict exists $arc currents]} {
        append text [current_text [dict get $arc currents] [expr {$indent + 2}]]
      }
      append text "${inner}\}\n"
    }
  }

  # Constraints and pulse widths, one timing group for the rise and fall tables of a check
  set checks {}
  foreach arc $arcs {
    if {[dict get $arc kind] eq "constraint" && [dict get $arc pin] eq $name} {
      dict lappend checks [list [dict get $arc related] [dict get $arc timing_type]] $arc
    }
  }
  dict for {check tables} $checks {
    lassign $check related timing_type
    append text "${inner}timing () \{\n"
    append text "${inner}    related_pin : \"$related\";\n"
    if {$timing_type eq "min_pulse_width"} {
      append text "${inner}    related_output_pin : \"[dict get [lindex $tables 0] output]\";\n"
    }
    append text "${inner}    timing_type : $timing_type;\n"
    foreach arc [lsort -command ancor::liberty::compare_tables $tables] {
      set axes [dict get $arc axes]
      set template [template_name [dict get $arc variables] [lmap axis $axes {llength $axis}]]
      set table [dict get $arc table]
      set rows [dict get $arc values $table]
      if {[llength $axes] == 1} {
        set values [lmap value $rows {expr {$value * 1e9}}]
      } else {
        set values [lmap row $rows {lmap value $row {expr {$value * 1e9}}}]
      }
      append text [table_text $table $template $axes $values [expr {$indent + 2}]]
    }
    append text "${inner}\}\n"
  }
  append text "$pad\}\n"
  return $text
}

# CCS driver tables of an arc: one vector a slew and load (ancor::ccs::tables)
proc ancor::liberty::current_text {currents indent} {
  variable ccs_template
  set pad [string repeat "    " $indent]
  set text ""
  foreach name $ancor::ccs::table_names {
    append text "$pad$name () \{\n"
    foreach vector [dict get $currents $name] {
      lassign $vector slew load reference times values
      append text "$pad    vector (\"$ccs_template\") \{\n"
      append text "$pad        reference_time : [number $reference];\n"
      append text "$pad        index_1([quoted_list [list $slew]]);\n"
      append text "$pad        index_2([quoted_list [list $load]]);\n"
      append text "$pad        index_3([quoted_list $times]);\n"
      append text "$pad        values([quoted_list $values]);\n"
      append text "$pad    \}\n"
    }
    append text "$pad\}\n"
  }
  return $text
}

proc ancor::liberty::compare_tables {a b} {
  return [string compare [dict get $b table] [dict get $a table]]
}

# Merge the cell files of a corner into one library with one header
proc ancor::liberty::merge {folder corner_name} {
  set name [ancor::library_name $corner_name]
  set files [lsort [glob -nocomplain [file join $folder sky130_*.lib]]]
  if {![llength $files]} {
    error "ancor: no cell Liberty in $folder"
  }
  set header ""
  set templates {}
  set cells {}
  foreach path $files {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set start [string first "    cell (" $text]
    if {$start < 0} {
      error "ancor: $path holds no cell"
    }
    set end [string last "\}" $text]
    set head [string range $text 0 [expr {$start - 1}]]
    foreach {match template} [regexp -all -inline {    (?:lu_table|output_current)_template \("([^"]+)"\) \{[^\}]*\}\n} $head] {
      dict set templates $template $match
    }
    if {$header eq ""} {
      set header $head
    }
    append cells [string range $text $start [expr {$end - 1}]]
  }
  # one header, with the templates of every cell
  regsub -all {    (?:lu_table|output_current)_template \("[^"]+"\) \{[^\}]*\}\n} $header {} header
  set marker [string first "    normalized_driver_waveform" $header]
  set header "[string range $header 0 [expr {$marker - 1}]][join [dict values $templates] {}][string range $header $marker end]"
  regsub {^/\* Generated by ANCOR with [^*]*\*/} $header \
    "/* Generated by ANCOR: merged by make from [llength $files] cell files; do not edit. */" header
  set path [file join $folder ancor_$corner_name.lib]
  set channel [open $path w]
  puts -nonewline $channel "$header$cells\}\n"
  close $channel
  return $path
}
