# Reduction: wire data of the kit, RC trees, moments, Elmore and two-pole models, wire bench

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

  # relative size under which a moment combination counts as zero
  variable tolerance 1e-9

  # the 50 % search: samples before bisection, and the final bracket (s)
  variable crossing_samples 400
  variable crossing_resolution 1e-16

  variable models {elmore twopole pi}

  # wire bench: the error allowance (share of the delay, or seconds, whichever is
  # larger), flop inputs other than CLK at an idle level, and Q left open
  variable allowance {0.05 2e-12}
  variable flop_ties {D 0 RESET_B vpwr SCE 0 SCD 0}
  variable flop_outputs {Q}
  variable bench_edges {rise fall}

  # wire bench runs: ramp start (s), time step (the ramp in 200 steps, at least 1 ps),
  # and the run length past the ramp in Elmore delays of the slowest sink, plus a
  # margin (s)
  variable bench_start 0.1e-9
  variable bench_step 1e-12
  variable bench_ramp_steps 200
  variable bench_settle 5
  variable bench_margin 0.1e-9
  variable bench_options "klu method=gear reltol=1e-4 chgtol=1e-16"
  # finished bench decks by the SHA-1 of their text, with what they wrote
  variable deck_cache [file join build cache decks]

  # two-pole playback: time step (s) and run length in slowest time constants
  variable playback_step 0.05e-12
  variable playback_settle 20
  variable playback_options "reltol=1e-6 abstol=1e-15 vntol=1e-9"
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

# A finite decimal number, or nothing (no nan, inf or hex)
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

# RPERSQ (ohm), CPERSQDIST (pF/um^2), EDGECAPACITANCE (pF/um) and WIDTH (um) of each
# routing layer, as the LEF gives them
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

# Ohm and farad a micron of wire on LAYER, WIDTH um wide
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

# Files of the process section of the combined models that hold the resistors: the
# models file first, then the parameter files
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

# Statements of a SPICE file as {line text}, continuations joined and comments left out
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

# A value given as a number or through .param names, or nothing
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

# tc1, tc2 and tref of the generic resistor of each layer, with its model and file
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
#
# A tree is a dict: file, net, driver, driver_cell, sinks, cells (pin -> cell),
# capacitance (node -> F) and branches, one {node parent ohms layer line} for each
# node but the driver, parents first. A resistor takes the layer of its node farther
# from the driver, or of its nearer node where the far one is a pin.

