# ancor::characterise: sessions, result cache and the cell Liberty files

ancor::define_cmd_args "ancor::characterise" {corner [-cells cells] [-jobs count]\
                                                [-out folder] [-cache folder] [-runs folder]\
                                                [-command text] [-arcs names] [-cache_only]}

proc ancor::characterise {args} {
  ancor::parse_key_args "ancor::characterise" args keys {-cells -jobs -out -cache -runs -command -arcs}\
    flags {-cache_only}
  if {[llength $args] != 1} {
    error "ancor::characterise: one corner name is needed"
  }
  set corner_name [lindex $args 0]
  set corner [corner_info $corner_name]
  set cells [expr {[info exists keys(-cells)] ? $keys(-cells) : [ancor::arcs::cells]}]
  set jobs [expr {[info exists keys(-jobs)] ? $keys(-jobs) : 1}]
  if {![string is integer -strict $jobs] || $jobs < 1} {
    error "ancor::characterise: -jobs '$jobs' is not a positive count"
  }
  set out [expr {[info exists keys(-out)] ? $keys(-out) : [file join build lib $corner_name]}]
  set cache [expr {[info exists keys(-cache)] ? $keys(-cache) : [file join build cache]}]
  set runs [expr {[info exists keys(-runs)] ? $keys(-runs) : [file join build run $corner_name]}]
  set command [expr {[info exists keys(-command)] ? $keys(-command)
                     : "ancor::characterise $corner_name -cells {$cells}"}]

  # Groups and their cache keys
  # -arcs keeps only the named groups (CELL/ARC, with * allowed)
  set patterns [expr {[info exists keys(-arcs)] ? $keys(-arcs) : {*}}]
  set groups {}
  foreach cell $cells {
    foreach group [ancor::prepare_groups $cell $corner] {
      foreach pattern $patterns {
        if {[string match $pattern [dict get $group id]]} {
          lappend groups $group
          break
        }
      }
    }
  }
  # an arc that corners.tcl leaves out is neither simulated nor written
  set groups [lmap group $groups {
    expr {[ancor::left_out_reason $corner_name [dict get $group id]] eq "" ? $group : [continue]}
  }]
  set results {}
  set missing {}
  foreach group $groups {
    set entry [ancor::cache_read $cache [dict get $group key]]
    if {$entry ne ""} {
      dict set results [dict get $group id] $entry
    } else {
      lappend missing $group
    }
  }
  ancor::note "$corner_name: [llength $groups] arcs, [expr {[llength $groups] - [llength $missing]}]\
               from the cache, [llength $missing] to simulate"
  # -cache_only simulates nothing: an arc that is not cached (its characterisation
  # failed, or never ran) is left out as it was when the cache was filled
  set failures {}
  if {[info exists flags(-cache_only)]} {
    foreach group $missing {
      dict set failures [dict get $group id] "not in the result cache, so left out"
    }
    set missing {}
  }

  # Sessions: the delay arcs of a cell share one, and every constraint table has one of
  # its own, because its trial edges move with its bracket and cannot line up with
  # other lanes' (a trial cost 0.23 s alone and 1.8 s among 14 lanes). At most -jobs
  # sessions run at a time.
  if {[llength $missing]} {
    set shares [session_shares $missing]
    set folders {}
    set index 0
    dict for {share share_groups} $shares {
      set folder [file join $runs s$index]
      ancor::session::create "$corner_name $share" $folder $corner $share_groups
      lappend folders [file normalize $folder]
      incr index
    }
    foreach state [ancor::session::run_all $folders $jobs [list ancor::cache_session $cache]] {
      dict for {group_id group} [dict get $state groups] {
        if {[dict get $group status] eq "done"} {
          dict set results $group_id [ancor::group_result $group]
        } else {
          dict set failures $group_id [dict get $group reason]
        }
      }
    }
  }

  # Cell files
  file mkdir $out
  set written {}
  set left_out {}
  foreach cell $cells {
    foreach group [ancor::arcs::groups $cell] {
      set reason [ancor::left_out_reason $corner_name $cell/[dict get $group name]]
      if {$reason ne ""} {
        lappend left_out "$cell/[dict get $group name]: left out by corners.tcl: $reason"
      }
    }
  }
  foreach cell $cells {
    set arcs {}
    set capacitances {}
    set cell_failures {}
    foreach group $groups {
      if {[dict get $group cell] ne $cell} {
        continue
      }
      set group_id [dict get $group id]
      if {[dict exists $failures $group_id]} {
        lappend cell_failures "$group_id: [dict get $failures $group_id]"
        continue
      }
      set entry [dict get $results $group_id]
      lappend arcs [dict merge [dict remove $group testbenches subcircuit] $entry]
      dict for {name value} [dict get $entry capacitances] {
        lassign [split $name .] pin edge
        set have [expr {[dict exists $capacitances $pin $edge] ? [dict get $capacitances $pin $edge] : 0}]
        dict set capacitances $pin $edge [expr {max($have, $value)}]
      }
    }
    set pin_capacitances {}
    dict for {pin edges} $capacitances {
      if {[dict exists $edges rise] && [dict exists $edges fall]} {
        dict set pin_capacitances $pin [list [dict get $edges rise] [dict get $edges fall]]
      }
    }
    set path [file join $out $cell.lib]
    file delete $path
    if {[llength $cell_failures]} {
      foreach failure $cell_failures {
        lappend left_out $failure
      }
    }
    if {![llength $arcs]} {
      lappend left_out "$cell: no arc could be characterised, the cell is left out"
      continue
    }
    if {[catch {ancor::liberty::cell_text $corner_name $cell $arcs $pin_capacitances $command} text]} {
      lappend left_out "$cell: $text"
      continue
    }
    ancor::session::write_file $path $text
    lappend written $path
  }
  ancor::session::write_file [file join $out left_out.txt] [join $left_out \n]
  foreach line $left_out {
    ancor::warn "left out at $corner_name: $line"
  }
  return $written
}

