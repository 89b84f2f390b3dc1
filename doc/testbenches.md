# Testbenches

Every figure that ANCOR writes comes from a testbench, and every testbench is a SPICE deck template under `decks/` that the session fills with named placeholders (`%LANE%`, `%CELL%`, `%VDD%` and so on). Tcl keeps the data (the arc catalogue in `ancor/arcs.tcl`, the grids and the brackets) and does the filling. To see or change what is simulated, read the templates and the tables below.

A session holds one circuit with one lane per testbench. A lane has its own supply, its inputs held by PWL sources, one instance of the kit's subcircuit and its own load. The control block runs a loop of runs, and in each run every lane simulates one point. Phases are shared by the lanes: phase k of a run lasts as long as the longest phase k of any lane, so like edges of all lanes fall together. Each lane names the start of its phases after their edge (`l1_rise1` is the start of the phase of lane l1's first measured CLK rise), and its measures are named after their Liberty quantity (`l1_cell_rise`, `l1_fall_transition`).

## Templates

| template | blocks | what it holds |
| --- | --- | --- |
| `circuit.cir` | whole file | a session's circuit or a standalone deck: models, options, lanes, subcircuits, control |
| `lane.cir` | `lane`, `input`, `load`, `sensed_load` | one lane's netlist: supply, held inputs, instance, load; a lane that records its output current loads the output behind a 0 V source |
| `pass.cir` | `pass`, `end`, `loop`, `trial_clock`, `phase` | a pass: run vectors, the run loop, `tran`, the planner call and the `source` of the next pass |
| `stimulus.cir` | `delay`, `phase`, `edge`, `points`, `pin` | a delay lane's point, and the input edges of every lane |
| `delay_measures.cir` | `delay`, `slew`, `charge`, `result`, `field`, `waveform_reference`, `waveform_level`, `waveform_timed` | a delay lane's `meas` lines and its result line, and the samples of its output current |
| `constraint_trial.cir` | `step`, `clock`, `before`, `after`, `pulse`, the `*_points`, `capture`, `stand_high`, `stand_low`, `result` | a constraint lane's offset, its trial edges, the measures that judge it and its result line |
| `settle.cir` | `control`, `pin`, `node` | the settling run of a constraint session: each lane's edges before its trial, then every node of its cell read at the end |
| `receiver.cir` | `deck`, `run`, `measure` | a clock pin's receiver charge: an ideal ramp up and down at each slew, and the charge to each tenth of the delay threshold |
| `wire_bench.cir` | `deck`, `resistor`, `capacitor`, `run`, `measure` | the wire bench: a scaled full tree with a flop at each sink, an ideal ramp at the driver pin, each sink timed from the driver pin |
| `chain_bench.cir` | `deck`, `run`, `measure`, `start` | the chain bench: the clock gate's transistors, GATE held high, drive the tree; CLK rises, or rises and falls, and the driver pin and each sink are timed from CLK. Before a fall CLK is held high for the rising CCS table's 99.9 % time at the net's total capacitance (wire and each flop's largest charge to the threshold), a decade further down the driver's tail, and the wire's settle; `start` reads the pin when CLK falls, and a run whose pin is not within 0.1 % of VDD then fails the bench |
| `twopole.cir` | `deck`, `pole`, `term`, `measure` | the two-pole responses of a net played back with controlled sources |

A block starts at a line `*@ NAME` and runs to the next such line. A template without blocks is filled whole. Every placeholder must get a value and every value must fill a placeholder, or the filling fails with the name. Placeholders are filled by plain text substitution, so ngspice's own `$&vector`, `[index]` and `@device[param]` pass through untouched. The generated run vectors (points, phase starts and brackets, one value a run) stay in Tcl. The cache key of a table is the text of its filled templates together with the grid, the options and the bounds.

Result lines are written by name: a delay lane writes `R RUN LANE cell_rise=... rise_transition=...` and one `W RUN LANE NAME K TIME CURRENT` line a sample of its output current, and a constraint lane writes `C RUN LANE offset=... figure=... final=...`, where the figure is the measured CLK to Q (or CLK to GCLK) of a capture trial and the lowest or highest level of a standing output, and final is the output's level at the end of the run.

## Thresholds and stimulus

