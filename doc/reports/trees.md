# RC trees and the wire models

## The trees

`tests/cases/make_trees.tcl` writes every tree, with the layer data of the kit's nominal tech LEF and resistances at the resistor models' `tref` (30 C). Each net runs from dlclkp_2's GCLK to the CLK pins of dfrtp_1 and sdfxtp_1 flops, cut into sections of at most 10 um.

| trees | seed | use |
| --- | --- | --- |
| `clk_tree_01` to `clk_tree_12` | 8 | development: 2 to 11 sinks, 68 to 1,012 um, li1 and met1 to met4 |
| `clk_tree_13` to `clk_tree_16` | 8 | development, resistive: li1 lines of 150 and 250 um with 3 and 6 flops, minimum-width met1 lines of 1.5 and 1.75 mm with 8 and 10 flops |
| `clk_tree_20`, `clk_tree_21` | 20231 | unseen: 2 mm of minimum-width met1 with 12 flops, 180 um of li1 with 4 flops (200 um in all) |
| `clk_tree_22` to `clk_tree_29` | 20231 | unseen: 2 to 10 sinks, 224 to 952 um |
| `clk_tree_17`, `clk_tree_18` | 8 | development, where the tail's Ceff passes the driver's last load: 400 um of li1 with 6 flops, 3 mm of minimum-width met1 with 12 flops |
| `clk_tree_30` to `clk_tree_32` | 770311 | unseen for the region driver: 1.8 mm of minimum-width met1 with 10 flops, 5 of them on a tap halfway along; 300 um of li1 with 5 flops; an H-tree on met3 and met2 with 16 flops (2.6 mm) |

Only the wire bench, the chain bench runs named below, and the one second simulation that the pi model's test names (`clk_tree_20`), read the unseen trees. Trees 30 to 32 were drawn before any run read them, and only the chain bench run of the region driver below has.

## The sinks' capacitance

A flop's clock pin is no linear capacitor. Its first inverter switches while the pin moves, and the charge it draws near the delay threshold grows the slower the pin moves. An ideal ramp at dfrtp_1's CLK at hot_low, rising, draws 1.15 fF times the swing to the threshold at 0.01 ns and 1.34 fF at 1.5 ns, but just below the threshold its incremental capacitance is 1.21 fF at 0.01 ns and 1.82 fF at 1.5 ns (one-off probe decks, not committed). The Liberty's single `capacitance` (1.357 fF, charge over the whole swing at 0.1 ns) can't serve both. With it, a bench run at hot_low before this work (rising edges only) gave a two-pole worst ratio of 1.46 on `clk_tree_21` at a 1.5 ns slew, and the development line `clk_tree_13` would need 1.31 fF at a 0.01 ns slew and 1.72 fF at 1.5 ns for its rising delay to match ngspice (a probe that solved for the capacitance).

So each sink takes its capacitance from a receiver table instead: `tools/receivers.tcl` drives the clock pin with an ideal ramp at twelve slews from 0.005 to 3 ns, both edges, and records the charge to each tenth of the delay threshold. For a sink that moves at slew s under a wire whose slowest time constant is tau, the capacitance is each tenth's incremental charge weighted by exp(-(t50 - t) / tau) at its middle, over the swing so weighted: a slow wire sees the charge to the threshold, a fast one the capacitance just below it. The sink's slew and the net's poles come from the model itself, so the two are found again until no sink moves by more than 0.01 %, in at most 20 steps. The weighting was chosen on `clk_tree_13` and `clk_tree_14` and on single-pin decks, where it lands within 0.05 fF of the needed capacitance at every slew (the same probe). Before that, though, the cause of the miss was found on the unseen `clk_tree_21` itself: a probe re-evaluated the earlier bench's results with other sink capacitances and found that about 1.65 fF would match at a 1.5 ns slew. So the unseen trees are a second look for the two-pole bench, not a first one.

A second simulation (a current-controlled source into 1 pF, `tests/receiver.test`) finds the charge of dfrtp_1's CLK to the threshold at 0.1 ns within 1 % of the table's 1.22 fF.

## Wire bench, two-pole model under an ideal ramp

