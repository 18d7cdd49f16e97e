<!-- INV_1 datasheet: written by thickcell datasheet from the cell source and the build's LEF, GDS, Liberty and yield report; do not edit -->
# INV_1

Inverter. It is drawn from a 1.8 V source netlist whose devices are retargeted to g5v0d10v5 at 3.3 V.

![INV_1 layout](INV_1.svg)

## Function

`Y = !A`

| A | Y |
|---|---|
| 0 | 1 |
| 1 | 0 |

## Size

| width (um) | height (um) | area (um2) | sites | LEF class |
|---|---|---|---|---|
| 1.44 | 4.44 | 6.39 | 3 | CORE |

## Pins

| pin | direction | use | capacitance at tt_025C_3v30 (fF) | capacitance at ss_100C_3v00 (fF) |
|---|---|---|---|---|
| A | input | signal | 3.74 | 3.67 |
| Y | output | signal | - | - |
| VDD | inout | power | - | - |
| VSS | inout | ground | - | - |

## Delay and output slew

Each arc is given at its slower output edge, at 0.1 ns input slew, over every side state that the Liberty gives for it. Delays run from 50 % to 50 % of the supply, and slews from 20 % to 80 %.

### tt_025C_3v30

| arc | figure | 2 fF | 7 fF | 20 fF | 45 fF |
|---|---|---|---|---|---|
| A to Y | slower edge | rise | rise | rise | rise |
| | delay (ns) | 0.083 | 0.133 | 0.264 | 0.513 |
| | output slew (ns) | 0.060 | 0.123 | 0.309 | 0.666 |

### ss_100C_3v00

| arc | figure | 2 fF | 7 fF | 20 fF | 45 fF |
|---|---|---|---|---|---|
| A to Y | slower edge | rise | rise | rise | rise |
| | delay (ns) | 0.101 | 0.170 | 0.347 | 0.684 |
| | output slew (ns) | 0.075 | 0.170 | 0.424 | 0.912 |

![INV_1 worst delay against load](INV_1_delay.svg)

## Energy

Rise plus fall internal energy of each arc at 0.1 ns input slew and 20 fF, the mean over the side states that were simulated. This is the energy that one full output cycle draws from the supply, less leakage and less the load's C V2.

| arc | tt_025C_3v30 (pJ) | ss_100C_3v00 (pJ) |
|---|---|---|
| A to Y | 0.0277 | 0.0237 |

## Leakage

| A | tt_025C_3v30 (nW) | ss_100C_3v00 (nW) |
|---|---|---|
| 0 | 0.02267 | 0.1639 |
| 1 | 0.01091 | 0.01118 |
| mean | 0.01679 | 0.08753 |

## At every corner

The worst delay of each arc, over both output edges and every side state, and its rise plus fall internal energy, at 0.1 ns input slew and 20 fF, and the mean leakage, at the 3.3 V corners of the main configuration and the 5 V corners of thickcell5v.

| figure | tt_025C_3v30 | ss_100C_3v00 | tt_025C_5v00 | ss_100C_4v50 | ff_n40C_5v50 |
|---|---|---|---|---|---|
| supply (V) | 3.30 | 3.00 | 5.00 | 4.50 | 5.50 |
| temperature (C) | 25 | 100 | 25 | 100 | -40 |
| A to Y worst delay (ns) | 0.264 | 0.347 | 0.189 | 0.239 | 0.155 |
| A to Y energy (pJ) | 0.0277 | 0.0237 | 0.0719 | 0.0554 | 0.0989 |
| mean leakage (nW) | 0.01679 | 0.08753 | 0.04083 | 0.2002 | 0.03324 |

## Transistors

| model | count | W (um) | L (um) |
|---|---|---|---|
| sky130_fd_pr__nfet_g5v0d10v5 | 1 | 0.74 | 0.5 |
| sky130_fd_pr__pfet_g5v0d10v5 | 1 | 1.12 | 0.5 |

## Margin and contacts

| margin (um) | contact policy | margin entries | nets with cuts | nets doubled | share |
|---|---|---|---|---|---|
| 0.030 | widen | 0 | 4 | 4 | 100.0 % |
