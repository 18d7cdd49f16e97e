<!-- INV_4 datasheet: written by thickcell datasheet from the cell source and the build's LEF, GDS, Liberty and yield report; do not edit -->
# INV_4

Inverter, four fingers a side. It is drawn from a 1.8 V source netlist whose devices are retargeted to g5v0d10v5 at 3.3 V.

![INV_4 layout](INV_4.svg)

## Function

`Y = !A`

| A | Y |
|---|---|
| 0 | 1 |
| 1 | 0 |

## Size

| width (um) | height (um) | area (um2) | sites | LEF class |
|---|---|---|---|---|
| 4.32 | 4.44 | 19.18 | 9 | CORE |

## Pins

| pin | direction | use | capacitance at tt_025C_3v30 (fF) | capacitance at ss_100C_3v00 (fF) |
|---|---|---|---|---|
| A | input | signal | 14.86 | 14.57 |
| Y | output | signal | - | - |
| VDD | inout | power | - | - |
| VSS | inout | ground | - | - |

## Delay and output slew

Each arc is given at its slower output edge, at 0.1 ns input slew, over every side state that the Liberty gives for it. Delays run from 50 % to 50 % of the supply, and slews from 20 % to 80 %.

### tt_025C_3v30

| arc | figure | 2 fF | 7 fF | 20 fF | 45 fF |
|---|---|---|---|---|---|
| A to Y | slower edge | rise | rise | rise | rise |
| | delay (ns) | 0.067 | 0.083 | 0.116 | 0.179 |
| | output slew (ns) | 0.047 | 0.060 | 0.099 | 0.187 |

### ss_100C_3v00

| arc | figure | 2 fF | 7 fF | 20 fF | 45 fF |
|---|---|---|---|---|---|
| A to Y | slower edge | rise | rise | rise | rise |
| | delay (ns) | 0.084 | 0.101 | 0.146 | 0.232 |
| | output slew (ns) | 0.055 | 0.075 | 0.134 | 0.257 |

![INV_4 worst delay against load](INV_4_delay.svg)

## Energy

Rise plus fall internal energy of each arc at 0.1 ns input slew and 20 fF, the mean over the side states that were simulated. This is the energy that one full output cycle draws from the supply, less leakage and less the load's C V2.

| arc | tt_025C_3v30 (pJ) | ss_100C_3v00 (pJ) |
|---|---|---|
| A to Y | 0.1107 | 0.0934 |

## Leakage

| A | tt_025C_3v30 (nW) | ss_100C_3v00 (nW) |
|---|---|---|
| 0 | 0.09069 | 0.6551 |
| 1 | 0.04365 | 0.0446 |
| mean | 0.06717 | 0.3499 |

## At every corner

The worst delay of each arc, over both output edges and every side state, and its rise plus fall internal energy, at 0.1 ns input slew and 20 fF, and the mean leakage, at the 3.3 V corners of the main configuration and the 5 V corners of thickcell5v.

| figure | tt_025C_3v30 | ss_100C_3v00 | tt_025C_5v00 | ss_100C_4v50 | ff_n40C_5v50 |
|---|---|---|---|---|---|
| supply (V) | 3.30 | 3.00 | 5.00 | 4.50 | 5.50 |
| temperature (C) | 25 | 100 | 25 | 100 | -40 |
| A to Y worst delay (ns) | 0.116 | 0.146 | 0.088 | 0.105 | 0.076 |
| A to Y energy (pJ) | 0.1107 | 0.0934 | 0.3280 | 0.2345 | 0.4874 |
| mean leakage (nW) | 0.06717 | 0.3499 | 0.1633 | 0.8003 | 0.133 |

## Transistors

| model | count | W (um) | L (um) |
|---|---|---|---|
| sky130_fd_pr__nfet_g5v0d10v5 | 4 | 0.74 | 0.5 |
| sky130_fd_pr__pfet_g5v0d10v5 | 4 | 1.12 | 0.5 |

## Margin and contacts

| margin (um) | contact policy | margin entries | nets with cuts | nets doubled | share |
|---|---|---|---|---|---|
| 0.030 | widen | 0 | 4 | 4 | 100.0 % |
