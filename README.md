# ANCOR

ANCOR characterises sky130_fd_sc_hd sequential cells at PVT points that the kit does not ship, for delay-calculator work. It is a Tcl package that runs inside OpenSTA's `sta` shell. It writes testbenches from the cell netlists of the kit, runs them in ngspice 45 batch sessions that load the models once, with every sweep inside the ngspice control loop and every constraint search planned between its passes, and writes one Liberty file per cell and corner, which `make` merges into a corner library. These netlists carry no parasitics, which the specification allows for this release, so the tables describe them and not a laid-out cell: at tt_025C_1v80 their delays and slews lie 16.1 % (median) from the kit's own tables (the full-library report, section Sign-off), and they are no timing model for a layout.

Delay and slew tables come from sweeps over the kit's index grid and one-third check points, refined until bilinear interpolation holds half of the 5 % or 2 ps bound at every check point and a cell's predicted middle miss holds three quarters of it (`doc/testbenches.md`, Refinement). Setup, hold, recovery, removal and pulse-width tables come from a bracketing search (false position with the Illinois rule) on a trial that fails when the output takes the wrong value or its clock-to-output delay is pushed out by more than 10 %, refined until interpolation holds 2.5 ps. Every point is searched from the DC operating point of its side state and again right after the edges that set that state, and the larger constraint is written, because some internal nodes settle over microseconds after those edges and neither start is the worse one for every cell (`doc/testbenches.md`). A settling run simulates each side state's history once, and the trials start from its node voltages, with a `.nodeset` for the operating point and an `.ic` on every node for the start after the history. Both starts are lanes of the table's own session, so refinement judges the larger value that is written, and the held lanes sit in a second circuit of the same ngspice process, because every lane's cell costs time in every step of every run. Each constraint table runs in an ngspice session of its own, and the delay arcs of a cell share one.

Every testbench is a SPICE deck template under `decks/`, which the session fills by name. `doc/testbenches.md` gives each cell's arcs, side states, edge order, thresholds and trial criteria, and the search constants. `doc/design_review.rst` keeps the review of the plan.

## Set-up

The machine must have OpenSTA (`sta` 3.1), ngspice 45, the sky130A PDK under `$PDK_ROOT` and the `signoff` command. The rest comes from Debian:

```
apt-get install -y tcllib time make
make lib
```

`make lib` is the main job. It characterises the cells at the delivered corner hot_low (tt, 1.62 V, 125 C) and writes `build/lib/hot_low/ancor_hot_low.lib`. `make lib-reference` does the same at tt_025C_1v80, a point that the kit ships, so that the tables can be compared with the kit's own.

## Use

`bin/ancor` opens an `sta` shell with the package and the corners of `corners.tcl` loaded:

```
ancor::corner hot_low -process tt -vdd 1.62 -temp 125
ancor::characterise hot_low -cells {sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dlclkp_2} -jobs 2
```

`help ancor::corner`, `help ancor::characterise` and `help ancor::deck` list the options. `-jobs N` runs up to N ngspice sessions at a time, one core each (`make` uses `JOBS=4` a corner). Results are kept under `build/cache/`, keyed by the SHA-1 of each testbench, so a second run simulates only what changed.

One point of any arc can be written as a standalone deck from the same templates, with the corner's models, `.temp` and simulator options, and run by hand:

```
ancor::deck hot_low sky130_fd_sc_hd__dfrtp_1 setup_rise -slews {0.5 0.5} -offset 0.09 -out pt
```

writes `pt/deck.cir` and its `.spiceinit`. `cd pt && ngspice -b deck.cir` runs the reference trial and the trial with D rising 90 ps before CLK, and appends one result line each to `pt/results.txt`. The trial passes when its `figure` (CLK to Q) is at most 1.1 times the reference's and its `final` level is Q's new one. A delay arc takes one slew and `-load` (pF), a constraint takes one slew per axis and `-offset` (ns), and `-state` picks a side state. A constraint deck starts from the operating point of its side state, which a settling run beside it (`pt/settle/`) guides with a `.nodeset` on every node of the cell. `-hold T` instead runs the edges that set the state and holds it T ns before the trial.

