# The clock gates' CCS driver tables

dlclkp_2 and sdlclkp_4 carry their CLK to GCLK output waveforms as Liberty CCS driver tables, `output_current_rise` and `output_current_fall`, beside the NLDM tables of the same `timing` group. Each `vector` holds, for one CLK slew and one load, the current into the load (mA) at 122 times (ns): where the CLK ramp starts, at 60 even times up to GCLK's 1 % level, and at 61 levels of GCLK's swing up to 99.9 % (`doc/testbenches.md` gives the levels and why the vector starts where the ramp starts). `reference_time` is CLK's 50 % crossing, half the ramp. The region-Ceff driver reads the tables back with `ancor::ccs::read` and `ancor::ccs::level_time`, and OpenSTA reads them under `set_delay_calculator ccs_ceff`.

The figures below come from `ancor::characterise` of CLK to GCLK alone (`-arcs */clock_to_*`) with this work's code (commit 0c989d3), each cell and corner in a session of its own, four side by side on this machine's 8 cores, unless a row says otherwise.

## Tables

The load axis is the delay grid's loads and one more at twice the last (`max_capacitance`). The NLDM tables keep their grid.

| cell | corner | slews | loads | vectors an edge | delivered cell file |
| --- | --- | --- | --- | --- | --- |
| dlclkp_2 | hot_low | 8 | 7 + 0.5915 pF | 64 | 404 kB (17 kB before) |
| dlclkp_2 | tt_025C_1v80 | 10 | 7 + 0.5915 pF | 80 | not delivered |
| sdlclkp_4 | hot_low | 10 | 7 + 1.0657 pF | 80 | 508 kB (25 kB before) |
| sdlclkp_4 | tt_025C_1v80 | 11 | 7 + 1.0657 pF | 88 | not delivered |

The NLDM values moved by at most 0.20 ps against the tables built before (dlclkp_2's fall transition at hot_low; 0.10 ps at tt_025C_1v80). The 0 V source in series with the load changes the circuit that ngspice solves, so its time steps move slightly.

## Cost

The delay session of each clock gate, before (commit bd9ef6a, the same command from an empty cache) and with the waveforms:

| cell | corner | runs before | CPU before | runs now | CPU now |
| --- | --- | --- | --- | --- | --- |
| dlclkp_2 | hot_low | 147 | 131 s | 155 | 263 s |
| dlclkp_2 | tt_025C_1v80 | 175 | 162 s | 185 | 321 s |
| sdlclkp_4 | hot_low | 175 | 525 s | 185 | 1030 s |
| sdlclkp_4 | tt_025C_1v80 | 189 | 595 s | 200 | 1086 s |

The extra load adds one run a slew, each about twice as long as the old last load. The rest is the measuring, 185 `meas` lines a lane and edge. In a one-off deck, four lanes' samples under names of their own took eleven times the measuring time of one lane's, because every lookup in ngspice's plot grows with the vectors in it, so the samples now reuse a few names. The CI sample carries dlclkp_2's tables at both corners, 291 CPU-s more than before.

## Checks

The charge of every vector, its current integrated by trapezoids as OpenSTA integrates it, divided by its load, against the swing:

| cell | corner | vectors | worst rising | worst falling |
| --- | --- | --- | --- | --- |
| dlclkp_2 | hot_low | 128 | +0.45 % (1.5 ns, 0.5 fF) | +0.36 % (1.5 ns, 0.5 fF) |
| dlclkp_2 | tt_025C_1v80 | 160 | +0.73 % (1.5 ns, 0.5 fF) | +0.48 % (1.5 ns, 0.5 fF) |
| sdlclkp_4 | hot_low | 160 | +0.44 % (1.12 ns, 0.5 fF) | +0.48 % (0.65 ns, 0.5 fF) |
| sdlclkp_4 | tt_025C_1v80 | 176 | +0.69 % (1.5 ns, 0.5 fF) | +0.46 % (1.5 ns, 1.6 fF) |

`tests/ccs.test` holds the hot_low dlclkp_2 table to 1 %. A second simulation, an `ancor::deck` standalone deck of dlclkp_2 at hot_low in its first side state, against `ancor::ccs::level_time` on the delivered table:

| CLK slew, load | edge | 20 % | 50 % | 80 % |
| --- | --- | --- | --- | --- |
| 0.2 ns, 0.02 pF | rising | 188.5 against 191.4 ps (-1.47 %) | 246.2 against 248.4 ps (-0.86 %) | 317.9 against 319.6 ps (-0.54 %) |
| 0.2 ns, 0.02 pF | falling | 207.0 against 209.5 ps (-1.18 %) | 243.6 against 245.8 ps (-0.89 %) | 281.2 against 282.7 ps (-0.53 %) |
| 1.2 ns, 0.45 pF | rising | 974.9 against 977.4 ps (-0.25 %) | 2061.9 against 2064.1 ps (-0.11 %) | 3499.6 against 3501.8 ps (-0.06 %) |
| 1.2 ns, 0.45 pF | falling | 838.6 against 842.2 ps (-0.42 %) | 1418.0 against 1421.4 ps (-0.24 %) | 2102.8 against 2106.1 ps (-0.16 %) |

The first point lies inside the delay grid on both axes (0.1225 to 0.2823 ns, 0.0122 to 0.0352 pF), the second in the last load interval (0.2957 to 0.5915 pF). At the first point the 20 % times miss the 1 % or 1 ps that the test asks: the times curve between grid points, and at each grid point the deck and the table agree to 0.02 ps, so the miss is the grid's and not the reader's. The test stays in as a listed miss, and `signoff/pending` holds it (spec:ccs:second_simulation). The grid is the delay table's, refined to half of 5 % or 2 ps at 50 %, and a finer grid for the waveforms alone is not built.

OpenSTA's `ccs_ceff` at dlclkp_2's grid point 0.2823 ns and 0.0352 pF at hot_low, in a fresh `sta` (`tests/ccs.test`), against the NLDM table:

| edge | delay | slew |
| --- | --- | --- |
| rising | 328.60 against 328.79 ps (-0.06 %) | 210.55 against 210.83 ps (-0.13 %) |
| falling | 314.61 against 314.75 ps (-0.04 %) | 115.52 against 115.64 ps (-0.10 %) |

`ccs_ceff` takes the CCS tables only for a net with parasitics whose pi lies inside the table. For a load with no parasitics, or with 0.1 fF at the pin, it gave the NLDM figures to the last digit and did not look for the VDD supply, so the test's load sits behind 1 ohm with 1 fF at the pin. Without `voltage_map("VDD", ...)` the same run stops with OpenSTA's "VDD not defined", which a test checks. `report_dcalc` under `ccs_ceff` ended `sta` with a segmentation fault (exit 139) on this library, as on the review's probe library, so the test reads the gate's figures from the timing graph, and the crash is a listed case (`ccs-opensta-dcalc`).

## Against a peer

OpenSTA's calculators on the full SPEF of the trees, scaled to hot_low, with every inner node renamed `NET:N` (no warning 1654), against ngspice of the whole chain (the chain bench's own decks: dlclkp_2's transistors from an ideal CLK ramp, GATE high, the flops' transistors at the sinks), and ANCOR's present chain (pi, Ceff and the Thevenin driver). Delays are from CLK's 50 % crossing, errors against ngspice, each calculator in a fresh `sta` with a propagated clock and arrivals from `report_arrival`. This is a comparison, not a gate. It was one run at hot_low, with the hot_low cell files and a dlclkp_2 file with CCS tables merged, and `voltage_map("VDD", 1.62)` added to the merged header, because the dfrtp_1 file that the merge took its header from had been written before this work. That dlclkp_2 file came from an earlier build of this work, which took every level below 50 % as its first crossing after CLK's threshold and not its last before 80 %. The two differ where CLK's coupling crosses a low level before GCLK moves, which was seen at tt_025C_1v80 with a 10 ps slew and 0.5 fF, far from these nets' loads.

