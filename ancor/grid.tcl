# Index grids: interpolation and refinement by check points

namespace eval ancor::grid {
  variable levels 4
  # a 1-D table costs little a level, so it may take more
  variable single_axis_levels 8
  # a cell's middle misses by about 9/8 of its edges' misses, and may take 3/4 of the bound
  variable middle_gain 1.125
  variable middle_share 0.75
}

proc ancor::grid::key {args} {
  return [join [lmap value $args {format %.6g $value}] ,]
}

# Position of x in an ascending axis: the interval's lower index and the fraction
proc ancor::grid::locate {axis x} {
  set count [llength $axis]
  if {$count < 2} {
    error "ancor: an axis needs two index values, got '$axis'"
  }
  if {![string is double -strict $x]} {
    error "ancor: '$x' is not a number"
  }
  set first [lindex $axis 0]
  set last [lindex $axis end]
  set tolerance [expr {1e-9 * max(abs($first), abs($last))}]
  if {$x < $first - $tolerance || $x > $last + $tolerance} {
    error "ancor: $x lies outside the table ($first to $last)"
  }
  for {set index 0} {$index < $count - 2} {incr index} {
    if {$x <= [lindex $axis [expr {$index + 1}]]} {
      break
    }
  }
  set low [lindex $axis $index]
  set high [lindex $axis [expr {$index + 1}]]
  if {$high <= $low} {
    error "ancor: axis '$axis' is not ascending"
  }
  return [list $index [expr {($x - $low) / ($high - $low)}]]
}

# Linear in one axis, bilinear in two; a point outside the table is an error
proc ancor::grid::interpolate {axes values point} {
  if {[llength $axes] == 1} {
    lassign [locate [lindex $axes 0] [lindex $point 0]] index fraction
    set low [lindex $values $index]
    set high [lindex $values [expr {$index + 1}]]
    return [expr {$low + $fraction * ($high - $low)}]
  }
  lassign [locate [lindex $axes 0] [lindex $point 0]] row u
  lassign [locate [lindex $axes 1] [lindex $point 1]] column v
  set next_row [expr {$row + 1}]
  set next_column [expr {$column + 1}]
  set f00 [lindex $values $row $column]
  set f01 [lindex $values $row $next_column]
  set f10 [lindex $values $next_row $column]
  set f11 [lindex $values $next_row $next_column]
  return [expr {(1 - $u) * (1 - $v) * $f00 + (1 - $u) * $v * $f01
                + $u * (1 - $v) * $f10 + $u * $v * $f11}]
}

# Where an interval is checked: a third of the way along, and in a 1-D table at a
# quarter, a half and three quarters, because one point at a third missed the knee of
# dfrtp_1's CLK low pulse
proc ancor::grid::check_fractions {dimensions} {
  return [expr {$dimensions == 1 ? {0.25 0.5 0.75} : [list [expr {1 / 3.0}]]}]
}

proc ancor::grid::interval_checks {low high fractions} {
  return [lmap fraction $fractions {expr {$low + $fraction * ($high - $low)}}]
}

proc ancor::grid::check_points {axis fractions} {
  set points {}
  foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
    lappend points {*}[interval_checks $low $high $fractions]
  }
  return $points
}

# A value is a member of a list within a relative 1e-9
proc ancor::grid::member {values value} {
  foreach have $values {
    if {abs($have - $value) <= 1e-9 * max(abs($have), 1e-15)} {
      return 1
    }
  }
  return 0
}

proc ancor::grid::sorted_union {args} {
  set all {}
  foreach list $args {
    foreach value $list {
      set found 0
      foreach have $all {
        if {abs($have - $value) <= 1e-12 * max(abs($have), 1e-15)} {
          set found 1
          break
        }
      }
      if {!$found} {
        lappend all $value
      }
    }
  }
  return [lsort -real $all]
}

# The refinement's code, for the cache keys of delay tables
proc ancor::grid::source_text {} {
  variable source_text
  if {![info exists source_text]} {
    set channel [open [file join $ancor::home ancor grid.tcl]]
    set source_text [read $channel]
    close $channel
  }
  return $source_text
}

