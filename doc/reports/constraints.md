# Constraints of dfrtp_1 and dlclkp_2

Each constraint table is found by a bracketing search on its trial inside one ngspice session of its own, and refined by passes until a one-third check point in every interval is within 2.5 ps of interpolation, for at most four levels (eight for a 1-D table). The search runs in the planner between passes. A point's first bracket lies 10 ps each side of its prediction (the interpolation of its interval's found ends, or the nearest found point), moves outward four times wider at a step when its ends do not fail and pass, and then narrows by false position with the Illinois rule, or by halving where an end has no figure. The last bracket, narrower than 0.5 ps, has its ends run again 0.5 ps outside it. The reference trial is run once for each side state and slew of the pin that triggers the measured delay. `doc/testbenches.md` gives the trials and the search constants.

## Trials a point

The first version of the search centred a 100 ps bracket on the nearest found point and halved it about nine times. The counts below come from the sessions' run folders (`bin/ancor tools/sessions.tcl CORNER`). A search is one point in one side state, and its count includes its share of the reference trials. The first version is counted the same way from a `make sample` of commit db171ff on this machine. The new search's counts come from a `make sample` of commit c13adc6, and the clean CI run of commit 3876e27 (`HOME=$(mktemp -d) bash .ci/run` on a fresh clone) gave the same counts, trial for trial.

| corner | table | searches | first version, mean | new search, mean | new search, worst |
| --- | --- | --- | --- | --- | --- |
| hot_low | dfrtp_1 setup, D rising | 161 | 15.4 | 9.1 | 15 |
| hot_low | dfrtp_1 hold, D falling | 125 | 18.1 | 9.0 | 15 |
| hot_low | dfrtp_1 recovery | 131, 128 | 17.8 | 7.6 | 13 |
| hot_low | dfrtp_1 removal | 145 | 18.8 | 11.4 | 20 |
| hot_low | dfrtp_1 CLK high pulse | 34 | 21.7 | 10.6 | 15 |
| hot_low | dlclkp_2 setup, GATE rising | 139 | 15.6 | 8.3 | 13 |
| hot_low | dlclkp_2 hold, GATE falling | 125, 105 | 17.1 | 9.7 | 16 |
| hot_low | dlclkp_2 CLK low pulse | 62 | (left out) | 10.7 | 20 |
| tt_025C_1v80 | dfrtp_1 setup, D rising | 161 | 15.1 | 9.2 | 14 |
| tt_025C_1v80 | dfrtp_1 hold, D falling | 125 | 19.0 | 9.1 | 15 |
| tt_025C_1v80 | dfrtp_1 recovery | 97 | 18.6 | 7.8 | 14 |
| tt_025C_1v80 | dfrtp_1 removal | 145 | 19.2 | 11.4 | 20 |
| tt_025C_1v80 | dfrtp_1 CLK high pulse | 38 | 19.2 | 10.3 | 17 |
| tt_025C_1v80 | dlclkp_2 setup, GATE rising | 139 | 15.8 | 8.2 | 16 |
| tt_025C_1v80 | dlclkp_2 hold, GATE falling | 145 | 17.7 | 9.3 | 16 |
| tt_025C_1v80 | dlclkp_2 CLK low pulse | 66 | (left out) | 10.1 | 19 |

Where the grids came out differently, both search counts are given. Over the whole sample the new search took 9.4 trials a point on average (16,986 trials for 1,815 searches), against 15 to 22 before, and a 2-D table took 755 to 1,659 runs against 1,802 to 2,788.

Three tables stay above 10. Removal and the two pulse widths have a trial that either fails outright or passes: below its boundary, Q rises to the rail on removal or does not switch at all on a short pulse. Such a failing end carries no figure, so their searches halve from 20 ps to below 0.5 ps, six trials, where false position needs three or four.

## Constraint bench and sign-off

`signoff run signoff/ancor.toml` on that sample ended SIGNOFF PASS in 115 s, and again in the CI run above. All 66 `arcs` items passed, and the bench's worst errors against the written tables, in ps, were the same in both runs:

| corner | cell | setup | hold | recovery | removal | pulse | undecided |
| --- | --- | --- | --- | --- | --- | --- | --- |
| hot_low | dfrtp_1 | 1.70 | 1.49 | 1.09 | 1.82 | 3.02 | 0 |
| hot_low | dlclkp_2 | 1.09 | 0.77 | | | 1.54 | 0 |
| tt_025C_1v80 | dfrtp_1 | 1.87 | 1.48 | 0.69 | 2.39 | 1.31 | 0 |
| tt_025C_1v80 | dlclkp_2 | 1.02 | 0.86 | | | 1.32 | 0 |

The bench is held to 5 ps by `[[spec]]` rows, dlclkp_2's pulse width among them again.

## The pulse tables that were left out

- dlclkp_2's CLK low pulse, both corners. Under the check of that time, which read GCLK's highest level from the pulse's second edge, the worse side state was GATE low, whose width stayed flat up to about 0.05 ns of CLK slew and then rose steeply (152 ps at 0.01 ns, 164 ps at 0.054 ns, 178 ps at 0.064 ns and 224 ps at 0.101 ns at tt_025C_1v80). That knee was the check's: past it GCLK was still on its ordinary fall at the pulse's second edge (section The clock gates' CLK low pulse). Four levels could not place enough points at it. At hot_low the table passed its check points after 6 levels and at tt_025C_1v80 after 7, with the 1-D limit raised to 8 levels, and both return to the library.
- dfrtp_1's CLK low pulse at tt_025C_1v80 stays left out. Its worse side state is D low up to 0.17 ns of CLK slew and D high from 0.5 ns. The side state with D low is nearly flat up to 0.034 ns (128.4 ps at 0.01 ns, 129.7 ps at 0.034 ns) and then bends up (136.3 ps at 0.06 ns, 158.1 ps at 0.1 ns, 201.0 ps at 0.173 ns). The check point of the 0.01 to 0.5 ns interval (0.173 ns) lands where the chord meets the curve, 0.8 ps off, so the interval is never split, and the table lies 9.5 ps above the cell at 0.034 ns. Fresh searches of the table alone at nine slews between 0.015 and 0.13 ns found this shape. More levels cannot help, because no check point misses.

## Recovery and removal against the kit

At tt_025C_1v80 and the smallest slews the kit has dfrtp_1's recovery at -229 ps and its removal at 301 ps, ours are -95 ps and 171 ps. Single trials at those offsets, written with `ancor::deck` and run alone, show what the cell does there:

| trial | RESET_B rises after CLK | Q |
| --- | --- | --- |
| kit recovery | 229 ps | never rises (4 mV at most) |
| our recovery, rounded to 95 ps | 95 ps | rises, CLK to Q 179.4 ps against a 162.9 ps reference, 0.16 ps over the 10 % limit |
| kit removal | 301 ps | stays low (6.4 mV) |
| our removal, rounded to 171 ps | 171 ps | rises (50 % at 400.8 ps after CLK) |

A sweep of the release in 2 ps steps found that Q stays low for every release later than 170 ps after CLK, whatever threshold or pushout limit is applied. So the kit's recovery point cannot pass on our netlist under any definition, and the difference is not one of definition. The kit carries `violation_delay_degrade_pct : 10`, the same 10 % pushout as ours. Recovery and removal here are absolute delays after the clock edge (the internal clock, then the clear of the master through the reset-gated feedback), so they move with the cell's speed, while setup and hold are differences of two paths. Our plain netlist gives CLK to Q of 162.9 ps where the kit's table has 280.7 ps. With a Magic extraction of the kit's layout (diffusion geometry and parasitic capacitance), the same trial gives recovery -200 ps and removal 278 ps, which accounts for 106 of the 130 ps. The last 23 to 29 ps are not explained by that extraction, which is not the kit's own characterisation netlist. These runs were made outside the repository, with decks from `ancor::deck`, and none of their files is committed. The plain netlists are what the specification asks of the reference corner, so this is no fault of our trial.

## Full libraries

