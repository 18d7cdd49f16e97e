<!-- MIN3_1 datasheet: written by thickcell datasheet from the cell source and the build's LEF, GDS, Liberty and yield report; do not edit -->
# MIN3_1

Minority of three. It is drawn from a 1.8 V source netlist whose devices are retargeted to g5v0d10v5 at 3.3 V.

![MIN3_1 layout](MIN3_1.svg)

## Function

`Y = !((A&B) | (B&C) | (A&C))`

| A | B | C | Y |
|---|---|---|---|
| 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 1 |
| 0 | 1 | 0 | 1 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 0 |
| 1 | 1 | 1 | 0 |

## Size

| width (um) | height (um) | area (um2) | sites | LEF class |
|---|---|---|---|---|
| 6.24 | 4.44 | 27.71 | 13 | CORE |

## Pins

| pin | direction | use | capacitance at tt_025C_3v30 (fF) | capacitance at ss_100C_3v00 (fF) |
|---|---|---|---|---|
| A | input | signal | 6.61 | 6.51 |
| B | input | signal | 6.77 | 6.65 |
| C | input | signal | 3.50 | 3.44 |
| Y | output | signal | - | - |
| VDD | inout | power | - | - |
| VSS | inout | ground | - | - |

## Delay and output slew

Each arc is given at its slower output edge, at 0.1 ns input slew, over every side state that the Liberty gives for it. Delays run from 50 % to 50 % of the supply, and slews from 20 % to 80 %.

### tt_025C_3v30

| arc | figure | 2 fF | 7 fF | 20 fF | 45 fF |
|---|---|---|---|---|---|
| A to Y | slower edge | rise | rise | rise | rise |
| | delay (ns) | 0.228 | 0.340 | 0.623 | 1.163 |
| | output slew (ns) | 0.211 | 0.366 | 0.768 | 1.542 |
| B to Y | slower edge | rise | rise | rise | rise |
| | delay (ns) | 0.230 | 0.346 | 0.635 | 1.177 |
| | output slew (ns) | 0.211 | 0.366 | 0.769 | 1.542 |
| C to Y | slower edge | rise | rise | rise | rise |
| | delay (ns) | 0.178 | 0.290 | 0.575 | 1.115 |
| | output slew (ns) | 0.210 | 0.366 | 0.768 | 1.541 |

### ss_100C_3v00

| arc | figure | 2 fF | 7 fF | 20 fF | 45 fF |
|---|---|---|---|---|---|
| A to Y | slower edge | rise | rise | rise | rise |
| | delay (ns) | 0.318 | 0.474 | 0.871 | 1.626 |
| | output slew (ns) | 0.298 | 0.515 | 1.080 | 2.165 |
| B to Y | slower edge | rise | rise | rise | rise |
| | delay (ns) | 0.319 | 0.482 | 0.884 | 1.642 |
| | output slew (ns) | 0.298 | 0.516 | 1.080 | 2.165 |
| C to Y | slower edge | rise | rise | rise | rise |
| | delay (ns) | 0.243 | 0.400 | 0.798 | 1.553 |
| | output slew (ns) | 0.302 | 0.521 | 1.084 | 2.167 |

![MIN3_1 worst delay against load](MIN3_1_delay.svg)

## Energy

Rise plus fall internal energy of each arc at 0.1 ns input slew and 20 fF, the mean over the side states that were simulated. This is the energy that one full output cycle draws from the supply, less leakage and less the load's C V2.

| arc | tt_025C_3v30 (pJ) | ss_100C_3v00 (pJ) |
|---|---|---|
| A to Y | 0.0749 | 0.0637 |
| B to Y | 0.0725 | 0.0613 |
| C to Y | 0.0534 | 0.0451 |

## Leakage

| A | B | C | tt_025C_3v30 (nW) | ss_100C_3v00 (nW) |
|---|---|---|---|---|
| 0 | 0 | 0 | 0.02676 | 0.09468 |
| 0 | 0 | 1 | 0.06725 | 0.2971 |
| 0 | 1 | 0 | 0.05943 | 0.2895 |
| 0 | 1 | 1 | 0.02183 | 0.02246 |
| 1 | 0 | 0 | 0.0446 | 0.2995 |
| 1 | 0 | 1 | 0.03765 | 0.03554 |
| 1 | 1 | 0 | 0.04547 | 0.04234 |
| 1 | 1 | 1 | 0.02183 | 0.01983 |
| mean | | | 0.0406 | 0.1376 |

## At every corner

The worst delay of each arc, over both output edges and every side state, and its rise plus fall internal energy, at 0.1 ns input slew and 20 fF, and the mean leakage, at the 3.3 V corners of the main configuration and the 5 V corners of thickcell5v.

| figure | tt_025C_3v30 | ss_100C_3v00 | tt_025C_5v00 | ss_100C_4v50 | ff_n40C_5v50 |
|---|---|---|---|---|---|
| supply (V) | 3.30 | 3.00 | 5.00 | 4.50 | 5.50 |
| temperature (C) | 25 | 100 | 25 | 100 | -40 |
| A to Y worst delay (ns) | 0.623 | 0.871 | 0.415 | 0.565 | 0.310 |
| B to Y worst delay (ns) | 0.635 | 0.884 | 0.428 | 0.577 | 0.325 |
| C to Y worst delay (ns) | 0.575 | 0.798 | 0.389 | 0.522 | 0.297 |
| A to Y energy (pJ) | 0.0749 | 0.0637 | 0.1778 | 0.1473 | 0.2133 |
| B to Y energy (pJ) | 0.0725 | 0.0613 | 0.1728 | 0.1424 | 0.2079 |
| C to Y energy (pJ) | 0.0534 | 0.0451 | 0.1290 | 0.1048 | 0.1589 |
| mean leakage (nW) | 0.0406 | 0.1376 | 0.09669 | 0.304 | 0.09466 |

## Transistors

| model | count | W (um) | L (um) |
|---|---|---|---|
| sky130_fd_pr__nfet_g5v0d10v5 | 5 | 0.64 | 0.5 |
| sky130_fd_pr__pfet_g5v0d10v5 | 5 | 1 | 0.5 |

## Margin and contacts

| margin (um) | contact policy | margin entries | nets with cuts | nets doubled | share |
|---|---|---|---|---|---|
| 0.030 | widen | 0 | 8 | 8 | 100.0 % |

## Beside the kit

sky130_fd_sc_hd__maj3_1 is a thin-oxide 1.8 V cell of sky130_fd_sc_hd, given for context only. Its figures are read from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` at tt_025C_1v80, and this cell's at tt_025C_3v30, both at 0.1 ns input slew and 20 fF. The kit's figures between its table points are interpolated linearly in slew and load. The kit has no minority cell, so MIN3_1 is set beside maj3_1.

| figure | MIN3_1 | sky130_fd_sc_hd__maj3_1 | ratio |
|---|---|---|---|
| area (um2) | 27.71 | 10.01 | 2.77 |
| worst delay (ns) | 0.635 | 0.460 | 1.38 |
| largest input capacitance (fF) | 6.77 | 3.05 | 2.22 |
| costliest rise plus fall internal energy (pJ) | 0.0749 | 0.0290 | 2.58 |
| mean leakage (nW) | 0.0406 | 0.0021 | 19.43 |
| worst arc | B to Y, output rise | C to X, output fall | |
| costliest arc | A to Y | C to X | |
