# Netlist step: the cells' subcircuits and the model includes of a corner

namespace eval ancor::netlist {}

# The kit's subcircuit, unchanged, so that we simulate what signoff simulates
proc ancor::netlist::cell {name kit} {
  return [ancor::kit::subcircuit $name $kit]
}

# Instance line: supplies and wells to the lane's own rail and ground, signals by name
proc ancor::netlist::instance {instance cell_name subcircuit nodes} {
  set line "X$instance"
  foreach port [ancor::kit::ports $subcircuit] {
    switch -- $port {
      VPWR - VPB {
        lappend line [dict get $nodes VPWR]
      }
      VGND - VNB {
        lappend line 0
      }
      default {
        if {![dict exists $nodes $port]} {
          error "ancor: $cell_name port $port has no node in the testbench"
        }
        lappend line [dict get $nodes $port]
      }
    }
  }
  lappend line $cell_name
  return [join $line " "]
}

# Model lines of the corner: the process section's files, temperature and options.
# A corner that carries a header (signoff's, in a bench) takes its models from there.
proc ancor::netlist::models {corner} {
  if {[dict exists $corner header]} {
    return [list ".include [dict get $corner header]" ".option scale=1e-6"]
  }
  set lines [ancor::kit::model_section [dict get $corner process]]
  lappend lines ".option scale=1e-6"
  lappend lines ".temp [dict get $corner temp]"
  return $lines
}

# Files and sizes of a model section, for the cache key
proc ancor::netlist::model_signature {corner} {
  set signature {}
  foreach line [ancor::kit::model_section [dict get $corner process]] {
    if {[regexp {^\.include (.*)$} $line -> path]} {
      lappend signature [file tail $path] [file size $path]
    } else {
      lappend signature $line
    }
  }
  return $signature
}

# A bench run by signoff takes signoff's models and netlist where it is given them.
# signoff hands a command bench the netlist of its one cell; cells named in OTHERS that
# the netlist lacks come from the kit's SPICE, which signoff itself simulates for
# Liberty models, and any other missing cell fails.
proc ancor::netlist::use_signoff {corner_name {others {}}} {
  global env
  if {[info exists env(SIGNOFF_HEADER)] && $env(SIGNOFF_HEADER) ne ""} {
    dict set ancor::corners($corner_name) header $env(SIGNOFF_HEADER)
  }
  if {![info exists env(SIGNOFF_NETLIST)] || $env(SIGNOFF_NETLIST) eq ""} {
    return
  }
  variable signoff_path $env(SIGNOFF_NETLIST)
  variable signoff_text
  variable signoff_others $others
  set channel [open $signoff_path]
  set signoff_text [read $channel]
  close $channel
  proc ::ancor::netlist::cell {name kit} {
    variable signoff_path
    variable signoff_text
    variable signoff_others
    set start [string first ".subckt $name " $signoff_text]
    set end [string first "\n.ends" $signoff_text $start]
    if {$start < 0 || $end < 0} {
      if {$name in $signoff_others} {
        variable signoff_noted
        if {![info exists signoff_noted($name)]} {
          set signoff_noted($name) 1
          ancor::note "$name from the kit's SPICE: signoff's netlist $signoff_path has no such subcircuit"
        }
        return [ancor::kit::subcircuit $name $kit]
      }
      error "ancor: no subcircuit $name in $signoff_path"
    }
    return [string range $signoff_text $start [expr {$end + 5}]]
  }
}