`make lib` and `make lib-reference` of commit c13adc6 built the tables that the sample had not cached (six at hot_low, five at tt_025C_1v80, where dfrtp_1's CLK low pulse is left out) in 700 s and 618 s of wall time, run side by side with `JOBS=4` each. Their 2-D tables took 9.7 to 11.4 trials a point and the 1-D ones 12.0 to 12.2. `signoff run signoff/ancor-full.toml` on them ended SIGNOFF PASS in 178 s. All 77 `arcs` items passed, and the bench's worst errors, in ps, were:

| corner | cell | setup | hold | recovery | removal | pulse | undecided |
| --- | --- | --- | --- | --- | --- | --- | --- |
| hot_low | dfrtp_1 | 2.22 | 1.01 | 1.09 | 3.64 | 3.02 | 0 |
| hot_low | dlclkp_2 | 1.82 | 2.02 | | | 1.54 | 0 |
| tt_025C_1v80 | dfrtp_1 | 2.09 | 2.88 | 1.48 | 2.39 | 1.93 | 0 |
| tt_025C_1v80 | dlclkp_2 | 1.14 | 1.25 | | | 1.32 | 0 |

The hot_low files of this build are committed under `liberty/hot_low/`.

## Sample time

The CI sample now holds dlclkp_2's CLK low pulse at both corners as well. In the clean CI run of commit 3876e27 on this 8-core machine, `make sample` took 1,123 s of wall time and 105 CPU-minutes with `JOBS=4` a corner, of which the two new pulse tables took 13 CPU-minutes. The unit tests took 103 s and `signoff run` 137 s, and the whole run ended `119 passed, 0 failed`. The first version's sample took 1,027 to 1,103 s in the CI runs of the first constraints report, on a machine of the same size, and 128 CPU-minutes. The wall time did not fall with the trials. The planner is now called between passes far more often (48 to 99 passes a table against 7 to 15), and a call costs about 0.44 s of wall time. The delay session of dfrtp_1 also took 660 s of CPU against 485 s in the first constraints report, although a 25-run delay session of dfrtp_1 run alone took 112 s with the first version's code and 113 s with this one, so that session's time depends on what runs beside it more than on the code.

## Settled trials

A `signoff` draw with seed 65 on the hot_low library found dlclkp_2's GATE setup fall optimistic: the table gave 100.6 ps at CLK 282.2 ps and GATE 173.3 ps, where GCLK still pulses fully at 105.7 ps. The trial had started 1.3 ns after GATE rose, before node `a_381_369#` of the gate had leaked down (`doc/testbenches.md`, Settled start). Every trial now starts from the DC operating point of its side state, guided by a settling run, and 1-D tables are checked at a quarter, a half and three quarters of each interval.

### The rebuild

`make lib JOBS=4` and `make lib-reference JOBS=4` of commit a27a3c8 ran side by side from an empty cache on this machine's 8 cores, with every table of the catalogue simulated again (corners.tcl left nothing out for the run). For about an hour of it the settling probe below ran beside them, so the wall times are long.

| corner | sessions | runs | passes | CPU | wall | CPU of the full-library report |
| --- | --- | --- | --- | --- | --- | --- |
| hot_low | 58 | 69,688 | 3,848 | 407 min | 125 min | 595 min |
| tt_025C_1v80 | 58 | 65,936 | 3,862 | 387 min | 119 min | 605 min |

The change saved 188 CPU-minutes at hot_low and 218 at tt_025C_1v80, although the 1-D tables now take more points. A run no longer repeats the edges that set the state, so a trial run is shorter, and the settling run costs about 0.7 s a session. At hot_low the scan flop took 144 CPU-minutes (253 before) and the enable flop 155 (214).

At the sign-off draw's point the new table gives 106.1 ps, and `tests/settle.test` shows the cell failing at 105.7 ps and holding at 108 ps from the operating point. The tables that came back, and those that are left out now, are:

| table | corner | before | now |
| --- | --- | --- | --- |
| dfrtp_1 CLK low pulse | tt_025C_1v80 | left out, 9.5 ps at the knee | in; the constraint bench's worst pulse error at that corner is 1.14 ps |
| sdfxtp_1 SCE hold, rise | hot_low | left out, 3.0 ps after four levels | in |
| sdfxtp_1 SCE hold, fall | tt_025C_1v80 | left out, 3.44 ps | in |
| sdfxtp_1 CLK high pulse | hot_low | left out by the bench, 6.19 ps | in; bench worst 0.84 ps |
| edfxtp_1 DE setup, fall | hot_low | left out, the search did not converge | in |
| edfxtp_1 D hold, fall | hot_low | left out by the bench, 5.62 ps | in; bench 4.94 ps at the same point |
| sdfxtp_1 SCE setup, rise | both | left out | still left out, 2.77 and 2.8 ps after four levels |
| sdfxtp_1 SCE setup, fall | hot_low | in | left out, 2.75 ps after four levels |
| sdfxtp_1 SCE hold, rise | tt_025C_1v80 | left out, 3.54 ps | still left out, 2.73 ps |
| edfxtp_1 DE setup, rise | both | left out | still left out, 3.17 and 3.35 ps |
| edfxtp_1 DE hold, rise and fall | hot_low | in | left out, 2.52 and 2.54 ps after four levels |
| edfxtp_1 D hold, fall | tt_025C_1v80 | left out by the bench, 5.84 ps | still left out by the bench, 5.42 ps at (0.192, 0.315) ns |

The three new misses after four levels lie just past the 2.5 ps that refinement holds (0.50 to 0.55 of the allowance). Like every table left out after four levels, they carry two side states, whose creases the next piece of work refines.

### Sign-off

The first `signoff run signoff/ancor-full.toml` on these libraries failed on one row, edfxtp_1's hold at tt_025C_1v80 (5.42 ps, above), with seeds 0, 65, 66 and 67 alike. That table was left out in `corners.tcl`, the libraries were written again from the cache (only tt_025C_1v80's edfxtp_1 file changed), and the four seeds were run again, each in its own clone of commit 92d6fc6 with the same `build/lib`. Every run ended SIGNOFF PASS in 913 to 953 s, run four at a time:

| check | items | result, each seed |
| --- | --- | --- |
| liberty | 44 | passed |
| logic | 12 | passed |
| arcs | 249 | passed; with seed 65 the draw's own item reads "the table gives 106.1 ps at slews CLK 282.2 ps, GATE 173.3 ps; the cell works at 111.4 ps and is disturbed at 74.27 ps" |
| reference | 1 | passed: 16.1 % median error against the kit's tables at tt_025C_1v80, against 25 % |
| spec | 26 | passed |

The lock check was not applicable, because the clones stood outside the project folder. The constraint bench's worst errors over both corners, in ps, against 5:

| cell | setup | hold | recovery | removal | pulse width |
| --- | --- | --- | --- | --- | --- |
| dfrtp_1 | 2.17 | 1.23 | 1.09 | 3.75 | 1.14 |
| dlclkp_2 | 1.82 | 1.47 | | | 1.75 |
| sdfxtp_1 | 2.24 | 1.59 | | | 1.72 |
| edfxtp_1 | 3.83 | 4.94 | | | 1.02 |
| dlxtp_1 | 2.69 | 2.39 | | | 0.87 |
| sdlclkp_4 | 1.89 | 3.10 | | | 1.41 |

No point of the bench was left undecided. The hot_low cell files of this build are committed under `liberty/hot_low/`, and the CI sample's under `liberty/sample/hot_low/` (from `make sample` on the same cache).

### CI

The clean CI run of commit 95db8f4 (`.ci/run` with an empty HOME on this 8-core machine) ended SIGNOFF PASS and `295 passed, 0 failed`, with `flop-hold-independent` as the one listed miss. It took 32.6 min of wall time and 121 CPU-minutes: the unit tests 348 s, the CI sample at both corners 932 s and the sign-off with its three faults 671 s. That is still more than two cores give in 60 minutes, and `signoff/pending` keeps the row.

### The settling probe

