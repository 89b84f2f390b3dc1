# Testbench templates: the CI sample before and after

The testbenches moved from Tcl string building into the SPICE deck templates under `decks/`, which the session fills by name. The change was meant to move no figure, so the CI sample was built with the code before and after it and the two libraries were compared value by value.

## How the two libraries were made

| build | code | command |
| --- | --- | --- |
| before | commit db171ff ("tools/characterise.tcl: read ARCS once") | `make sample` in a clone, from an empty `build/` |
| after | commit cae4c34 (the templates and `ancor::deck`) | `make sample` in a clone, from an empty `build/` |
| comparison | commit 1aa5bd7 | `bin/ancor tools/compare.tcl BEFORE/build/lib AFTER/build/lib 0.05` |

In the before build, hot_low's dfrtp_1 CLK high pulse table was lost once: a planner started on a copy of that session's folder, to time a planner call, wrote the running session's state, because the state held its folder's path. A second `make sample` in the same clone simulated that one table again and took everything else from its cache. The planner now writes the folder that it is given (`tests/session.test`, a copied session folder).

## Result

Every number of the six files (each corner's two cells and its merged library) is equal to the last written digit. The largest difference is 0.0000 ps in the timing tables and 0.0000 fF in the pin capacitances.

| file | values compared | largest time difference (ps) |
| --- | --- | --- |
| hot_low/sky130_fd_sc_hd__dfrtp_1.lib | 948 | 0.0000 |
| hot_low/sky130_fd_sc_hd__dlclkp_2.lib | 612 | 0.0000 |
| hot_low/ancor_hot_low.lib | 1427 | 0.0000 |
| tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1.lib | 938 | 0.0000 |
| tt_025C_1v80/sky130_fd_sc_hd__dlclkp_2.lib | 666 | 0.0000 |
| tt_025C_1v80/ancor_tt_025C_1v80.lib | 1491 | 0.0000 |

Every `meas` line now lives in a template: `grep -c "meas tran" ancor/*.tcl` gives 0 for every file. The filled templates give each lane the same elements in the same order as before, so ngspice builds the same matrix. Only the names of control vectors and measures changed, and those do not enter the simulation.

## A standalone point

`tests/step.test` writes dfrtp_1's CLK to Q at hot_low (0.01 ns, 0.0005 pF) with `ancor::deck` and runs it alone in ngspice. Run with the unit tests on the code of commit 1aa5bd7, it gave 197.022 ps rising and 216.102 ps falling, against 197.032 ps and 216.039 ps in the five-lane session, within the 0.5 ps that the test requires. The difference is the company of the other lanes, which moves the shared time steps.