# Cache entries of a session's done groups, written as the session ends
proc ancor::cache_session {cache state} {
  dict for {group_id group} [dict get $state groups] {
    if {[dict get $group status] eq "done"} {
      ancor::cache_write $cache [dict get $group key] [ancor::group_result $group]
    }
  }
}

# Groups of a cell with kit axes, netlist and cache key
proc ancor::prepare_groups {cell corner} {
  set kit [dict get $corner kit]
  set kit_cell [ancor::kit::cell $cell $kit]
  set kit_header [ancor::kit::header $kit]
  set subcircuit [ancor::netlist::cell $cell $kit]
  set prepared {}
  foreach group [ancor::arcs::groups $cell] {
    set related [dict get $group related]
    set pin [dict get $group pin]
    set timing_type [dict get $group timing_type]
    set table [lindex [dict get $group tables] 0]
    set axes [ancor::kit::axes $kit_cell $pin $related $timing_type $table]
    set timing [ancor::kit::timing $kit_cell $pin $related $timing_type]
    set template_name [lindex [ancor::kit::subgroups $timing $table] 0 1 0]
    set template [lindex [ancor::kit::subgroups $kit_header lu_table_template [ancor::kit::unquote $template_name]] 0]
    set variables {}
    foreach axis {1 2 3} {
      set variable [ancor::kit::attribute $template variable_$axis]
      if {$variable ne ""} {
        lappend variables $variable
      }
    }
    if {[llength $variables] != [llength $axes]} {
      error "ancor: template $template_name does not match the $table axes of $cell"
    }
    dict set group id "$cell/[dict get $group name]"
    dict set group template [ancor::kit::unquote $template_name]
    dict set group axes $axes
    dict set group variables $variables
    dict set group subcircuit $subcircuit
    dict set group testbenches [lmap testbench [dict get $group testbenches] {
      ancor::settle::from_operating_point $testbench
    }]
    set group [ancor::history::with_starts $group]
    dict set group key [ancor::cache_key $group $corner]
    lappend prepared $group
  }
  return $prepared
}

# Everything that a testbench's figures depend on, and nothing of the Liberty writer:
# each lane's filled templates, netlist and run-loop blocks, and the pass skeleton
proc ancor::cache_key {group corner} {
  set lanes {}
  set state [dict create corner $corner thresholds [ancor::session::thresholds]\
               groups [dict create g $group] lanes {}]
  set index 0
  foreach testbench [dict get $group testbenches] {
    dict set state lanes l0 [list g $index]
    lappend lanes [ancor::session::lane_netlist l0 $group $testbench $corner [dict get $group subcircuit]]
    lappend lanes {*}[ancor::session::lane_blocks $state l0 results.txt]
    lappend lanes $testbench
    incr index
  }
  lappend lanes [ancor::deck::text pass] [ancor::deck::text circuit] [ancor::deck::text settle]
  set text [list \
    cell [dict get $group cell] arc [dict get $group name] tables [dict get $group tables] \
    axes [dict get $group axes] lanes $lanes subcircuit [dict get $group subcircuit] \
    models [ancor::netlist::model_signature $corner] \
    process [dict get $corner process] temp [dict get $corner temp] vdd [dict get $corner vdd] \
    options $ancor::session::options max_step $ancor::session::max_step \
    bound $ancor::session::bound levels [list $ancor::grid::levels $ancor::grid::single_axis_levels] \
    checks [list [ancor::grid::check_fractions 1] [ancor::grid::check_fractions 2]] \
    timing [list $ancor::session::short_phase $ancor::session::edge_offset \
              $ancor::session::settle_base $ancor::session::settle_per_farad \
              $ancor::arcs::fixed_slew] \
    group [dict remove $group subcircuit key testbenches] \
    search [list $ancor::bisect::reference_offset $ancor::bisect::pushout \
              $ancor::bisect::disturbance $ancor::bisect::half_width $ancor::bisect::widen_factor \
              $ancor::bisect::widenings $ancor::bisect::converged $ancor::bisect::recheck_margin \
              $ancor::bisect::settled $ancor::bisect::nudge $ancor::bisect::trial_limit \
              $ancor::bisect::load $ancor::bisect::bound] \
    thresholds [ancor::session::thresholds]]
  # a table with CCS waveforms simulates its extra load column too
  if {[llength [ancor::ccs::measures $group]]} {
    lappend text ccs_load_factor $ancor::ccs::load_factor
  }
  # a table is what its refinement and search find, so their code is part of its key
  if {[dict get $group kind] eq "constraint"} {
    lappend text search_code [ancor::bisect::source_text]
  } else {
    lappend text refine_code [ancor::grid::source_text]
  }
  return [digest $text]
}