Delays are measured between the 50 % crossings of input and output, and slews between the 20 % and 80 % crossings divided by `slew_derate_from_library` (1.0), all read from the kit's tt 25 C header. An input edge is a straight ramp from rail to rail whose 20 to 80 % time is the table's slew, so it lasts the slew divided by 0.6. Edges that set a state have a fixed 50 ps slew. Every edge starts 0.1 ns into its phase.

| phase kind | length |
| --- | --- |
| short | 1 ns |
| edge | 0.1 ns + ramp + 0.5 ns |
| settle | 0.1 ns + fixed ramp + 0.5 ns + 22 ps per fF of load |
| long | 0.1 ns + ramp + 0.5 ns + 22 ps per fF of load |
| none | nothing |
| trial | from before the trial's earliest edge to 1 ns + 22 ps per fF after its latest |

A run stops 0.2 ns after its last phase. The transient runs with a 1 ps print step and a 10 ps step limit, with the options `klu method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16`.

## sky130_fd_sc_hd__dfrtp_1

| arc | side states | edge order (phases) | measured |
| --- | --- | --- | --- |
| CLK to Q, `rising_edge` | RESET_B=1 | release (RESET_B rises), d_rise, rise1 (CLK), fall1, d_fall, rise2 | cell_rise and rise_transition at rise1, cell_fall and fall_transition at rise2, the charge of CLK and D at their edges |
| RESET_B to Q, `clear` | CLK and D at either level | release, rise1 (CLK, fixed), fall1 if CLK=0, d_fall if D=0, reset (RESET_B falls), release2 | cell_fall and fall_transition at reset, the charge of RESET_B |
| setup_rising on D, rise and fall | RESET_B=1 | Q set to the opposite level, then the trial: D before CLK | capture: Q takes D |
| hold_rising on D, rise and fall | RESET_B=1 | Q set to the opposite level, D set to the level to capture, then the trial: D changes after CLK | capture: Q takes the level that D had at the edge |
| recovery_rising on RESET_B | D=1 | release, rise0 (CLK, fixed, sets Q high), fall0, reset (RESET_B falls with CLK low), the trial: RESET_B rises before CLK | capture: Q rises |
| removal_rising on RESET_B | D=1 | release, rise0, fall0, reset, the trial: RESET_B rises after CLK | stand: Q stays low |
| min_pulse_width on CLK, high | D=1 (Q low before), D=0 (Q high before) | the trial: a CLK high pulse | capture: Q takes D |
| min_pulse_width on CLK, low | D=1 and D=0, CLK high before | the trial: a CLK low pulse, then CLK rises | capture: Q takes D |
| min_pulse_width on RESET_B, low | CLK=0 and CLK=1, Q high before | the trial: a RESET_B low pulse | capture: Q falls |

## sky130_fd_sc_hd__dlclkp_2

| arc | side states | edge order (phases) | measured |
| --- | --- | --- | --- |
| CLK to GCLK, `combinational` | GATE=1 and GATE=0 at CLK fall | gate_rise, rise1 (CLK), fall1, gate_fall (GATE=1); gate_rise, rise1, gate_fall, fall1 (GATE=0) | cell_rise and rise_transition at rise1, cell_fall and fall_transition at fall1, the charge of CLK and GATE |
| setup_rising on GATE, rise | none | the trial: GATE rises before CLK | capture: GCLK rises |
| setup_rising on GATE, fall | none | GATE high, the trial: GATE falls before CLK | stand: GCLK stays low |
| hold_rising on GATE, rise | none | the trial: GATE rises after CLK | stand: GCLK stays low |
| hold_rising on GATE, fall | none | GATE high, the trial: GATE falls after CLK | capture: GCLK rises |
| min_pulse_width on CLK, low | GATE=1, GATE=0 and GATE held high | GATE=1: rise0 (CLK), gate_rise; GATE=0: rise0, gate_fall; GATE held high: gate_rise, rise0; the trial: a CLK low pulse, then CLK rises | capture: GCLK rises (GATE=1); stand from CLK's rising 50 % crossing: GCLK stays low (GATE=0); follow: GCLK falls within 10 % of ground and rises again (GATE held high) |