Each unseen sink is timed from 50 % at the driver pin to 50 % at the sink, with an ideal ramp at the driver pin at 0.01, 0.1225 and 1.5 ns (the first, middle and last of dlclkp_2's CLK slew index), rising and falling: 126 sinks and runs a corner. The figures are those of the sign-off in CI on a clean clone of commit d249cf4 (`wires` bench, `build/signoff/ancor/spec/wires/CORNER/command.log`).

| corner | model | worst ratio to 5 % or 2 ps | set by | invalid nets |
| --- | --- | --- | --- | --- |
| hot_low | two-pole | 0.532 | `clk_tree_29` U9:CLK, falling, 0.01 ns: 5.54 ps against 6.60 ps | 0 |
| tt_025C_1v80 | two-pole | 0.419 | `clk_tree_20` U1:CLK, falling, 0.01 ns: 126.81 ps against 129.52 ps | 0 |
| hot_low | Elmore | 6.977 | `clk_tree_21` U3:CLK, rising, 0.01 ns: 211.77 ps against 157.00 ps | |
| tt_025C_1v80 | Elmore | 6.957 | `clk_tree_21` U3:CLK, rising, 0.01 ns: 201.26 ps against 149.32 ps | |

The resistive unseen lines set 0.410 (`clk_tree_20`) and 0.236 (`clk_tree_21`) at hot_low. The Elmore delay gates nothing. Its errors against ngspice at hot_low, 378 sinks and runs, have a median of -0.03 % and a worst of +34.88 %:

```
    -3 % to   -2 %     6 ###
    -2 % to   -1 %    24 #########
    -1 % to    0 %   173 ############################################################
     0 % to    1 %    31 ###########
     1 % to    2 %     6 ###
     2 % to    3 %    13 #####
     3 % to    4 %     8 ###
     4 % to    5 %     1 #
     5 % to    6 %     4 ##
     6 % to    7 %     8 ###
     7 % to    8 %     1 #
     8 % to    9 %    12 #####
     9 % to   10 %     7 ###
    10 % to   11 %     2 #
    11 % to   12 %     0 
    12 % to   13 %     0 
    13 % to   14 %     2 #
    14 % to   15 %     0 
    15 % to   16 %     1 #
    16 % to   17 %     1 #
    17 % to   18 %     2 #
    18 % to   19 %     2 #
    19 % to   20 %     0 
    20 % to   21 %     0 
    21 % to   22 %     0 
    22 % to   23 %     2 #
    23 % to   24 %     2 #
    24 % to   25 %     6 ###
    25 % to   26 %    24 #########
    26 % to   27 %     4 ##
    27 % to   28 %     4 ##
    28 % to   29 %     0 
    29 % to   30 %     0 
    30 % to   31 %     0 
    31 % to   32 %     0 
    32 % to   33 %    24 #########
    33 % to   34 %     0 
    34 % to   35 %     8 ###
```

At tt_025C_1v80 the median is -0.26 % and the worst +34.78 %. The Elmore delay is the delay of a slow ramp, so it reads long by up to a third where the driver's edge is fast against the wire (0.01 ns on the li1 line).

The ngspice runs of the bench took 75.4 CPU-s at hot_low and 64.8 at tt_025C_1v80, 58 and 54 s of wall time.

## The whole chain: pi, Ceff and the Thevenin driver (replaced)

`bin/ancor tools/wires.tcl chain` drives dlclkp_2's transistors (GATE held high) from an ideal ramp at its CLK, at the same three slews, rising, and falling after a rise. It times the driver pin and every sink from CLK, and compares them with what the reduced SPEF gives as written and read back: the pi model and the driver's tables give Ceff and the Thevenin driver, whose pin waveform drives each sink's two poles. The figures are those of one run of this work's code at each corner, after the model was chosen on the development trees, with `ANCOR_JOBS=3`. An earlier run with the driver's resistance from the delay table's slope was made on the development trees only. One try afterwards, a driver fitted to the slew table's value and slope with the ramp's own part counted, read worse on `clk_tree_14` (1.20) and was dropped without an unseen run.

| corner | figure | worst ratio | set by |
| --- | --- | --- | --- |
| hot_low | driver, pi and Ceff | 0.965 | `clk_tree_20` U0:GCLK, rising, 0.01 ns: 738.6 ps against 704.6 ps |
| hot_low | CLK to sink | 1.121 | `clk_tree_20` U1:CLK, falling, 0.01 ns: 640.5 ps against 606.5 ps |
| tt_025C_1v80 | driver, pi and Ceff | 1.052 | `clk_tree_20` U0:GCLK, rising, 0.01 ns: 711.0 ps against 675.5 ps |
| tt_025C_1v80 | CLK to sink | 1.054 | `clk_tree_20` U1:CLK, rising, 0.01 ns: 908.6 ps against 863.1 ps |

No net was invalid. Every unseen tree but `clk_tree_20` holds, the next worst at 0.746 (`clk_tree_21`'s driver at tt_025C_1v80):

| tree | hot_low driver | hot_low sink | tt driver | tt sink |
| --- | --- | --- | --- | --- |
| `clk_tree_20` | 0.965 | 1.121 | 1.052 | 1.054 |
| `clk_tree_21` | 0.665 | 0.450 | 0.746 | 0.546 |
| `clk_tree_22` | 0.222 | 0.222 | 0.301 | 0.301 |
| `clk_tree_23` | 0.348 | 0.344 | 0.394 | 0.390 |
| `clk_tree_24` | 0.233 | 0.234 | 0.216 | 0.216 |
| `clk_tree_25` | 0.584 | 0.582 | 0.676 | 0.675 |
| `clk_tree_26` | 0.082 | 0.082 | 0.085 | 0.085 |
| `clk_tree_27` | 0.295 | 0.290 | 0.355 | 0.350 |
| `clk_tree_28` | 0.598 | 0.596 | 0.648 | 0.648 |
| `clk_tree_29` | 0.676 | 0.669 | 0.717 | 0.714 |

The resistive development lines show the same at hot_low (one-off runs of the chain bench, after the unseen run):

| tree | driver | sink |
| --- | --- | --- |
| `clk_tree_13`, 150 um li1 | 0.611 | 0.334 |
| `clk_tree_14`, 1.5 mm met1 | 0.833 | 0.855 |
| `clk_tree_15`, 1.75 mm met1 | 0.915 | 1.037 |
| `clk_tree_16`, 250 um li1 | 1.010 | 0.570 |

`clk_tree_15` and `clk_tree_16` were added after the unseen run so that the next driver model can be worked on development lines that miss.

On the 2 mm met1 line the model reads 4 to 6 % slow at the fastest CLK slew. The driver's resistance sets how strongly the pi shields its far capacitance. Taken as ln 2 times the delay table's slope, as OpenSTA's DMP takes it, it is 1.4 to 1.5 times smaller than the slew table's slope implies, and on the development line `clk_tree_14` the driver then read 1.42 times its allowance; from the slew table's slope it reads 0.83 there (design review, row 19). A Thevenin driver has one resistance for the whole edge while the gate's transistors start in saturation, so the error left is the driver model's, and the chain is no sign-off bench until it holds (`signoff/pending`, spec:model:pi_ceff). Its Elmore chain (the driver at Ceff plus the Elmore delay) has a median error of +1.69 % and a worst of +13.56 % at hot_low, and +1.56 % and +15.47 % at tt_025C_1v80.

The chain's ngspice runs took 443 CPU-s at hot_low and 361 at tt_025C_1v80, 200 and 153 s of wall time on three jobs.

## The whole chain: pi and the region driver (not yet gated)

The Thevenin driver is replaced by the region driver on dlclkp_2's CCS tables (the README, `-model pi`). Its figures below come from one run of `ancor::reduce::chain_bench` at each corner with the model code of commit 64c93ea (the deck cache of that commit came after the run and changes no figure), on the CI sample's libraries of commit 3e7a18a and their receiver tables, two ngspice jobs at a time on a shared machine. The model was fixed on the development trees before this run, and no change was made after it.

| corner | figure | worst ratio | set by |
| --- | --- | --- | --- |
| hot_low | driver, pi and region Ceff | 1.003 | `clk_tree_32` U0:GCLK, falling, 0.01 ns: 598.7 ps against 570.1 ps |
| hot_low | CLK to sink | 0.959 | `clk_tree_32` U1:CLK, falling, 0.01 ns: 624.6 ps against 596.0 ps |
| tt_025C_1v80 | driver, pi and region Ceff | 0.954 | `clk_tree_31` U0:GCLK, rising, 0.01 ns: 113.6 ps against 108.4 ps |
| tt_025C_1v80 | CLK to sink | 0.640 | `clk_tree_32` U7:CLK, falling, 0.01 ns: 495.2 ps against 479.9 ps |

At hot_low no net was invalid. At tt_025C_1v80 `clk_tree_31` (300 um of li1) was invalid, because its Ceffs did not settle in 100 steps. The development li1 lines take 54 to 93 steps at hot_low, so a longer li1 line at a colder corner runs past the count. The H-tree `clk_tree_32` misses at hot_low by 0.3 % of its allowance, reading the driver pin 5.0 % slow on a fast falling edge. So the chain is still no `[[bench]]` of the sign-off (`signoff/pending`).

| tree | hot_low driver | hot_low sink | tt driver | tt sink |
| --- | --- | --- | --- | --- |
| `clk_tree_20` | 0.366 | 0.255 | 0.341 | 0.255 |
| `clk_tree_21` | 0.615 | 0.546 | 0.679 | 0.563 |
| `clk_tree_22` | 0.198 | 0.197 | 0.280 | 0.280 |
| `clk_tree_23` | 0.287 | 0.282 | 0.340 | 0.337 |
| `clk_tree_24` | 0.167 | 0.166 | 0.175 | 0.176 |
| `clk_tree_25` | 0.537 | 0.535 | 0.636 | 0.635 |
| `clk_tree_26` | 0.105 | 0.105 | 0.095 | 0.095 |
| `clk_tree_27` | 0.198 | 0.193 | 0.271 | 0.266 |
| `clk_tree_28` | 0.556 | 0.555 | 0.613 | 0.613 |
| `clk_tree_29` | 0.565 | 0.559 | 0.624 | 0.621 |
| `clk_tree_30` | 0.317 | 0.251 | 0.329 | 0.282 |
| `clk_tree_31` | 0.769 | 0.350 | 0.954 | 0.198 |
| `clk_tree_32` | 1.003 | 0.959 | 0.667 | 0.640 |

On the met1 line that the Thevenin driver missed, `clk_tree_20`, the region driver gives 0.366 and 0.255 at hot_low, against 0.965 and 1.121. The tt_025C_1v80 figures of `clk_tree_31` are those of the slews and edges that settled. The Elmore chain has a median error of +1.12 % and a worst of +20.30 % at hot_low, and +1.02 % and +22.11 % at tt_025C_1v80. The chain's ngspice runs took 1,047 CPU-s at hot_low and 847 at tt_025C_1v80, 904 and 793 s of wall time.

The development lines at hot_low (runs of the same code before the unseen run):

| tree | driver | sink | Ceff steps |
| --- | --- | --- | --- |
| `clk_tree_13`, 150 um li1 | 0.781 | 0.611 | 54 to 69 |
| `clk_tree_14`, 1.5 mm met1 | 0.321 | 0.260 | 17 to 22 |
| `clk_tree_15`, 1.75 mm met1 | 0.340 | 0.257 | 21 to 29 |
| `clk_tree_16`, 250 um li1 | 0.491 | 0.362 | 66 to 93 |
| `clk_tree_17`, 400 um li1 | 1.618 | 0.234 | 83 to 90 |
| `clk_tree_18`, 3 mm met1 | 0.579 | 0.229 | 39 to 54 |

`clk_tree_17` reads its driver pin 8 % slow at a 0.01 ns rising CLK (146.9 against 135.9 ps) while its sinks hold. Its pi has 19.5 kohm between 7.5 and 38.6 fF, so the three moments of a long li1 line leave little of its distributed start at the pin. The tail regions of `clk_tree_17` and `clk_tree_18` reach 600 to 680 fF, past dlclkp_2's 591 fF extra load, where the durations are extended linearly; `tests/ceff.test` holds that extension to the table within 1 % over its largest loads.


### A settled falling start and the sinks' charge

The H-tree's miss above was mostly the bench's own. CLK fell 3 ns plus five slowest Elmore delays after it rose, 3.1 ns on `clk_tree_32`, while the pin still rose into 235 fF: it stood at 1.5816 V of 1.62 V when CLK fell, so ngspice's falling run began 2.4 % down and reached 50 % 21 ps early (570.1 ps, against 591.0 ps with a 7 or 10 ns hold, one-off decks). The CCS tables start from a settled rail. The rest, 7.7 ps, came from the pi: it took each flop's capacitance just below the threshold (1.31 fF falling), while the driver's Ceffs follow the charge drawn level by level, and a flop's clock pin draws less early in the edge (1.12 fF to the threshold). With each flop replaced by a linear 1.31 fF capacitor ngspice gives 597.4 ps, where the model gives 598.7 ps.

So the bench now holds CLK high until the rising table's 99.9 % time at the net's total capacitance (wire plus each flop's largest charge to the threshold), a decade further down the driver's tail and the wire's settle, and each falling run reads the pin when CLK falls and fails the bench unless it is within 0.1 % of the rail. The driver's pi takes each sink's charge to the threshold at its own slew, and the two-pole and Elmore delays keep the capacitance at the threshold.

One run of the chain bench at hot_low with the code of commit decbbd1, whose hold still ended at the 99.9 % time, on the committed hot_low libraries (the trees that this section names were all read by the runs above before it):

| trees | driver worst | sink worst | invalid | set by |
| --- | --- | --- | --- | --- |
| 20 to 32 | 0.781 | 0.550 | 0 | driver `clk_tree_31` falling at 0.01 ns, 127.0 against 122.3 ps; sink `clk_tree_21` U3:CLK rising at 1.5 ns, 555.8 against 540.5 ps |
| 14 to 18 | 1.597 | 0.366 | 0 | driver `clk_tree_17` falling at 0.01 ns, 132.0 against 122.3 ps |

`clk_tree_32` reads 0.077 falling and 0.020 rising. The lowest pin level when CLK fell was 1.6185 V (`clk_tree_16`), inside the check's 1.61838 V, and the decade of tail added since then gives the check more room. The run took 901 CPU-s of ngspice for trees 20 to 32 and 658 CPU-s for 14 to 18. tt_025C_1v80 has not been run through ngspice with these changes; a model-only check with the rebuilt tt_025C_1v80 library settles `clk_tree_31` in 89 to 100 steps at every slew and edge, where the run of 64c93ea did not settle it. The li1 line `clk_tree_17` is still read slow at both edges, so the chain is not yet a `[[bench]]` of the sign-off.