# Cartesian product, 1 or 2 axes
proc ancor::grid::product {first args} {
  set points {}
  foreach x $first {
    if {[llength $args]} {
      foreach y [lindex $args 0] {
        lappend points [list $x $y]
      }
    } else {
      lappend points [list $x]
    }
  }
  return $points
}

# A refinement plan holds the grid (index values), the check points of every interval
# and the level. The bound is {relative absolute}: a check point misses when its
# simulated value differs from the interpolation by more than both.

# With no levels the plan simulates its index points and checks nothing (probes, tests).
proc ancor::grid::new_plan {axes bound} {
  variable levels
  variable single_axis_levels
  if {$levels == 0} {
    set checks [lmap axis $axes {list}]
    set count 0
  } else {
    set checks [all_checks $axes]
    set count [expr {[llength $axes] == 1 ? $single_axis_levels : $levels}]
  }
  return [dict create axes $axes checks $checks level 1 levels $count bound $bound\
            state open worst {}]
}

proc ancor::grid::all_checks {axes} {
  set fractions [check_fractions [llength $axes]]
  return [lmap axis $axes {check_points $axis $fractions}]
}

# A plan of given points only, checked against nothing (the constraint bench)
proc ancor::grid::point_plan {points} {
  return [dict create axes {} checks {} points $points level 1 levels 0 bound {0 0}\
            state open worst {}]
}

# Every index point, and each check point on the index lines of the other axis
proc ancor::grid::points_needed {plan} {
  if {[dict exists $plan points]} {
    return [dict get $plan points]
  }
  set axes [dict get $plan axes]
  set checks [dict get $plan checks]
  if {[llength $axes] == 1} {
    return [product [sorted_union [lindex $axes 0] [lindex $checks 0]]]
  }
  lassign $axes axis1 axis2
  lassign $checks check1 check2
  set points [product $axis1 $axis2]
  lappend points {*}[product $check1 $axis2] {*}[product $axis1 $check2]
  return $points
}

proc ancor::grid::table_values {axes results quantity} {
  if {[llength $axes] == 1} {
    return [lmap x [lindex $axes 0] {lookup $results $quantity $x}]
  }
  set rows {}
  foreach x [lindex $axes 0] {
    lappend rows [lmap y [lindex $axes 1] {lookup $results $quantity $x $y}]
  }
  return $rows
}

proc ancor::grid::lookup {results quantity args} {
  set point [key {*}$args]
  if {![dict exists $results $point $quantity]} {
    error "ancor: no $quantity simulated at ($point)"
  }
  return [dict get $results $point $quantity]
}

proc ancor::grid::allowance {bound value} {
  lassign $bound relative absolute
  return [expr {max($relative * abs($value), $absolute)}]
}

# Crease lines of a table whose written value is the larger of its side states (SIDES,
# one results dict each): on each axis, where the larger side state changes between two
# neighbouring index points of an index line of the other axis, the crossing that linear
# interpolation of their difference gives. A crossing takes a line only where the
# written table's interpolation misses the two sides' common value there by more than
# half of BOUND, because a crease that no line meets exactly would otherwise take lines
# for ever. At most two an interval (the outermost), and none on an index value.
# Returns one list of new index values an axis.
proc ancor::grid::creases {axes sides quantity bound} {
  set dimensions [llength $axes]
  set lines {}
  for {set axis 0} {$axis < $dimensions} {incr axis} {
    set others [expr {$dimensions == 1 ? [list {}] : [lindex $axes [expr {1 - $axis}]]}]
    set added {}
    foreach low [lrange [lindex $axes $axis] 0 end-1] high [lrange [lindex $axes $axis] 1 end] {
      set crossings {}
      foreach other $others {
        set ends {}
        foreach x [list $low $high] {
          set point [expr {$dimensions == 1 ? [list $x] : ($axis == 0 ? [list $x $other] : [list $other $x])}]
          lappend ends [lmap side $sides {lookup $side $quantity {*}$point}]
        }
        lassign $ends at_low at_high
        set first [larger_index $at_low]
        set second [larger_index $at_high]
        if {$first == $second} {
          continue
        }
        set difference_low [expr {[lindex $at_low $first] - [lindex $at_low $second]}]
        set difference_high [expr {[lindex $at_high $first] - [lindex $at_high $second]}]
        if {$difference_low - $difference_high <= 0} {
          continue
        }
        set fraction [expr {$difference_low / ($difference_low - $difference_high)}]
        if {$fraction <= 1e-9 || $fraction >= 1 - 1e-9} {
          continue
        }
        set common [expr {[lindex $at_low $first]
                          + $fraction * ([lindex $at_high $first] - [lindex $at_low $first])}]
        set written [expr {[lindex $at_low $first]
                           + $fraction * ([lindex $at_high $second] - [lindex $at_low $first])}]
        if {abs($written - $common) > 0.5 * [allowance $bound $common]} {
          lappend crossings [expr {$low + $fraction * ($high - $low)}]
        }
      }
      set crossings [lsort -real -unique $crossings]
      if {[llength $crossings] > 2} {
        set crossings [list [lindex $crossings 0] [lindex $crossings end]]
      }
      lappend added {*}$crossings
    }
    lappend lines $added
  }
  return $lines
}

