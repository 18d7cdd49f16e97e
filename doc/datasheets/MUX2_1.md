<!-- MUX2_1 datasheet: written by thickcell datasheet from the cell source and the build's LEF, GDS, Liberty and yield report; do not edit -->
# MUX2_1

Two-input multiplexer. It is drawn from a 1.8 V source netlist whose devices are retargeted to g5v0d10v5 at 3.3 V.

![MUX2_1 layout](MUX2_1.svg)

## Function

`X = (A0 & !S) | (A1 & S)`

| A0 | A1 | S | X |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 |

## Size

| width (um) | height (um) | area (um2) | sites | LEF class |
|---|---|---|---|---|
| 8.16 | 4.44 | 36.23 | 17 | CORE |

## Pins

| pin | direction | use | capacitance at tt_025C_3v30 (fF) | capacitance at ss_100C_3v00 (fF) |
|---|---|---|---|---|
| A0 | input | signal | 3.33 | 3.27 |
| A1 | input | signal | 3.40 | 3.34 |
| S | input | signal | 6.91 | 6.79 |
| X | output | signal | - | - |
| VDD | inout | power | - | - |
| VSS | inout | ground | - | - |

## Delay and output slew

Each arc is given at its slower output edge, at 0.1 ns input slew, over every side state that the Liberty gives for it. Delays run from 50 % to 50 % of the supply, and slews from 20 % to 80 %.

### tt_025C_3v30

| arc | figure | 2 fF | 7 fF | 20 fF | 45 fF |
|---|---|---|---|---|---|
| A0 to X | slower edge | fall | fall | fall | rise |
| | delay (ns) | 0.370 | 0.427 | 0.539 | 0.744 |
| | output slew (ns) | 0.087 | 0.132 | 0.238 | 0.685 |
| A1 to X | slower edge | fall | fall | fall | rise |
| | delay (ns) | 0.309 | 0.366 | 0.478 | 0.688 |
| | output slew (ns) | 0.087 | 0.133 | 0.238 | 0.682 |
| S to X | slower edge | fall | fall | fall | rise |
| | delay (ns) | 0.425 | 0.481 | 0.594 | 0.840 |
| | output slew (ns) | 0.087 | 0.133 | 0.238 | 0.683 |

### ss_100C_3v00

| arc | figure | 2 fF | 7 fF | 20 fF | 45 fF |
|---|---|---|---|---|---|
| A0 to X | slower edge | fall | fall | fall | rise |
| | delay (ns) | 0.526 | 0.604 | 0.759 | 1.041 |
| | output slew (ns) | 0.124 | 0.189 | 0.338 | 0.943 |
| A1 to X | slower edge | fall | fall | fall | rise |
| | delay (ns) | 0.436 | 0.515 | 0.670 | 0.956 |
| | output slew (ns) | 0.125 | 0.189 | 0.338 | 0.938 |
| S to X | slower edge | fall | fall | fall | rise |
| | delay (ns) | 0.606 | 0.685 | 0.840 | 1.170 |
| | output slew (ns) | 0.125 | 0.189 | 0.338 | 0.940 |

![MUX2_1 worst delay against load](MUX2_1_delay.svg)

## Energy

Rise plus fall internal energy of each arc at 0.1 ns input slew and 20 fF, the mean over the side states that were simulated. This is the energy that one full output cycle draws from the supply, less leakage and less the load's C V2.

| arc | tt_025C_3v30 (pJ) | ss_100C_3v00 (pJ) |
|---|---|---|
| A0 to X | 0.1693 | 0.1425 |
| A1 to X | 0.1322 | 0.1106 |
| S to X | 0.2485 | 0.2073 |

## Leakage

| A0 | A1 | S | tt_025C_3v30 (nW) | ss_100C_3v00 (nW) |
|---|---|---|---|---|
| 0 | 0 | 0 | 0.06869 | 0.3617 |
| 0 | 0 | 1 | 0.05693 | 0.2092 |
| 0 | 1 | 0 | 0.09302 | 0.4638 |
| 0 | 1 | 1 | 0.05542 | 0.2001 |
| 1 | 0 | 0 | 0.09882 | 0.3791 |
| 1 | 0 | 1 | 0.08126 | 0.3113 |
| 1 | 1 | 0 | 0.09855 | 0.3787 |
| 1 | 1 | 1 | 0.05542 | 0.2001 |
| mean | | | 0.07601 | 0.313 |

## At every corner

The worst delay of each arc, over both output edges and every side state, and its rise plus fall internal energy, at 0.1 ns input slew and 20 fF, and the mean leakage, at the 3.3 V corners of the main configuration and the 5 V corners of thickcell5v.

| figure | tt_025C_3v30 | ss_100C_3v00 | tt_025C_5v00 | ss_100C_4v50 | ff_n40C_5v50 |
|---|---|---|---|---|---|
| supply (V) | 3.30 | 3.00 | 5.00 | 4.50 | 5.50 |
| temperature (C) | 25 | 100 | 25 | 100 | -40 |
| A0 to X worst delay (ns) | 0.539 | 0.759 | 0.379 | 0.513 | 0.291 |
| A1 to X worst delay (ns) | 0.478 | 0.670 | 0.345 | 0.458 | 0.272 |
| S to X worst delay (ns) | 0.594 | 0.840 | 0.426 | 0.572 | 0.334 |
| A0 to X energy (pJ) | 0.1693 | 0.1425 | 0.4182 | 0.3397 | 0.5139 |
| A1 to X energy (pJ) | 0.1322 | 0.1106 | 0.3263 | 0.2613 | 0.4084 |
| S to X energy (pJ) | 0.2485 | 0.2073 | 0.6246 | 0.4980 | 0.7891 |
| mean leakage (nW) | 0.07601 | 0.313 | 0.1832 | 0.7091 | 0.1663 |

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

sky130_fd_sc_hd__mux2_1 is a thin-oxide 1.8 V cell of sky130_fd_sc_hd, given for context only. Its figures are read from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` at tt_025C_1v80, and this cell's at tt_025C_3v30, both at 0.1 ns input slew and 20 fF. The kit's figures between its table points are interpolated linearly in slew and load.

| figure | MUX2_1 | sky130_fd_sc_hd__mux2_1 | ratio |
|---|---|---|---|
| area (um2) | 36.23 | 11.26 | 3.22 |
| worst delay (ns) | 0.594 | 0.419 | 1.42 |
| largest input capacitance (fF) | 6.91 | 3.40 | 2.03 |
| costliest rise plus fall internal energy (pJ) | 0.2485 | 0.0235 | 10.57 |
| mean leakage (nW) | 0.0760 | 0.0040 | 18.87 |
| worst arc | S to X, output fall | S to X, output fall | |
| costliest arc | S to X | S to X | |
