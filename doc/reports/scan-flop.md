# The scan flop's CLK to Q

sdfxtp_1 is the first of the four further cells, and so far only its CLK to Q arc is built. It captures D with SCE low and SCD with SCE high, and each way is simulated with the unselected input at either level, so the arc has four side states in one delay session, and the slowest is written. The flop has no reset, so a first clock edge with the selected input low sets Q before the measured edges. `doc/testbenches.md` gives the edge order.

## Sessions

The figures come from `make sample` of commit c72d8ce, with every other table of the sample taken from the cache of a clean CI run, so the two corners' sdfxtp_1 sessions ran side by side and alone.

| corner | runs | passes | levels, grid | CPU (s) | wall (s) |
| --- | --- | --- | --- | --- | --- |
| hot_low | 133 | 1 | 1, 7 x 7 | 631 | 631 |
| tt_025C_1v80 | 133 | 1 | 1, 7 x 7 | 674 | 676 |

A run of the four lanes costs 4.7 to 5.1 s, or 1.2 to 1.3 s a lane. The kit's 7 by 7 grid passed its one-third check points at the first level at both corners.

## Sign-off

`signoff run signoff/ancor.toml` on that sample ended SIGNOFF PASS in 13 min 32 s. All 90 `arcs` items passed, and `logic` passed for all three cells at both corners. The items of sdfxtp_1 at hot_low were:

| item | table | ngspice |
| --- | --- | --- |
| delay CLK-Q rise, 23.05 ps and 23.68 fF | 391.7 ps | 391.6 to 391.8 ps |
| slew CLK-Q rise, same point | 272.5 ps | 273.1 to 273.7 ps |
| delay CLK-Q fall, 53.13 ps and 9.027 fF | 242.1 ps | 242.1 to 242.2 ps |
| delay CLK-Q rise between points, 466.5 ps and 0.9058 fF | 306.2 ps | 309.8 to 309.9 ps |
| capacitance of CLK, D, SCD, SCE | 1.357, 1.357, 1.305, 2.325 fF | 1.356 to 1.357, 1.356, 1.184 to 1.321, 2.181 to 2.561 fF |

The ngspice ranges span the side states. The full libraries with sdfxtp_1 (`make lib` and `make lib-reference` of the same commit, every table from the cache) were signed off with `signoff run signoff/ancor-full.toml`, which ended SIGNOFF PASS in 17 min 10 s with all 101 `arcs` items passed and the constraint bench's figures unchanged from the full run of the constraints report. The hot_low files are committed under `liberty/hot_low/`. The median error against the kit's tables at tt_025C_1v80, with sdfxtp_1 now among the cells, was 17.0 %, against the 25 % bound for plain netlists.

## The planted fault

`tests/faults/sdfxtp_q_inverter_length.patch` doubles the length of the two transistors of sdfxtp_1's Q output inverter in the netlist step. Its `[[fault]]` build is `make sample`, which characterises again only sdfxtp_1's CLK to Q at both corners, because only that arc's netlist changed, and takes the rest from the cache. In the run above it took 708 s and was caught by `arcs:sky130_fd_sc_hd__sdfxtp_1/hot_low/slew/CLK-Q/rise`: the table gave 563.3 ps where ngspice on the kit's netlist gave 273.7 ps (+105.8 %, allowed 13.7 ps).

## Time

The session adds about 11 minutes of one core a corner to the CI sample, and the fault's rebuild about 12 minutes of wall time to `signoff run`. The constraints of sdfxtp_1 and the other three cells are not built, and stand on `signoff/pending`.
