# ANCOR: characterisation of sky130_fd_sc_hd sequential cells at unshipped PVT points

package require Tcl 8.6

namespace eval ancor {
  variable home [file dirname [file dirname [file normalize [info script]]]]
  # the digest of cache keys
  variable sha1sum sha1sum
  variable corners
  array set corners {}
}

# Commands follow OpenSTA's define_cmd_args, which also exports the name from the sta
# namespace and rejects a qualified one, so we fill its table directly.
proc ancor::define_cmd_args {cmd arglist} {
  if {[namespace exists ::sta]} {
    set ::sta::cmd_args($cmd) $arglist
  }
}

# sta's own parser where we run in sta, a plain one under tclsh (the planner)
proc ancor::parse_key_args {cmd arg_var key_var keys flag_var flags} {
  if {[llength [info commands ::sta::parse_key_args]]} {
    return [uplevel 1 [list ::sta::parse_key_args $cmd $arg_var $key_var $keys $flag_var $flags 1]]
  }
  upvar 1 $arg_var arguments $key_var key_values $flag_var flag_present
  set rest {}
  while {[llength $arguments]} {
    set arg [lindex $arguments 0]
    if {[regexp {^-[a-zA-Z]} $arg]} {
      if {$arg in $keys} {
        if {[llength $arguments] < 2} {
          error "$cmd $arg missing value."
        }
        set key_values($arg) [lindex $arguments 1]
        set arguments [lrange $arguments 1 end]
      } elseif {$arg in $flags} {
        set flag_present($arg) 1
      } else {
        error "$cmd $arg is not a known keyword or flag."
      }
    } else {
      lappend rest $arg
    }
    set arguments [lrange $arguments 1 end]
  }
  set arguments $rest
}

proc ancor::warn {message} {
  puts "Warning: ancor: $message"
}

proc ancor::note {message} {
  puts "ancor: $message"
  flush stdout
}

foreach part {kit corner netlist grid arcs bisect deck session settle history ccs liberty characterise report bench rctree moments reduce ceff spef wirebench receiver} {
  source [file join [file dirname [info script]] $part.tcl]
}

package provide ancor 0.1
