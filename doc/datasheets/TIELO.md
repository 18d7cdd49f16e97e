<!-- TIELO datasheet: written by thickcell datasheet from the cell source and the build's LEF, GDS, Liberty and yield report; do not edit -->
# TIELO

Tie to VSS. It is drawn from a 1.8 V source netlist whose devices are retargeted to g5v0d10v5 at 3.3 V.

![TIELO layout](TIELO.svg)

## Function

`LO = 0`

## Size

| width (um) | height (um) | area (um2) | sites | LEF class |
|---|---|---|---|---|
| 1.44 | 4.44 | 6.39 | 3 | CORE TIELOW |

## Pins

| pin | direction | use | capacitance at tt_025C_3v30 (fF) | capacitance at ss_100C_3v00 (fF) |
|---|---|---|---|---|
| LO | output | signal | - | - |
| VDD | inout | power | - | - |
| VSS | inout | ground | - | - |

## Level and drive

| output | level | resistance to its rail at tt_025C_3v30 (kohm) | resistance to its rail at ss_100C_3v00 (kohm) |
|---|---|---|---|
| LO | 0 (VSS) | 3.03 | 4.55 |

## Leakage

| corner | leakage (nW) |
|---|---|
| tt_025C_3v30 | 0 |
| ss_100C_3v00 | 0 |

A leakage of 0 is a supply current at rest under 1 fA, below what an operating point resolves, which the characteriser writes as zero.

## At every corner

The resistance of each output to its rail and the mean leakage, at the 3.3 V corners of the main configuration and the 5 V corners of thickcell5v.

| figure | tt_025C_3v30 | ss_100C_3v00 | tt_025C_5v00 | ss_100C_4v50 | ff_n40C_5v50 |
|---|---|---|---|---|---|
| supply (V) | 3.30 | 3.00 | 5.00 | 4.50 | 5.50 |
| temperature (C) | 25 | 100 | 25 | 100 | -40 |
| LO resistance to its rail (kohm) | 3.03 | 4.55 | 2.39 | 3.39 | 1.80 |
| mean leakage (nW) | 0 | 0 | 0 | 0 | 0 |

A leakage of 0 is a supply current at rest under 1 fA, below what an operating point resolves, which the characteriser writes as zero.

## Transistors

| model | count | W (um) | L (um) |
|---|---|---|---|
| sky130_fd_pr__nfet_g5v0d10v5 | 1 | 0.74 | 0.5 |
| sky130_fd_pr__pfet_g5v0d10v5 | 1 | 1.12 | 0.5 |

## Margin and contacts

| margin (um) | contact policy | margin entries | nets with cuts | nets doubled | share |
|---|---|---|---|---|---|
| 0.030 | widen | 0 | 4 | 4 | 100.0 % |
