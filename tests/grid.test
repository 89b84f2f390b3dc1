package require tcltest
namespace import -force tcltest::*

# f(x, y) = 1 + 2x + 3y + 4xy is exactly bilinear, and its four corners all differ
proc plane {x y} {
  return [expr {1 + 2 * $x + 3 * $y + 4 * $x * $y}]
}
set axes {{0.0 1.0 3.0} {0.0 2.0 5.0}}
set table {}
foreach x [lindex $axes 0] {
  lappend table [lmap y [lindex $axes 1] {plane $x $y}]
}

proc near {a b} {
  return [expr {abs($a - $b) < 1e-9}]
}

test interpolate-off-grid {off the grid on both axes} -body {
  near [ancor::grid::interpolate $axes $table {0.4 1.3}] [plane 0.4 1.3]
} -result 1

test interpolate-last-interval {in the last interval of both axes} -body {
  near [ancor::grid::interpolate $axes $table {2.5 4.0}] [plane 2.5 4.0]
} -result 1

test interpolate-corners-differ {the four corners of the cell used all differ} -body {
  set corners [list [plane 1 2] [plane 1 5] [plane 3 2] [plane 3 5]]
  llength [lsort -unique -real $corners]
} -result 4

test interpolate-on-grid {exactly the table value on a grid point} -body {
  ancor::grid::interpolate $axes $table {3.0 5.0}
} -result [plane 3.0 5.0]

test interpolate-outside-error {a point outside the table is an error, not an extrapolation} -body {
  ancor::grid::interpolate $axes $table {3.5 1.0}
} -returnCodes error -match glob -result {*outside the table*}

test interpolate-outside-low {below the first index is an error too} -body {
  ancor::grid::interpolate $axes $table {1.0 -0.1}
} -returnCodes error -match glob -result {*outside the table*}

test interpolate-one-axis {one axis, last interval} -body {
  near [ancor::grid::interpolate {{0.0 1.0 4.0}} {1.0 3.0 12.0} {3.0}] 9.0
} -result 1

test interpolate-not-a-number {a garbled point fails} -body {
  ancor::grid::interpolate $axes $table {x 1.0}
} -returnCodes error -result {ancor: 'x' is not a number}

# Refinement: a table that is bilinear needs no point, a kink is found
proc results_for {function plan} {
  set results {}
  foreach point [ancor::grid::points_needed $plan] {
    dict set results [ancor::grid::key {*}$point] value [$function {*}$point]
  }
  return $results
}

test refine-bilinear-done {a bilinear table passes every check point at level 1} -body {
  set plan [ancor::grid::new_plan {{0.0 1.0 3.0} {0.0 2.0 5.0}} {0.05 1e-3}]
  set plan [ancor::grid::refine $plan [results_for plane $plan] value]
  list [dict get $plan state] [dict get $plan axes]
} -result {done {{0.0 1.0 3.0} {0.0 2.0 5.0}}}

proc kink {x y} {
  return [expr {1.0 + ($x > 1.5 ? 10.0 * ($x - 1.5) : 0.0) + $y}]
}

test refine-kink-promoted {a check point that misses becomes an index point, and every interval keeps a check point} -body {
  set plan [ancor::grid::new_plan {{0.0 1.0 3.0} {0.0 2.0 5.0}} {0.05 1e-3}]
  set plan [ancor::grid::refine $plan [results_for kink $plan] value]
  list [dict get $plan state] [dict get $plan level] [lindex [dict get $plan axes] 0] \
    [lmap axis [dict get $plan checks] {lmap value $axis {format %.4f $value}}]
} -result {open 2 {0.0 1.0 1.6666666666666665 3.0} {{0.3333 1.2222 2.1111} {0.6667 3.0000}}}

# edfxtp_1's D hold fall at hot_low: its D slew interval 0.01 to 0.5 ns was checked at
# the first level's CLK slews alone, never on the CLK slew lines that later levels added
test refinement-new-lines-checked {an index line that a level adds is checked across every interval of the other axis} -body {
  set plan [ancor::grid::new_plan {{0.0 1.0 3.0} {0.0 2.0 5.0}} {0.05 1e-3}]
  set plan [ancor::grid::refine $plan [results_for kink $plan] value]
  set needed [lmap point [ancor::grid::points_needed $plan] {ancor::grid::key {*}$point}]
  list [lindex [dict get $plan axes] 0] [lmap point {{1.6666666666666665 0.6666666666666666} {1.6666666666666665 3.0}} {
    expr {[ancor::grid::key {*}$point] in $needed}
  }]
} -result {{0.0 1.0 1.6666666666666665 3.0} {1 1}}

