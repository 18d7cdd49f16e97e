<!-- XNOR3_1 datasheet: written by thickcell datasheet from the cell source and the build's LEF, GDS, Liberty and yield report; do not edit -->
# XNOR3_1

Three-input exclusive NOR. It is drawn from a 1.8 V source netlist whose devices are retargeted to g5v0d10v5 at 3.3 V.

![XNOR3_1 layout](XNOR3_1.svg)

## Function

`X = !(A ^ B ^ C)`

| A | B | C | X |
|---|---|---|---|
| 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 1 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 0 |

## Size

| width (um) | height (um) | area (um2) | sites | LEF class |
|---|---|---|---|---|
| 14.40 | 4.44 | 63.94 | 30 | CORE |

## Pins

| pin | direction | use | capacitance at tt_025C_3v30 (fF) | capacitance at ss_100C_3v00 (fF) |
|---|---|---|---|---|
| A | input | signal | 6.01 | 5.91 |
| B | input | signal | 6.63 | 6.53 |
| C | input | signal | 6.81 | 6.71 |
| X | output | signal | - | - |
| VDD | inout | power | - | - |
| VSS | inout | ground | - | - |

## Delay and output slew

Each arc is given at its slower output edge, at 0.1 ns input slew, over every side state that the Liberty gives for it. Delays run from 50 % to 50 % of the supply, and slews from 20 % to 80 %.

### tt_025C_3v30

| arc | figure | 2 fF | 7 fF | 20 fF | 45 fF |
|---|---|---|---|---|---|
| A to X | slower edge | rise | rise | rise | rise |
| | delay (ns) | 0.687 | 0.751 | 1.018 | 1.558 |
| | output slew (ns) | 0.268 | 0.417 | 0.808 | 1.582 |
| B to X | slower edge | fall | fall | rise | rise |
| | delay (ns) | 0.664 | 0.726 | 1.005 | 1.545 |
| | output slew (ns) | 0.144 | 0.219 | 0.808 | 1.582 |
| C to X | slower edge | rise | rise | rise | rise |
| | delay (ns) | 0.265 | 0.367 | 0.651 | 1.191 |
| | output slew (ns) | 0.111 | 0.408 | 0.811 | 1.584 |

### ss_100C_3v00

| arc | figure | 2 fF | 7 fF | 20 fF | 45 fF |
|---|---|---|---|---|---|
| A to X | slower edge | rise | rise | rise | rise |
| | delay (ns) | 0.994 | 1.084 | 1.447 | 2.203 |
| | output slew (ns) | 0.384 | 0.592 | 1.139 | 2.224 |
| B to X | slower edge | fall | fall | rise | rise |
| | delay (ns) | 0.956 | 1.047 | 1.425 | 2.181 |
| | output slew (ns) | 0.213 | 0.327 | 1.139 | 2.224 |
| C to X | slower edge | rise | rise | rise | rise |
| | delay (ns) | 0.382 | 0.516 | 0.914 | 1.669 |
| | output slew (ns) | 0.161 | 0.579 | 1.143 | 2.228 |

![XNOR3_1 worst delay against load](XNOR3_1_delay.svg)

## Energy

Rise plus fall internal energy of each arc at 0.1 ns input slew and 20 fF, the mean over the side states that were simulated. This is the energy that one full output cycle draws from the supply, less leakage and less the load's C V2.

| arc | tt_025C_3v30 (pJ) | ss_100C_3v00 (pJ) |
|---|---|---|
| A to X | 0.3117 | 0.2606 |
| B to X | 0.3063 | 0.2563 |
| C to X | 0.1485 | 0.1257 |

## Leakage

| A | B | C | tt_025C_3v30 (nW) | ss_100C_3v00 (nW) |
|---|---|---|---|---|
| 0 | 0 | 0 | 0.1228 | 0.6162 |
| 0 | 0 | 1 | 0.1303 | 0.4914 |
| 0 | 1 | 0 | 0.09965 | 0.4882 |
| 0 | 1 | 1 | 0.09965 | 0.4854 |
| 1 | 0 | 0 | 0.1303 | 0.4918 |
| 1 | 0 | 1 | 0.1303 | 0.489 |
| 1 | 1 | 0 | 0.1127 | 0.3458 |
| 1 | 1 | 1 | 0.1203 | 0.221 |
| mean | | | 0.1182 | 0.4536 |

## At every corner

The worst delay of each arc, over both output edges and every side state, and its rise plus fall internal energy, at 0.1 ns input slew and 20 fF, and the mean leakage, at the 3.3 V corners of the main configuration and the 5 V corners of thickcell5v.

| figure | tt_025C_3v30 | ss_100C_3v00 | tt_025C_5v00 | ss_100C_4v50 | ff_n40C_5v50 |
|---|---|---|---|---|---|
| supply (V) | 3.30 | 3.00 | 5.00 | 4.50 | 5.50 |
| temperature (C) | 25 | 100 | 25 | 100 | -40 |
| A to X worst delay (ns) | 1.018 | 1.447 | 0.686 | 0.939 | 0.518 |
| B to X worst delay (ns) | 1.005 | 1.425 | 0.686 | 0.931 | 0.523 |
| C to X worst delay (ns) | 0.651 | 0.914 | 0.433 | 0.591 | 0.323 |
| A to X energy (pJ) | 0.3117 | 0.2606 | 0.7564 | 0.6122 | 0.9267 |
| B to X energy (pJ) | 0.3063 | 0.2563 | 0.7465 | 0.6037 | 0.9150 |
| C to X energy (pJ) | 0.1485 | 0.1257 | 0.3532 | 0.2857 | 0.4373 |
| mean leakage (nW) | 0.1182 | 0.4536 | 0.2843 | 1.023 | 0.262 |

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

sky130_fd_sc_hd__xnor3_1 is a thin-oxide 1.8 V cell of sky130_fd_sc_hd, given for context only. Its figures are read from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` at tt_025C_1v80, and this cell's at tt_025C_3v30, both at 0.1 ns input slew and 20 fF. The kit's figures between its table points are interpolated linearly in slew and load.

| figure | XNOR3_1 | sky130_fd_sc_hd__xnor3_1 | ratio |
|---|---|---|---|
| area (um2) | 63.94 | 22.52 | 2.84 |
| worst delay (ns) | 1.018 | 0.509 | 2.00 |
| largest input capacitance (fF) | 6.81 | 5.28 | 1.29 |
| costliest rise plus fall internal energy (pJ) | 0.3117 | 0.0910 | 3.43 |
| mean leakage (nW) | 0.1182 | 0.0156 | 7.57 |
| worst arc | A to X, output rise | A to X, output rise | |
| costliest arc | A to X | A to X | |
