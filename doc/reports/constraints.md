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

- dlclkp_2's CLK low pulse, both corners. The worse side state is GATE low, whose width stays flat up to about 0.05 ns of CLK slew and then rises steeply (152 ps at 0.01 ns, 164 ps at 0.054 ns, 178 ps at 0.064 ns and 224 ps at 0.101 ns at tt_025C_1v80). Four levels could not place enough points at that knee. At hot_low the table passed its check points after 6 levels and at tt_025C_1v80 after 7, with the 1-D limit raised to 8 levels, and both return to the library.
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