proc kink_across {x y} {
  return [kink $y $x]
}

test refinement-new-lines-checked-across {the same with the axes swapped: a new line of the second axis is checked across every interval of the first} -body {
  set plan [ancor::grid::new_plan {{0.0 2.0 5.0} {0.0 1.0 3.0}} {0.05 1e-3}]
  set plan [ancor::grid::refine $plan [results_for kink_across $plan] value]
  set needed [lmap point [ancor::grid::points_needed $plan] {ancor::grid::key {*}$point}]
  list [lindex [dict get $plan axes] 1] [lmap point {{0.6666666666666666 1.6666666666666665} {3.0 1.6666666666666665}} {
    expr {[ancor::grid::key {*}$point] in $needed}
  }]
} -result {{0.0 1.0 1.6666666666666665 3.0} {1 1}}

# Middle rule: one cell, f = c + a u(1-u) + b v(1-v) with u and v its fractions along
# each axis, plus a bilinear part so that its corners all differ. Each check point at a
# third misses by 2a/9 or 2b/9, and the middle by (a + b)/4.
proc curved {c a b x y} {
  set u [expr {$x / 3.0}]
  set v [expr {$y / 6.0}]
  return [expr {$c + $a * $u * (1 - $u) + $b * $v * (1 - $v) + 1e-12 * ($x + 2 * $y + 0.5 * $x * $y)}]
}

proc middle_refined {c a b bound} {
  set plan [ancor::grid::new_plan {{0.0 3.0} {0.0 6.0}} $bound]
  set results {}
  foreach point [ancor::grid::points_needed $plan] {
    dict set results [ancor::grid::key {*}$point] value [curved $c $a $b {*}$point]
  }
  set plan [ancor::grid::refine $plan $results value]
  return [list [dict get $plan state] [lmap axis [dict get $plan axes] {lmap x $axis {format %g $x}}]]
}

test middle-both-axes {curvature of 11.25 ps along both axes passes each check at 2.5 ps and is split once} -body {
  lassign [middle_refined 100e-12 11.25e-12 11.25e-12 {0.0 5e-12}] state axes
  list $state [expr {[llength [concat {*}$axes]] - 4}]
} -result {open 1}

test middle-one-axis {the same curvature along one axis only is left} -body {
  middle_refined 100e-12 11.25e-12 0.0 {0.0 5e-12}
} -result {done {{0 3} {0 6}}}

test middle-larger-axis {unequal curvatures in both orders split the axis of the larger miss} -body {
  list [middle_refined 100e-12 11e-12 9e-12 {0.0 5e-12}] [middle_refined 100e-12 9e-12 11e-12 {0.0 5e-12}]
} -result {{open {{0 1 3} {0 6}}} {open {{0 3} {0 2 6}}}}

# A delay of 1 ns in the middle (the bilinear part adds 9.75 ps there), with a predicted
# middle miss of 3.76 % and 3.74 %
test middle-delay-just-past {a delay table whose predicted middle miss is 3.76 % is split, one of 3.74 % is not} -body {
  list [middle_refined 990.25e-12 75.2e-12 75.2e-12 {0.05 2e-12}] [middle_refined 990.25e-12 74.8e-12 74.8e-12 {0.05 2e-12}]
} -result {{open {{0 1 3} {0 6}}} {done {{0 3} {0 6}}}}

test middle-last-level {at the last level a predicted middle miss of 5.06 ps leaves the table out, and one of 4.94 ps is kept unsplit} -body {
  set ancor::grid::levels 1
  set outcome [list [middle_refined 100e-12 10.12e-12 10.12e-12 {0.0 5e-12}] [middle_refined 100e-12 9.88e-12 9.88e-12 {0.0 5e-12}]]
  set ancor::grid::levels 4
  set outcome
} -result {{missed {{0 3} {0 6}}} {done {{0 3} {0 6}}}}

test middle-one-dimension {a 1-D table has no middle rule} -body {
  set plan [ancor::grid::new_plan {{0.0 3.0}} {0.0 5e-12}]
  set results {}
  foreach point [ancor::grid::points_needed $plan] {
    dict set results [ancor::grid::key {*}$point] value [curved 100e-12 9e-12 0.0 {*}$point 0.0]
  }
  set plan [ancor::grid::refine $plan $results value]
  list [dict get $plan state] [dict keys [dict get $plan worst]]
} -result {done value}