# Index of the largest value, the first of equal ones
proc ancor::grid::larger_index {values} {
  set best 0
  set index 0
  foreach value $values {
    if {$value > [lindex $values $best]} {
      set best $index
    }
    incr index
  }
  return $best
}

# Interpolation errors at the check points of every interval, on every index line of
# the other axis: one list an axis, of one list an interval, of one list a line, of
# {point simulated error} a check point
proc ancor::grid::check_errors {axes table results quantity} {
  set dimensions [llength $axes]
  set fractions [check_fractions $dimensions]
  set errors {}
  for {set axis 0} {$axis < $dimensions} {incr axis} {
    set others [expr {$dimensions == 1 ? [list {}] : [lindex $axes [expr {1 - $axis}]]}]
    set intervals {}
    foreach low [lrange [lindex $axes $axis] 0 end-1] high [lrange [lindex $axes $axis] 1 end] {
      set lines {}
      foreach other $others {
        set line {}
        foreach check [interval_checks $low $high $fractions] {
          set point [expr {$dimensions == 1 ? [list $check]
                           : ($axis == 0 ? [list $check $other] : [list $other $check])}]
          set simulated [lookup $results $quantity {*}$point]
          lappend line [list $point $simulated [expr {$simulated - [interpolate $axes $table $point]}]]
        }
        lappend lines $line
      }
      lappend intervals $lines
    }
    lappend errors $intervals
  }
  return $errors
}

# Largest error magnitude at the check points of an interval on two neighbouring lines
proc ancor::grid::edge_miss {intervals interval line} {
  set largest 0.0
  foreach index [list $line [expr {$line + 1}]] {
    foreach record [lindex $intervals $interval $index] {
      set largest [expr {max($largest, abs([lindex $record 2]))}]
    }
  }
  return $largest
}

# Middle rule of a 2-D table. Bilinear errors along the two axes add in a cell's middle,
# which no check point reaches: a curvature that misses by e1 and e2 at the one-third
# points misses by about 9/8 (e1 + e2) there. A cell whose predicted middle miss exceeds
# three quarters of the bound at its interpolated middle is split along the axis of its
# larger edge miss, at that interval's check point. Returns {lines worst}: new index
# values an axis, and the worst cell as {ratio predicted point}.
proc ancor::grid::middle_splits {axes table errors bound} {
  variable middle_gain
  variable middle_share
  set lines [list {} {}]
  set worst {}
  lassign $axes axis1 axis2
  for {set i 0} {$i < [llength $axis1] - 1} {incr i} {
    for {set j 0} {$j < [llength $axis2] - 1} {incr j} {
      set along1 [edge_miss [lindex $errors 0] $i $j]
      set along2 [edge_miss [lindex $errors 1] $j $i]
      set predicted [expr {$middle_gain * ($along1 + $along2)}]
      set middle [list [expr {([lindex $axis1 $i] + [lindex $axis1 [expr {$i + 1}]]) / 2.0}]\
                    [expr {([lindex $axis2 $j] + [lindex $axis2 [expr {$j + 1}]]) / 2.0}]]
      set ratio [expr {$predicted / [allowance $bound [interpolate $axes $table $middle]]}]
      if {![llength $worst] || $ratio > [lindex $worst 0]} {
        set worst [list $ratio $predicted $middle]
      }
      if {$ratio <= $middle_share} {
        continue
      }
      set axis [expr {$along1 >= $along2 ? 0 : 1}]
      set interval [expr {$axis == 0 ? $i : $j}]
      set check [lindex [lindex $errors $axis $interval 0 0 0] $axis]
      lset lines $axis [sorted_union [lindex $lines $axis] [list $check]]
    }
  }
  return [list $lines $worst]
}