| tree, worst over 0.01, 0.1225 and 1.5 ns, both edges | ccs_ceff | dmp_ceff_two_pole | ANCOR chain |
| --- | --- | --- | --- |
| `clk_tree_14` (1.5 mm met1, 8 flops), driver pin | -2.5 % (1.5 ns, rising) | +2.6 % (0.01 ns, falling) | +4.2 % (0.01 ns, rising) |
| `clk_tree_14`, sink U1:CLK | -1.0 % (1.5 ns, rising) | +1.2 % (0.01 ns, falling) | +4.3 % (0.01 ns, rising) |
| `clk_tree_20` (2 mm met1, 12 flops), driver pin | +6.2 % (0.1225 ns, falling) | +3.6 % (0.01 ns, falling) | +4.8 % (0.01 ns, rising) |
| `clk_tree_20`, sink U1:CLK | -2.1 % (1.5 ns, falling) | -0.6 % (0.01 ns, rising) | +5.6 % (0.01 ns, falling) |

All sinks of a tree hang at the far end of the line and agree within 0.001 ps in ngspice, so U1:CLK stands for all. At 0.01 ns rising on `clk_tree_20`, for example, ngspice gives 704.6 ps at the driver pin and 953.1 ps at the sinks, `ccs_ceff` 703.2 and 953.1 ps, `dmp_ceff_two_pole` 713.4 and 946.9 ps, and ANCOR's chain 738.6 and 1002.5 ps. `ccs_ceff` on ANCOR's CCS tables is the closest of the three at the sinks on `clk_tree_20` but reads the driver pin late on falling edges. ANCOR's chain stays behind both peers on these lines until the region-Ceff driver replaces the Thevenin driver.

## Sign-off

`signoff run signoff/ancor.toml` on the CI sample written from the result cache (`make rewrite` of commit 0c989d3, both corners) ended SIGNOFF PASS, and its liberty check read the CCS tables with no warning. Its arcs check notes `output_current` as an entry type that it does not simulate, so the checks above are ANCOR's own. `signoff run signoff/ancor-full.toml` with seed 0, on the six cells of both corners written from the same cache, ended SIGNOFF PASS with liberty 44, logic 12, arcs 249, reference 1 and spec 26 items.

A clean run of `.ci/run` on commit 3e7a18a, with an empty HOME on this 8-core machine while other work ran beside it, ended `328 passed, 0 failed` and SIGNOFF PASS. It took 47.8 min of wall time and 160 CPU-min (the unit tests 572 s, the CI sample 1,506 s, the sign-off 783 s); the `[[rebuilt]]` check found the sample's CCS tables as committed.

