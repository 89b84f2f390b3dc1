# Unit tests: bin/ancor tests/all.tcl
# A failing test listed in tests/misses is a known miss: it is reported, and does not fail the run.
package require tcltest

set here [file dirname [file normalize [info script]]]
set log [file join [pwd] build tests.out]
file mkdir [file dirname $log]
file delete $log

# The test files run at this level and may set the same names, so what the summary
# needs is read before them and kept in a namespace of its own.
namespace eval ::unit {
  variable log $::log
  variable listed {}
  if {[file readable [file join $::here misses]]} {
    set channel [open [file join $::here misses]]
    foreach line [split [read $channel] \n] {
      if {[regexp {^([^#\s]\S*)} $line -> name]} {
        lappend listed $name
      }
    }
    close $channel
  }
}

tcltest::configure -testdir $here -singleproc 1 -verbose e -outfile $log -errfile $log
tcltest::runAllTests

set channel [open $::unit::log]
set text [read $channel]
close $channel
puts -nonewline $text

set listed $::unit::listed
set names {}
foreach {match name} [regexp -all -inline -line {^==== (\S+) FAILED} $text] {
  lappend names $name
}
set names [lsort -unique $names]
set totals [regexp -all -inline {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text]
if {![llength $totals]} {
  puts "unit tests: no tcltest summary"
  exit 1
}
lassign [lrange $totals end-3 end] total passed skipped failed
set unlisted [lmap name $names {expr {$name in $listed ? [continue] : $name}}]
set misses [lmap name $names {expr {$name in $listed ? $name : [continue]}}]
foreach name $misses {
  puts "listed miss: $name"
}
foreach name $listed {
  if {$name ni $names} {
    puts "listed miss now passes, take it off tests/misses: $name"
  }
}
puts "unit tests: $passed passed, $failed failed ([llength $misses] listed misses)"
set channel [open [file join [pwd] build tests.count] w]
puts $channel "$passed $failed [llength $misses]"
close $channel
if {[llength $unlisted] || [regexp {Test files exiting with errors} $text]} {
  exit 1
}
exit 0