The clock gates' CLK to GCLK arcs (dlclkp_2 and sdlclkp_4) also carry CCS driver tables, `output_current_rise` and `output_current_fall` in the arc's `timing` group: one `vector` per input slew and load with the current into the load in mA, sampled where the CLK ramp starts, at 60 even times up to 1 % of GCLK's swing, and then at each 2 % of the swing, at every level of the region-Ceff driver (1, 5, 10, 15, 20, 30 to 80 by tens, 85, 90, 95, 98, 99 and 99.5 %), at four more levels of the tail and at 99.9 %. `reference_time` is the CLK 50 % crossing. The loads are the delay grid's and one at twice `max_capacitance`. The delay session records them beside the NLDM tables, from the side state whose delay the table holds. OpenSTA uses them with `set_delay_calculator ccs_ceff`, which looks up a supply named `VDD`, so every header carries `voltage_map("VDD", ...)` beside the kit's supplies. `ccs_ceff` takes the CCS tables only for a net with parasitics; for a load with none it gives the NLDM tables' figures. `ancor::ccs::read LIB CELL PIN RELATED` reads them back, and `ancor::ccs::level_time` gives the time after the CLK threshold at which GCLK reaches a sampled level, at a slew and load inside the table (linear in load at a fixed level, then linear in slew). `doc/reports/ccs.md` has their figures.

Clock nets are reduced with `ancor::reduce`, which reads a net's RC tree from SPEF, scales each resistor to the corner's temperature by its layer's `tc1` and `tc2`, takes each sink's pin capacitance from the corner's Liberty and gives every sink its Elmore delay and a two-pole response:

```
ancor::reduce tests/cases/clk_tree_07.spef -model {elmore twopole} -corner hot_low
```

writes `build/spef/hot_low/clk_tree_07.full.spef` (the tree at 125 C, its inner nodes renamed `NET:N` so that OpenSTA keeps their capacitance) and `build/spef/hot_low/clk_tree_07.models.txt` (per sink: Elmore delay, the two poles shared by the net, and the sink's residues). The per-layer resistance and capacitance come from the kit's nominal tech LEF, and the test trees under `tests/cases/` from `tests/cases/make_trees.tcl`. The trees name each inner node after its layer (`clk_tree_07:met2_3`), which gives each resistor its temperature coefficients. A SPEF from elsewhere may name them `NET:N` instead; then `-layer L` gives their layer, and `-temperature T` the temperature at which the file's resistances hold (by default the layer's `tref`). Every `*CONN` pin needs its `*D` cell.

A flop's clock pin is no linear capacitor: as its first inverter switches, the charge it draws near the threshold grows, the more so the slower the pin moves. With `-slew S` (the driver pin's slew in seconds) each sink's capacitance comes instead from the receiver table `receivers.txt` beside the Liberty, at the sink's own slew and the net's slowest time constant, one model for each edge. `make` writes that table for the trees' flops (`tools/receivers.tcl`: the charge an ideal ramp at the clock pin draws to each tenth of the delay threshold, at twelve slews and both edges), and `liberty/hot_low/receivers.txt` is the delivered one.