The CLK to GCLK lanes also record the current into the load (`output_current_rise` at rise1, `output_current_fall` at fall1), through a 0 V source in series with the load capacitor. The samples are: where the CLK ramp starts, when GCLK still stands at its rail; 60 samples evenly in time from there to GCLK's 1 % level, because before it GCLK is pulled by CLK's coupling, first away from its swing and then back; and GCLK's crossing of each 2 % of the swing, of 1, 5, 15, 85, 95, 97, 98.5, 99, 99.25, 99.5, 99.75 and 99.9 %, each found after CLK's 50 % crossing. Their times are echoed from that crossing, because echo prints six digits. The written `reference_time` is the 50 % crossing of the ramp, half its length. The grid adds one load at twice the last load of the delay grid at every slew, for the CCS tables only. At each point the vector comes from the side state whose delay the NLDM table holds.

Why the vector starts where the CLK ramp starts and not at CLK's 50 % crossing: OpenSTA integrates the current from the first sample and takes that sample as 0 V, but at 0.5 fF CLK's coupling has already moved GCLK by about 1 % of the swing at that crossing (17 mV at a 10 ps slew, falling, in a one-off run of dlclkp_2 at hot_low). Why the tail levels: below 99 % the current bends sharply, and trapezoids over 96, 98 and 99 % overstated the charge by 0.8 % of the swing at 0.65 ns and 0.5 fF, falling (the same run). With both, ten one-off decks of dlclkp_2 at hot_low from 0.5 fF to the extra load carried 0.9987 to 1.0045 of the swing.

## sky130_fd_sc_hd__sdfxtp_1

| arc | side states | edge order (phases) | measured |
| --- | --- | --- | --- |
| CLK to Q, `rising_edge` | SCE=0 with SCD at either level, SCE=1 with D at either level | sce_rise (SCE=1), rise0 (CLK, fixed, sets Q low), fall0, d_rise or scd_rise, rise1 (CLK), fall1, d_fall or scd_fall, rise2, sce_fall (SCE=1) | cell_rise and rise_transition at rise1, cell_fall and fall_transition at rise2, the charge of CLK, of the selected input and of SCE |
| setup_rising on D, rise and fall | SCE=0 | Q set to the old level by a clock pulse, the trial: D takes the new level before CLK | capture: Q takes it |
| hold_rising on D, rise and fall | SCE=0 | Q set to the new level, D moved to the old one, the trial: D takes the new level after CLK | capture: Q takes the old level |
| setup_rising and hold_rising on SCD | SCE=1 | as on D | as on D |
| setup_rising on SCE, rise and fall | stores 1, stores 0 | Q set to the opposite level, the input that SCE selects after its edge at the level to store and the other at Q's level, the trial: SCE before CLK | capture: Q takes the stored level |
| hold_rising on SCE, rise and fall | stores 1, stores 0 | Q set to the opposite level, the input selected before SCE's edge moved to the level to store, the trial: SCE after CLK | capture: Q takes the stored level |
| min_pulse_width on CLK, high and low | D=1 and D=0 with SCE=0 | as on dfrtp_1, with Q set by a clock pulse | capture: Q takes D |

