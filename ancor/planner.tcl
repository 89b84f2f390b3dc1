# Planner between passes, called by a session's ngspice through its shell command

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require ancor

lassign $argv folder pass
if {[catch {ancor::session::plan_next $folder $pass} message]} {
  puts "ancor: planner failed after pass $pass: $message"
  exit 1
}
