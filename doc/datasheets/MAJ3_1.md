<!-- MAJ3_1 datasheet: written by thickcell datasheet from the cell source and the build's LEF, GDS, Liberty and yield report; do not edit -->
# MAJ3_1

Majority of three. It is drawn from a 1.8 V source netlist whose devices are retargeted to g5v0d10v5 at 3.3 V.

![MAJ3_1 layout](MAJ3_1.svg)

## Function

`X = (A&B) | (B&C) | (A&C)`

| A | B | C | X |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 1 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 |

## Size

| width (um) | height (um) | area (um2) | sites | LEF class |
|---|---|---|---|---|
| 7.68 | 4.44 | 34.10 | 16 | CORE |

## Pins

| pin | direction | use | capacitance at tt_025C_3v30 (fF) | capacitance at ss_100C_3v00 (fF) |
|---|---|---|---|---|
| A | input | signal | 6.92 | 6.82 |
| B | input | signal | 6.74 | 6.62 |
| C | input | signal | 3.53 | 3.47 |
| X | output | signal | - | - |
| VDD | inout | power | - | - |
| VSS | inout | ground | - | - |

## Delay and output slew

Each arc is given at its slower output edge, at 0.1 ns input slew, over every side state that the Liberty gives for it. Delays run from 50 % to 50 % of the supply, and slews from 20 % to 80 %.

### tt_025C_3v30

| arc | figure | 2 fF | 7 fF | 20 fF | 45 fF |
|---|---|---|---|---|---|
| A to X | slower edge | fall | fall | fall | rise |
| | delay (ns) | 0.357 | 0.415 | 0.526 | 0.713 |
| | output slew (ns) | 0.086 | 0.131 | 0.234 | 0.679 |
| B to X | slower edge | fall | fall | fall | rise |
| | delay (ns) | 0.356 | 0.414 | 0.525 | 0.724 |
| | output slew (ns) | 0.087 | 0.135 | 0.245 | 0.679 |
| C to X | slower edge | fall | fall | fall | rise |
| | delay (ns) | 0.299 | 0.356 | 0.467 | 0.687 |
| | output slew (ns) | 0.087 | 0.138 | 0.247 | 0.677 |

### ss_100C_3v00

| arc | figure | 2 fF | 7 fF | 20 fF | 45 fF |
|---|---|---|---|---|---|
| A to X | slower edge | fall | fall | fall | rise |
| | delay (ns) | 0.512 | 0.592 | 0.746 | 1.003 |
| | output slew (ns) | 0.123 | 0.186 | 0.332 | 0.933 |
| B to X | slower edge | fall | fall | fall | rise |
| | delay (ns) | 0.507 | 0.587 | 0.742 | 1.011 |
| | output slew (ns) | 0.123 | 0.194 | 0.350 | 0.934 |
| C to X | slower edge | fall | fall | fall | rise |
| | delay (ns) | 0.424 | 0.502 | 0.656 | 0.955 |
| | output slew (ns) | 0.127 | 0.199 | 0.353 | 0.931 |

![MAJ3_1 worst delay against load](MAJ3_1_delay.svg)

## Energy

Rise plus fall internal energy of each arc at 0.1 ns input slew and 20 fF, the mean over the side states that were simulated. This is the energy that one full output cycle draws from the supply, less leakage and less the load's C V2.

| arc | tt_025C_3v30 (pJ) | ss_100C_3v00 (pJ) |
|---|---|---|
| A to X | 0.1575 | 0.1331 |
| B to X | 0.1510 | 0.1277 |
| C to X | 0.1323 | 0.1112 |

## Leakage

| A | B | C | tt_025C_3v30 (nW) | ss_100C_3v00 (nW) |
|---|---|---|---|---|
| 0 | 0 | 0 | 0.03767 | 0.1073 |
| 0 | 0 | 1 | 0.07816 | 0.31 |
| 0 | 1 | 0 | 0.07035 | 0.3018 |
| 0 | 1 | 1 | 0.0445 | 0.1877 |
| 1 | 0 | 0 | 0.05552 | 0.3118 |
| 1 | 0 | 1 | 0.06033 | 0.2008 |
| 1 | 1 | 0 | 0.06814 | 0.2077 |
| 1 | 1 | 1 | 0.0445 | 0.1851 |
| mean | | | 0.0574 | 0.2265 |

## At every corner

The worst delay of each arc, over both output edges and every side state, and its rise plus fall internal energy, at 0.1 ns input slew and 20 fF, and the mean leakage, at the 3.3 V corners of the main configuration and the 5 V corners of thickcell5v.

| figure | tt_025C_3v30 | ss_100C_3v00 | tt_025C_5v00 | ss_100C_4v50 | ff_n40C_5v50 |
|---|---|---|---|---|---|
| supply (V) | 3.30 | 3.00 | 5.00 | 4.50 | 5.50 |
| temperature (C) | 25 | 100 | 25 | 100 | -40 |
| A to X worst delay (ns) | 0.526 | 0.746 | 0.368 | 0.500 | 0.282 |
| B to X worst delay (ns) | 0.525 | 0.742 | 0.374 | 0.503 | 0.292 |
| C to X worst delay (ns) | 0.467 | 0.656 | 0.336 | 0.448 | 0.265 |
| A to X energy (pJ) | 0.1575 | 0.1331 | 0.3856 | 0.3148 | 0.4719 |
| B to X energy (pJ) | 0.1510 | 0.1277 | 0.3726 | 0.3031 | 0.4576 |
| C to X energy (pJ) | 0.1323 | 0.1112 | 0.3318 | 0.2665 | 0.4135 |
| mean leakage (nW) | 0.0574 | 0.2265 | 0.1375 | 0.5062 | 0.1279 |

## Transistors

| model | count | W (um) | L (um) |
|---|---|---|---|
| sky130_fd_pr__nfet_g5v0d10v5 | 6 | 0.64 to 0.74 | 0.5 |
| sky130_fd_pr__pfet_g5v0d10v5 | 6 | 1 to 1.12 | 0.5 |

## Margin and contacts

| margin (um) | contact policy | margin entries | nets with cuts | nets doubled | share |
|---|---|---|---|---|---|
| 0.030 | widen | 0 | 9 | 9 | 100.0 % |

## Beside the kit

sky130_fd_sc_hd__maj3_1 is a thin-oxide 1.8 V cell of sky130_fd_sc_hd, given for context only. Its figures are read from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` at tt_025C_1v80, and this cell's at tt_025C_3v30, both at 0.1 ns input slew and 20 fF. The kit's figures between its table points are interpolated linearly in slew and load.

| figure | MAJ3_1 | sky130_fd_sc_hd__maj3_1 | ratio |
|---|---|---|---|
| area (um2) | 34.10 | 10.01 | 3.41 |
| worst delay (ns) | 0.526 | 0.460 | 1.14 |
| largest input capacitance (fF) | 6.92 | 3.05 | 2.27 |
| costliest rise plus fall internal energy (pJ) | 0.1575 | 0.0290 | 5.44 |
| mean leakage (nW) | 0.0574 | 0.0021 | 27.46 |
| worst arc | A to X, output fall | C to X, output fall | |
| costliest arc | A to X | C to X | |
