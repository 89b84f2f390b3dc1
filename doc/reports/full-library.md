# The full library

The libraries were built again from settled trials with commit a27a3c8, and the constraints report (Settled trials) gives that run's times, the tables that came back or are left out now, and its sign-off. The hot_low files of dfrtp_1, dlclkp_2, dlxtp_1 and edfxtp_1 were built again with commit 7c9d934, edfxtp_1's D hold fall left out in `corners.tcl` (the constraints report, The rebuild of commit 7c9d934, under way), and sdfxtp_1, sdlclkp_4 and tt_025C_1v80 were not delivered from it. The figures below are those of the first full run.

All six cells of the specification are now characterised: dfrtp_1, dlclkp_2, sdfxtp_1, edfxtp_1, dlxtp_1 and sdlclkp_4. The figures below come from `make lib JOBS=4` and `make lib-reference JOBS=4`, run side by side from an empty cache on this machine's 8 cores, with the arc catalogue of commit 4e31f12. For part of the run the machine also ran a CI clone (about 28 minutes) and unit tests, so the wall times are longer than the runs alone would take. The CPU times are per session and are not affected.

## Characterisation

| corner | sessions | runs | passes | lane use | CPU | wall |
| --- | --- | --- | --- | --- | --- | --- |
| hot_low | 58 | 63,747 | 3,885 | 96 % | 595 min | 2 h 46 min |
| tt_025C_1v80 | 57 | 61,928 | 3,847 | 96 % | 605 min | 2 h 49 min |

A session is one cell's delay arcs or one constraint table. Passes are summed over the sessions.

| cell | CPU at hot_low | CPU at tt_025C_1v80 |
| --- | --- | --- |
| dfrtp_1 | 53.1 min | 50.2 min |
| dlclkp_2 | 23.4 min | 26.7 min |
| sdfxtp_1 | 252.7 min | 266.5 min |
| edfxtp_1 | 214.0 min | 208.3 min |
| dlxtp_1 | 10.5 min | 10.1 min |
| sdlclkp_4 | 41.5 min | 42.6 min |

The scan flop and the enable flop take three quarters of the time. Their select and enable tables (SCE and DE) carry two side states, storing 1 and storing 0, and the larger of the two is written. Where the larger side state changes inside the grid, the written table has a crease. Bilinear interpolation misses a crease until an index line falls on it, so these tables refine to the fourth level and run their searches in both side states. At hot_low and slews of 0.1 ns, SCE's setup for storing 0 is 195.3 ps and for storing 1 is 107.1 ps (the select test). In sdfxtp_1's SCE setup at hot_low, storing 0 is the larger at (0.01, 0.5) ns (269.6 against 240.3 ps) and storing 1 at (0.01, 0.833) ns (294.6 against 284.8 ps).

## Left out

Seven tables miss in characterisation and are left out of their corner's library, and each stands on `signoff/pending` by name with its error. `corners.tcl` left them out of later runs until commit 3e0ff29, which lists none, so that the next rebuild tries every table again; since commit b0630ac it lists edfxtp_1's D hold fall at hot_low, which the constraint bench found 5.69 ps off on the rebuild of commit 7c9d934.

| table | corner | cause |
| --- | --- | --- |
| sdfxtp_1 SCE setup, rise | hot_low | 3.2 ps at (0.01, 0.735) ns after four levels |
| sdfxtp_1 SCE hold, rise | hot_low | 3.0 ps at (0.064, 0.403) ns after four levels |
| sdfxtp_1 SCE hold, rise | tt_025C_1v80 | 3.54 ps at (0.173, 0.403) ns after four levels |
| sdfxtp_1 SCE hold, fall | tt_025C_1v80 | 3.44 ps at (0.833, 1.302) ns after four levels |
| edfxtp_1 DE setup, rise | hot_low | 3.52 ps at (0.173, 1.302) ns after four levels |
| edfxtp_1 DE setup, rise | tt_025C_1v80 | 3.07 ps at (0.01, 1.302) ns after four levels |
| edfxtp_1 DE setup, fall | hot_low | the search at (0.173, 0.173) ns, storing 0, did not converge |

