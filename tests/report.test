package require tcltest
namespace import -force tcltest::*

proc pending_file {text} {
  set path [file join [pwd] build test-pending]
  file mkdir [file dirname $path]
  set channel [open $path w]
  puts -nonewline $channel $text
  close $channel
  return $path
}

test gates-clean {a list of unbuilt parts holds no gate} -body {
  ancor::report::gates_on_pending [pending_file "# open\nspec:cell:sdfxtp_1  not built yet\n"]
} -result {}

test gates-median {a kit median row is found} -body {
  ancor::report::gates_on_pending [pending_file "spec:cell:sdfxtp_1  not built yet\nancor:reference:kit_median  26 %\n"]
} -result ancor:reference:kit_median

test gates-first-and-last {gate rows are found first and last in the list} -body {
  ancor::report::gates_on_pending [pending_file "ancor:arcs:x  off\nspec:cell:a  not built\nspec:bench:unseen_constraints  off\n"]
} -result {ancor:arcs:x spec:bench:unseen_constraints}

test gates-garbled {a row with no reason fails} -body {
  ancor::report::gates_on_pending [pending_file "spec:cell:sdfxtp_1\n"]
} -returnCodes error -match glob -result {*is no row*}

test gates-missing {a missing list fails} -body {
  ancor::report::gates_on_pending [file join [pwd] build no-such-pending]
} -returnCodes error -match glob -result {*is missing}

cleanupTests