The flop has no reset, so a first clock pulse (rise0 and fall0) sets Q before the measured edges and trials. In the setup and hold testbenches of D and SCD, the unselected input holds Q's old level, so that Q can take the new one only through the pin under test. SCE's tables take the larger of its two side states at each point, because storing 1 and storing 0 differ (at hot_low and slews of 0.1 ns, SCE's setup rise is 107 ps for storing 1 and 195 ps for storing 0, in the select test).

## sky130_fd_sc_hd__edfxtp_1

| arc | side states | edge order (phases) | measured |
| --- | --- | --- | --- |
| CLK to Q, `rising_edge` | DE=1 | de_rise, rise0 (CLK, fixed, sets Q low), fall0, d_rise, rise1 (CLK), fall1, d_fall, rise2, de_fall | as on sdfxtp_1, with the charge of CLK, D and DE |
| setup_rising and hold_rising on D, rise and fall | DE=1 | as on sdfxtp_1 | as on sdfxtp_1 |
| setup_rising on DE, rise | stores 1, stores 0 | Q set to the opposite level, D moved to the level to store with DE low, the trial: DE rises before CLK | capture: Q takes D |
| setup_rising on DE, fall | stores 1, stores 0 | Q set to the level to keep, D moved to the other, the trial: DE falls before CLK | stand: Q keeps its level |
| hold_rising on DE, rise | stores 1, stores 0 | Q set to the level to keep, D moved to the other with DE low, the trial: DE rises after CLK | stand: Q keeps its level |
| hold_rising on DE, fall | stores 1, stores 0 | Q set to the opposite level, D moved to the level to store, the trial: DE falls after CLK | capture: Q takes D |
| min_pulse_width on CLK, high and low | D=1 and D=0 with DE=1 | as on sdfxtp_1 | capture: Q takes D |

With DE low the flop keeps Q, so CLK to Q is taken with DE high only.

## sky130_fd_sc_hd__dlxtp_1

| arc | side states | edge order (phases) | measured |
| --- | --- | --- | --- |
| D to Q, `combinational` | GATE=1 | wait0, rise1 (D), fall1 (D) | cell_rise and rise_transition at rise1, cell_fall and fall_transition at fall1, the charge of D |
| GATE to Q, `rising_edge` | none | fall0 (GATE, fixed, closes the latch on Q low), d_rise, rise1 (GATE), fall1, d_fall, rise2 | cell_rise and rise_transition at rise1, cell_fall and fall_transition at rise2, the charge of GATE |
| setup_falling on D, rise and fall | none | GATE high from the start, the trial: D takes the new level before GATE falls | capture: Q takes it, with D to Q from the D edge |
| hold_falling on D, rise and fall | none | GATE high from the start, the trial: D takes the new level after GATE falls | stand: Q keeps the old level |
| min_pulse_width on GATE, high | D=1 and D=0 | GATE falls on Q at the old level, D moves, the trial: a GATE high pulse | capture: Q takes D |

The latch's setup is timed from the D edge, so its reference trial is run once for each D slew of the table, not each GATE slew.

## sky130_fd_sc_hd__sdlclkp_4

| arc | side states | edge order (phases) | measured |
| --- | --- | --- | --- |
| CLK to GCLK, `combinational` | GATE=1 and GATE=0 at CLK fall with SCE low, SCE=1 and SCE=0 at CLK fall with GATE low | as on dlclkp_2, with the enable that the state names | as on dlclkp_2, with the charge of CLK, GATE and SCE |
| setup_rising and hold_rising on GATE, rise and fall | SCE=0 | as on dlclkp_2 | as on dlclkp_2 |
| setup_rising and hold_rising on SCE, rise and fall | GATE=0 | as on dlclkp_2, with SCE as the enable | as on dlclkp_2 |
| min_pulse_width on CLK, low | GATE=1, GATE=0 and GATE held high, with SCE=0 | as on dlclkp_2 | as on dlclkp_2 |

The worst side state is written: the largest delay, slew and constraint of all side states at each point.

## Trial and search

A constraint lane runs one trial a run. The clock edge (or the first edge of a pulse) is centred on the trial phase's clock time, and the constrained edge lies the offset before it (setup, recovery), after it (hold, removal), or the second edge of the pulse lies the offset after the first. The deck measures the trial's figure and the output's final level, and the planner judges it. A capture trial passes when the output ends within 10 % of the swing of its new level and its delay from the triggering edge is at most 1.1 times the reference, which is the same trial with the constrained edge 2 ns away. A stand trial passes when the standing output stays within 10 % of the swing of its level. A clock gate's latch taking 0 in a CLK low pulse is a stand trial judged from the moment CLK's rising edge crosses 50 %: GCLK must be within 10 % of the swing of ground then and stay there to the end of the run, so the latch has taken 0 while CLK was low. A pulse from which the latch settles to 0 only after CLK has risen fails, and so does a wider one that lets GCLK follow CLK down and up again before the latch settles; judged from the end of the pulse alone, the first would pass below a failing window of the second (at hot_low and a CLK slew of 0.2 ns, 0.205 to 0.240 ns below 0.245 to 0.250 ns, in one-off decks of commit 37e377d; `tests/gate_pulse.test` holds 0.215 and 0.245 ns failing and 0.26 ns passing under the rule above). A follow trial (the clock gate with its enable held high) passes when the output falls within 10 % of the swing of ground and ends within 10 % of its high level; its figure is its lowest level. A pulse narrower than its ramp becomes a triangle that stops short of the rail.

### Two starts

Every point of a constraint table is searched from two starts, and the larger constraint is written: from the DC operating point of its side state, and right after the edges that set that state. No single start is the worse one. dlclkp_2's GATE setup needs more from the operating point, because a node of the gate leaks for microseconds after GATE rises (below), and the flops need more right after their state was set: the settling probe at hot_low found dfrtp_1's D setup fall at 108.44 ps from the operating point, 111.98 ps after a 100 ns hold and 114.38 ps with the old trial a few nanoseconds after the history (the constraints report). A library must hold for a state set a cycle ago as well as for one held for a long time, so it takes the larger.

#### From the operating point

The trial starts from the DC operating point of its side state. The edges that the tables below list before the trial set the state once, in a settling run of its own. The trial's runs then start with every input at its level before the trial and with no edge ahead of the trial's own, and ngspice finds each run's operating point with a `.nodeset` on every node of the cell at the voltage that the settling run read. A nodeset is released once it has guided the solution, so a flop's stored level comes from the history while any node that would settle only slowly takes its DC value.

We start from the operating point because a held state settles far too slowly to wait for. In dlclkp_2 at hot_low, GATE rising with CLK low leaves node `a_381_369#` between the GATE pull-up (now off) and a pass device that it reaches through subthreshold current only. The node reads 0.58 V 2 ns after the edge, 0.39 V after 100 ns, 0.33 V after 3 us, and 0.33 V at the operating point (one-off transient of the settling deck). When GATE falls again the pull-up must first charge it back, so the setup of GATE falling depends on how long GATE was high. At CLK 282.2 ps and GATE 173.3 ps, the trial that started 1.3 ns after GATE rose passed at 100.6 ps, where the kit's netlist still fails from the operating point at 105.7 ps and holds at 108 ps (`tests/settle.test`). Holding the side state instead would need microseconds, and at the 10 ps step limit a hold of 100 ns already adds about 1.2 s to a run whose trial takes under 0.1 s (one-off decks of this point), where the operating point costs nothing. If the operating point came out in the wrong stored state, the output would never switch (capture) or would stand at the wrong level (stand) at every offset, so the search could not bracket and the table would be left out, never written wrong.

#### Right after the history

The second start is simulated once, not in every trial. The same settling run that reads the nodesets also runs a lane of each side state through its history and holds it, and reads every node of the cell at the end of the hold (a hold of 0 for the start right after the history). That lane's trials then start from those voltages with an `.ic` on every node. We give no `uic`: the kit's models set `rbodymod = 1`, so every transistor has internal body nodes that no `.ic` names, and `uic` would start them at 0 V. With a plain `.ic` ngspice solves each run's operating point with the named nodes held, and the body nodes follow. A `.nodeset` would not do here, because the operating point it guides lets a leaking node fall back to its DC value.

Each start is a lane of the table's own session, and the table's value at a point is the largest over its side states and starts, so refinement judges the function that is written. The held lanes sit in a circuit of their own (`held.cir`, sourced into the same ngspice process after `circuit.cir`), and a pass runs the lanes of one circuit, the two taking turns while both have trials. One circuit with every lane would cost twice as much a trial, because every time step solves every lane's cell: dfrtp_1's CLK high pulse at hot_low took 781 CPU-s with its four lanes in one circuit and 289 CPU-s in two, on the same grid and searches (the constraints report). A held state moves from its `.ic` on, so it must meet its trial at the same time after the `.ic` in every run. A lane's trial phase follows those of the lanes before it, so a pass takes one turn: the main circuit's lanes, or a single held lane with the rest of the held circuit put away, the turns going round while more than one has trials. An idle lane takes no trial phase, its edges moved past the end of the run. Before this, a held lane that another followed ran a 2 ns reference trial when idle, and the second held state met its trial 1.33 ns after its `.ic` in some runs and 3.12 ns in others: edfxtp_1's DE setup fall at hot_low, storing 0, at (0.0874, 0.0791) ns then failed at 158.50 ps in a run of the long wait, above a bracket of 157.87 to 158.00 ps found in runs of the short one, and the search did not converge (a one-off session of commit 3e0ff29, replayed through the planner in `tests/history.test`). With turns, the same one-off session converged at both recorded points, the held state storing 0 at 156.96 ps. A held lane searches a point once its side state's operating-point lane has found it, from that search's last bracket, so that a point where the two starts agree costs four trials: the bracket's ends and the recheck 0.5 ps outside them. It searches every index point, and a check point only where it raised an end of the check point's interval above the operating point's value. A check point that the grid then takes as an index point is searched from the held start as well. A table whose search from either start does not converge at some point is left out.

`ancor::history::third` names tables (CELL/TIMING_TYPE, with `*` allowed) that take a further held start, a hold of their own after the history, where the settling probe finds that a hold needs more than 0.5 ps above the larger of the two starts.

`ancor::deck ... -hold T` runs one point with the history in the run and the side state held T ns before the trial. `tests/history.test` holds the `.ic` start against that form within 0.1 ps at one point of dfrtp_1 and one of dlclkp_2's GATE setup.

The settling probe (`bin/ancor tools/settle.tcl CORNER JOBS CELL...`) reads a built corner's cache and searches two index points of every constraint table, for each side state: the one nearest the middle of each axis on a log scale, and the one that the held start raised most. Each is searched from both starts and with the state held 10 ns, 100 ns and 1 us, every search narrowed to a last bracket of 0.1 ps. It prints, per cell and kind, the largest need of a hold above the larger of the two starts and the hold that sets it. No hold may need more than 0.5 ps. Each probe group is a session with its own settling run, and the settling runs go through the same pool as the sessions, JOBS at a time: a session takes its slot with its settling run and keeps it for its own run, so one session's settling runs beside another's passes.

A search narrowed to 0.1 ps can meet a figure that lies flat at its limit. dlclkp_2's CLK low pulse with GATE=0 at hot_low after a 100 ns hold, under the check of commit ca41748 (GCLK's highest level from the pulse's second edge), gave GCLK a disturbance of 0.1616 V at 275.45 ps and 0.1620 V at 275.55 ps against the 0.162 V limit, so the ends of its last bracket no longer failed and passed when run again. In the probe, such a search is scanned instead of failed, and so is every other search at its point, finished or not, so that the need above the larger start compares like with like. The scan steps upward in 0.05 ps from 0.3 ps below the last bracket until 0.3 ps of passes stand above the highest failing trial, at most 40 steps, and writes that failure plus 0.05 ps. Every trial of the search counts, the bisection's and its re-runs included. The search is decided when no failing trial lies more than 0.25 ps above the lowest passing one. A wider interleave, or 40 steps without 0.3 ps of passes above the failures, leaves it undecided, and the probe fails. The tables' own searches are never scanned.

### Search

The search of a point runs in the planner, one or two trials a pass, and the trials of all points of a table share each pass. A search takes these steps:

1. `low_end` and `high_end`: a first bracket of 10 ps each side of the prediction. A check point is predicted by interpolating the found ends of its interval, and it waits for them. Any other point takes the nearest found point, and the first point of a table takes a fixed seed.
2. A bracket whose ends do not fail and pass moves outward, four times wider at each step and never by less than the first bracket's half-width (10 ps), for at most four steps. The end that was already run is kept, so a step costs one trial. The floor serves a held start, whose search begins from its operating point's last bracket, a few femtoseconds wide at times: four times that, four times over, never reaches a held value 13 ps away (`tests/bisect.test`).
3. `narrow`: false position on the trial's figure (the pushout over the limit, or the disturbance past it) while both ends carry one, and halving otherwise. An end that is kept twice in a row has its figure halved (the Illinois rule), and once an estimate lies within 0.5 ps of the last one, the trial goes 0.2 ps past it toward the end that has not moved.
4. `low_recheck` and `high_recheck`: once the bracket is narrower than 0.5 ps, its ends are run again 0.5 ps outside it and must still fail and pass. The written value is the passing end.

The `reference` trial is run once for each side state and slew of the pin that triggers the measured delay: the clock for flops and clock gates, D for the latch's setup. A trial that checks a standing output needs no reference. A point that does not converge writes nothing, and its table is left out and listed.

| search constant | value |
| --- | --- |
| reference offset | 2 ns |
| pushout and disturbance limits | 10 % |
| first bracket | 10 ps each side of the prediction |
| widening | four times wider, at least 10 ps, at most four steps |
| converged bracket | narrower than 0.5 ps |
| settled estimates, and the step past them | 0.5 ps, 0.2 ps |
| recheck margin | 0.5 ps outside the last bracket |
| trials a point, at most | 40 |
| constraint lane load | 0.5 fF |
| refinement levels | 4 for a 2-D table, 8 for a 1-D table |
| check points of an interval | a third of the way along in a 2-D table; a quarter, a half and three quarters in a 1-D table |

### Refinement

Every interval of each axis has a check point, a third of the way along in a 2-D table and at a quarter, a half and three quarters in a 1-D table, and each check point is simulated on every index line of the other axis. A check point whose value the bilinear interpolation misses by more than half the bound becomes an index point. The plan keeps the check points of every interval at every level, so an index line that a level adds is checked across every interval of the other axis, including those that earlier levels passed. Before this, edfxtp_1's D hold fall at hot_low kept its D slew interval from 0.01 to 0.5 ns, checked only on the first level's CLK slew lines, and lay 5.69 ps above fresh searches next to a CLK slew line added later (make lib of commit 7c9d934). A check point already simulated is not run again.

The check points lie on index lines, so the middle of a cell is never simulated, and the errors of the two axes add there. A curvature that misses by e1 at the check point of one axis and by e2 at that of the other misses by about 9/8 (e1 + e2) in the middle, so two checks that pass at 2.5 ps each allow 5.6 ps. A cell is therefore also split where 9/8 of the sum of the largest misses at the check points on its edges, one sum term an axis, exceeds three quarters of the bound at the cell's interpolated middle (3.75 ps for constraints, 3.75 % or 1.5 ps for delays). It is split along the axis of the larger miss, at that interval's check point, which is already simulated. The rule reads only simulated check points and adds no simulation of its own. At the last level a cell is split no more, and the table is left out only where that predicted middle miss passes the whole bound, as a check point's miss of half the bound leaves it out. A 1-D table has no middle rule, because its three check points an interval already reach the middle. `tests/grid.test` holds both rules on made tables, including a curvature of 11.25 ps along both axes, which passes each check at 2.5 ps and is split, and the same along one axis, which is left.

### Tables of two side states

A table whose written value is the larger of two side states (a select or enable pin storing either level, or a pulse with D at either level) has a crease where the larger state changes, and bilinear interpolation misses a crease until an index line lies on it. Each side state, the larger of its own starts, is therefore checked against its own interpolation at every check point as well as the written table, and refinement adds crease lines. On each axis, where the larger side state changes between two neighbouring index points of an index line of the other axis, the crossing of the two states is found by interpolating their difference linearly between those points. A line is added there, in both states, where the written table's interpolation misses the two states' common value at the crossing by more than half the bound. A curved crease never lies exactly on a line that was added for it, so without that test every level would add another line. An interval takes at most two such lines, the outermost crossings, and a crossing on an index value adds none. `tests/grid.test` holds the rules on made tables: planes whose crossing lands on an index line or inside an interval, a side state that never wins, a kink just under and just over half the bound, and two curved states whose table with its crease line passes the 2.5 ps check.

## One point by hand

`ancor::deck` writes one point of any arc as a standalone deck from the same templates, with the corner's model includes, `.temp` and the simulator options, and a `.spiceinit` beside it:

```
ancor::deck hot_low sky130_fd_sc_hd__dfrtp_1 clock_to_q -slews 0.01 -load 0.0005 -out pt
```

Run it with `cd pt && ngspice -b deck.cir`, and its result line lands in `results.txt`. A constraint needs `-offset` (ns, in the arc's own sense), and its deck runs the reference trial and then the trial at that offset, whose figure is then compared with 1.1 times the reference's. `-state` picks a side state by the name in the tables above (for example `-state "GATE=0 at CLK fall"`). A step test compares such a deck of dfrtp_1's CLK to Q with the session's value and requires 0.5 ps.
