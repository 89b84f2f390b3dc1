# RC trees of the kit's wire

namespace eval ancor::reduce {
  variable layers {li1 met1 met2 met3 met4 met5}
  variable resistor_models {
    li1 sky130_fd_pr__res_generic_l1
    met1 sky130_fd_pr__res_generic_m1
    met2 sky130_fd_pr__res_generic_m2
    met3 sky130_fd_pr__res_generic_m3
    met4 sky130_fd_pr__res_generic_m4
    met5 sky130_fd_pr__res_generic_m5
  }
}

proc ancor::reduce::file_text {path} {
  if {![file readable $path]} {
    error "ancor: $path is missing"
  }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

# Finite decimal, or nothing
proc ancor::reduce::number {value} {
  if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
    return ""
  }
  return [expr {double($value)}]
}

# Tech LEF

proc ancor::reduce::tech_lef {{kit ""}} {
  if {$kit eq ""} {
    set kit $ancor::kit::kit
  }
  set path [file join [ancor::kit::pdk_root] libs.ref $kit techlef ${kit}__nom.tlef]
  if {![file readable $path]} {
    error "ancor: unknown kit '$kit': no nominal tech LEF $path"
  }
  return $path
}

# Layer data in LEF units
proc ancor::reduce::lef_layers {{path ""}} {
  variable layers
  if {$path eq ""} {
    set path [tech_lef]
  }
  set text [file_text $path]
  regsub -all -line {#.*$} $text "" text
  regsub -all {"[^"]*"} $text "" text

  set found {}
  foreach layer $layers {
    if {![regexp -line -indices "^\\s*LAYER\\s+$layer\\s*\$" $text head]
        || ![regexp -line -indices -start [lindex $head 1] "^\\s*END\\s+$layer\\s*\$" $text tail]} {
      error "ancor: $path: no layer $layer"
    }
    set body [string range $text [lindex $head 1]+1 [lindex $tail 0]-1]
    dict set found $layer [lef_values $path $layer $body]
  }
  return $found
}

proc ancor::reduce::lef_values {path layer body} {
  set keys {
    rpersq {RESISTANCE RPERSQ}
    cpersqdist {CAPACITANCE CPERSQDIST}
    edgecapacitance EDGECAPACITANCE
    width WIDTH
  }
  set values {}
  foreach statement [split $body ";"] {
    set words [regexp -all -inline {\S+} $statement]
    dict for {key prefix} $keys {
      if {[llength $words] == [llength $prefix] + 1 && [lrange $words 0 end-1] eq $prefix} {
        set value [number [lindex $words end]]
        if {$value eq ""} {
          error "ancor: $path: layer $layer: $prefix '[lindex $words end]' is not a number"
        }
        dict set values $key $value
      }
    }
  }
  dict for {key prefix} $keys {
    if {![dict exists $values $key]} {
      error "ancor: $path: layer $layer has no $prefix"
    }
  }
  return $values
}

# Ohm and farad a micron
proc ancor::reduce::wire {lef layer width} {
  if {![dict exists $lef $layer]} {
    error "ancor: no wire data for layer $layer"
  }
  set data [dict get $lef $layer]
  set ohms [expr {[dict get $data rpersq] / $width}]
  set farads [expr {([dict get $data cpersqdist] * $width + 2 * [dict get $data edgecapacitance]) * 1e-12}]
  return [list $ohms $farads]
}

# Resistor models

proc ancor::reduce::spice_number {text} {
  set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
  if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
    return ""
  }
  set suffix [string tolower $suffix]
  foreach {unit scale} $scales {
    if {[string match $unit* $suffix]} {
      return [expr {double($mantissa) * $scale}]
    }
  }
  return [expr {double($mantissa)}]
}