`-model pi` adds the driver side. It takes the driver's CLK slew (`-input_slew`, by default the middle of its index) and makes the net's pi model from its first three admittance moments. The driver is modelled on its own CCS tables, read back from the corner's Liberty, with one effective capacitance for each part of the swing: the levels 1, 5, 10, 15 and 20 % each come when a lumped load of its Ceff (the charge the pi has taken so far over the level) reaches them, twelve regions from 20 to 99.5 % each last what the table gives between their levels at the region's own Ceff (the charge the pi takes over the region over its step) with the table's shape inside, and the tail follows the slow pole of the driver's holding resistance into the pi. The Ceffs are found again, each halfway to what the charges give, until no level moves by more than 0.05 ps, in at most 100 steps. Above 80 % a Ceff past the table's last load is extended linearly from its two largest loads; below 80 % it is an error, and a net above the driver's `max_capacitance` is refused. The driver pin's piecewise-linear waveform then drives each sink's two-pole response in closed form. Each edge gets its own sink capacitances and its own reduced SPEF: `build/spef/hot_low/clk_tree_07.spef` for the rising edge and `clk_tree_07.fall.spef` for the falling one, each a `*R_NET` with `*DRIVER`, `*CELL`, `*C2_R1_C1` and per load an `*RC` line with its Elmore delay, poles and residues. OpenSTA reads them with no warning; ANCOR reads them back with `ancor::reduce::read_reduced`. A net with no resistance (a `*D_NET` with `*CAP` and no `*RES`) is lumped: every Ceff is its total, each sink sees the driver pin's waveform with no wire delay, and its reduced SPEF has no resistance, no far capacitance and an `*RC` line of a zero Elmore delay with no poles.

OpenSTA 3.1 reads the reduced SPEF with no warning but keeps only the pi and each load's Elmore delay, and only for rising edges at the max analysis point. It drops the poles and residues. Falling arcs and the min analysis point time as if the net had no wire, and `read_spef -min` keeps nothing. The falling file's pi also goes to the rising edge, so reading that file does not time a falling edge. So the files prove readable, and timing with ANCOR's models goes through `sta::set_pi_model` and `sta::set_elmore` in the library's units (pF, kohm, ns). These take no edge and set both edges at both points unless `-min` or `-max` is given; only the internal `sta::set_pi_model_cmd` and `sta::set_elmore_cmd` take an edge. With the default delay calculator the wire delay to a sink comes out just under its Elmore delay, and with `dmp_ceff_two_pole` it is zero. `tests/opensta_spef.test` pins each of these facts on `clk_tree_07` at hot_low.

The wire bench (`tools/wires.tcl`) is run by `signoff` at each corner as a `[[bench]]` command. It simulates every sink of the unseen trees (`clk_tree_20` to `clk_tree_29`) with the flops' transistors at the sinks, driven by an ideal ramp at three slews on both edges, and prints the worst ratio of each model's wire-delay error to its allowance of 5 % or 2 ps, the count of nets whose model could not be made, and a histogram of the Elmore errors. `[[spec]]` rows hold the two-pole ratio to 1 and the count to 0. `bin/ancor tools/wires.tcl chain`, with the same variables set, times the whole chain instead: the clock gate's transistors from its CLK, against the driver and sink delays that the reduced SPEF gives as written. It is not part of the sign-off yet, because it misses on one unseen tree (see `signoff/pending`).

| command | does |
| --- | --- |
| `make lib` | the six cells at hot_low: dfrtp_1, dlclkp_2, sdfxtp_1, edfxtp_1, dlxtp_1 and sdlclkp_4 |
| `make lib-reference` | all cells at tt_025C_1v80 |
| `make sample` | the CI sample at both corners, side by side: every delay arc of dfrtp_1, dlclkp_2 and sdfxtp_1, one constraint table of each kind of dfrtp_1 and dlclkp_2, and the receiver tables of the trees' flops |
| `make sample-hot_low` | the CI sample at hot_low alone (the build of the sdfxtp_1 fault) |
| `make rewrite` | the sample's Liberty again from the cache, with no simulation |
| `make test` | the unit tests (tcltest) |
| `make signoff` | `signoff run signoff/ancor.toml` |
| `make check` | the test command below |

## Tests and sign-off

The test command is

```
make check
```

It runs the unit tests, characterises the CI sample afresh at both corners, runs `signoff run signoff/ancor.toml` whole, checks that no accuracy gate stands on `signoff/pending`, prints that list and each step's wall time, and ends with a line `N passed, N failed`. A unit test that fails and is listed in `tests/misses` is reported as a known miss and does not fail the run.