# Sessions in the order they start, as a dict name -> groups: the delay sessions, one a
# cell, then one a constraint table, those with the most testbenches first (two side
# states from both starts refine longest), because the queue ends with whatever starts last (lsort is stable)
proc ancor::session_shares {groups} {
  set shares {}
  foreach group $groups {
    if {[dict get $group kind] eq "delay"} {
      dict lappend shares "[dict get $group cell]/delay" $group
    }
  }
  set tables [lmap group $groups {
    expr {[dict get $group kind] eq "delay" ? [continue] : [list [llength [dict get $group testbenches]] $group]}
  }]
  foreach item [lsort -integer -decreasing -index 0 $tables] {
    set group [lindex $item 1]
    dict lappend shares [dict get $group id] $group
  }
  return $shares
}

# SHA-1 of a text in hex, each character taken as its low byte as tcllib's sha1 takes
# it, from coreutils' sha1sum: tcllib's pure-Tcl hash took half a second for the search
# code that every constraint key holds, some 36 s to key the six cells' 60 groups
proc ancor::digest {text} {
  variable sha1sum
  set channel [file tempfile path]
  fconfigure $channel -translation binary
  puts -nonewline $channel $text
  close $channel
  set status [catch {exec $sha1sum $path} output]
  file delete $path
  if {$status || ![regexp {^([0-9a-f]{40}) } $output -> hash]} {
    error "ancor: $sha1sum gave no digest: $output"
  }
  return $hash
}

proc ancor::cache_read {folder key} {
  set path [file join $folder $key.tcl]
  if {![file readable $path]} {
    return ""
  }
  set channel [open $path]
  set text [read $channel]
  close $channel
  if {[catch {dict size $text}] || ![dict exists $text values]} {
    return ""
  }
  return $text
}

proc ancor::cache_write {folder key entry} {
  file mkdir $folder
  ancor::session::write_file [file join $folder $key.tcl] $entry
}

# Tables of a finished group on its final grid, and its input capacitances
proc ancor::group_result {group} {
  set plan [dict get $group plan]
  set axes [dict get $plan axes]
  set merged [dict get $group merged]
  set values {}
  foreach table [dict get $group tables] {
    dict set values $table [ancor::grid::table_values $axes $merged $table]
  }
  if {[ancor::session::group_kind $group] ne "delay"} {
    # each side state's searches, index -> key -> {value low trials}
    set found [expr {[dict exists $group found] ? [dict get $group found] : {}}]
    return [dict create axes $axes values $values capacitances {} levels [dict get $plan level]\
              runs [dict size $merged] trials [ancor::bisect::trial_counts $group] found $found]
  }
  # capacitance at the slew nearest 0.1 ns and the lightest load
  set slew [lindex $axes 0 0]
  foreach candidate [lindex $axes 0] {
    if {abs($candidate - 0.1) < abs($slew - 0.1)} {
      set slew $candidate
    }
  }
  set point [ancor::grid::key $slew [lindex $axes 1 0]]
  set capacitances {}
  dict for {quantity value} [dict get $merged $point] {
    if {[string match *.* $quantity]} {
      dict set capacitances $quantity $value
    }
  }
  set result [dict create axes $axes values $values capacitances $capacitances\
                levels [dict get $plan level] runs [dict size $merged]]
  set currents [ancor::ccs::tables $group]
  if {[dict size $currents]} {
    dict set result currents $currents
  }
  return $result
}