proc ancor::reduce::read_tree {path {layer ""} {reference ""} {scaled 0}} {
  set text [file_text $path]
  set tree [dict create file $path net "" driver "" driver_cell "" sinks {} cells {} capacitance {}\
              layer $layer reference $reference scaled $scaled]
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

# One resistor as {from to ohms line}; ROOT joins the nodes already connected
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

# A node is a pin of *CONN, NET:LAYER_INDEX or NET:INDEX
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

# Layer of an inner node: named in it, or -layer for NET:INDEX nodes. A written full
# SPEF is scaled already and needs none.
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

# Branches from the driver out; every sink and every resistor must be reached
proc ancor::reduce::tree_branches {tree resistors pin_lines} {
  set path [dict get $tree file]
  set driver [dict get $tree driver]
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

# Factor of a resistor from the temperature at which the tree's file holds it (its
# -temperature, or the layer's tref) to TEMPERATURE (C)
proc ancor::reduce::resistor_factor {tree coefficients layer temperature} {
  set factor [temperature_factor $coefficients $layer $temperature]
  if {[dict exists $tree reference] && [dict get $tree reference] ne ""} {
    set factor [expr {$factor / [temperature_factor $coefficients $layer [dict get $tree reference]]}]
  }
  return $factor
}

# The tree with every resistor scaled to TEMPERATURE (C)
proc ancor::reduce::scale {tree coefficients temperature} {
  set branches {}
  foreach branch [dict get $tree branches] {
    lassign $branch node parent ohms layer
    lset branch 2 [expr {$ohms * [resistor_factor $tree $coefficients $layer $temperature]}]
    lappend branches $branch
  }
  dict set tree branches $branches
  dict set tree temperature $temperature
  return $tree
}

# Moments

# Transfer moments m0 to m3 at every node by path tracing, with the sink pin
# capacitances (pin -> F) added, and the driving-point admittance moments y1 to y4:
# a dict {moments {m0 m1 m2 m3} capacitance admittance {y1 y2 y3 y4}}
proc ancor::reduce::moments {tree pin_capacitances} {
  set load [dict get $tree capacitance]
  dict for {pin farads} $pin_capacitances {
    if {![dict exists $load $pin]} {
      error "ancor: net [dict get $tree net] has no pin $pin"
    }
    dict set load $pin [expr {[dict get $load $pin] + $farads}]
  }
  set driver [dict get $tree driver]
  set branches [dict get $tree branches]

  set previous [dict map {node farads} $load {expr {1.0}}]
  set moments [list $previous]
  for {set order 1} {$order <= 3} {incr order} {
    set charge [dict map {node farads} $load {expr {$farads * [dict get $previous $node]}}]
    foreach branch [lreverse $branches] {
      lassign $branch node parent
      dict set charge $parent [expr {[dict get $charge $parent] + [dict get $charge $node]}]
    }
    set moment [dict create $driver 0.0]
    foreach branch $branches {
      lassign $branch node parent ohms
      dict set moment $node [expr {[dict get $moment $parent] - $ohms * [dict get $charge $node]}]
    }
    lappend moments $moment
    set previous $moment
  }

  set admittance {}
  foreach moment $moments {
    set sum 0.0
    dict for {node farads} $load {
      set sum [expr {$sum + $farads * [dict get $moment $node]}]
    }
    lappend admittance $sum
  }
  return [dict create moments $moments capacitance $load admittance $admittance]
}

# Elmore delay of each sink (s)
proc ancor::reduce::elmore {tree moments} {
  set m1 [lindex [dict get $moments moments] 1]
  set delays {}
  foreach sink [dict get $tree sinks] {
    dict set delays $sink [expr {-[dict get $m1 $sink]}]
  }
  return $delays
}

# Two-pole model

# Poles of 1 + b1 s + b2 s^2, where (a0 + a1 s) / (1 + b1 s + b2 s^2) matches
# y1 + y2 s + y3 s^2 + y4 s^3: a dict {valid poles b1 b2} with a reason when invalid
proc ancor::reduce::poles {y1 y2 y3 y4} {
  variable tolerance
  if {$y1 <= 0} {
    return [dict create valid 0 reason "no capacitance (y1 $y1)"]
  }

  # A tree with one time constant and no capacitance at the driver leaves the
  # system singular, and with driver capacitance b2 comes out as rounding only.
  set determinant [expr {$y2 * $y2 - $y1 * $y3}]
  set numerator [expr {$y3 * $y3 - $y2 * $y4}]
  if {abs($determinant) <= $tolerance * $y2 * $y2} {
    set b1 [expr {-$y2 / $y1}]
    set b2 0.0
  } elseif {abs($numerator) <= $tolerance * $y3 * $y3} {
    set b1 [expr {-$y3 / $y2}]
    set b2 0.0
  } else {
    set b1 [expr {($y1 * $y4 - $y2 * $y3) / $determinant}]
    set b2 [expr {$numerator / $determinant}]
  }
  return [denominator_poles $b1 $b2]
}

proc ancor::reduce::denominator_poles {b1 b2} {
  set model [dict create valid 0 b1 $b1 b2 $b2]
  if {$b2 == 0} {
    if {$b1 <= 0} {
      return [dict set model reason "one pole, not negative (b1 $b1)"]
    }
    dict set model poles [list [expr {-1.0 / $b1}]]
    return [dict set model valid 1]
  }
  set discriminant [expr {$b1 * $b1 - 4.0 * $b2}]
  if {$discriminant < 0} {
    return [dict set model reason "complex poles (discriminant [format %.3g $discriminant])"]
  }
  if {$discriminant == 0} {
    return [dict set model reason "a double pole, which has no residues of this form"]
  }
  if {$b1 <= 0 || $b2 < 0} {
    return [dict set model reason "a pole not negative (b1 $b1, b2 $b2)"]
  }

  # root pair without cancellation
  set q [expr {-0.5 * ($b1 + sqrt($discriminant))}]
  dict set model poles [lsort -real -decreasing [list [expr {1.0 / $q}] [expr {$q / $b2}]]]
  return [dict set model valid 1]
}

# Residues r of a sink's H(s) = sum of r / (1 - s/p), matched to its m0 and m1
proc ancor::reduce::residues {poles m0 m1} {
  if {[llength $poles] == 1} {
    return [list $m0]
  }
  lassign $poles first second
  set r1 [expr {($m1 - $m0 / $second) / (1.0 / $first - 1.0 / $second)}]
  return [list $r1 [expr {$m0 - $r1}]]
}

# Shared poles and each sink's residues: a dict {valid poles residues reason}
proc ancor::reduce::twopole {tree moments} {
  set model [poles {*}[dict get $moments admittance]]
  if {![dict get $model valid]} {
    dict set model reason "net [dict get $tree net]: [dict get $model reason]"
    return $model
  }
  lassign [dict get $moments moments] m0 m1
  set residues {}
  foreach sink [dict get $tree sinks] {
    dict set residues $sink [residues [dict get $model poles] [dict get $m0 $sink] [dict get $m1 $sink]]
  }
  dict set model residues $residues
  return $model
}

# Response at TIME (s) to a ramp from 0 to 1 over RISE (s) starting at 0
proc ancor::reduce::ramp_response {poles residues rise time} {
  if {$time <= 0} {
    return 0.0
  }
  set value 0.0
  foreach pole $poles residue $residues {
    set tau [expr {-1.0 / $pole}]
    if {$rise <= 0} {
      set part [expr {1.0 - exp(-$time / $tau)}]
    } elseif {$time <= $rise} {
      set part [expr {($time - $tau * (1.0 - exp(-$time / $tau))) / $rise}]
    } else {
      set part [expr {1.0 - $tau / $rise * exp(-($time - $rise) / $tau) * (1.0 - exp(-$rise / $tau))}]
    }
    set value [expr {$value + $residue * $part}]
  }
  return $value
}

# First time (s) at which the ramp response reaches LEVEL
proc ancor::reduce::crossing {poles residues rise {level 0.5}} {
  set span [expr {max($rise, 0.0) + 50.0 * [slowest_pole $poles]}]
  return [first_crossing [list ramp_response $poles $residues $rise] 0.0 $span $level]
}

# Slowest time constant (s) of poles that must all be negative
proc ancor::reduce::slowest_pole {poles} {
  set slowest 0.0
  foreach pole $poles {
    if {$pole >= 0} {
      error "ancor: pole $pole is not negative"
    }
    set slowest [expr {max($slowest, -1.0 / $pole)}]
  }
  return $slowest
}

# First time from FIRST within SPAN at which RESPONSE (a command taking the time)
# reaches LEVEL: samples, then halving
proc ancor::reduce::first_crossing {response first span level} {
  variable crossing_samples
  variable crossing_resolution
  set low $first
  set high ""
  for {set sample 1} {$sample <= $crossing_samples} {incr sample} {
    set time [expr {$first + $span * $sample / $crossing_samples}]
    if {[{*}$response $time] >= $level} {
      set high $time
      break
    }
    set low $time
  }
  if {$high eq ""} {
    error "ancor: the response does not reach $level within [format %.3g $span] s"
  }
  while {$high - $low > $crossing_resolution} {
    set middle [expr {0.5 * ($low + $high)}]
    if {$middle <= $low || $middle >= $high} {
      break
    }
    if {[{*}$response $middle] >= $level} {
      set high $middle
    } else {
      set low $middle
    }
  }
  return [expr {0.5 * ($low + $high)}]
}

# Sink capacitances from the receiver table

# Slew (s) of a sink's ramp response, by the kit's slew thresholds
proc ancor::reduce::response_slew {poles residues ramp levels} {
  set low [crossing $poles $residues $ramp [dict get $levels lower]]
  set high [crossing $poles $residues $ramp [dict get $levels upper]]
  return [times_slew [list $low "" $high] $levels]
}

# First guess of each sink's capacitance: the charge to the threshold at SLEW
proc ancor::reduce::first_pins {tree receivers edge slew} {
  set pins [dict create]
  foreach sink [dict get $tree sinks] {
    set curve [ancor::receiver::curve $receivers [dict get $tree cells $sink] [lindex [split $sink :] end] $edge $slew]
    dict set pins $sink [lindex $curve end]
  }
  return $pins
}

# Each sink's capacitance from the receiver table at its own slew (SLEWS: sink -> s)
# under a wire of time constant TAU: {next change}, change the largest share by which
# a sink moved from PINS
proc ancor::reduce::receiver_pins {tree receivers edge slews tau pins} {
  set change 0.0
  set next [dict create]
  foreach sink [dict get $tree sinks] {
    set own [dict get $slews $sink]
    set curve [ancor::receiver::curve $receivers [dict get $tree cells $sink] [lindex [split $sink :] end] $edge $own]
    set value [ancor::receiver::capacitance $curve $own $tau]
    set change [expr {max($change, abs($value / [dict get $pins $sink] - 1.0))}]
    dict set next $sink $value
  }
  return [list $next $change]
}

# Slowest time constant of a valid two-pole model (s)
proc ancor::reduce::slowest {model} {
  return [expr {-1.0 / [lindex [dict get $model poles] 0]}]
}

# Two-pole model of a scaled tree whose driver pin moves at SLEW on EDGE. Each sink's
# capacitance comes from the receiver table at the sink's own slew and the net's
# slowest time constant, and the model is made again until no sink moves by more
# than the settle share. A dict {valid reason pins elmore twopole steps}; a net that
# does not settle in its count is invalid.
proc ancor::reduce::receiver_model {tree receivers edge slew} {
  set levels [ancor::session::thresholds]
  set ramp [ancor::session::ramp $slew]
  set pins [first_pins $tree $receivers $edge $slew]
  set result [dict create valid 0 reason "" pins $pins steps 0]
  for {set step 1} {$step <= $ancor::receiver::iterations} {incr step} {
    set moments [moments $tree $pins]
    set model [twopole $tree $moments]
    dict set result steps $step
    dict set result pins $pins
    dict set result twopole $model
    dict set result elmore [elmore $tree $moments]
    if {![dict get $model valid]} {
      return [dict set result reason [dict get $model reason]]
    }
    set slews [dict map {sink residues} [dict get $model residues] {
      response_slew [dict get $model poles] $residues $ramp $levels
    }]
    lassign [receiver_pins $tree $receivers $edge $slews [slowest $model] $pins] next change
    if {$change <= $ancor::receiver::settle} {
      return [dict set result valid 1]
    }
    set pins $next
  }
  return [dict set result reason "net [dict get $tree net]: the sink capacitances at $edge, [format %.4g\
            [expr {$slew * 1e9}]] ns did not settle in $ancor::receiver::iterations steps"]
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

# The first library that holds CELL: {path group}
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

# Farads of one capacitance unit, and seconds of one time unit, of a library
proc ancor::reduce::capacitance_unit {path text} {
  return [library_unit $path $text capacitive_load_unit {ff 1e-15 pf 1e-12}]
}

proc ancor::reduce::time_unit {path text} {
  return [library_unit $path $text time_unit {ps 1e-12 ns 1e-9}]
}

# Pin capacitance (F) of every sink: the capacitance attribute of its cell's pin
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

# Input slews (s) of the index_1 axis of TABLE of a cell's arc from RELATED to PIN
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

# ancor::reduce: one tree at one corner

ancor::define_cmd_args "ancor::reduce" {file -model models -corner corner [-lib paths] [-out folder]\
                                            [-slew driver_slew] [-input_slew driver_input_slew]\
                                            [-receivers table] [-layer layer] [-temperature celsius]}

# With -slew, each sink's capacitance comes from the receiver table (by default
# receivers.txt beside the first Liberty file) for a driver pin moving at that slew,
# one model an edge; without it, from the pin's capacitance in the Liberty. The pi
# model takes the driver's input slew instead (by default the middle of its index),
# and the sinks' capacitances under the driver that its tables give.
proc ancor::reduce {args} {
  ancor::parse_key_args "ancor::reduce" args keys {-model -corner -lib -out -slew -input_slew -receivers\
                                                    -layer -temperature} flags {}
  if {[llength $args] != 1} {
    error "ancor::reduce: one tree file is needed"
  }
  foreach key {-model -corner} {
    if {![info exists keys($key)]} {
      error "ancor::reduce: $key is missing"
    }
  }
  set models [reduce::model_names $keys(-model)]
  set corner [corner_info $keys(-corner)]
  set name [dict get $corner name]
  set libraries [expr {[info exists keys(-lib)] ? $keys(-lib) : [file join build lib $name ancor_$name.lib]}]
  set out [expr {[info exists keys(-out)] ? $keys(-out) : [file join build spef $name]}]
  set receivers [expr {[info exists keys(-receivers)] ? $keys(-receivers)
                       : [file join [file dirname [lindex $libraries 0]] receivers.txt]}]
  foreach key {-slew -input_slew} {
    if {[info exists keys($key)] && ([reduce::number $keys($key)] eq "" || $keys($key) <= 0)} {
      error "ancor::reduce: $key '$keys($key)' is not a slew in seconds"
    }
  }
  # a user's SPEF: the layer of its NET:INDEX nodes, the temperature of its resistances
  set layer [expr {[info exists keys(-layer)] ? $keys(-layer) : ""}]
  if {$layer ne "" && $layer ni $reduce::layers} {
    error "ancor::reduce: unknown layer '$layer' ([join $reduce::layers {, }])"
  }
  set reference [expr {[info exists keys(-temperature)] ? $keys(-temperature) : ""}]
  if {$reference ne "" && [reduce::number $reference] eq ""} {
    error "ancor::reduce: -temperature '$reference' is not a temperature in C"
  }
  set source [list $layer $reference]
  if {"pi" in $models} {
    if {[info exists keys(-slew)]} {
      error "ancor::reduce: the pi model takes the driver's input slew (-input_slew), not -slew"
    }
    set slew [expr {[info exists keys(-input_slew)] ? $keys(-input_slew) : ""}]
    return [reduce::chain_net [lindex $args 0] $models $corner $libraries $out $slew $receivers $source]
  }
  if {[info exists keys(-input_slew)]} {
    error "ancor::reduce: -input_slew is for the pi model"
  }
  if {[info exists keys(-slew)]} {
    return [reduce::net [lindex $args 0] $models $corner $libraries $out $keys(-slew) $receivers $source]
  }
  if {[info exists keys(-receivers)]} {
    error "ancor::reduce: -receivers needs -slew or the pi model"
  }
  return [reduce::net [lindex $args 0] $models $corner $libraries $out "" "" $source]
}

proc ancor::reduce::model_names {names} {
  variable models
  if {![llength $names]} {
    error "ancor::reduce: -model names no model ([join $models {, }])"
  }
  foreach name $names {
    if {$name ni $models} {
      error "ancor::reduce: unknown model '$name' ([join $models {, }])"
    }
  }
  return [lsort -unique $names]
}

# The tree in PATH scaled to the corner, with its full SPEF written under OUT:
# {tree scaled result}, result the first keys of what ancor::reduce returns
proc ancor::reduce::start_net {path corner out slew {layer ""} {reference ""}} {
  set tree [read_tree $path $layer $reference]
  set name [dict get $tree net]
  set corner_name [dict get $corner name]
  set temperature [dict get $corner temp]
  set coefficients [resistor_coefficients [resistor_files [dict get $corner process]]]
  set scaled [scale $tree $coefficients $temperature]
  file mkdir $out
  set full [file join $out $name.full.spef]
  ancor::session::write_file $full [full_text $tree $coefficients $temperature\
                                      "Generated by ancor::reduce from $path at $corner_name ($temperature C), do not edit"]
  set result [dict create net $name file $path corner $corner_name temperature $temperature full $full\
                table "" valid 1 reason "" driver [dict get $tree driver] driver_cell [dict get $tree driver_cell]\
                sinks [dict get $tree sinks] cells [dict get $tree cells] slew $slew]
  return [list $tree $scaled $result]
}

# Scale, moments and models of the tree in PATH. The full tree at the corner is written,
# and the model table of a valid net. Returns a dict of net file corner temperature full
# table valid reason sinks cells pins elmore, and twopole (valid poles residues reason)
# when asked for. With a driver SLEW, pins elmore and twopole are those of the rising
# edge, and edges holds both: edge -> {valid reason pins elmore twopole steps}.
proc ancor::reduce::net {path models corner libraries out {slew ""} {receivers ""} {source {}}} {
  lassign [start_net $path $corner $out $slew {*}$source] tree scaled result
  set name [dict get $tree net]
  set corner_name [dict get $corner name]
  if {$slew eq ""} {
    set pins [pin_capacitances $tree [library_texts $libraries]]
    set moments [moments $scaled $pins]
    set edge [dict create valid 1 reason "" pins $pins elmore [elmore $scaled $moments]]
    if {"twopole" in $models} {
      dict set edge twopole [twopole $scaled $moments]
    }
    set edges [dict create any $edge]
  } else {
    set table [ancor::receiver::read_table $receivers]
    set edges [dict create]
    foreach edge {rise fall} {
      dict set edges $edge [receiver_model $scaled $table $edge $slew]
    }
    dict set result edges $edges
  }
  dict for {edge model} $edges {
    if {[dict exists $model twopole] && ![dict get $model twopole valid]} {
      dict set model valid 0
      dict set model reason [dict get $model twopole reason]
    }
    if {![dict get $model valid] && [dict get $result valid]} {
      dict set result valid 0
      dict set result reason [dict get $model reason]
    }
  }
  set first [lindex [dict values $edges] 0]
  dict set result pins [dict get $first pins]
  dict set result elmore [dict get $first elmore]
  if {"twopole" in $models} {
    dict set result twopole [dict get $first twopole]
  }

  set table [file join $out $name.models.txt]
  file delete $table
  if {![dict get $result valid]} {
    ancor::note "$name at $corner_name: invalid, no models written: [dict get $result reason]"
    return $result
  }
  set text ""
  dict for {edge model} $edges {
    set part [dict merge $result [dict filter $model key pins elmore twopole]]
    if {"twopole" ni $models} {
      dict unset part twopole
    }
    append text [table_text $part [expr {$edge eq "any" ? "" : $edge}]]
  }
  ancor::session::write_file $table $text
  dict set result table $table
  puts -nonewline $text
  return $result
}

# The tree's own SPEF text with every resistor scaled, under a header line of ours,
# and its inner nodes named NET:INDEX in the order they come, as OpenSTA takes them
# (it drops the capacitance of a node named otherwise, warning 1654)
proc ancor::reduce::full_text {tree coefficients temperature header} {
  set factors [dict create]
  foreach branch [dict get $tree branches] {
    lassign $branch node parent ohms layer line
    dict set factors $line [resistor_factor $tree $coefficients $layer $temperature]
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

# Model table of a net: one row a sink; EDGE and the driver slew in its title when given
proc ancor::reduce::table_text {result {edge ""}} {
  set heading {sink cell pin_fF elmore_ps}
  set twopole [dict exists $result twopole]
  if {$twopole} {
    set poles [dict get $result twopole poles]
    lappend heading pole1_per_ns pole2_per_ns residue1 residue2
  }
  set timed [dict exists $result timing]
  if {$timed} {
    lappend heading delay_ps
  }
  set rows [list $heading]
  foreach sink [dict get $result sinks] {
    set row [list $sink [dict get $result cells $sink] \
               [format %.4f [expr {[dict get $result pins $sink] * 1e15}]] \
               [format %.4f [expr {[dict get $result elmore $sink] * 1e12}]]]
    if {$twopole} {
      set residues [dict get $result twopole residues $sink]
      foreach index {0 1} {
        set pole [lindex $poles $index]
        lappend row [expr {$pole eq "" ? "-" : [format %.6g [expr {$pole * 1e-9}]]}]
      }
      foreach index {0 1} {
        set residue [lindex $residues $index]
        lappend row [expr {$residue eq "" ? "-" : [format %.6g $residue]}]
      }
    }
    if {$timed} {
      lappend row [format %.3f [expr {[dict get $result timing sinks $sink delay] * 1e12}]]
    }
    lappend rows $row
  }

  set widths {}
  foreach row $rows {
    set index 0
    foreach field $row {
      set width [string length $field]
      if {[llength $widths] <= $index} {
        lappend widths $width
      } elseif {$width > [lindex $widths $index]} {
        lset widths $index $width
      }
      incr index
    }
  }
  set title "# [dict get $result net] at [dict get $result corner] ([dict get $result temperature] C)"
  if {$edge ne "" && $timed} {
    append title [format ", %s at a %.4g ns driver input slew" $edge [expr {[dict get $result slew] * 1e9}]]
  } elseif {$edge ne ""} {
    append title [format ", %s at a %.4g ns driver slew" $edge [expr {[dict get $result slew] * 1e9}]]
  }
  set lines [list "$title, from [dict get $result file] by ancor::reduce"]
  if {$timed} {
    set pi [dict get $result pi]
    set timing [dict get $result timing]
    set regions [dict get $timing regions]
    lappend lines [format "pi %.4f fF, %.2f ohm, %.4f fF; Ceff %.4f fF at 1 %%, %.4f fF from 40 to 50 %%,\
                           %.4f fF from 99 to 99.5 %%, in %d steps; driver delay %.3f ps, slew %.3f ps"\
                     [expr {[dict get $pi near] * 1e15}] [dict get $pi ohms] [expr {[dict get $pi far] * 1e15}]\
                     [expr {[lindex [dict get $timing early] 0] * 1e15}] [expr {[lindex $regions 2] * 1e15}]\
                     [expr {[lindex $regions end] * 1e15}] [dict get $timing steps]\
                     [expr {[dict get $timing delay] * 1e12}] [expr {[dict get $timing slew] * 1e12}]]
  }
  foreach row $rows {
    set fields {}
    foreach field $row width $widths {
      lappend fields [format %-${width}s $field]
    }
    lappend lines [string trimright [join $fields "  "]]
  }
  return [join $lines \n]\n
}

# Two-pole playback

# Node of a SPEF node or pin in a deck: U1:CLK is u1_clk, NET:met1_4 is n_met1_4
proc ancor::reduce::deck_node {tree node} {
  set net [dict get $tree net]
  if {[string match $net:* $node]} {
    set node n_[string range $node [string length $net:] end]
  }
  return [string tolower [string map {: _ / _} $node]]
}

# A deck that plays back each sink's two-pole response to a 0 to 1 ramp over RISE (s)
# and writes the 50 % time of each to results.txt as R 1 SINK TIME
proc ancor::reduce::playback_text {result rise} {
  variable playback_step
  variable playback_settle
  variable playback_options
  set model [dict get $result twopole]
  if {![dict get $model valid]} {
    error "ancor: [dict get $result net] has no two-pole model to play back: [dict get $model reason]"
  }
  set poles [dict get $model poles]
  set sections {}
  set slowest 0.0
  set index 0
  foreach pole $poles {
    set tau [expr {-1.0 / $pole}]
    set slowest [expr {max($slowest, $tau)}]
    lappend sections [ancor::deck::fill twopole pole [list INDEX [incr index] POLE [format %.9g $pole]\
                                                       TAU [format %.9g $tau] CAPACITANCE [format %.9g [expr {$tau / 1e3}]]]]
  }

  set sinks {}
  set measures {}
  set number 0
  foreach sink [dict get $result sinks] {
    set node s[incr number]
    set residues [dict get $model residues $sink]
    lappend sinks "* $sink"
    set from 0
    set index 0
    foreach residue $residues {
      incr index
      set to [expr {$index == [llength $residues] ? $node : "${node}_$index"}]
      lappend sinks [ancor::deck::fill twopole term [list NAME $node INDEX $index FROM $from TO $to\
                                                       RESIDUE [format %.12g $residue]]]
      set from $to
    }
    lappend measures [ancor::deck::fill twopole measure [list INDEX $number NODE $node SINK $sink]]
  }
  return [ancor::deck::fill twopole deck [list NET [dict get $result net] CORNER [dict get $result corner]\
            RISE [format %.9g $rise] POLES [join $sections \n] SINKS [join $sinks \n]\
            OPTIONS $playback_options STEP [format %.6g $playback_step]\
            STOP [format %.6g [expr {$rise + $playback_settle * $slowest}]] MEASURES [join $measures \n]]]\n
}

# Wire bench: comparison

# Ratio of a model's error to its allowance
proc ancor::reduce::ratio {simulated predicted} {
  variable allowance
  foreach value [list $simulated $predicted] {
    if {[number $value] eq ""} {
      error "ancor: '$value' is not a delay"
    }
  }
  lassign $allowance share floor
  return [expr {abs($predicted - $simulated) / max($share * abs($simulated), $floor)}]
}

# The comparison of largest ratio, the first of equals. Each is a dict with simulated
# and predicted (s) and whatever names it (model, tree, sink, slew); the worst comes
# back with its ratio.
proc ancor::reduce::worst {comparisons} {
  if {![llength $comparisons]} {
    error "ancor: no comparison to pick the worst from"
  }
  set worst {}
  foreach comparison $comparisons {
    set ratio [ratio [dict get $comparison simulated] [dict get $comparison predicted]]
    if {![llength $worst] || $ratio > [dict get $worst ratio]} {
      set worst [dict replace $comparison ratio $ratio]
    }
  }
  return $worst
}

# A ratio as signoff reads it, rounded up so that it never reads better than it is
proc ancor::reduce::figure {ratio} {
  return [format %.3f [expr {ceil($ratio * 1000.0 - 1e-6) / 1000.0}]]
}

# Text histogram of errors in %, one bar a 1 % bin, the tails beyond 100 % in the end
# bins: a dict {count median worst bins lines}
proc ancor::reduce::histogram {title errors} {
  if {![llength $errors]} {
    error "ancor: $title: no error to count"
  }
  foreach error $errors {
    if {[number $error] eq ""} {
      error "ancor: $title: '$error' is not an error value"
    }
  }
  set sorted [lsort -real $errors]
  set count [llength $sorted]
  set middle [expr {$count / 2}]
  if {$count % 2} {
    set median [lindex $sorted $middle]
  } else {
    set median [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
  }
  set worst [lindex $sorted 0]
  if {abs([lindex $sorted end]) > abs($worst)} {
    set worst [lindex $sorted end]
  }

  set bins [dict create]
  foreach error $sorted {
    set bin [expr {max(-100, min(99, int(floor($error))))}]
    dict incr bins $bin
  }
  set first [lindex [dict keys $bins] 0]
  set last [lindex [dict keys $bins] end]
  set largest [tcl::mathfunc::max {*}[dict values $bins]]
  set scale [expr {$largest > 60 ? 60.0 / $largest : 1.0}]
  set lines [list "$title: $count, median [format %.2f $median] %, worst [format %.2f $worst] %"]
  for {set bin $first} {$bin <= $last} {incr bin} {
    set number [expr {[dict exists $bins $bin] ? [dict get $bins $bin] : 0}]
    set bar [string repeat # [expr {int(ceil($number * $scale))}]]
    if {$bin == -100} {
      set label "     below -99 %"
    } elseif {$bin == 99} {
      set label "    from 99 % up"
    } else {
      set label [format "%4d %% to %4d %%" $bin [expr {$bin + 1}]]
    }
    lappend lines [format "  %s %5d %s" $label $number $bar]
  }
  return [dict create count $count median $median worst $worst bins $bins lines $lines]
}

# Wire bench: decks and runs

# The slews of the bench: the first, middle and last input slew of the driver's
# CLK to GCLK cell_rise table
proc ancor::reduce::bench_slews {texts} {
  set axis [table_slews $texts sky130_fd_sc_hd__dlclkp_2 GCLK CLK combinational cell_rise]
  return [list [lindex $axis 0] [lindex $axis [expr {([llength $axis] - 1) / 2}]] [lindex $axis end]]
}

# Instance of the flop at SINK, with CLK on the wire and its other inputs tied
proc ancor::reduce::flop_line {tree sink cell subcircuit} {
  variable flop_ties
  variable flop_outputs
  set instance [string tolower [lindex [split $sink :] 0]]
  set nodes [dict create VPWR vpwr [lindex [split $sink :] end] [deck_node $tree $sink]]
  foreach port [ancor::kit::ports $subcircuit] {
    if {[dict exists $nodes $port]} {
      continue
    }
    if {[dict exists $flop_ties $port]} {
      dict set nodes $port [dict get $flop_ties $port]
    } elseif {$port in $flop_outputs} {
      dict set nodes $port ${instance}_[string tolower $port]
    }
  }
  return [ancor::netlist::instance $instance $cell $subcircuit $nodes]
}

# Largest Elmore delay of a tree without its pins, for a run's length, which the flops'
# pins lengthen a little
proc ancor::reduce::slowest_elmore {tree} {
  return [tcl::mathfunc::max 0.0 {*}[dict values [elmore $tree [moments $tree {}]]]]
}

# Resistors and capacitors of a scaled tree in a deck
proc ancor::reduce::wire_lines {tree} {
  set wire {}
  set index 0
  foreach branch [dict get $tree branches] {
    lassign $branch node parent ohms
    lappend wire [ancor::deck::fill wire_bench resistor [list INDEX [incr index] FROM [deck_node $tree $parent]\
                                                           TO [deck_node $tree $node] OHMS [format %.9g $ohms]]]
  }
  set index 0
  dict for {node farads} [dict get $tree capacitance] {
    if {$farads > 0} {
      lappend wire [ancor::deck::fill wire_bench capacitor [list INDEX [incr index] NODE [deck_node $tree $node]\
                                                              FARADS [format %.9g $farads]]]
    }
  }
  return $wire
}

# Deck of one scaled tree with a flop at every sink, one run a case {slew edge}, the
# slew in s and the edge rise or fall
proc ancor::reduce::bench_text {tree corner cases} {
  variable bench_start
  variable bench_step
  variable bench_ramp_steps
  variable bench_settle
  variable bench_margin
  variable bench_options
  set vdd [dict get $corner vdd]
  set driver [deck_node $tree [dict get $tree driver]]

  set wire [wire_lines $tree]

  set flops {}
  set subcircuits [dict create]
  set saved [list $driver]
  set measures {}
  set number 0
  foreach sink [dict get $tree sinks] {
    set cell [dict get $tree cells $sink]
    if {![dict exists $subcircuits $cell]} {
      dict set subcircuits $cell [ancor::netlist::cell $cell [dict get $corner kit]]
    }
    lappend flops [flop_line $tree $sink $cell [dict get $subcircuits $cell]]
    lappend saved [deck_node $tree $sink]
    lappend measures [list INDEX [incr number] DRIVER $driver NODE [deck_node $tree $sink] SINK $sink\
                        HALF [format %.6g [expr {$vdd / 2.0}]]]
  }

  set slowest [slowest_elmore $tree]
  set runs {}
  set run 0
  foreach case $cases {
    lassign $case slew edge
    set ramp [ancor::session::ramp $slew]
    set end [expr {$bench_start + $ramp}]
    lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] from to
    incr run
    set lines [lmap values $measures {ancor::deck::fill wire_bench measure [dict replace $values RUN $run EDGE $edge]}]
    lappend runs [ancor::deck::fill wire_bench run [list RUN $run EDGE $edge SLEW [format %.6g [expr {$slew * 1e9}]]\
                    RAMP [format %.6g $ramp] START [format %.9g $bench_start] END [format %.9g $end] FROM $from TO $to\
                    STEP [format %.6g [expr {max($bench_step, $ramp / $bench_ramp_steps)}]]\
                    STOP [format %.6g [expr {$end + $bench_settle * $slowest + $bench_margin}]]\
                    MEASURES [join $lines \n]]]
  }
  set ramp [ancor::session::ramp [lindex $cases 0 0]]
  return [ancor::deck::fill wire_bench deck [list NET [dict get $tree net] CORNER [dict get $corner name]\
            MODELS [join [ancor::netlist::models $corner] \n] OPTIONS $bench_options VDD $vdd DRIVER $driver\
            START [format %.9g $bench_start] END [format %.9g [expr {$bench_start + $ramp}]]\
            WIRE [join $wire \n] FLOPS [join $flops \n] SUBCIRCUITS [join [dict values $subcircuits] \n]\
            SAVED [join $saved] RUNS [join $runs \n]]]\n
}

# Run ngspice -b deck.cir in each folder, at most JOBS at once: a dict folder ->
# {status cpu}, cpu as user and system seconds
proc ancor::reduce::run_decks {folders jobs} {
  variable running
  variable ended
  set time_command [auto_execok /usr/bin/time]
  if {$time_command eq ""} {
    error "ancor: /usr/bin/time is missing (Debian package time)"
  }
  set ngspice [auto_execok $ancor::session::ngspice]
  if {$ngspice eq ""} {
    error "ancor: ngspice ($ancor::session::ngspice) is not on PATH"
  }
  set ::env(OMP_NUM_THREADS) 1
  set here [pwd]
  set outcomes [dict create]
  set waiting {}
  foreach folder $folders {
    if {[cached_deck $folder]} {
      dict set outcomes $folder [dict create status ok cpu "" cached 1]
    } else {
      lappend waiting $folder
    }
  }
  set active 0
  array unset running
  while {[llength $waiting] || $active} {
    while {[llength $waiting] && $active < $jobs} {
      set waiting [lassign $waiting folder]
      ancor::session::write_file [file join $folder .spiceinit] $ancor::session::spiceinit
      cd $folder
      set status [catch {open "|[list {*}$time_command -f {%U %S %e} -o cpu.txt {*}$ngspice -b deck.cir]\
                           < /dev/null 2>@1" r} channel]
      cd $here
      if {$status} {
        error "ancor: $folder: ngspice did not start: $channel"
      }
      set running($channel) [list $folder [open [file join $folder deck.log] w]]
      chan configure $channel -blocking 0
      chan event $channel readable [list ancor::reduce::deck_output $channel]
      incr active
    }
    vwait ::ancor::reduce::ended
    lassign $ended folder status
    incr active -1
    set cpu ""
    if {[file readable [file join $folder cpu.txt]]} {
      lassign [file_text [file join $folder cpu.txt]] user system
      if {[number $user] ne "" && [number $system] ne ""} {
        set cpu [expr {$user + $system}]
      }
    }
    dict set outcomes $folder [dict create status $status cpu $cpu cached 0]
    if {$status eq "ok"} {
      cache_deck $folder
    }
  }
  return $outcomes
}

# Key of a deck: its text and the ngspice settings it runs under. The decks inline their
# subcircuits and include the kit's models by their fixed paths, so the key does not
# move with the project's folder.
proc ancor::reduce::deck_key {folder} {
  return [sha1::sha1 -hex [list [file_text [file join $folder deck.cir]] $ancor::session::spiceinit]]
}

# A deck run before: its results copied in, nothing run
proc ancor::reduce::cached_deck {folder} {
  variable deck_cache
  set stored [file join $deck_cache [deck_key $folder]]
  if {![file readable [file join $stored results.txt]]} {
    return 0
  }
  file copy -force [file join $stored results.txt] $folder
  ancor::session::write_file [file join $folder deck.log] "results from $stored\n"
  return 1
}

proc ancor::reduce::cache_deck {folder} {
  variable deck_cache
  if {![file readable [file join $folder results.txt]]} {
    return
  }
  set stored [file join $deck_cache [deck_key $folder]]
  file mkdir $stored
  file copy -force [file join $folder results.txt] $stored
}

proc ancor::reduce::deck_output {channel} {
  variable running
  variable ended
  lassign $running($channel) folder log
  puts -nonewline $log [read $channel]
  if {[eof $channel]} {
    chan configure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message]} {
      set status $message
    }
    close $log
    unset running($channel)
    set ended [list $folder $status]
  }
}

# Results of a deck, each line R RUN SINK SECONDS: a dict run -> sink -> value, which
# must hold a positive value for every run and sink
proc ancor::reduce::deck_results {path runs sinks} {
  if {![file readable $path]} {
    error "ancor: no results $path"
  }
  set values [dict create]
  set number 0
  foreach line [split [file_text $path] \n] {
    incr number
    set words [regexp -all -inline {\S+} $line]
    if {![llength $words]} {
      continue
    }
    lassign $words kind run sink value
    if {[llength $words] != 4 || $kind ne "R" || ![string is integer -strict $run] || $run < 1 || $run > $runs
        || $sink ni $sinks} {
      error "ancor: $path:$number: unread line '$line'"
    }
    if {[number $value] eq "" || $value <= 0} {
      error "ancor: $path:$number: run $run, sink $sink: '$value' is no time"
    }
    if {[dict exists $values $run $sink]} {
      error "ancor: $path:$number: run $run, sink $sink a second time"
    }
    dict set values $run $sink [expr {double($value)}]
  }
  for {set run 1} {$run <= $runs} {incr run} {
    foreach sink $sinks {
      if {![dict exists $values $run $sink]} {
        error "ancor: $path: run $run gave no value for sink $sink"
      }
    }
  }
  return $values
}

# Values of a deck that ran: a dict run -> sink -> seconds. A run that ended badly
# fails with the first error lines of its log.
proc ancor::reduce::deck_delays {folder outcome runs sinks} {
  set status [dict get $outcome status]
  if {$status ne "ok"} {
    set lines {}
    set log [file join $folder deck.log]
    if {[file readable $log]} {
      foreach line [split [file_text $log] \n] {
        if {[regexp -nocase {error|fail} $line] && [llength $lines] < 5} {
          lappend lines [string trim $line]
        }
      }
    }
    error "ancor: $folder: ngspice failed ($status)[expr {[llength $lines] ? ": [join $lines {; }]" : ""}]"
  }
  return [deck_results [file join $folder results.txt] $runs $sinks]
}

# Cases of a bench: every slew with every edge, {slew edge} each
proc ancor::reduce::bench_cases {slews} {
  variable bench_edges
  set cases {}
  foreach slew $slews {
    foreach edge $bench_edges {
      lappend cases [list $slew $edge]
    }
  }
  return $cases
}

# The tree in PATH reduced at every slew, given to ancor::reduce as KEY: a dict
# slew -> result, each slew's files in a folder of its own
proc ancor::reduce::bench_reductions {path models key slews corner_name libraries receivers folder} {
  set results [dict create]
  set index 0
  foreach slew $slews {
    dict set results $slew [::ancor::reduce $path -model $models -corner $corner_name -lib $libraries $key $slew\
                              -receivers $receivers -out [file join $folder spef slew[incr index]]]
  }
  return $results
}

# Delays of a bench deck that ran, as deck_delays gives them, with its CPU seconds
# added to the variable CPU names
proc ancor::reduce::bench_delays {folder outcome runs names cpuVar} {
  upvar 1 $cpuVar cpu
  set delays [deck_delays $folder $outcome $runs $names]
  if {[dict get $outcome cpu] ne ""} {
    set cpu [expr {$cpu + [dict get $outcome cpu]}]
  }
  return $delays
}

# Every tree reduced at every slew, given to ancor::reduce as KEY, and its deck written
# by DECK (bench_text or chain_text) and run: {nets folders outcomes}, nets a list of
# dicts slew -> result
proc ancor::reduce::run_bench {deck models key trees slews corner_name libraries receivers folder jobs} {
  set corner [ancor::corner_info $corner_name]
  set cases [bench_cases $slews]
  file delete -force $folder
  file mkdir $folder
  set nets {}
  set folders {}
  foreach path $trees {
    set results [bench_reductions $path $models $key $slews $corner_name $libraries $receivers $folder]
    set first [dict get $results [lindex $slews 0]]
    set deck_folder [file join $folder [dict get $first net]]
    file mkdir $deck_folder
    ancor::session::write_file [file join $deck_folder deck.cir] [$deck [read_tree [dict get $first full] "" "" 1] $corner $cases]
    lappend nets $results
    lappend folders $deck_folder
  }
  return [list $nets $folders [run_decks $folders $jobs]]
}

# Wire bench: the comparisons of every sink of every tree at every slew and edge,
# against ngspice on the scaled full tree with the flops' transistors at its sinks.
# The models take their sink capacitances from RECEIVERS at each slew.
proc ancor::reduce::wire_bench {corner_name trees libraries receivers folder jobs} {
  set slews [bench_slews [library_texts $libraries]]
  set cases [bench_cases $slews]
  lassign [run_bench bench_text {elmore twopole} -slew $trees $slews $corner_name $libraries $receivers $folder $jobs]\
    nets folders outcomes
  set cpu 0.0
  set comparisons {elmore {} twopole {}}
  set invalid {}
  foreach results $nets deck_folder $folders {
    set first [dict get $results [lindex $slews 0]]
    set sinks [dict get $first sinks]
    set net [dict get $first net]
    set delays [bench_delays $deck_folder [dict get $outcomes $deck_folder] [llength $cases] $sinks cpu]
    set run 0
    foreach case $cases {
      lassign $case slew edge
      incr run
      set ramp [ancor::session::ramp $slew]
      set model [dict get $results $slew edges $edge]
      if {![dict get $model valid]} {
        lappend invalid [list $net [dict get $model reason]]
        continue
      }
      set twopole [dict get $model twopole]
      foreach sink $sinks {
        set case [dict create tree $net sink $sink slew $slew edge $edge simulated [dict get $delays $run $sink]]
        dict lappend comparisons elmore [dict replace $case predicted [dict get $model elmore $sink]]
        set time [crossing [dict get $twopole poles] [dict get $twopole residues $sink] $ramp]
        dict lappend comparisons twopole [dict replace $case predicted [expr {$time - $ramp / 2.0}]]
      }
    }
  }
  set nets_invalid [lsort -unique -index 0 $invalid]
  return [dict create slews $slews comparisons $comparisons invalid $nets_invalid cpu $cpu]
}

# Lines that the bench prints: the worst of each model, the Elmore histogram, and the
# figures for signoff last
proc ancor::reduce::bench_report {summary} {
  set lines {}
  set figures {}
  foreach model {twopole elmore} {
    set worst [worst [dict get $summary comparisons $model]]
    lappend lines [format "%s worst: %s %s, %s at a %.4g ns slew, ngspice %.3f ps, model %.3f ps, ratio %.4f" \
                     $model [dict get $worst tree] [dict get $worst sink] [dict get $worst edge]\
                     [expr {[dict get $worst slew] * 1e9}] \
                     [expr {[dict get $worst simulated] * 1e12}] [expr {[dict get $worst predicted] * 1e12}] \
                     [dict get $worst ratio]]
    lappend figures "${model}_worst_ratio = [figure [dict get $worst ratio]]"
  }
  set trees [dict create]
  foreach comparison [dict get $summary comparisons twopole] {
    dict lappend trees [dict get $comparison tree] $comparison
  }
  dict for {tree comparisons} $trees {
    set worst [worst $comparisons]
    lappend lines [format "  %s: two-pole worst %.4f, %s %s at %.4g ns" $tree [dict get $worst ratio]\
                     [dict get $worst sink] [dict get $worst edge] [expr {[dict get $worst slew] * 1e9}]]
  }
  foreach net [dict get $summary invalid] {
    lappend lines "invalid net [lindex $net 0]: [lindex $net 1]"
  }
  set errors [lmap comparison [dict get $summary comparisons elmore] {
    expr {100.0 * ([dict get $comparison predicted] / [dict get $comparison simulated] - 1.0)}
  }]
  lappend lines {*}[dict get [histogram "elmore error against ngspice (%), sinks at every slew" $errors] lines]
  lappend lines "ngspice CPU [format %.1f [dict get $summary cpu]] s"
  lappend figures "invalid_nets = [llength [dict get $summary invalid]]"
  return [concat $lines $figures]
}