The rule is that a second start must move the found constraint by less than 0.5 ps. `bin/ancor tools/settle.tcl hot_low 100 2` with the six cells searched the middle of every constraint table (each axis's geometric middle) from the operating point, then again with the edges that set the state in the run and the state held 100 ns before the trial, that second search starting from the first one's last bracket. It took 45 CPU-minutes. The largest move of each kind, held against the operating point, in ps:

| cell | setup | hold | recovery | removal | pulse width | side states moved 0.5 ps or more |
| --- | --- | --- | --- | --- | --- | --- |
| dfrtp_1 | +3.53 | +0.91 | +0.15 | -0.46 | -0.78 | 3 of 12 |
| dlclkp_2 | -1.50 | +0.68 | | | -0.48 | 2 of 6 |
| sdfxtp_1 | +2.82 | +1.71 | | | 0.00 | 15 of 20 |
| edfxtp_1 | +4.37 | -2.54 | | | +2.61 | 12 of 16 |
| dlxtp_1 | -0.43 | -0.71 | | | +1.35 | 2 of 6 |
| sdlclkp_4 | -0.73 | +1.16 | | | 0.00 | 4 of 10 |

So the rule is not met: 38 of 70 side states moved by 0.5 ps or more, and `signoff/pending` lists it. A longer hold does not close the gap for the flops. With 3 us (`bin/ancor tools/settle.tcl hot_low 3000 4` on four tables, 68 CPU-minutes), dfrtp_1's D setup fall moved +3.21 ps, its D hold fall +2.59 ps, edfxtp_1's D setup fall +1.78 ps and dlxtp_1's GATE pulse +0.92 ps (D=0). The hold fall moved further from the operating point at 3 us than at 100 ns (+0.91 ps), so the held state does not approach the operating point within microseconds there, unlike dlclkp_2's leaking node, which a search with a 3 us hold (the probe's first version, centred on the first search) put 0.57 ps above the operating point.

The table below compares, at the same points, the old trial (the committed library of the full-library report, interpolated), the 100 ns hold and the operating point, for the tables that moved most. For the flops the operating point gives the smallest constraint of the three starts, and for dlclkp_2's GATE setup fall the largest:

| table | old trial | held 100 ns | operating point |
| --- | --- | --- | --- |
| dfrtp_1 D setup fall | 114.38 ps | 111.98 ps | 108.44 ps |
| edfxtp_1 D setup fall | 192.64 ps | 189.92 ps | 185.55 ps |
| edfxtp_1 CLK high pulse | 234.90 ps | 230.68 ps | 228.07 ps |
| dlxtp_1 GATE high pulse | 148.12 ps | 143.64 ps | 142.29 ps |
| dlclkp_2 GATE setup fall | 117.97 ps | 120.89 ps | 122.39 ps |

A flop whose state was set a few nanoseconds before the edge therefore needs up to 7 ps more setup or pulse width than the delivered tables give. Which history a table must cover is a decision for the method, not one the probe can make, and `tests/settle.test` keeps dfrtp_1's case as a listed miss (`flop-hold-independent`). Writing the larger of the operating point and a start right after the state is set would cover both kinds seen here, at about the old trial's cost again.

## Two starts

The probe above shows that no single start is the worse one: dlclkp_2's GATE setup needs most from the operating point, and the flops need most right after their state was set. Since commit 5fe81f7 every index point of a constraint table is searched a second time once the table's grid is found, with the edges that set the side state in the run and the trial right after them, each side state starting from the last bracket of its first search. The written table takes the larger of the two at each point (`doc/testbenches.md`, Two starts). The constraint bench searches its drawn points from both starts too and compares the larger.

### The rebuild

Both corners were built again from an empty cache with the code of commit 445b51d plus the cache entry's side-state records of 5fe81f7 (`make lib JOBS=4` and `make lib-reference JOBS=4` side by side in a clone), and the second searches ran with the code of 5fe81f7 from that cache. The two ran overlapped on the 8 cores with other work beside them, so only CPU is given (user and system time of the ngspice sessions, from their `cpu.txt`):

| corner | first searches and delay sessions | second searches | second over first |
| --- | --- | --- | --- |
| hot_low | 308 CPU-min, 53 sessions | 120 CPU-min, 47 tables | +39 % |
| tt_025C_1v80 | 360 CPU-min, 54 sessions | 133 CPU-min, 48 tables | +37 % |

A second search took 4.0 to 4.2 trials a point on average in tables where the two starts agree, and 5 to 12 in the others (`bin/ancor tools/history.tcl CORNER CELL...`, which reads both searches from the cache). No second search failed, and no table left out before came back or went out.

### What the second start raised

Index points raised by the start after the history, and the largest raise, per cell and kind at hot_low (`bin/ancor tools/history.tcl hot_low` and the six cells; tt_025C_1v80 in brackets):

| cell | setup | hold | recovery | removal | pulse width |
| --- | --- | --- | --- | --- | --- |
| dfrtp_1 | 65 of 128, +5.63 ps (+4.46) | 97 of 97, +10.70 ps (+10.28) | 5 of 55, +1.73 ps (+1.99) | 0 of 56 | 3 of 36, +0.26 ps (+0.44) |
| dlclkp_2 | 0 of 112 | 49 of 105, +5.92 ps (+5.85) | | | 9 of 22, +1.50 ps (+1.49) |
| sdfxtp_1 | 208 of 210, +3.19 ps (+2.65) | 308 of 308, +12.50 ps (+12.18) | | | 3 of 24, +0.45 ps (+0.45) |
| edfxtp_1 | 89 of 185, +7.29 ps (+6.48) | 77 of 77, +13.27 ps (+6.15) | | | 13 of 21, +5.15 ps (+5.11) |
| dlxtp_1 | 0 of 105 | 0 of 91 | | | 11 of 11, +4.48 ps (+4.34) |
| sdlclkp_4 | 0 of 232 | 96 of 200, +6.25 ps (+6.15) | | | 4 of 24, +0.46 ps (+0.44) |

The flops' hold of D falling needs most: 10 to 13 ps more at the largest slews when D rose a few nanoseconds earlier. The clock gates' and the latch's setups are set by the operating point everywhere, as dlclkp_2's leaking node predicts.

At the point of `tests/settle.test` (dfrtp_1's D setup fall, CLK and D at 0.1225 ns) one-off decks fail right after the history at 111.5 ps and hold at 112 ps, where the operating point holds at 110 ps. The library of the first rebuild gave 110.76 ps there, and the renewed one gives more than 111.5 ps (`delivered-flop-setup`).

### Sign-off

`signoff run signoff/ancor-full.toml` ran on these libraries (commit 39b9030, `build/lib` of both corners) with seeds 65, 75, 76 and 77, each in its own clone. The first four runs went side by side with 50 ngspice processes on the 8 cores, and most constraint benches ran past their minutes, so `patience = 3` went into the configuration and the runs started again. Seeds 76 and 77 were stopped in the second round to give the cores to CI. Seeds 65 and 75 ended SIGNOFF FAIL on one item:

| check | items | seeds 65 and 75 |
| --- | --- | --- |
| liberty | 44 | passed |
| logic | 12 | passed |
| arcs | 249 | passed |
| reference | 1 | passed |
| spec | 26 | 25 passed; edfxtp_1's hold error 5.67 ps at hot_low, against 5 |

The arcs check passed 249 of 249 in all four first-round runs as well. The constraint bench draws its points with its own fixed seed, so both runs searched the same points. Its worst errors, in ps, over both corners:

| cell | setup | hold | recovery | removal | pulse width |
| --- | --- | --- | --- | --- | --- |
| dfrtp_1 | 2.33 | 1.07 | 1.09 | 3.75 | 1.14 |
| dlclkp_2 | 1.82 | 1.46 | | | 1.64 |
| sdfxtp_1 | 2.11 | 1.99 | | | 1.72 |
| edfxtp_1 | 3.94 | 5.67 | | | 1.02 |
| dlxtp_1 | 2.69 | 2.39 | | | 0.80 |
| sdlclkp_4 | 1.89 | 3.19 | | | 1.41 |

The miss is edfxtp_1's D hold fall at (0.1923, 0.3151) ns, the point where the same table missed at tt_025C_1v80 before: the table gives -187.03 ps, and the bench's searches found -200.40 ps from the operating point and -192.70 ps after the history. So the table is 5.67 ps pessimistic there, its index points having been raised more than its interior. The table is left out at hot_low in `corners.tcl` and stands on `signoff/pending`, and `liberty/hot_low/` is written again without it. The full sign-off has not been run again with it left out, so this report shows no SIGNOFF PASS of the full libraries for the two starts.

### The settling probe against the larger start

`bin/ancor tools/settle.tcl hot_low 100 2` with the six cells, the probe of commit baf6554, searched the middle of every table from the operating point, right after the history and after a 100 ns hold, the later two from the first one's bracket. Against the operating point it found the same moves as above (38 of 70 side states by 0.5 ps or more, worst +4.37 ps). Against the larger of the first two starts, which the tables now take, the 100 ns hold moved 36 of 70 side states by 0.5 ps or more. 28 of them lie below the larger start, down to -6.89 ps (sdfxtp_1's SCD hold fall with SCE high), and 8 lie above it by 0.54 to 1.01 ps, so a state held about 100 ns can still need up to 1 ps more than the written table at those points. The largest move of each kind, in ps, the 100 ns hold against the operating point and then the least and greatest against the larger start:

| cell and kind | against the operating point | against the larger, least | against the larger, greatest | side states above the larger by 0.5 ps or more |
| --- | --- | --- | --- | --- |
| dfrtp_1 setup | +3.54 | -0.33 | 0.00 | 0 of 2 |
| dfrtp_1 hold | +0.91 | -2.79 | -0.63 | 0 of 2 |
| dfrtp_1 recovery | +0.15 | +0.15 | +0.15 | 0 of 1 |
| dfrtp_1 removal | -0.46 | -0.46 | -0.46 | 0 of 1 |
| dfrtp_1 pulse width | -0.78 | -0.78 | 0.00 | 0 of 6 |
| dlclkp_2 setup | -1.50 | -1.50 | -0.32 | 0 of 2 |
| dlclkp_2 hold | +0.68 | -3.97 | +0.23 | 0 of 2 |
| dlclkp_2 pulse width | -0.49 | -0.85 | -0.48 | 0 of 2 |
| sdfxtp_1 setup | +2.82 | -0.34 | +0.81 | 4 of 8 |
| sdfxtp_1 hold | +1.71 | -6.89 | -0.61 | 0 of 8 |
| sdfxtp_1 pulse width | 0.00 | 0.00 | 0.00 | 0 of 4 |
| edfxtp_1 setup | +4.37 | -0.78 | +1.01 | 3 of 6 |
| edfxtp_1 hold | -2.54 | -6.03 | -0.46 | 0 of 6 |
| edfxtp_1 pulse width | +2.61 | -2.55 | +0.46 | 0 of 4 |
| dlxtp_1 setup | -0.42 | -0.43 | +0.24 | 0 of 2 |
| dlxtp_1 hold | -0.71 | -0.71 | -0.32 | 0 of 2 |
| dlxtp_1 pulse width | +1.35 | -2.21 | +0.22 | 0 of 2 |
| sdlclkp_4 setup | -0.74 | -0.73 | 0.00 | 0 of 4 |
| sdlclkp_4 hold | +1.16 | -3.38 | +0.78 | 1 of 4 |
| sdlclkp_4 pulse width | 0.00 | 0.00 | 0.00 | 0 of 2 |

So the rule that a second start moves the constraint by less than 0.5 ps is still not met, and `signoff/pending` keeps its row with these figures. The constraint does not depend on the hold monotonically everywhere, so two starts bound it from below at most points but not at all of them.

## Held starts from the settling run

The start right after the history used to simulate the history in every trial, and refinement judged the first start alone, so the second start raised the index points and not the interior. Both are changed (`doc/testbenches.md`, Right after the history):

- The settling run simulates each side state's history once and reads every node of the cell at its end, or after a hold, and the held lanes start from those voltages with an `.ic` on every node and no `uic`.
- The held lanes are lanes of the table's own session, in a second circuit of the same ngspice process, and each table point takes the larger of all its lanes, so that refinement judges the function that is written. A held lane searches a point once the operating point has found it, from that search's last bracket, every index point, and a check point only where it raised an end of the check point's interval.

### The held start against a second simulation

`tests/history.test` searches one point from the `.ic` start after a 100 ns hold, narrowed to a last bracket of 0.02 ps, and runs hand-written decks of the same history and hold (every edge in the netlist, `tests/trial.tcl`) 0.1 ps on either side of the found constraint. At hot_low:

| point | from `.ic` | hand deck 0.1 ps later | hand deck 0.1 ps earlier |
| --- | --- | --- | --- |
| dfrtp_1 D setup fall at (0.1225, 0.1225) ns | 111.86 ps | passes | fails |
| dlclkp_2 GATE setup fall at (0.2822, 0.1733) ns | 104.53 ps | passes | fails |

The dfrtp_1 value agrees with the 111.98 ps that the probe of commit baf6554 found with the hold in the run and 0.5 ps brackets. One search from `.ic` took 4 CPU-s at either point, where the same search with the 100 ns hold in every trial took 29 CPU-s for dlclkp_2.

With the hold in the run, the session's search put dlclkp_2's point at 104.92 ps, and `ancor::deck ... -hold 100` fails at 104.6, 104.8 and 104.887 ps, where the hand decks hold from 104.63 ps. The deck's trial alone in its run, or with a 1 ps step limit, fails the same way, so it is neither the run before it nor the step. The cause is not found. The sessions no longer run the history in the trial, and the deck's miss is the listed case `deck-hold-gate`.

### What the two circuits save

One-off runs of dfrtp_1's CLK high pulse at hot_low (two side states, so four lanes), each building the same grid (level 3, twelve index points) from 117 searches, each with other work on the machine beside it:

| layout | CPU | lane use |
| --- | --- | --- |
| every lane in one circuit, idle lanes running a reference trial | 1,140 s | 54 % |
| every lane in one circuit, idle lanes put away | 781 s | 52 % |
| held lanes in a circuit of their own | 289 s | 87 % |

Every time step solves every cell of its circuit, so a lane costs time in every other lane's trials. The held lanes searched 27 points and skipped 63 check points whose interval the held start had not raised.

### The CI sample with the held starts

`make sample` of commit 62bbe16 from an empty cache took 25.1 min of wall time and 132 CPU-minutes on this 8-core machine, with a one-off run of one pulse table beside it part of the time. Each table's session, CPU in s (user and system, from its `cpu.txt`):

| table | hot_low | tt_025C_1v80 |
| --- | --- | --- |
| dfrtp_1 setup, D rising | 271 | 279 |
| dfrtp_1 hold, D falling | 359 | 391 |
| dfrtp_1 recovery | 230 | 194 |
| dfrtp_1 removal | 308 | 325 |
| dfrtp_1 CLK high pulse | 348 | 342 |
| dlclkp_2 setup, GATE rising | 203 | 206 |
| dlclkp_2 hold, GATE falling | 259 | 284 |
| dlclkp_2 CLK low pulse | 667 | 534 |
| delay sessions of dfrtp_1, dlclkp_2 and sdfxtp_1 | 1,277 | 1,330 |

Every table converged and none was left out. Against the sample of commit 89f7817 at hot_low, each new table read at the old table's index points (`bin/ancor` with `ancor::bench::tables` and `ancor::grid::interpolate`, a one-off script):

| table | index points, before and after | largest move at the old index points |
| --- | --- | --- |
| dfrtp_1 setup, D rising | 8 by 8, 8 by 8 | -0.48 ps |
| dfrtp_1 hold, D falling | 7 by 7, 7 by 7 | +0.20 ps |
| dfrtp_1 recovery | 11 by 5, 12 by 5 | -0.20 ps |
| dfrtp_1 removal | 8 by 7, 8 by 7 | 0.00 ps |
| dfrtp_1 CLK high pulse | 12, 12 | +0.08 ps |
| dlclkp_2 setup, GATE rising | 8 by 7, 8 by 7 | 0.00 ps |
| dlclkp_2 hold, GATE falling | 7 by 7, 6 by 7 | -2.32 ps |
| dlclkp_2 CLK low pulse | 22, 21 | -0.72 ps |

The recovery table gained an index line at a CLK slew of 0.6111 ns, where the larger of the two starts missed its check point. dlclkp_2's GATE hold fall lost the line at 0.0644 ns of CLK slew, which the old table had taken from the first start alone and which the larger of both starts now passes within 2.5 ps, so at that line the new table lies 2.32 ps below the old one's searched values. The constraint bench of the CI sign-off below judges both at points that no fit saw.

`make sample JOBS=3` of commit a6717c9, which adds the crease lines and the per-side-state checks (`doc/testbenches.md`, Tables of two side states), wrote the same hot_low cell files byte for byte in 38.4 min of wall time and 131 CPU-minutes, beside the clean CI run below and the settling probe. Its two tables of two side states, dfrtp_1's CLK high pulse and dlclkp_2's CLK low pulse, took no crease line.

### The settling probe on the CI sample

`bin/ancor tools/settle.tcl hot_low 2` with the eight constraint tables of the CI sample (dfrtp_1's setup rise, hold fall, recovery, removal and CLK high pulse, dlclkp_2's setup rise, hold fall and CLK low pulse), on the result cache of the `make sample` of commit 62bbe16, searched 20 points: for each of the 12 side states the index point nearest the middle of the table and the one that the held start raised most (one point where the two are the same). Each point was searched from the operating point, right after the history and after holds of 10 ns, 100 ns and 1 us, each search to a last bracket of 0.1 ps. It took 53 min of wall time and 45.6 CPU-minutes beside the clean CI run below, most of the wall time in the twenty settling runs of 1 us, which run one after another before the sessions start. Every search converged. The largest need of a hold above the larger of the two starts, per kind:

| cell | kind | largest need (ps) | hold that sets it | side state | point (ns) |
| --- | --- | --- | --- | --- | --- |
| dfrtp_1 | setup | +0.05 | 100 ns | RESET_B=1 | (0.01, 0.1733) |
| dfrtp_1 | hold | -1.80 | 10 ns | RESET_B=1 | (0.1733, 0.1733) |
| dfrtp_1 | recovery | +0.06 | 100 ns | D=1 | (0.1007, 0.1733) |
| dfrtp_1 | removal | 0.00 | 10 ns | D=1 | (0.1733, 0.1733) |
| dfrtp_1 | pulse width | 0.00 | 1 us | D=1 | (0.1325) |
| dlclkp_2 | setup | +0.07 | 1 us | | (0.01, 0.01) |
| dlclkp_2 | hold | -2.61 | 10 ns | | (0.1733, 0.1733) |
| dlclkp_2 | pulse width | -0.05 | 100 ns | GATE=0 | (0.1325) |

No kind needs more than 0.5 ps, so these eight tables take no third start. The holds of both flops' and the gate's hold fall fall steadily from right after the history towards the operating point (dfrtp_1 at (1.5, 1.5) ns: -292.26, -296.54, -299.46 and -301.72 ps after 0, 10, 100 and 1,000 ns, -302.76 ps from the operating point), so there the start right after the history bounds every hold. The probe has not been run on the other four cells, at tt_025C_1v80 or on a rebuilt full library.

### The clean CI run

`.ci/run` on a clean clone of commit b166957 with an empty HOME ended SIGNOFF PASS and `399 passed, 0 failed`, with `ccs-opensta-dcalc`, `ccs-second-simulation-inside`, `deck-hold-gate` and `flop-hold-independent` as the listed misses. It took 64.1 min of wall time and 167 CPU-minutes on this 8-core machine, with the second `make sample` and the settling probe above running beside it: the unit tests 1,118 s, the CI sample 2,022 s and the sign-off 703 s, the three faults 601 s of it. The constraint bench, whose searches take both starts, found at unseen points a worst of 2.00 ps (setup), 1.49 ps (hold), 1.09 ps (recovery), 2.39 ps (removal) and 0.78 ps (pulse width) for dfrtp_1, and 1.09, 1.11 and 1.78 ps for dlclkp_2's setup, hold and pulse width, with no undecided point. The sdfxtp_1 fault, now rebuilt at hot_low alone, was caught there (563.3 ps against 273.7 ps).


## Held lanes in turns

### The recorded search that did not converge

The design review (review of the fourth change, row 29) recorded edfxtp_1's DE setup fall at hot_low, storing 0, from the start right after the history at (0.0874, 0.0791) ns: the ends of its last bracket no longer failed and passed when run again. A one-off session of commit 3e0ff29 (`ancor::bench::sessions` with that table's group and two points) showed the same, with the bracket at 157.87 to 158.00 ps. Its records say why. The held lanes of a table's two side states sat in one circuit, and each lane's trial phase followed that of the lane before it. An idle held lane that another followed ran a reference trial with the constrained edge 2 ns away, so the second held state met its trial 1.33 ns after its `.ic` in runs where the first lane had a trial and 3.12 ns after it in runs where it had none. A held state moves from its `.ic` on, and the constraint moved with the wait:

| offset (ps) | trial phase after the `.ic` (ns) | Q |
| --- | --- | --- |
| 157.37 | 1.33 | switched (fails) |
| 157.87 | 1.33 | switched (fails) |
| 158.00 | 1.33 | stood (passes) |
| 158.50 | 3.12 | switched (fails) |
| 158.52 | 1.33 | stood (passes) |
| 160.61 | 3.12 | stood (passes) |

The recheck 0.5 ps above the bracket ran in a run of the long wait and failed. `tests/history.test` replays the recorded search through the planner, which fails there with the same bracket.

A pass now takes one turn: the main circuit's lanes, or a single held lane with the rest of the held circuit put away, the turns going round while more than one has trials, and every idle lane is put away (`doc/testbenches.md`, Right after the history). Each held state now meets its trial where the `.ic` starts. The same one-off session after the change (commit 5affbd1) converged at both points, the held state storing 0 at 156.96 ps at (0.0874, 0.0791) ns, in 71 runs and 34 passes and 52.7 CPU-s, where the session before the change took 48 runs, 21 passes and 51.3 CPU-s and failed. Tables of one side state have one held lane and are not changed. The probe's held starts (0, 10 ns, 100 ns and 1 us, each side state) also waited each other's trial phases before this, so the probe figures above were taken with holds up to about two trial phases (a few ns) longer than named.

### The CI sample

The CI sample's cell files at hot_low were written again (`make rewrite`) from the result cache of the full rebuild of commit 5affbd1, whose finished sessions' entries a one-off script wrote as `ancor::characterise` writes them once every session of a corner has ended. Only dlclkp_2's CLK low pulse changed, by at most 0.54 ps at its 21 index points (+0.46 ps at a CLK slew of 0.01 ns and +0.54 ps at 1.5 ns); dfrtp_1's CLK high pulse, also of two side states, came out byte for byte the same.

### The rebuild of hot_low, stopped part-way

`make lib JOBS=4` and `make lib-reference JOBS=4` of commit 5affbd1 started side by side from a cache that held only delay arcs. tt_025C_1v80 was stopped after 65 minutes with 25 of its 55 sessions done, to give its cores to hot_low, and is not written. At hot_low the 26 tables that the first process had not started (sdfxtp_1's pulses, edfxtp_1's, dlxtp_1's and sdlclkp_4's tables) ran in two more `ancor::characterise` processes with run folders of their own, and their places in the first process's queue were made to end at once. The whole build was stopped after 3 h 4 min of wall time, with 16 to 20 processes on the 8 cores and two CI runs beside it, so its CPU times are higher than a build alone would give. At that point:

- dfrtp_1, dlclkp_2 and dlxtp_1 were complete, and their cell files, written from the result cache, are the ones now in `liberty/hot_low/`. Nothing was left out.
- sdfxtp_1's SCE setups, SCE hold rise and CLK low pulse were at refinement level 3, edfxtp_1's DE setups and hold rise at levels 2 and 3, and six of sdlclkp_4's tables had not finished, so sdfxtp_1, edfxtp_1 and sdlclkp_4 keep their files of commits 39b9030 and 89f7817.
- edfxtp_1's DE hold fall failed: the held start's search at (0.2416, 1.1189) ns found no bracket after four widenings (-305.45 to -303.77 ps). A held search begins from its operating point's last bracket, which can be a few femtoseconds wide, and each widening is four times the bracket's width, so a held value 13 ps away is never reached. `tests/bisect.test` holds the case on a made boundary (the listed miss `held-narrow-bracket-widens`); commit 7c9d934 gives the widening a floor of the first half-width (10 ps), and the case passes; the fix moved searches, so the CI sample was written again (below), and the full libraries wait for the rebuild.

CPU of the finished cells (user and system from each session's `cpu.txt`), against the first full build (commit 4e31f12, the full-library report):

| cell | this build | first full build |
| --- | --- | --- |
| dfrtp_1 | 64.2 min | 53.1 min |
| dlclkp_2 | 31.9 min | 23.4 min |
| dlxtp_1 | 20.6 min | 10.5 min |

The constraint bench (`tools/bench.tcl` with the bench's own seed, and `tools/bench_seeded.tcl` with seed 90211, run by hand at hot_low on these cell files with the kit's netlists), worst error per kind in ps, each point searched from both starts, no point undecided:

| cell | seed | setup | hold | recovery | removal | pulse width |
| --- | --- | --- | --- | --- | --- | --- |
| dfrtp_1 | own | 2.38 | 1.06 | 1.09 | 3.64 | 0.78 |
| dfrtp_1 | 90211 | 1.41 | 2.66 | 0.67 | 2.39 | 0.68 |
| dlclkp_2 | own | 1.82 | 2.08 | | | 1.09 |
| dlclkp_2 | 90211 | 1.68 | 1.96 | | | 0.81 |
| dlxtp_1 | own | 2.42 | 2.39 | | | 0.80 |
| dlxtp_1 | 90211 | 1.10 | 1.77 | | | 0.68 |

edfxtp_1's D setup fall, whose delivered table lies 5.23 ps above fresh searches at (0.1131, 0.09999) ns with seed 90211 (design review row 28), came out of this build at 187.03 ps there, where one-off searches give 183.92 ps after the history and 179.72 ps from the operating point: 3.11 ps, inside the 5 ps bound. The table is not delivered yet, because edfxtp_1's DE tables did not finish.

Not run at this stop: `signoff run signoff/ancor-full.toml` (it needs both corners), the settling probe on any rebuilt table, and the bench on sdfxtp_1, edfxtp_1 and sdlclkp_4.

## The widening's floor

A widening is now never narrower than a first bracket's half-width, 10 ps (commit 7c9d934), so a held search that begins from a bracket a few femtoseconds wide reaches a value 13 ps away on the made case of `tests/bisect.test`, and a first bracket 20 ps wide still widens by four times its width. The recorded search of the held lanes (above) is replayed under the widening of the run that made its records.

### The CI sample

`make sample JOBS=4` of commit 7c9d934, from a cache that held only the delay arcs, wrote the sample's cell files at hot_low again. sdfxtp_1's file is byte for byte the same. The largest move of each changed table at its index points (`tclsh`, a one-off script reading both files):

| table | largest move |
| --- | --- |
| dfrtp_1 setup, D rising | +0.20 ps |
| dfrtp_1 hold, D falling | +0.31 ps |
| dfrtp_1 recovery | -0.28 ps |
| dfrtp_1 CLK high pulse | -0.001 ps |
| dlclkp_2 hold, GATE falling | -0.25 ps |
| dlclkp_2 CLK low pulse | -0.36 ps |

dfrtp_1's removal and dlclkp_2's setup did not move. Each move is inside the 0.5 ps to which a search converges; it comes from held searches that widened and now take a wider first step. The eight tables took 2,543 CPU-s at hot_low and 2,550 CPU-s at tt_025C_1v80 (each session's `cpu.txt`), with the full rebuild's first sessions beside them for the last minutes.

### The clean CI run

`.ci/run` on a clean clone of commit 7655162 with an empty HOME ended SIGNOFF PASS and `420 passed, 0 failed`, with `ccs-opensta-dcalc`, `ccs-second-simulation-inside`, `deck-hold-gate` and `flop-hold-independent` as the listed misses. It took 79.4 min of wall time and 152.5 CPU-min on this 8-core machine, beside the rebuild below (ten sessions at once): the unit tests 493 s, the CI sample 3,411 s (its sessions 3,677 CPU-s at hot_low and 3,720 CPU-s at tt_025C_1v80) and the sign-off 858 s. The constraint bench found at unseen points a worst of 2.00 ps (setup), 1.46 ps (hold), 1.09 ps (recovery), 2.39 ps (removal) and 0.78 ps (pulse width) for dfrtp_1, and 1.09, 0.98 and 1.78 ps for dlclkp_2's setup, hold and pulse width, with no undecided point.

### The rebuild of commit 7c9d934, under way

Both corners are being rebuilt with commit 7c9d934 in four `ancor::characterise` processes with run folders of their own (one-off script, sharing one result cache): dfrtp_1, dlclkp_2 and dlxtp_1 at each corner, and sdfxtp_1, edfxtp_1 and sdlclkp_4 at each corner with four sessions at a time, after the `make sample` above, whose tables they took from the cache. The delay arcs came from the cache of the rebuild of commit 5affbd1, whose keys are unchanged. Each session's done tables are now written to the cache as the session ends (`ancor::cache_session`), so a build stopped part-way keeps them.

dfrtp_1, dlclkp_2 and dlxtp_1 are complete at both corners, and nothing was left out. Their constraint tables took, from each session's `cpu.txt`, with eight to eighteen processes on the 8 cores:

| cell | hot_low | tt_025C_1v80 |
| --- | --- | --- |
| dfrtp_1 | 54.8 CPU-min | 44.8 CPU-min |
| dlclkp_2 | 26.0 CPU-min | 24.4 CPU-min |
| dlxtp_1 | 15.4 CPU-min | 11.0 CPU-min |

Their hot_low files, written from the cache with `make lib`'s command line, are now in `liberty/hot_low/`. Against the files of commit 5affbd1 every table moved by at most 0.31 ps at its index points, and dfrtp_1's D setup fall took an index line more, at a D slew of 0.6111 ns, where its check point between 0.5 and 0.8333 ns now splits the interval. The constraint bench on these files (`tools/bench.tcl` with its own seed and `tools/bench_seeded.tcl` with seed 90211, run by hand at hot_low with the kit's netlists), worst error per kind in ps, no point undecided:

| cell | seed | setup | hold | recovery | removal | pulse width |
| --- | --- | --- | --- | --- | --- | --- |
| dfrtp_1 | own | 2.21 | 0.99 | 1.09 | 3.64 | 0.78 |
| dfrtp_1 | 90211 | 1.47 | 2.61 | 0.67 | 2.39 | 0.68 |
| dlclkp_2 | own | 1.82 | 2.01 | | | 1.09 |
| dlclkp_2 | 90211 | 1.68 | 1.96 | | | 0.83 |
| dlxtp_1 | own | 2.42 | 2.39 | | | 0.78 |
| dlxtp_1 | 90211 | 1.10 | 1.77 | | | 0.73 |

### edfxtp_1 at hot_low

edfxtp_1 is complete at hot_low in this rebuild. Its four D tables ran in a fifth `ancor::characterise` process of their own (the first process's sessions for them were made to end at once), and its DE tables took 97.8, 81.5, 69.2 and 72.9 CPU-min (setup rise, hold rise, setup fall, hold fall), its CLK pulses 8.8 and 9.5 and its four D tables 24.0 together. Every DE table came back: each refined to level 4 with every check point within 2.5 ps, and the DE hold fall's searches all converged with the widening's floor. The constraint bench on the cell file (own seed and seed 90211, hot_low, worst per table in ps):

| table | own seed | seed 90211 |
| --- | --- | --- |
| D setup rise | 1.25 | 1.20 |
| D setup fall | 3.89 | 3.29 |
| D hold rise | 0.91 | 1.35 |
| D hold fall | 5.69 at (0.1923, 0.3151) ns | 4.52 at (0.588, 0.3169) ns |
| DE setup rise | 0.96 | 1.46 |
| DE setup fall | 2.50 | 3.18 |
| DE hold rise | 1.14 | 1.36 |
| DE hold fall | 1.18 | 1.28 |
| CLK high pulse | 0.57 | 0.42 |
| CLK low pulse | 0.09 | 0.77 |

At the point of design review row 28, (0.1131, 0.09999) ns, the D setup fall now gives 187.13 ps against searches of 184.06 ps after the history and 179.73 ps from the operating point: 3.07 ps, where the delivered table was 5.23 ps above.

The D hold fall misses at the same point as in every build before. Its D slew axis has no index point between 0.01 and 0.5 ns. That interval's check points (a D slew of 0.1733 ns) were searched only at the first level's CLK slews, 0.01, 0.5 and 1.5 ns, where linear interpolation misses by 1.2 to 1.4 ps (-180.50 against -179.22 ps after the history at 0.01 ns, for one). The later levels added CLK slew lines at 0.0644, 0.1733, 0.2822 and 0.8333 ns, and a new line is checked only across the other axis's intervals that the same level split, so the D slew interval was never checked again on those lines, and near a CLK slew of 0.2 ns it bends far more than on the lines that were checked. `tests/grid.test` holds the case on a made table (the listed miss `refinement-new-lines-checked`). The fix is to check every new index line across every interval of the other axis; it changes every table's searches, so it waits for the next rebuild. Until then the table is left out at hot_low (`corners.tcl`), and the cell file in `liberty/hot_low/` is written from the cache without it.

### The settling probe on three rebuilt cells

`bin/ancor tools/settle.tcl hot_low 2` with dfrtp_1, dlclkp_2 and dlxtp_1, on the result cache of the rebuild of commit 7c9d934, searched 48 points of their 19 constraint tables at hot_low: each side state's index point nearest the middle and the one that the held start raised most, from both starts and after holds of 10 ns, 100 ns and 1 us, each search to a last bracket of 0.1 ps. It took 87.3 min of wall time and 95 CPU-min beside the rebuild, the CI run and the constraint bench, 80 min of the wall time in its 48 settling runs, which run one after another before the sessions start, and 8 min in the sessions. The largest need of a hold above the larger of the two starts, per kind:

| cell | kind | largest need (ps) | hold that sets it | side state | point (ns) |
| --- | --- | --- | --- | --- | --- |
| dfrtp_1 | setup | +0.10 | 10 ns | RESET_B=1 | (0.1733, 0.1733) |
| dfrtp_1 | hold | -0.46 | 10 ns | RESET_B=1 | (0.1733, 0.1733) |
| dfrtp_1 | recovery | 0.00 | 10 ns | D=1 | (0.1007, 0.1733) |
| dfrtp_1 | removal | 0.00 | 10 ns | D=1 | (0.1733, 0.1733) |
| dfrtp_1 | pulse width | +0.23 | 1 us | D=1 | (0.75) |
| dlclkp_2 | setup | 0.00 | 10 ns | | (0.1007, 0.1733) |
| dlclkp_2 | hold | 0.00 | 10 ns | | (0.1733, 0.1733) |
| dlclkp_2 | pulse width | -0.19 | 10 ns | GATE=0 | (0.0406) |
| dlxtp_1 | setup | 0.00 | 10 ns | | (0.1007, 0.1733) |
| dlxtp_1 | hold | 0.00 | 10 ns | | (0.1733, 0.1733) |
| dlxtp_1 | pulse width | 0.00 | 1 us | D=0 | (0.1325) |

No kind needs more than 0.5 ps, so none of these tables takes a third start. The probe still failed, because one search did not converge: dlclkp_2's CLK low pulse with GATE=0 at a CLK slew of 0.1325 ns after a 100 ns hold. Its last bracket was 275.55 to 275.60 ps; run again 0.1 ps outside, the low end at 275.45 ps gave GCLK a disturbance of 0.1616 V, under the 0.162 V limit, where 275.55 ps had given 0.1620 V. There the disturbance lies flat at its limit to within 0.4 mV over a tenth of a picosecond, finer than the trial resolves; the table's own search, to 0.5 ps, converged at that point. A search that does not converge fails its table's probe group, so the other starts at that point read as undecided too.

### The clean CI run with edfxtp_1's file

`.ci/run` on a clean clone of commit 6e37437 with an empty HOME ended SIGNOFF PASS and `420 passed, 0 failed`, now with five listed misses (`refinement-new-lines-checked` added). It took 39.5 min of wall time and 144.3 CPU-min on this 8-core machine, beside the settling probe above: the unit tests 470 s, the CI sample 1,231 s (its delay sessions 40.1 CPU-min and its constraint tables 75.9 CPU-min, each session's `cpu.txt`) and the sign-off 662 s. The constraint bench figures are those of the run of commit 7655162 above, to the digit, the sample's tables being the same.

### Every new index line checked, and the rebuild it needs

Branch `refine-new-lines` (commit 283b8be) checks each index line that a level adds across every interval of the other axis, and puts the refinement's code into every cache key, delay tables' too, since their grids come from the same refinement. On it the made cases of `tests/grid.test` pass in both axis orders and the unit tests end `420 passed, 4 failed (4 listed misses)`. It changes every table's searches, so it is not on the main line yet: the rebuild of commit 7c9d934 was stopped when the case was found (sdfxtp_1 and sdlclkp_4 unfinished at both corners, edfxtp_1 at tt_025C_1v80), and a rebuild of both corners with commit 283b8be was started after this CI run, the CI sample first. Its `make sample JOBS=4`, from an empty cache, wrote the CI sample's three hot_low files byte for byte the same as the committed ones: no table of the sample took a new index line, and its 2-D tables took 4 to 11 % more searches (dfrtp_1's D hold fall 266 against 250, its recovery 237 against 214, dlclkp_2's GATE setup rise 209 against 195, each session's state against that of the `make sample` of commit 7c9d934).

The fix of that branch was lost with its machine and is written again on the main line (below), together with the middle rule.

## Refinement that judges each cell's middle

Refinement now keeps the check points of every interval at every level, so each index line that a level adds is checked across every interval of the other axis, and it also splits a cell whose predicted middle miss, 9/8 of the sum of its edges' largest check misses along the two axes, exceeds three quarters of the bound (`doc/testbenches.md`, Refinement). At the last level a cell is split no more, and the table is left out only where its predicted middle miss passes the whole bound. A first version that left a table out wherever the three-quarter rule still split at the last level lost dlclkp_2's CLK to GCLK at tt_025C_1v80, whose fall_transition middle was predicted at 0.78 of the allowance (2.17 ps at a CLK slew of 1.374 ns and 2.8 fF) after four levels, and with it the cell.

### The CI sample

Three `make sample` runs from an empty cache on this 8-core machine, each alone: commit 97aa3ee (before), commit ca41748 (both rules) and commit ca41748 with the middle rule switched off in a scratch copy (every new line checked only). Each rule's changes are told apart by the third run. The `largest move` is the largest difference between the two written tables, each read by its own bilinear interpolation, over the index points of both (`bin/ancor tools/compare_runs.tcl`). Runs are the session's simulator runs (`tools/sessions.tcl`), which repeat exactly. CPU is each session's `cpu.txt`, and it is noisy with eight sessions on eight cores: tables with the same grid and searches moved by -21 to +17 % between these runs (sdfxtp_1's CLK to Q at hot_low took 617, 582 and 485 CPU-s).

| corner | table | rule | index lines added | grid | largest move (ps) | runs | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| hot_low | dfrtp_1 clock_to_q and clear (one session) | middle | clear: slew 0.4051 ns, loads 2.059 and 5.465 fF | 7x7 to 8x9 | 0.00 and 7.71 | 133 to 199 | 482 to 772 |
| hot_low | dlclkp_2 clock_to_gclk | middle | slew 1.123 ns, loads 2.365 and 6.851 fF | 8x7 to 9x9 | 4.93 | 155 to 234 | 199 to 315 |
| hot_low | dfrtp_1 hold_fall | middle | index_1 1.056 ns | 7x7 to 8x7 | 2.37 | 2,116 to 2,568 | 278 to 401 |
| hot_low | dlclkp_2 setup_rise | middle | index_1 0.3548 ns | 8x7 to 9x7 | 1.90 | 1,383 to 1,680 | 120 to 167 |
| hot_low | dlclkp_2 hold_fall | middle | index_1 0.06444 and 1.056 ns, index_2 0.06444 ns | 6x7 to 8x8 | 2.35 | 1,974 to 3,280 | 137 to 279 |
| hot_low | dfrtp_1 setup_rise, recovery, removal | new lines checked | none | same | 0.00 | 1,742 to 1,873, 1,470 to 1,632, 1,883 to 1,970 | 253 to 316, 193 to 248, 218 to 270 |
| tt_025C_1v80 | dfrtp_1 clock_to_q and clear | middle | clear: load 5.465 fF | 7x7 to 7x8 | 0.00 and 4.28 | 133 to 153 | 537 to 642 |
| tt_025C_1v80 | dlclkp_2 clock_to_gclk | new lines checked | load 6.851 fF | 10x7 to 10x8 | 3.75 | 185 to 232 | 203 to 374 |
| tt_025C_1v80 | dfrtp_1 setup_rise | middle | index_1 0.02815 ns | 8x8 to 9x8 | 2.12 | 1,747 to 2,123 | 259 to 353 |
| tt_025C_1v80 | dfrtp_1 hold_fall | middle | index_1 1.056 ns | 7x7 to 8x7 | 2.38 | 2,123 to 2,577 | 287 to 400 |
| tt_025C_1v80 | dfrtp_1 removal | middle | index_2 0.2822 and 0.6111 ns | 8x7 to 8x9 | 2.39 | 1,882 to 2,522 | 211 to 351 |
| tt_025C_1v80 | dlclkp_2 setup_rise | middle | index_1 0.3548 ns, index_2 0.06444 ns | 8x7 to 9x8 | 2.15 | 1,391 to 1,945 | 150 to 199 |
| tt_025C_1v80 | dfrtp_1 recovery, dlclkp_2 hold_fall | new lines checked | none | same | 0.00 | 1,135 to 1,303, 2,742 to 2,893 | 182 to 197, 218 to 280 |

sdfxtp_1's CLK to Q and the two pulse-width tables at each corner are unchanged, to the run. In all, the sample's sessions took 13,613 runs before and 16,193 after at hot_low (+19 %), and 14,584 and 15,994 at tt_025C_1v80 (+10 %); by `cpu.txt` 6,823 CPU-s before and 8,472 after, both corners. The moves lie where the earlier grid was only interpolated, so each is the earlier table's error there. The largest constraint move is 2.39 ps, under the 5 ps bound, and the largest delay move, 7.71 ps on dfrtp_1's RESET_B to Q at hot_low, is 2.3 % of that delay (cell_fall, 335.4 ps at a RESET_B slew of 0.4051 ns and 5.465 fF), inside the 5 % bound. With the check rule alone, only dlclkp_2's CLK to GCLK at tt_025C_1v80 took a line, so every other change above comes from the middle rule. `liberty/sample/hot_low/` holds the new dfrtp_1 and dlclkp_2 files; sdfxtp_1's is byte for byte the same.

### The probe's scan on dlclkp_2's CLK low pulse

`bin/ancor tools/settle.tcl hot_low 8 sky130_fd_sc_hd__dlclkp_2/pulse_clock_low` on the cache of the `make sample` of commit ca41748 searched four points (GATE=0 and GATE=1, each at the index point nearest the middle and at the one that the held start raised most) in 1.9 min of wall time and 6.7 CPU-min, its four settling runs side by side. No search is undecided, and no hold needs more than the larger start. At a CLK slew of 0.1325 ns with GATE=0, the operating point's search flipped when run again, so all five searches there were scanned, 13 steps each from 275.25 to 275.85 ps. Every one wrote 275.60 ps, the highest failing offset (275.55 ps) plus 0.05 ps. After the 100 ns hold the window is 0.10 ps wide: 275.45 ps passed, 275.50 and 275.55 ps failed, and every trial from 275.60 ps up passed. The 1 us hold shows the same window, and the other three searches failed at every trial up to 275.55 ps and passed from 275.60 ps. The other three points converged without a scan:

| side state | point (ns) | operating point | right after the history | 10 ns | 100 ns | 1 us |
| --- | --- | --- | --- | --- | --- | --- |
| GATE=0 | 0.1325 | 275.60 | 275.60 | 275.60 | 275.60 | 275.60 |
| GATE=0 | 0.04063 | 174.07 | 175.47 | 175.28 | 174.85 | 174.42 |
| GATE=1 | 0.1325 | 183.00 | 183.98 | 183.50 | 183.23 | 183.00 |
| GATE=1 | 1.5 | 541.80 | 543.65 | 542.96 | 542.28 | 541.86 |

The probe has not been run on the other cells, at tt_025C_1v80, or on a rebuilt library since.


## The RESET_B edge and the clock gates' CLK low pulse

Two testbenches gave tables that missed the 5 ps bound by far (design review, rows 37 and 38). dfrtp_1's recovery and removal testbenches had no history: RESET_B was low from time zero, so their start right after the history was their operating point, and no run asserted reset with an edge. The clock gates' CLK low pulse judged the latch taking 0 by GCLK's highest level from the pulse's second edge, which for a triangle is its bottom, where GCLK is still on its ordinary fall at slow slews, and no side state held the enable high through the pulse. `doc/testbenches.md` gives the testbenches as they are now.

### What the fixed bench row and the rows of the trial found first

The constraint bench's fixed row (dfrtp_1's removal at CLK and RESET_B slews of 1.278 ns, searched after a clock pulse sets Q and an edge asserts RESET_B, the state held 5 ns) searched 687.63 ps on the hot_low file of the rebuild of commit 7c9d934, whose table gives 670.81 ps there: 16.82 ps over (a one-off run of the row alone, commit ac43353). With the new history, the same table's searches from both starts gave 687.44 ps right after the history and 673.07 ps from the operating point at that point, 391.14 and 381.82 ps at (0.391, 0.337) ns and 503.75 and 490.68 ps at (0.0644, 1.056) ns (one-off session of commit c01a83f). `tests/history.test` holds the search from `.ic`, 5 ns after the RESET_B edge at (1.278, 1.278) ns, against hand decks with every edge in the netlist: 0.1 ps later the flop stays reset and 0.1 ps earlier it takes D.

The trial of dlclkp_2's CLK low pulse at hot_low and a CLK slew of 1.375 ns with GATE=0 failed at 0.8 ns with a disturbance of 1.50 V, where GCLK falls and stays low (`tests/gate_pulse.test`, commit d78fb76).

### The latch taking 0 in a window

A first fix judged the latch taking 0 by GCLK rising again once it had fallen within 10 % of ground. That trial is not monotone in the pulse width: at hot_low and a CLK slew of 0.2 ns, one-off decks passed from 0.205 to 0.240 ns (GCLK stays high through the pulse and falls only once the latch settles, after CLK has risen), failed at 0.245 and 0.250 ns (GCLK follows CLK down within 10 % of ground and back up to 0.69 V before it falls) and passed from 0.255 ns. Its rebuild (commit 37e377d) searched GATE=0 at 195 or 233 ps at neighbouring CLK slews near 0.16 ns and piled hundreds of index lines there, and was stopped. Judged from CLK's rising 50 % crossing, GCLK's highest level falls steadily with the width at CLK slews of 0.16, 0.2, 0.3, 0.5 and 1.375 ns. Read at the first time point after the crossing it moved by up to 0.03 V for 0.1 ps of width near the limit, and the rebuild of commit c39f377 left both gates' tables out at hot_low, a last bracket no longer failing and passing (dlclkp_2 at 1.1875 ns, sdlclkp_4 at 0.875 ns). Read at the crossing itself, it falls by about 0.042 V a picosecond there (`tests/gate_pulse.test`).

Where the latch settles after CLK has risen and no failing window lies above, this rule asks for more than the first fix's: dlclkp_2 at hot_low needs 349.39 ps with GATE=0 at a CLK slew of 0.4 ns and 391.75 ps at 0.5 ns, where the enable held high needs 346.37 and 387.45 ps, so the table lies 3.0 and 4.3 ps above what the first fix's rule would write there (one-off session of commit ec5efc6; at 0.5 ns the first fix's rule passes every width from 0.285 ns in 5 ps steps).

### The rebuild

`make lib` and `make lib-reference` of commit ec5efc6 with dfrtp_1, dlclkp_2 and sdlclkp_4, `JOBS=4` each, side by side on this 8-core machine from a cache that held their delay arcs (written by the stopped rebuilds of commits c01a83f and 37e377d, whose delay code is the same), took 5,353 CPU-s at hot_low and 5,368 CPU-s at tt_025C_1v80 in their constraint tables (each session's `cpu.txt`) and about 29 minutes of wall time. Nothing was left out. The hot_low files of the three cells in `liberty/hot_low/` are these; their other tables now carry the refinement of every new index line and the middle rule as well. Against the files they replace (the rebuild of commit 7c9d934 for dfrtp_1 and dlclkp_2, an earlier one for sdlclkp_4), read at the index points of both by their own bilinear interpolation:

| table | grid | largest move (ps) | runs at hot_low, tt_025C_1v80 | CPU (s) at hot_low, tt_025C_1v80 |
| --- | --- | --- | --- | --- |
| dfrtp_1 removal | 8x7 to 8x9 | +15.57 at (1.5, 1.5) ns | 4,708, 5,170 | 364, 434 |
| dfrtp_1 recovery | 12x5, the same | +0.98 at (0.2822, 0.1733) ns | 2,111, 1,687 | 157, 126 |
| dlclkp_2 CLK low pulse | 21 to 17 | -321.99 at 1.5 ns | 1,884, 1,470 | 516, 431 |
| sdlclkp_4 CLK low pulse | 24 to 19 | -324.91 at 1.5 ns | 1,412, 1,311 | 573, 558 |

Every other constraint table of the three cells moved by at most 2.49 ps. The new tables at the points of the review's searches, in ps:

| corner | table | point (ns) | table | the review's search |
| --- | --- | --- | --- | --- |
| hot_low | dfrtp_1 removal | (1.278, 1.278) | 685.41 | 687.4 |
| hot_low | dfrtp_1 removal | (0.391, 0.337) | 388.42 | 390.8 |
| hot_low | dfrtp_1 removal | (0.0644, 1.056) | 503.45 | 503.4 |
| hot_low | dlclkp_2 CLK low pulse | 0.0406 | 175.56 | 175.5 |
| hot_low | dlclkp_2 CLK low pulse | 0.278 | 292.10 | 288.1 |
| hot_low | dlclkp_2 CLK low pulse | 1.375 | 643.41 | 643.9 |
| hot_low | sdlclkp_4 CLK low pulse | 0.0177 | 156.28 | 156.0 |
| hot_low | sdlclkp_4 CLK low pulse | 0.332 | 350.35 | 346.6 |
| hot_low | sdlclkp_4 CLK low pulse | 1.375 | 719.10 | 719.7 |
| tt_025C_1v80 | dfrtp_1 removal | (1.278, 1.278) | 636.72 | |
| tt_025C_1v80 | dlclkp_2 CLK low pulse | 1.375 | 749.21 | |

At 0.278 and 0.332 ns the latch taking 0 sets the table (291.98 ps for dlclkp_2 from the start after the history), inside the slews where the first fix's rule has a failing window above a passing one. At tt_025C_1v80 the enable held high needs more than at hot_low at slow slews (749.69 against 643.83 ps at 1.375 ns, one-off sessions of commit ec5efc6); the cause was not looked into.

### Sign-off and benches

`make sample JOBS=2` on that cache wrote the CI sample (only sdfxtp_1's CLK to Q was simulated, in 276 s of wall time), and `liberty/sample/hot_low/` holds its new dfrtp_1 and dlclkp_2 files; sdfxtp_1's is byte for byte the same. `signoff run signoff/ancor.toml` on it ended SIGNOFF PASS in 422 s, with its three faults caught. The constraint bench's worst errors, over both corners, in ps against 5: dfrtp_1 setup 1.68, hold 1.46, recovery 1.24, removal 2.50, pulse width 0.78, and the fixed row 2.39 (687.80 ps searched against 685.41 ps at hot_low, 639.11 against 636.72 ps at tt_025C_1v80); dlclkp_2 setup 1.09, hold 0.98, pulse width 0.89; no point undecided. sdlclkp_4 is no part of the CI sample, so its bench ran alone on the rebuilt files (`bin/ancor tools/bench.tcl sky130_fd_sc_hd__sdlclkp_4` with the sign-off's variables set by hand): setup 1.36 and 1.41, hold 2.57 and 2.46, pulse width 0.91 and 0.74 ps at hot_low and tt_025C_1v80, no point undecided. The full sign-off has not run, because sdfxtp_1, edfxtp_1 and dlxtp_1 have no tt_025C_1v80 build of this code.

`bin/ancor tools/settle.tcl hot_low 2` on the four changed tables at hot_low searched 16 points (each side state at the index point nearest the middle and at the one the held start raised most) from both starts and after holds of 10 ns, 100 ns and 1 us. The first run lost sdlclkp_4's two GATE=0 groups to a stray kill of its ngspice processes and was run again for that table. No search is undecided and no hold needs more than the larger start by more than 0.02 ps (dfrtp_1's recovery after 1 us). dfrtp_1's removal shows what the edge does: at (0.1733, 0.1733) ns it needs 298.44 ps right after the history, 298.40, 297.91 and 295.43 ps after 10 ns, 100 ns and 1 us, and 289.96 ps from the operating point; at (1.5, 1.5) ns, 739.47 ps after the history and 724.34 ps from the operating point.

### CI on two cores

`.ci/run` on a clean clone of commit 20118b6 with an empty HOME, run as `taskset -c 0,1 bash .ci/run` on this 8-core machine with nothing else on those two cores, ended SIGNOFF PASS and `463 passed, 0 failed`, with the four listed misses, in 51.5 min of wall time and 93.4 CPU-min (user and system time of the run, `/usr/bin/time`). The unit tests took 222 s, the CI sample 2,418 s and the sign-off 448 s. The sample's sessions took 78.7 CPU-min by their own CPU figures, dfrtp_1's removal 300 and 346 CPU-s at hot_low and tt_025C_1v80 and dlclkp_2's CLK low pulse 491 and 405 CPU-s, with the same runs as the rebuild above (4,708 and 5,170 for the removal). So CI now fits the 60 minutes that two cores give, with 8.5 minutes to spare.

