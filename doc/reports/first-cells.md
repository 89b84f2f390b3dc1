# First cells: dfrtp_1 and dlclkp_2

The figures below come from one CI run on a clean clone of main, `HOME=$(mktemp -d) bash .ci/run`, on this 8-core machine. Its `make sample` step ran `make corner` for each corner with two sessions a corner (`-jobs 2`, one session a cell), so four ngspice processes ran side by side. Session figures are the last line that each session printed, and sign-off figures are from `build/signoff/ancor/report.json` of the same run's `signoff run signoff/ancor.toml`.

## Sessions

| corner | session | lanes | passes | runs | lane use | CPU (s) | wall (s) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| hot_low | dfrtp_1 | 5 | 1 | 133 | 100 % | 574 | 576 |
| hot_low | dlclkp_2 | 2 | 2 | 147 | 100 % | 137 | 137 |
| tt_025C_1v80 | dfrtp_1 | 5 | 1 | 133 | 100 % | 593 | 595 |
| tt_025C_1v80 | dlclkp_2 | 2 | 4 | 175 | 100 % | 153 | 154 |

A dfrtp_1 run (five lanes: CLK to Q, and RESET_B to Q in its four side states) costs about 4.3 s, so one lane run costs about 0.86 s. A dlclkp_2 lane run costs about 0.45 s. The first pass simulates the kit grid and the one-third check points on its index lines (133 points for a 7 by 7 table). Both dfrtp_1 tables passed every check point at the first level. The CLK to GCLK tables gained one slew index at hot_low and three at tt_025C_1v80 before every check point was within half the bound.

## Sign-off

| corner | kit median error | worst delay error | worst slew error |
| --- | --- | --- | --- |
| hot_low | not compared (the kit ships no tt 1.62 V 125 C library) | -6.68 ps, -2.1 % (dfrtp_1 RESET_B to Q fall, between points) | -0.69 ps, -2.0 % (dfrtp_1 RESET_B to Q fall transition, between points) |
| tt_025C_1v80 | 15.9 % over 574 entries (dfrtp_1 furthest at 22.6 %) | -5.76 ps, -2.7 % (dlclkp_2 CLK to GCLK rise, between points) | -0.25 ps, -0.9 % (dfrtp_1 CLK to Q fall transition, between points) |

The errors are the table value less ngspice's value for the slowest side state, at the points that `signoff` chose. All 50 arcs items passed, and so did both planted faults: the rise and fall swap on dfrtp_1 failed `arcs` on the CLK to Q fall transition at both corners, and the `negative_unate` CLK to GCLK arc failed `liberty` senses at both corners.

## Time of each CI step

| step | wall time |
| --- | --- |
| unit tests | 23 s |
| CI sample at both corners | 596 s |
| `signoff run signoff/ancor.toml` (faults included) | 24 s |
| pending-list gate check | under 1 s |

The steps add up to about 11 minutes, against the 60 minutes that the specification allows.
