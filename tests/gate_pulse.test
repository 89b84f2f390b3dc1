package require tcltest
namespace import -force tcltest::*

source [file join [file dirname [info script]] deck_trial.tcl]

# dlclkp_2's CLK low pulse at hot_low, by default at a CLK slew of 1.375 ns: 1 when the
# trial at OFFSET (ns) passes
proc gate_pulse_trial {state offset {slew 1.375}} {
  lindex [gate_pulse_outcome $state $offset $slew] 0
}

# The same trial's {pass figure}
proc gate_pulse_outcome {state offset slew} {
  set folder [file join [pwd] build test-gate-pulse [string map {" " _ = _} $state]_${slew}_$offset]
  lrange [deck_trial sky130_fd_sc_hd__dlclkp_2 pulse_clock_low $slew $state $offset $folder] 1 2
}

# The latch taking 0: GCLK is within 10 % of ground when CLK's rising edge crosses 50 %,
# and stays there. At a 0.8 ns pulse GCLK is still at 1.50 V at the bottom of the CLK
# triangle, then falls and stays below 1 mV; a 0.40 ns pulse is too short for the latch
# to take 0.
test gate-pulse-zero-works {GATE=0 at 0.8 ns: GCLK falls and stays low, so the trial passes} -body {
  gate_pulse_trial GATE=0 0.8
} -result 1

test gate-pulse-zero-short {GATE=0 at 0.40 ns: the trial fails} -body {
  gate_pulse_trial GATE=0 0.40
} -result 0

# The enable held high through the pulse: GCLK must follow CLK down to within 10 % of
# ground and rise again. A 0.62 ns pulse takes GCLK only to about 0.55 V; a 0.70 ns
# pulse takes it below 0.162 V.
test gate-pulse-held-swallowed {GATE held high at 0.62 ns: GCLK does not reach its low level, so the trial fails} -body {
  gate_pulse_trial "GATE held high" 0.62
} -result 0

test gate-pulse-held-follows {GATE held high at 0.70 ns: GCLK reaches its low level and rises again, so the trial passes} -body {
  gate_pulse_trial "GATE held high" 0.70
} -result 1

# At a CLK slew of 0.2 ns a 0.215 ns pulse leaves GCLK high when CLK rises, and it falls
# only once the latch settles to 0 during CLK high; at 0.245 ns GCLK follows CLK down and
# up again to 0.69 V before it falls; from 0.255 ns it stays low.
test gate-pulse-zero-late {GATE=0 at 0.215 ns and a CLK slew of 0.2 ns: GCLK falls only after CLK rises, so the trial fails} -body {
  gate_pulse_trial GATE=0 0.215 0.2
} -result 0

test gate-pulse-zero-glitch {GATE=0 at 0.245 ns and a CLK slew of 0.2 ns: GCLK rises again with CLK, so the trial fails} -body {
  gate_pulse_trial GATE=0 0.245 0.2
} -result 0

test gate-pulse-zero-wide {GATE=0 at 0.26 ns and a CLK slew of 0.2 ns: the trial passes} -body {
  gate_pulse_trial GATE=0 0.26 0.2
} -result 1

# GCLK's level at CLK's crossing is read between time points: the level at the first
# time point after the crossing moved by up to 0.03 V as the pulse widened by 0.1 ps
# near the limit, at a CLK slew of 1.1875 ns
test gate-pulse-zero-steady {GATE=0 at a CLK slew of 1.1875 ns: GCLK's level falls with every 0.1 ps of width near the limit} -body {
  set figures [lmap offset {0.5302 0.5303 0.5304 0.5305} {lindex [gate_pulse_outcome GATE=0 $offset 1.1875] 1}]
  set falling 1
  foreach wider [lrange $figures 1 end] narrower [lrange $figures 0 end-1] {
    if {$wider >= $narrower} {
      set falling 0
    }
  }
  set falling
} -result 1

cleanupTests