test middle-worst-reported {a split for the middle rule names the predicted miss} -body {
  set plan [ancor::grid::new_plan {{0.0 3.0} {0.0 6.0}} {0.0 5e-12}]
  set results {}
  foreach point [ancor::grid::points_needed $plan] {
    dict set results [ancor::grid::key {*}$point] value [curved 100e-12 11.25e-12 11.25e-12 {*}$point]
  }
  lassign [dict get [ancor::grid::refine $plan $results value] worst {value middle}] ratio predicted point
  list [format %.3f $ratio] [format %.3g [expr {$predicted * 1e12}]] $point
} -result {1.125 5.62 {1.5 3.0}}

test refine-just-past-half-bound {a miss of 0.51 of the allowance promotes, 0.49 does not} -body {
  set outcome {}
  foreach size {0.51 0.49} {
    # f = 100 on the index and check points but f(1.5), off the line by size times the
    # 5 % allowance of f(1.5)
    set plan [ancor::grid::new_plan {{0.0 3.0}} {0.05 1e-3}]
    set value [expr {100.0 / (1 - $size * 0.05)}]
    set results [dict create [ancor::grid::key 1.5] [list value $value]]
    foreach x {0.0 0.75 2.25 3.0} {
      dict set results [ancor::grid::key $x] {value 100.0}
    }
    lappend outcome [dict get [ancor::grid::refine $plan $results value] state]
  }
  set outcome
} -result {open done}

test checks-one-axis {a 1-D table is checked at a quarter, a half and three quarters of each interval} -body {
  dict get [ancor::grid::new_plan {{0.0 1.0 3.0}} {0 5e-12}] checks
} -result {{0.25 0.5 0.75 1.5 2.0 2.5}}

test checks-two-axes {a 2-D table is checked a third of the way along each interval} -body {
  lmap axis [dict get [ancor::grid::new_plan {{0.0 3.0} {0.0 6.0}} {0 5e-12}] checks] {
    lmap x $axis {format %.4g $x}
  }
} -result {1 2}

# A 1-D table flat at 100 ps with a bend of 4 ps peaking half way along its interval:
# a check point at a third would see it flat
proc bend {x} {
  return [expr {100e-12 + max(0.0, 4e-12 - 40e-12 * abs($x - 1.5))}]
}

test checks-catch-bend {the half-way check catches a bend that lies clear of the third point} -body {
  set plan [ancor::grid::new_plan {{0.0 3.0}} {0 5e-12}]
  set results {}
  foreach x {0.0 0.75 1.5 2.25 3.0} {
    dict set results [ancor::grid::key $x] [list value [bend $x]]
  }
  set plan [ancor::grid::refine $plan $results value]
  list [format %.3g [expr {[bend 1.0] * 1e12}]] [dict get $plan axes] [dict get $plan checks]
} -result {100 {{0.0 1.5 3.0}} {{0.375 0.75 1.125 1.875 2.25 2.625}}}

test refine-missing-value {a missing simulated value fails} -body {
  set plan [ancor::grid::new_plan {{0.0 3.0}} {0.05 1e-3}]
  ancor::grid::refine $plan [dict create [ancor::grid::key 0.0] {value 1.0}] value
} -returnCodes error -match glob -result {*no value simulated*}

test levels-single-axis {a 1-D table may take eight levels, a 2-D table four} -body {
  list [dict get [ancor::grid::new_plan {{0.01 0.5 1.5}} {0 5e-12}] levels] \
       [dict get [ancor::grid::new_plan {{0.01 0.5 1.5} {0.01 0.5 1.5}} {0 5e-12}] levels]
} -result {8 4}

test refine-level-limit {a table that still misses at the last level is marked missed} -body {
  set ancor::grid::levels 1
  set plan [ancor::grid::new_plan {{0.0 1.0 3.0} {0.0 2.0 5.0}} {0.05 1e-3}]
  set ancor::grid::levels 4
  dict get [ancor::grid::refine $plan [results_for kink $plan] value] state
} -result missed

# Crease lines of a table written as the larger of two side states, values in ps

# results dicts of two side states from expressions in x and y, at the given points
proc side_results {points expressions} {
  set sides {}
  foreach expression $expressions {
    set results {}
    foreach point $points {
      lassign $point x y
      dict set results [ancor::grid::key {*}$point] value [expr [string map [list x $x y [expr {$y eq "" ? 0 : $y}]] $expression]]
    }
    lappend sides $results
  }
  return $sides
}

proc index_points {axes} {
  return [ancor::grid::product {*}$axes]
}

test crease-planar {two planes whose larger changes inside an interval put a line on their true crossing} -body {
  set axes {{0.0 1.5 3.0} {0.0 1.0}}
  ancor::grid::creases $axes [side_results [index_points $axes] {{100 + 10*x + 5*y} {120 - 10*x + 5*y}}] value {0 5}
} -result {1.0 {}}

