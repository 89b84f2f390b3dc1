# Constraints of dfrtp_1 and dlclkp_2

Each constraint table is found by bisection on its trial inside one ngspice session of its own, and refined by passes until a one-third check point in every interval is within 2.5 ps of bilinear interpolation, for at most four levels. The first pass of a table finds its first kit point alone. Every later point starts from a bracket of 100 ps around its nearest found neighbour, which is widened four times over when its ends do not fail and pass. A point takes a reference trial, the two ends, nine halvings (more for a widened bracket) and the two ends of the last bracket run again 0.5 ps outside it.

## CI sample

The figures below come from `make sample` with `JOBS=4` (four sessions at a time for each corner, so eight ngspice processes on this 8-core machine), run from an empty cache. It took 21 min 44 s of wall time and 128 CPU-minutes. Every session uses its one lane in every run (lane use 100 %).

| corner | session | passes | runs | CPU (s) | wall (s) |
| --- | --- | --- | --- | --- | --- |
| hot_low | dfrtp_1 delay arcs | 1 | 133 | 485 | 491 |
| hot_low | dfrtp_1 setup, D rising | 7 | 2478 | 496 | 503 |
| hot_low | dfrtp_1 hold, D falling | 8 | 2258 | 576 | 583 |
| hot_low | dfrtp_1 recovery | 11 | 2328 | 351 | 357 |
| hot_low | dfrtp_1 removal | 9 | 2726 | 340 | 342 |
| hot_low | dfrtp_1 CLK high pulse | 9 | 369 | 332 | 334 |
| hot_low | dlclkp_2 delay arcs | 2 | 147 | 100 | 100 |
| hot_low | dlclkp_2 setup, GATE rising | 7 | 2170 | 239 | 241 |
| hot_low | dlclkp_2 hold, GATE falling | 8 | 2140 | 351 | 356 |
| hot_low | dlclkp_2 CLK low pulse | 15 | 918 | 598 | 603 |
| tt_025C_1v80 | dfrtp_1 delay arcs | 1 | 133 | 488 | 493 |
| tt_025C_1v80 | dfrtp_1 setup, D rising | 7 | 2430 | 486 | 492 |
| tt_025C_1v80 | dfrtp_1 hold, D falling | 8 | 2374 | 616 | 621 |
| tt_025C_1v80 | dfrtp_1 recovery | 9 | 1802 | 289 | 294 |
| tt_025C_1v80 | dfrtp_1 removal | 9 | 2788 | 372 | 374 |
| tt_025C_1v80 | dfrtp_1 CLK high pulse | 9 | 364 | 348 | 351 |
| tt_025C_1v80 | dlclkp_2 delay arcs | 4 | 175 | 122 | 123 |
| tt_025C_1v80 | dlclkp_2 setup, GATE rising | 7 | 2202 | 272 | 276 |
| tt_025C_1v80 | dlclkp_2 hold, GATE falling | 9 | 2570 | 438 | 443 |
| tt_025C_1v80 | dlclkp_2 CLK low pulse | 14 | 804 | 547 | 551 |

A trial costs 0.14 to 0.26 s, and a 2-D table needs 2,000 to 2,800 of them. The pulse-width sessions run two side states (the captured level high and low), one after the other in each run, so their trials cost about twice as much.

The dlclkp_2 CLK low pulse table missed at both corners and was left out: after four levels a check point was still 4.43 ps (hot_low, at a CLK slew of 0.040 ns) and 4.75 ps (tt_025C_1v80, at 0.234 ns) off the interpolation, against 2.5 ps. With GATE low the latch must take the low level within the pulse, and the width curves sharply against the slew there. The table stands on `signoff/pending`.

After dlclkp_2's pulse table was left out in `corners.tcl` (below), CI on a clean clone of main (`HOME=$(mktemp -d) bash .ci/run`, commit 90a1940) took 19 min 17 s in all: unit tests 42 s, the sample 1,027 s, and `signoff run` 84 s, against the 60 minutes that the specification allows.

