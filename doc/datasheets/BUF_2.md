<!-- BUF_2 datasheet: written by thickcell datasheet from the cell source and the build's LEF, GDS, Liberty and yield report; do not edit -->
# BUF_2

Buffer. It is drawn from a 1.8 V source netlist whose devices are retargeted to g5v0d10v5 at 3.3 V.

![BUF_2 layout](BUF_2.svg)

## Function

`X = A`

| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

## Size

| width (um) | height (um) | area (um2) | sites | LEF class |
|---|---|---|---|---|
| 4.32 | 4.44 | 19.18 | 9 | CORE |

## Pins

| pin | direction | use | capacitance at tt_025C_3v30 (fF) | capacitance at ss_100C_3v00 (fF) |
|---|---|---|---|---|
| A | input | signal | 4.59 | 4.50 |
| X | output | signal | - | - |
| VDD | inout | power | - | - |
| VSS | inout | ground | - | - |

## Delay and output slew

Each arc is given at its slower output edge, at 0.1 ns input slew, over every side state that the Liberty gives for it. Delays run from 50 % to 50 % of the supply, and slews from 20 % to 80 %.

### tt_025C_3v30

| arc | figure | 2 fF | 7 fF | 20 fF | 45 fF |
|---|---|---|---|---|---|
| A to X | slower edge | fall | fall | fall | rise |
| | delay (ns) | 0.169 | 0.196 | 0.248 | 0.367 |
| | output slew (ns) | 0.041 | 0.063 | 0.115 | 0.345 |

### ss_100C_3v00

| arc | figure | 2 fF | 7 fF | 20 fF | 45 fF |
|---|---|---|---|---|---|
| A to X | slower edge | fall | fall | fall | rise |
| | delay (ns) | 0.223 | 0.260 | 0.332 | 0.495 |
| | output slew (ns) | 0.058 | 0.088 | 0.162 | 0.473 |

![BUF_2 worst delay against load](BUF_2_delay.svg)

## Energy

Rise plus fall internal energy of each arc at 0.1 ns input slew and 20 fF, the mean over the side states that were simulated. This is the energy that one full output cycle draws from the supply, less leakage and less the load's C V2.

| arc | tt_025C_3v30 (pJ) | ss_100C_3v00 (pJ) |
|---|---|---|
| A to X | 0.1641 | 0.1373 |

## Leakage

| A | tt_025C_3v30 (nW) | ss_100C_3v00 (nW) |
|---|---|---|
| 0 | 0.04507 | 0.2052 |
| 1 | 0.05625 | 0.338 |
| mean | 0.05066 | 0.2716 |

## At every corner

The worst delay of each arc, over both output edges and every side state, and its rise plus fall internal energy, at 0.1 ns input slew and 20 fF, and the mean leakage, at the 3.3 V corners of the main configuration and the 5 V corners of thickcell5v.

| figure | tt_025C_3v30 | ss_100C_3v00 | tt_025C_5v00 | ss_100C_4v50 | ff_n40C_5v50 |
|---|---|---|---|---|---|
| supply (V) | 3.30 | 3.00 | 5.00 | 4.50 | 5.50 |
| temperature (C) | 25 | 100 | 25 | 100 | -40 |
| A to X worst delay (ns) | 0.248 | 0.332 | 0.187 | 0.237 | 0.154 |
| A to X energy (pJ) | 0.1641 | 0.1373 | 0.4214 | 0.3259 | 0.5480 |
| mean leakage (nW) | 0.05066 | 0.2716 | 0.1233 | 0.6209 | 0.1005 |

## Transistors

| model | count | W (um) | L (um) |
|---|---|---|---|
| sky130_fd_pr__nfet_g5v0d10v5 | 3 | 0.74 to 0.89 | 0.5 |
| sky130_fd_pr__pfet_g5v0d10v5 | 3 | 1.12 to 1.34 | 0.5 |

## Margin and contacts

| margin (um) | contact policy | margin entries | nets with cuts | nets doubled | share |
|---|---|---|---|---|---|
| 0.030 | widen | 0 | 5 | 5 | 100.0 % |