test crease-planar-second-axis {the same planes turned a quarter put the line on the other axis} -body {
  set axes {{0.0 1.0} {0.0 1.5 3.0}}
  ancor::grid::creases $axes [side_results [index_points $axes] {{100 + 10*y + 5*x} {120 - 10*y + 5*x}}] value {0 5}
} -result {{} 1.0}

test crease-on-index {a crease lying exactly on an index line adds no line} -body {
  set axes {{0.0 1.0 2.0} {0.0 1.0}}
  ancor::grid::creases $axes [side_results [index_points $axes] {{100 + 10*x + 5*y} {120 - 10*x + 5*y}}] value {0 5}
} -result {{} {}}

test crease-never-wins {a side state that never wins adds no line} -body {
  set axes {{0.0 1.5 3.0} {0.0 1.0}}
  ancor::grid::creases $axes [side_results [index_points $axes] {{100 + 10*x + 5*y} {90 + 10*x + 5*y}}] value {0 5}
} -result {{} {}}

test crease-both-orders {the line is the same whichever side state is listed first} -body {
  set axes {{0.0 1.5 3.0} {0.0 1.0}}
  set points [index_points $axes]
  list [ancor::grid::creases $axes [side_results $points {{100 + 10*x} {120 - 10*x}}] value {0 5}]\
    [ancor::grid::creases $axes [side_results $points {{120 - 10*x} {100 + 10*x}}] value {0 5}]
} -result {{1.0 {}} {1.0 {}}}

test crease-small-kink {a crossing whose kink the written table misses by under half the bound takes no line, and one just over does} -body {
  set axes {{0.0 1.5 3.0} {0.0 1.0}}
  set points [index_points $axes]
  # slopes of +s and -s crossing at x = 1: the written table misses the kink by 2s/3
  list [ancor::grid::creases $axes [side_results $points {{100 + 3.6*x} {107.2 - 3.6*x}}] value {0 5}]\
    [lmap line [ancor::grid::creases $axes [side_results $points {{100 + 3.9*x} {107.8 - 3.9*x}}] value {0 5}] {
      lmap value $line {format %.4f $value}
    }]
} -result {{{} {}} {1.0000 {}}}

test crease-two-at-most {an interval takes at most two lines, the outermost crossings} -body {
  set axes {{0.0 3.0} {0.0 1.0 2.0}}
  # the crossing moves with y: x = 1 + y / 2
  ancor::grid::creases $axes [side_results [index_points $axes] {{100 + 10*x} {110 + 5*y}}] value {0 5}
} -result {{1.0 2.0} {}}

test side-state-checked {a side state that bends below the written table is refined as a table of its own} -body {
  set plan [ancor::grid::new_plan {{0.0 3.0}} {0 5}]
  set points [ancor::grid::points_needed $plan]
  set sides [side_results $points {{200 + x} {100 + 10*x*x}}]
  set merged {}
  foreach point $points {
    set key [ancor::grid::key {*}$point]
    dict set merged $key value [expr {max([dict get [lindex $sides 0] $key value], [dict get [lindex $sides 1] $key value])}]
  }
  list [dict get [ancor::grid::refine $plan $merged value] axes] [dict get [ancor::grid::refine $plan $merged value $sides] axes]
} -result {{{0.0 3.0}} {{0.0 0.75 1.5 2.25 3.0}}}

# refinement with made side states: every needed point evaluated, until the plan ends
proc refine_sides {expressions} {
  set plan [ancor::grid::new_plan {{0.01 0.5 1.5} {0.01 0.5 1.5}} {0 5e-12}]
  while {[dict get $plan state] eq "open"} {
    set points [ancor::grid::points_needed $plan]
    set sides [side_results $points $expressions]
    set merged {}
    foreach point $points {
      set key [ancor::grid::key {*}$point]
      dict set merged $key value [expr {max([dict get [lindex $sides 0] $key value], [dict get [lindex $sides 1] $key value])}]
    }
    set plan [ancor::grid::refine $plan $merged value $sides]
  }
  return $plan
}

test crease-curved-holds {two curved side states crossing: the table with its crease line holds the 2.5 ps check} -body {
  set plan [refine_sides {{(100 + 40*x*x + 10*y) * 1e-12} {(140 - 30*x + 10*y) * 1e-12}}]
  set crease [lmap value [lindex [dict get $plan axes] 0] {expr {$value > 0.6 && $value < 0.66 ? [format %.3f $value] : [continue]}}]
  list [dict get $plan state] [expr {[lindex [dict get $plan worst] 1 0] <= 0.5}] $crease
} -result {done 1 0.636}

cleanupTests