## Levels and grids at hot_low

| table | levels | grid | points found |
| --- | --- | --- | --- |
| dfrtp_1 setup, D rising | 4 | 8 x 8 | 161 |
| dfrtp_1 hold, D falling | 3 | 7 x 7 | 125 |
| dfrtp_1 recovery | 4 | 11 x 5 | 131 |
| dfrtp_1 removal | 3 | 8 x 7 | 145 |
| dfrtp_1 CLK high pulse | 3 | 9 | 17 |
| dlclkp_2 setup, GATE rising | 4 | 8 x 7 | 139 |
| dlclkp_2 hold, GATE falling | 3 | 7 x 7 | 125 |

The kit's 3 by 3 grid of every table needed at least three levels, as the architecture expected.

## Constraint bench

`signoff run signoff/ancor.toml` on the same sample ran the bench (`tools/bench.tcl`) at both corners: four slew pairs a table, drawn with a fixed seed and clear of every index and check point, each bisected afresh. The worst error against the written table's interpolation, in ps:

| corner | cell | setup | hold | recovery | removal | pulse | undecided |
| --- | --- | --- | --- | --- | --- | --- | --- |
| hot_low | dfrtp_1 | 1.56 | 1.56 | 1.17 | 1.95 | 2.73 | 0 |
| hot_low | dlclkp_2 | 0.59 | 0.98 | | | (left out) | 0 |
| tt_025C_1v80 | dfrtp_1 | 1.76 | 1.37 | 1.37 | 2.15 | 1.17 | 0 |
| tt_025C_1v80 | dlclkp_2 | 0.39 | 0.98 | | | (left out) | 0 |

The errors come in steps of 0.195 ps, the width of the last bracket. The sign-off run took 76 s, of which the two benches at both corners took 72 s. Its `arcs` check passed all 64 items, so every written setup, hold, recovery, removal and pulse width works at one grid point and is disturbed 30 % short of it at both corners.

## Full libraries

`make lib` and `make lib-reference` built every constraint table of both cells from the same cache, and `signoff run signoff/ancor-full.toml` judged them. The first full run failed in two places, which were fixed or left out before the run reported here:

- signoff's `arcs` found dfrtp_1's RESET_B low pulse too short with CLK high (the table gave 132 ps at hot_low, the cell still failed at 138.6 ps). The testbench had only CLK low. CLK high is now a second side state, and the table is the worse of the two.
- The constraint bench found dfrtp_1's CLK low pulse at tt_025C_1v80 9.4 ps above a fresh bisection at a CLK slew of 0.034 ns. `corners.tcl` leaves that table out at tt_025C_1v80, and it stands on `signoff/pending`. At hot_low the same table is within 2.7 ps.

The second full run ended SIGNOFF PASS. All 75 `arcs` items passed, 25 of them on the setup, hold, recovery, removal and pulse tables of both cells at both corners (works at the table's value, disturbed 30 % short of it). The bench's worst errors, in ps:

| corner | cell | setup | hold | recovery | removal | pulse | undecided |
| --- | --- | --- | --- | --- | --- | --- | --- |
| hot_low | dfrtp_1 | 2.15 | 0.98 | 1.95 | 3.32 | 2.73 | 0 |
| hot_low | dlclkp_2 | 1.76 | 0.98 | | | (left out) | 0 |
| tt_025C_1v80 | dfrtp_1 | 1.95 | 2.73 | 1.95 | 2.15 | 1.95 | 0 |
| tt_025C_1v80 | dlclkp_2 | 0.98 | 1.17 | | | (left out) | 0 |

The first full build simulated the seven tables a corner that the sample had not cached (the failing dlclkp_2 pulse table among them) in 18 min 46 s of wall time and 109 CPU-minutes, with `JOBS=4` a corner. After the fixes, the second re-simulated the RESET_B pulse table in 6 min 36 s. The kit's tt constraint tables are 30 % from ours at the median, which signoff reports without judging it, because definitions of constraints vary.
