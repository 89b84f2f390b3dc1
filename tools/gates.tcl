# CI step: fail when an accuracy gate stands on the pending list
set found [ancor::report::gates_on_pending [lindex $argv 0]]
if {[llength $found]} {
  error "accuracy gates on the pending list: [join $found {, }]"
}
puts "no accuracy gate on [lindex $argv 0]"
