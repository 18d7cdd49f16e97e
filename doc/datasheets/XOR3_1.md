<!-- XOR3_1 datasheet: written by thickcell datasheet from the cell source and the build's LEF, GDS, Liberty and yield report; do not edit -->
# XOR3_1

Three-input exclusive OR. It is drawn from a 1.8 V source netlist whose devices are retargeted to g5v0d10v5 at 3.3 V.

![XOR3_1 layout](XOR3_1.svg)

## Function

`X = A ^ B ^ C`

| A | B | C | X |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 1 |
| 0 | 1 | 0 | 1 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 0 |
| 1 | 1 | 1 | 1 |

## Size

| width (um) | height (um) | area (um2) | sites | LEF class |
|---|---|---|---|---|
| 14.40 | 4.44 | 63.94 | 30 | CORE |

## Pins

| pin | direction | use | capacitance at tt_025C_3v30 (fF) | capacitance at ss_100C_3v00 (fF) |
|---|---|---|---|---|
| A | input | signal | 6.01 | 5.91 |
| B | input | signal | 6.63 | 6.53 |
| C | input | signal | 6.64 | 6.54 |
| X | output | signal | - | - |
| VDD | inout | power | - | - |
| VSS | inout | ground | - | - |

## Delay and output slew

Each arc is given at its slower output edge, at 0.1 ns input slew, over every side state that the Liberty gives for it. Delays run from 50 % to 50 % of the supply, and slews from 20 % to 80 %.

### tt_025C_3v30

| arc | figure | 2 fF | 7 fF | 20 fF | 45 fF |
|---|---|---|---|---|---|
| A to X | slower edge | rise | rise | rise | rise |
| | delay (ns) | 0.744 | 0.851 | 1.129 | 1.665 |
| | output slew (ns) | 0.196 | 0.353 | 0.760 | 1.537 |
| B to X | slower edge | rise | rise | rise | rise |
| | delay (ns) | 0.704 | 0.810 | 1.089 | 1.624 |
| | output slew (ns) | 0.196 | 0.353 | 0.761 | 1.538 |
| C to X | slower edge | fall | fall | rise | rise |
| | delay (ns) | 0.302 | 0.360 | 0.644 | 1.185 |
| | output slew (ns) | 0.093 | 0.144 | 0.730 | 1.504 |

### ss_100C_3v00

| arc | figure | 2 fF | 7 fF | 20 fF | 45 fF |
|---|---|---|---|---|---|
| A to X | slower edge | rise | rise | rise | rise |
| | delay (ns) | 1.067 | 1.218 | 1.607 | 2.357 |
| | output slew (ns) | 0.283 | 0.502 | 1.073 | 2.162 |
| B to X | slower edge | rise | rise | rise | rise |
| | delay (ns) | 1.009 | 1.159 | 1.549 | 2.299 |
| | output slew (ns) | 0.283 | 0.503 | 1.073 | 2.162 |
| C to X | slower edge | fall | fall | rise | rise |
| | delay (ns) | 0.432 | 0.513 | 0.901 | 1.657 |
| | output slew (ns) | 0.136 | 0.208 | 1.030 | 2.114 |

![XOR3_1 worst delay against load](XOR3_1_delay.svg)

## Energy

Rise plus fall internal energy of each arc at 0.1 ns input slew and 20 fF, the mean over the side states that were simulated. This is the energy that one full output cycle draws from the supply, less leakage and less the load's C V2.

| arc | tt_025C_3v30 (pJ) | ss_100C_3v00 (pJ) |
|---|---|---|
| A to X | 0.3093 | 0.2589 |
| B to X | 0.3043 | 0.2545 |
| C to X | 0.1341 | 0.1138 |

## Leakage

| A | B | C | tt_025C_3v30 (nW) | ss_100C_3v00 (nW) |
|---|---|---|---|---|
| 0 | 0 | 0 | 0.111 | 0.6269 |
| 0 | 0 | 1 | 0.111 | 0.6258 |
| 0 | 1 | 0 | 0.1417 | 0.6287 |
| 0 | 1 | 1 | 0.101 | 0.3548 |
| 1 | 0 | 0 | 0.1723 | 0.6323 |
| 1 | 0 | 1 | 0.1316 | 0.3584 |
| 1 | 1 | 0 | 0.101 | 0.3565 |
| 1 | 1 | 1 | 0.101 | 0.3554 |
| mean | | | 0.1213 | 0.4924 |

## At every corner

The worst delay of each arc, over both output edges and every side state, and its rise plus fall internal energy, at 0.1 ns input slew and 20 fF, and the mean leakage, at the 3.3 V corners of the main configuration and the 5 V corners of thickcell5v.

| figure | tt_025C_3v30 | ss_100C_3v00 | tt_025C_5v00 | ss_100C_4v50 | ff_n40C_5v50 |
|---|---|---|---|---|---|
| supply (V) | 3.30 | 3.00 | 5.00 | 4.50 | 5.50 |
| temperature (C) | 25 | 100 | 25 | 100 | -40 |
| A to X worst delay (ns) | 1.129 | 1.607 | 0.768 | 1.051 | 0.580 |
| B to X worst delay (ns) | 1.089 | 1.549 | 0.739 | 1.011 | 0.558 |
| C to X worst delay (ns) | 0.644 | 0.901 | 0.440 | 0.596 | 0.333 |
| A to X energy (pJ) | 0.3093 | 0.2589 | 0.7539 | 0.6103 | 0.9239 |
| B to X energy (pJ) | 0.3043 | 0.2545 | 0.7442 | 0.6018 | 0.9114 |
| C to X energy (pJ) | 0.1341 | 0.1138 | 0.3235 | 0.2621 | 0.4015 |
| mean leakage (nW) | 0.1213 | 0.4924 | 0.2935 | 1.121 | 0.2595 |

## Transistors

| model | count | W (um) | L (um) |
|---|---|---|---|
| sky130_fd_pr__nfet_g5v0d10v5 | 10 | 0.64 | 0.5 |
| sky130_fd_pr__pfet_g5v0d10v5 | 10 | 1 | 0.5 |

## Margin and contacts

| margin (um) | contact policy | margin entries | nets with cuts | nets doubled | share |
|---|---|---|---|---|---|
| 0.030 | widen | 0 | 11 | 11 | 100.0 % |

## Beside the kit

sky130_fd_sc_hd__xor3_1 is a thin-oxide 1.8 V cell of sky130_fd_sc_hd, given for context only. Its figures are read from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` at tt_025C_1v80, and this cell's at tt_025C_3v30, both at 0.1 ns input slew and 20 fF. The kit's figures between its table points are interpolated linearly in slew and load.

| figure | XOR3_1 | sky130_fd_sc_hd__xor3_1 | ratio |
|---|---|---|---|
| area (um2) | 63.94 | 23.77 | 2.69 |
| worst delay (ns) | 1.129 | 0.521 | 2.17 |
| largest input capacitance (fF) | 6.64 | 5.28 | 1.26 |
| costliest rise plus fall internal energy (pJ) | 0.3093 | 0.0932 | 3.32 |
| mean leakage (nW) | 0.1213 | 0.0152 | 7.97 |
| worst arc | A to X, output rise | A to X, output rise | |
| costliest arc | A to X | A to X | |