# Resistor files, models file first
proc ancor::reduce::resistor_files {{process tt}} {
  set models ""
  set parameters {}
  foreach line [ancor::kit::model_section $process] {
    if {![regexp {^\.include (\S+)$} $line -> path]} {
      continue
    }
    set name [file tail $path]
    if {$name eq "models_resistors.spice"} {
      set models $path
    } elseif {[string match parameters_res* $name]} {
      lappend parameters $path
    }
  }
  if {$models eq ""} {
    error "ancor: [ancor::kit::models_file]: section $process includes no models_resistors.spice"
  }
  return [list $models {*}$parameters]
}

# Statements as {line text}
proc ancor::reduce::spice_statements {path} {
  set statements {}
  set number 0
  foreach line [split [file_text $path] \n] {
    incr number
    regsub {;.*$} $line "" line
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "*"} {
      continue
    }
    if {[string index $line 0] eq "+" && [llength $statements]} {
      lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
    } else {
      lappend statements [list $number $line]
    }
  }
  return $statements
}

proc ancor::reduce::assignments {text} {
  set pairs {}
  foreach {match name value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\{[^\}]*\}|"[^"]*"|[^\s(){}=]+)} $text] {
    dict set pairs [string tolower $name] $value
  }
  return $pairs
}

# Value through .param names
proc ancor::reduce::resolve {value parameters} {
  for {set depth 0} {$depth < 20} {incr depth} {
    set value [string tolower [string trim $value "{}\" \t"]]
    set number [spice_number $value]
    if {$number ne ""} {
      return $number
    }
    if {![dict exists $parameters $value]} {
      return ""
    }
    set value [dict get $parameters $value]
  }
  return ""
}

# tc1, tc2 and tref by layer
proc ancor::reduce::resistor_coefficients {{files ""}} {
  variable resistor_models
  if {![llength $files]} {
    set files [resistor_files]
  }
  set parameters {}
  set models {}
  foreach path $files {
    foreach statement [spice_statements $path] {
      lassign $statement line text
      if {[regexp -nocase {^\.param\M(.*)$} $text -> body]} {
        set parameters [dict merge $parameters [assignments $body]]
      } elseif {[regexp -nocase {^\.model\s+(\S+)\s+r\M(.*)$} $text -> name body]} {
        dict set models [string tolower $name] [list $path $line [assignments $body]]
      }
    }
  }

  set found {}
  foreach {layer model} $resistor_models {
    if {![dict exists $models $model]} {
      error "ancor: [lindex $files 0]: no model $model for layer $layer"
    }
    lassign [dict get $models $model] path line values
    foreach key {tc1 tc2 tref} {
      if {![dict exists $values $key]} {
        error "ancor: $path:$line: $model of layer $layer has no $key"
      }
      set value [resolve [dict get $values $key] $parameters]
      if {$value eq ""} {
        error "ancor: $path:$line: $key of layer $layer, [dict get $values $key], resolves to no number\
               in [join $files {, }]"
      }
      dict set found $layer $key $value
    }
    dict set found $layer model $model
    dict set found $layer file $path
  }
  return $found
}

# SPEF trees