Refinement holds each check point to half the 5 ps bound, so a table that misses by 3 to 3.5 ps after four levels is left out, as the refinement rule says. Every one of the six misses is a two-side-state table. The seventh is a stand trial in which Q either stays low or switches fully, so the search has no continuous figure and only halves. Its last bracket was 169.75 to 169.81 ps, and the ends no longer failed and passed when run again 0.5 ps outside. dfrtp_1's CLK low pulse stays left out at tt_025C_1v80, as before.

With the three tables that the constraint bench later found outside 5 ps (next section), each corner's library holds 54 of the 60 groups of the catalogue at hot_low and 55 at tt_025C_1v80. The hot_low cell files are committed under `liberty/hot_low/`.

## Sign-off

`signoff run signoff/ancor-full.toml` on the libraries of both corners first ended SIGNOFF FAIL on two rows of the constraint bench. sdfxtp_1's CLK high pulse at hot_low lay 6.19 ps above a fresh search at a CLK slew of 0.039 ns and 5.86 ps below one at 0.292 ns, and edfxtp_1's hold of D falling lay 5.62 ps (hot_low) and 5.84 ps (tt_025C_1v80) above fresh searches at (0.192, 0.315) ns. Those three tables were left out as well, with rows on `signoff/pending`, the libraries were written again from the cache, and the second run ended SIGNOFF PASS in about 9 minutes:

| check | items | result |
| --- | --- | --- |
| liberty | 44 | passed; OpenSTA and Yosys read both libraries, and the left-out tables are noted |
| logic | 12 | passed, every cell at both corners |
| arcs | 247 | passed |
| reference | 1 | passed: the median error of delays and slews against the kit's tables at tt_025C_1v80 is 16.1 % over the six cells, against 25 % |
| spec | 26 | passed: the constraint bench, every cell at both corners |

The constraint bench's worst errors, over both corners, against 5 ps:

| cell | setup | hold | recovery | removal | pulse width |
| --- | --- | --- | --- | --- | --- |
| dfrtp_1 | 2.22 ps | 2.88 ps | 1.48 ps | 3.64 ps | 3.02 ps |
| dlclkp_2 | 1.82 ps | 2.02 ps | | | 1.54 ps |
| sdfxtp_1 | 3.19 ps | 3.08 ps | | | 2.20 ps |
| edfxtp_1 | 3.89 ps | 2.06 ps | | | 1.72 ps |
| dlxtp_1 | 2.68 ps | 2.39 ps | | | 1.54 ps |
| sdlclkp_4 | 3.18 ps | 3.02 ps | | | 3.14 ps |

No point of the bench was left undecided. The constraints differ from the kit's by 25.5 % at the median, which the sign-off prints and does not judge, for the reasons in the constraints report.

The dfrtp_1 and dlclkp_2 files of `liberty/hot_low/` are the same, number for number, as the ones of the earlier full run committed with the scan flop's CLK to Q; only their first line, which names the command, changed.

## The CI sample on two cores

The CI sample (every delay arc of dfrtp_1, dlclkp_2 and sdfxtp_1, and one constraint table of each kind of dfrtp_1 and dlclkp_2) ran the same sessions inside the full run. They used 50.0 CPU-min at hot_low and 55.4 CPU-min at tt_025C_1v80, 105.4 CPU-min together. On two cores the sample alone would therefore take about 53 minutes, and with the unit tests and the sign-off CI would run past 60 minutes. This is an estimate from the CPU times, because the machine had 8 cores and was shared. CI prints the wall time of each of its steps, and a run pinned to two cores has since ended in 51.5 min (the constraints report, section CI on two cores).