The constraint bench (`tools/bench.tcl`) is run by `signoff` at each corner as a `[[bench]]` command. It searches every constraint table of the library afresh at four slew pairs drawn with a fixed seed, clear of every index and check point, each from both starts, and prints the worst error of each kind between the larger constraint and the table's interpolation and the count of points that did not converge. It also searches fixed rows at every run, each from a history of its own: dfrtp_1's removal at CLK and RESET_B slews of 1.278 ns after a clock pulse sets Q and an edge asserts RESET_B, the state then held 5 ns. `[[spec]]` rows hold the worst and each row to 5 ps and the count to 0. `bin/ancor tools/bench_seeded.tcl SEED CELL`, with the same variables set, runs it with another seed for its draw.

The settling probe (`bin/ancor tools/settle.tcl CORNER JOBS CELL...`) reads a built corner's result cache and searches two index points of every constraint table of the named cells, for each side state: the one nearest the middle of the table and the one that the start after the history raised most. Each point is searched from both starts and with the side state held 10 ns, 100 ns and 1 us after its history, every search narrowed to a last bracket of 0.1 ps. A search whose last bracket no longer fails and passes when run again is scanned in steps of 0.05 ps, with every other search at its point, and is decided when no failure lies more than 0.25 ps above the lowest pass. Its settling runs go through the session pool, JOBS at a time. It prints, per cell and kind, the largest need of a hold above the larger of the two starts and the hold that sets it, and fails when a search stays undecided. No hold may need more than 0.5 ps. A table kind that does is given that hold as a third start in `ancor::history::third`. The probe is run by hand at every rebuild of a corner and its figures are in the constraints report.

The full libraries (`make lib` and `make lib-reference`) are signed off with `signoff run signoff/ancor-full.toml`, which judges all six cells and adds the constraint bench of the four cells that the sample leaves out. Both configurations take the corners and the first two cells' bench from `signoff/ancor.common.toml`. The report of the full run is committed under `doc/reports/`.

The sample's cell files at hot_low are committed under `liberty/sample/hot_low/`, and the CI sign-off compares them with the ones that `make sample` has just built (a `[[rebuilt]]` entry), so a change that moves a figure of the sample shows in CI. After such a change, `make sample` and a copy of `build/lib/hot_low/sky130_*.lib` to that folder renew them.

An arc whose table misses its bound, or whose search does not converge, is left out of the library. `build/lib/CORNER/left_out.txt` names it with the reason, and it stands on `signoff/pending` with its measured error until it passes.

The sign-off is the machine's `signoff` command, which the project needs and does not reimplement. It reads the libraries with OpenSTA and Yosys, simulates the cells again in ngspice and compares the tables, and plants the faults of `tests/faults/` in a copy of the project. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on `signoff/pending`, which also lists every part of the specification not built yet.

`signoff/ancor.limits.toml` is a locked copy of the specification's limits and must not be edited.

## Layout

| path | holds |
| --- | --- |
| `ancor/` | the Tcl package, one file a part: kit reader, corner, netlist step, grid refinement, arc catalogue, deck filling, sessions and planner, settled and history starts, CCS tables, Liberty writer, reports, RC trees, moments, Ceff and the driver, reduced SPEF, wire bench, receiver tables |
| `decks/` | the SPICE deck templates of every testbench (see `doc/testbenches.md`) |
| `corners.tcl` | the project's corners |
| `bin/ancor` | starts `sta` with the package loaded, or runs a script in it |
| `tools/` | the scripts behind the make targets |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tcltest files, `faults/` (planted-bug patches), `cases/` and `fixtures/` |
| `liberty/hot_low/` | the committed per-cell libraries of the delivered corner (with the clock gates' CCS tables) and its receiver table, from `make lib` |
| `liberty/sample/hot_low/` | the CI sample's cell files at hot_low, from `make sample` |
| `doc/` | the testbenches, the design review table and short reports |