proc ancor::reduce::read_tree {path {layer ""} {reference ""} {scaled 0}} {
  set text [file_text $path]
  set tree [dict create file $path net "" driver "" driver_cell "" sinks {} cells {} capacitance {}\
              layer $layer reference $reference scaled $scaled lumped 0]
  set units {}
  set section header
  set number 0
  set resistors {}
  set pin_lines {}
  set net_line 0
  array set root {}

  foreach line [split $text \n] {
    incr number
    set where "$path:$number"
    regsub {//.*$} $line "" line
    set words [regexp -all -inline {\S+} $line]
    if {![llength $words]} {
      continue
    }
    set keyword [lindex $words 0]
    switch -- $keyword {
      *C_UNIT - *R_UNIT {
        dict set units $keyword [spef_unit $where $words]
        continue
      }
      *D_NET {
        if {[dict get $tree net] ne ""} {
          error "ancor: $where: a second *D_NET, and a tree file holds one net"
        }
        if {[llength $words] < 2} {
          error "ancor: $where: *D_NET names no net"
        }
        foreach unit {*C_UNIT *R_UNIT} {
          if {![dict exists $units $unit]} {
            error "ancor: $where: no $unit before the net"
          }
        }
        dict set tree net [lindex $words 1]
        set net_line $number
        set section net
        continue
      }
      *CONN - *CAP - *RES {
        if {$section eq "header"} {
          error "ancor: $where: $keyword outside a *D_NET"
        }
        set section [string tolower [string range $keyword 1 end]]
        continue
      }
      *END {
        set section end
        continue
      }
    }

    switch -- $section {
      conn {
        spef_connection tree $where $words
        dict set pin_lines [lindex $words 1] $number
      }
      cap {
        spef_capacitance tree $where $words [dict get $units *C_UNIT]
      }
      res {
        lappend resistors [spef_resistor $tree root $where $words [dict get $units *R_UNIT]]
      }
      header - end {
      }
      default {
        error "ancor: $where: '[lindex $words 0]' outside *CONN, *CAP and *RES"
      }
    }
  }

  if {[dict get $tree net] eq ""} {
    error "ancor: $path: no *D_NET"
  }
  if {[dict get $tree driver] eq ""} {
    error "ancor: $path:$net_line: net [dict get $tree net] has no driver in *CONN"
  }
  if {![llength [dict get $tree sinks]]} {
    error "ancor: $path:$net_line: net [dict get $tree net] has no sink in *CONN"
  }
  return [tree_branches $tree $resistors $pin_lines]
}

proc ancor::reduce::spef_unit {where words} {
  set scales {FF 1e-15 PF 1e-12 NF 1e-9 UF 1e-6 OHM 1.0 KOHM 1e3 NS 1e-9 PS 1e-12}
  lassign $words keyword count unit
  set count [number $count]
  set unit [string toupper $unit]
  if {$count eq "" || ![dict exists $scales $unit]} {
    error "ancor: $where: $keyword '[lrange $words 1 end]' is no unit"
  }
  return [expr {$count * [dict get $scales $unit]}]
}

proc ancor::reduce::spef_value {where text scale} {
  set value [number $text]
  if {$value eq ""} {
    error "ancor: $where: '$text' is not a number"
  }
  return [expr {$value * $scale}]
}

proc ancor::reduce::spef_capacitance {treeVar where words scale} {
  upvar 1 $treeVar tree
  if {[llength $words] == 4} {
    error "ancor: $where: coupling capacitance, and a tree takes capacitance to ground only"
  }
  if {[llength $words] != 3} {
    error "ancor: $where: capacitance [lindex $words 0] is short of a value"
  }
  set node [lindex $words 1]
  tree_node $tree $where $node
  set farads [spef_value $where [lindex $words 2] $scale]
  if {$farads < 0} {
    error "ancor: $where: negative capacitance on $node"
  }
  dict set tree capacitance $node [expr {[node_value [dict get $tree capacitance] $node] + $farads}]
}

# One resistor, loops refused
proc ancor::reduce::spef_resistor {tree rootVar where words scale} {
  upvar 1 $rootVar root
  if {[llength $words] < 4} {
    error "ancor: $where: resistor [lindex $words 0] is short of a value"
  }
  lassign $words id from to value
  tree_node $tree $where $from
  tree_node $tree $where $to
  set ohms [spef_value $where $value $scale]
  if {$ohms <= 0} {
    error "ancor: $where: resistor $id is not positive"
  }
  set first [tree_root root $from]
  set second [tree_root root $to]
  if {$first eq $second} {
    error "ancor: $where: resistor $id between $from and $to closes a loop"
  }
  set root($second) $first
  return [list $from $to $ohms [lindex [split $where :] end]]
}

proc ancor::reduce::spef_connection {treeVar where words} {
  upvar 1 $treeVar tree
  if {[lindex $words 0] ne "*I" || [llength $words] < 3} {
    error "ancor: $where: '[join $words]' is no instance pin"
  }
  lassign $words kind pin direction
  if {[string first : $pin] < 1} {
    error "ancor: $where: '$pin' is no instance pin"
  }
  set index [lsearch -exact $words *D]
  set cell [expr {$index > 0 ? [lindex $words $index+1] : ""}]
  if {$cell eq ""} {
    error "ancor: $where: pin $pin has no *D cell"
  }
  dict set tree cells $pin $cell
  switch -- $direction {
    O {
      if {[dict get $tree driver] ne ""} {
        error "ancor: $where: a second driver $pin"
      }
      dict set tree driver $pin
      dict set tree driver_cell $cell
    }
    I {
      dict lappend tree sinks $pin
    }
    default {
      error "ancor: $where: pin $pin is '$direction', and a tree takes O or I"
    }
  }
}

# Pin, NET:LAYER_INDEX or NET:INDEX
proc ancor::reduce::tree_node {tree where node} {
  if {[dict exists $tree cells $node]} {
    return
  }
  set net [dict get $tree net]
  if {![string match $net:* $node]} {
    error "ancor: $where: node $node is neither a pin of *CONN nor a node of $net"
  }
  node_layer $tree $where $node
}

# Our full SPEF is scaled already, so its NET:INDEX nodes need no layer.
proc ancor::reduce::node_layer {tree where node} {
  variable layers
  set net [dict get $tree net]
  set rest [string range $node [string length $net:] end]
  if {[string is digit -strict $rest]} {
    if {[dict get $tree layer] ne ""} {
      return [dict get $tree layer]
    }
    if {[dict get $tree scaled]} {
      return ""
    }
    error "ancor: $where: node $node names no layer, and a node NET:INDEX needs -layer"
  }
  if {![regexp {^([A-Za-z0-9]+)_[0-9]+$} $rest -> layer]} {
    error "ancor: $where: node $node is neither $net:LAYER_INDEX nor $net:INDEX"
  }
  if {$layer ni $layers} {
    error "ancor: $where: unknown layer '$layer' in node $node"
  }
  return $layer
}

proc ancor::reduce::node_value {values node} {
  if {[dict exists $values $node]} {
    return [dict get $values $node]
  }
  return 0.0
}

proc ancor::reduce::tree_root {rootVar node} {
  upvar 1 $rootVar root
  while {[info exists root($node)]} {
    set node $root($node)
  }
  return $node
}

# Branches from the driver out, parents first
proc ancor::reduce::tree_branches {tree resistors pin_lines} {
  set path [dict get $tree file]
  set driver [dict get $tree driver]

  # no resistance: every pin and node at the driver through no ohms
  if {![llength $resistors]} {
    set nodes [lsort -unique [concat [dict get $tree sinks] [dict keys [dict get $tree capacitance]]]]
    set branches {}
    set capacitance [dict create $driver [node_value [dict get $tree capacitance] $driver]]
    foreach node $nodes {
      if {$node ne $driver} {
        lappend branches [list $node $driver 0.0 "" ""]
        dict set capacitance $node [node_value [dict get $tree capacitance] $node]
      }
    }
    return [dict replace $tree capacitance $capacitance branches $branches lumped 1]
  }
  set neighbours [dict create $driver {}]
  foreach resistor $resistors {
    lassign $resistor from to ohms line
    dict lappend neighbours $from [list $to $ohms $line]
    dict lappend neighbours $to [list $from $ohms $line]
  }

  set branches {}
  set reached [dict create $driver 1]
  set queue [list $driver]
  while {[llength $queue]} {
    set queue [lassign $queue node]
    foreach neighbour [dict get $neighbours $node] {
      lassign $neighbour next ohms line
      if {[dict exists $reached $next]} {
        continue
      }
      dict set reached $next 1
      lappend queue $next
      lappend branches [list $next $node $ohms [branch_layer $tree "$path:$line" $node $next] $line]
    }
  }

  foreach sink [dict get $tree sinks] {
    if {![dict exists $reached $sink]} {
      error "ancor: $path:[dict get $pin_lines $sink]: no resistor reaches sink $sink from $driver"
    }
  }
  foreach resistor $resistors {
    lassign $resistor from to ohms line
    if {![dict exists $reached $from]} {
      error "ancor: $path:$line: resistor between $from and $to does not reach the driver $driver"
    }
  }
  dict for {node farads} [dict get $tree capacitance] {
    if {![dict exists $reached $node]} {
      error "ancor: $path: node $node has capacitance and no resistor to the driver $driver"
    }
  }

  set capacitance [dict create]
  dict for {node flag} $reached {
    dict set capacitance $node [node_value [dict get $tree capacitance] $node]
  }
  dict set tree capacitance $capacitance
  dict set tree branches $branches
  return $tree
}

# Far node's layer, else the near one's
proc ancor::reduce::branch_layer {tree where near far} {
  foreach node [list $far $near] {
    if {![dict exists $tree cells $node]} {
      return [node_layer $tree $where $node]
    }
  }
  error "ancor: $where: resistor between pins $near and $far names no layer"
}

# Temperature

proc ancor::reduce::temperature_factor {coefficients layer temperature} {
  if {![dict exists $coefficients $layer]} {
    error "ancor: no temperature coefficients for layer $layer"
  }
  set data [dict get $coefficients $layer]
  set delta [expr {$temperature - [dict get $data tref]}]
  return [expr {1.0 + [dict get $data tc1] * $delta + [dict get $data tc2] * $delta * $delta}]
}

# A file holds its resistances at its -temperature, or else at the layer's tref.
proc ancor::reduce::resistor_factor {tree coefficients layer temperature} {
  set factor [temperature_factor $coefficients $layer $temperature]
  if {[dict exists $tree reference] && [dict get $tree reference] ne ""} {
    set factor [expr {$factor / [temperature_factor $coefficients $layer [dict get $tree reference]]}]
  }
  return $factor
}

# Every resistor at TEMPERATURE
proc ancor::reduce::scale {tree coefficients temperature} {
  set branches {}
  foreach branch [dict get $tree branches] {
    lassign $branch node parent ohms layer
    if {$ohms != 0} {
      lset branch 2 [expr {$ohms * [resistor_factor $tree $coefficients $layer $temperature]}]
    }
    lappend branches $branch
  }
  dict set tree branches $branches
  dict set tree temperature $temperature
  return $tree
}

# Full tree at the corner

# OpenSTA drops the capacitance of an inner node not named NET:INDEX (warning 1654),
# so we rename them in the order they come.
proc ancor::reduce::full_text {tree coefficients temperature header} {
  set factors [dict create]
  foreach branch [dict get $tree branches] {
    lassign $branch node parent ohms layer line
    if {$ohms != 0} {
      dict set factors $line [resistor_factor $tree $coefficients $layer $temperature]
    }
  }
  set net [dict get $tree net]
  set path [dict get $tree file]
  set lines [list "// $header"]
  set names [dict create]
  set number 0
  set heading 1
  set section ""
  foreach line [split [string trimright [file_text $path] \n] \n] {
    incr number
    if {$heading && [string match //* $line]} {
      continue
    }
    set heading 0
    set words [regexp -all -inline {\S+} $line]
    if {[string match {\**} [lindex $words 0]]} {
      set section [lindex $words 0]
    } elseif {$section in {*CAP *RES} && [llength $words]} {
      if {[dict exists $factors $number]} {
        lset words 3 [format %.9g [expr {[lindex $words 3] * [dict get $factors $number]}]]
      }
      set line [join [lmap word $words {
        if {[string match $net:* $word] && ![dict exists [dict get $tree cells] $word]} {
          if {![dict exists $names $word]} {
            dict set names $word $net:[expr {[dict size $names] + 1}]
          }
          dict get $names $word
        } else {
          set word
        }
      }]]
    }
    lappend lines $line
  }
  return [join $lines \n]\n
}

# Liberty of the corner

proc ancor::reduce::library_texts {libraries} {
  if {![llength $libraries]} {
    error "ancor: no Liberty file given"
  }
  set texts [dict create]
  foreach path $libraries {
    if {![file readable $path]} {
      error "ancor: library $path is missing"
    }
    dict set texts $path [file_text $path]
  }
  return $texts
}

# First library holding CELL
proc ancor::reduce::library_cell {texts cell} {
  dict for {path text} $texts {
    set group [ancor::kit::cell_group $text $cell]
    if {$group ne ""} {
      return [list $path $group]
    }
  }
  error "ancor: cell $cell is in no library ([join [dict keys $texts] {, }])"
}

proc ancor::reduce::library_unit {path text attribute units} {
  if {![regexp -nocase "$attribute\\s*(?:\\(\\s*|:\\s*\"?)(\[0-9.eE+-\]+)\\s*,?\\s*\"?(\[a-z\]+)\"?" $text -> count unit]
      || [number $count] eq "" || ![dict exists $units [string tolower $unit]]} {
    error "ancor: $path has no $attribute in [join [dict keys $units] { or }]"
  }
  return [expr {$count * [dict get $units [string tolower $unit]]}]
}

# Library units in F and s
proc ancor::reduce::capacitance_unit {path text} {
  return [library_unit $path $text capacitive_load_unit {ff 1e-15 pf 1e-12}]
}

proc ancor::reduce::time_unit {path text} {
  return [library_unit $path $text time_unit {ps 1e-12 ns 1e-9}]
}

# Sink pin capacitances
proc ancor::reduce::pin_capacitances {tree texts} {
  set capacitances [dict create]
  foreach sink [dict get $tree sinks] {
    set cell [dict get $tree cells $sink]
    if {$cell eq ""} {
      error "ancor: [dict get $tree file]: sink $sink names no cell"
    }
    lassign [library_cell $texts $cell] path group
    set pin [lindex [split $sink :] end]
    set pins [ancor::kit::subgroups $group pin $pin]
    if {![llength $pins]} {
      error "ancor: $path: cell $cell has no pin $pin"
    }
    set value [number [ancor::kit::attribute [lindex $pins 0] capacitance]]
    if {$value eq "" || $value <= 0} {
      error "ancor: $path: pin $pin of $cell has no capacitance"
    }
    dict set capacitances $sink [expr {$value * [capacitance_unit $path [dict get $texts $path]]}]
  }
  return $capacitances
}

# index_1 slews of an arc's table
proc ancor::reduce::table_slews {texts cell pin related type table} {
  lassign [library_cell $texts $cell] path group
  set timing [ancor::kit::timing $group $pin $related $type]
  set groups [ancor::kit::subgroups $timing $table]
  if {![llength $groups]} {
    error "ancor: $path: $cell has no $table from $related to $pin"
  }
  set index [ancor::kit::complex [lindex $groups 0] index_1]
  if {[llength $index] != 1} {
    error "ancor: $path: $table of $cell from $related to $pin has no index_1"
  }
  set unit [time_unit $path [dict get $texts $path]]
  set slews {}
  foreach value [split [lindex $index 0] ", "] {
    if {$value eq ""} {
      continue
    }
    if {[number $value] eq "" || $value <= 0} {
      error "ancor: $path: index_1 of $table of $cell holds '$value'"
    }
    lappend slews [expr {$value * $unit}]
  }
  if {![llength $slews]} {
    error "ancor: $path: $table of $cell from $related to $pin has an empty index_1"
  }
  return $slews
}