# Judge every check point against the current grid and promote those that miss, and
# in a 2-D table the check points that the middle rule picks. results: dict point-key
# -> dict quantity -> value. A table written as the larger of its side states also
# judges each side state (SIDES, one results dict each) and takes their crease lines.
# Each level's new index lines are checked across every interval of the other axis,
# because the plan's check points cover every interval. Returns the updated plan.
proc ancor::grid::refine {plan results quantities {sides {}}} {
  if {[dict get $plan levels] == 0} {
    dict set plan state done
    return $plan
  }
  set axes [dict get $plan axes]
  set bound [dict get $plan bound]
  set dimensions [llength $axes]
  set promoted [lrepeat $dimensions {}]
  set split [lrepeat $dimensions {}]
  set worst {}
  set judged [list $results {*}[expr {[llength $sides] > 1 ? $sides : {}}]]
  foreach quantity $quantities {
    foreach judged_results $judged {
      set table [table_values $axes $judged_results $quantity]
      set errors [check_errors $axes $table $judged_results $quantity]
      for {set axis 0} {$axis < $dimensions} {incr axis} {
        foreach interval [lindex $errors $axis] {
          foreach line $interval {
            foreach record $line {
              lassign $record point simulated error
              set ratio [expr {abs($error) / [allowance $bound $simulated]}]
              if {![dict exists $worst $quantity] || $ratio > [lindex [dict get $worst $quantity] 0]} {
                dict set worst $quantity [list $ratio $error $point]
              }
              if {$ratio > 0.5} {
                lset promoted $axis [sorted_union [lindex $promoted $axis] [list [lindex $point $axis]]]
              }
            }
          }
        }
      }
      if {$dimensions == 2} {
        lassign [middle_splits $axes $table $errors $bound] lines middle
        set split [lmap added $split line $lines {sorted_union $added $line}]
        set name "$quantity middle"
        if {![dict exists $worst $name] || [lindex $middle 0] > [lindex [dict get $worst $name] 0]} {
          dict set worst $name $middle
        }
      }
    }
  }
  if {[llength $sides] > 1} {
    set lines [creases $axes $sides [lindex $quantities 0] $bound]
    set promoted [lmap added $promoted line $lines {sorted_union $added $line}]
  }
  dict set plan worst $worst

  # At the last level a cell's middle is split no more, and misses only where its
  # predicted miss passes the bound itself
  if {[dict get $plan level] >= [dict get $plan levels]} {
    set missed [llength [concat {*}$promoted]]
    dict for {name record} $worst {
      if {[string match "* middle" $name] && [lindex $record 0] > 1} {
        set missed 1
      }
    }
    dict set plan state [expr {$missed ? "missed" : "done"}]
    if {!$missed} {
      dict set plan checks [lmap axis $axes {list}]
    }
    return $plan
  }
  set promoted [lmap added $promoted line $split {sorted_union $added $line}]
  if {[llength [concat {*}$promoted]] == 0} {
    dict set plan state done
    dict set plan checks [lmap axis $axes {list}]
    return $plan
  }
  set axes [lmap axis $axes added $promoted {sorted_union $axis $added}]
  dict set plan axes $axes
  dict set plan checks [all_checks $axes]
  dict incr plan level
  return $plan
}
