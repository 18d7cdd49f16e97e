<!-- library datasheet index: written by thickcell datasheet from the cell source and the build's LEF, GDS, Liberty and yield report; do not edit -->
# thickcell datasheets

Worst delays are at 0.1 ns input slew and 20 fF.

| cell | function | area (um2) | worst delay at tt_025C_3v30 (ns) | worst delay at ss_100C_3v00 (ns) | worst delay at tt_025C_5v00 (ns) | worst delay at ss_100C_4v50 (ns) | worst delay at ff_n40C_5v50 (ns) | datasheet |
|---|---|---|---|---|---|---|---|---|
| BUF_2 | `X = A` | 19.18 | 0.248 | 0.332 | 0.187 | 0.237 | 0.154 | [BUF_2.md](BUF_2.md) |
| FILL_1 | the rails and wells across a gap in a row | 2.13 | - | - | - | - | - | [FILL_1.md](FILL_1.md) |
| FILL_4 | the rails and wells across a gap in a row | 8.52 | - | - | - | - | - | [FILL_4.md](FILL_4.md) |
| INV_1 | `Y = !A` | 6.39 | 0.264 | 0.347 | 0.189 | 0.239 | 0.155 | [INV_1.md](INV_1.md) |
| INV_4 | `Y = !A` | 19.18 | 0.116 | 0.146 | 0.088 | 0.105 | 0.076 | [INV_4.md](INV_4.md) |
| MAJ3_1 | `X = (A&B) \| (B&C) \| (A&C)` | 34.10 | 0.526 | 0.746 | 0.374 | 0.503 | 0.292 | [MAJ3_1.md](MAJ3_1.md) |
| MIN3_1 | `Y = !((A&B) \| (B&C) \| (A&C))` | 27.71 | 0.635 | 0.884 | 0.428 | 0.577 | 0.325 | [MIN3_1.md](MIN3_1.md) |
| MUX2_1 | `X = (A0 & !S) \| (A1 & S)` | 36.23 | 0.594 | 0.840 | 0.426 | 0.572 | 0.334 | [MUX2_1.md](MUX2_1.md) |
| TAP | the well and substrate ties of its row | 6.39 | - | - | - | - | - | [TAP.md](TAP.md) |
| TIEHI | `HI = 1` | 6.39 | - | - | - | - | - | [TIEHI.md](TIEHI.md) |
| TIELO | `LO = 0` | 6.39 | - | - | - | - | - | [TIELO.md](TIELO.md) |
| XNOR3_1 | `X = !(A ^ B ^ C)` | 63.94 | 1.018 | 1.447 | 0.686 | 0.939 | 0.523 | [XNOR3_1.md](XNOR3_1.md) |
| XOR3_1 | `X = A ^ B ^ C` | 63.94 | 1.129 | 1.607 | 0.768 | 1.051 | 0.580 | [XOR3_1.md](XOR3_1.md) |

## tt_025C_3v30 beside tt_025C_5v00

Each logic cell's worst delay and costliest rise plus fall internal energy at 0.1 ns input slew and 20 fF, and its mean leakage, at tt_025C_3v30 and at tt_025C_5v00. The ratio is the figure at tt_025C_5v00 over the figure at tt_025C_3v30.

| cell | worst delay at tt_025C_3v30 (ns) | at tt_025C_5v00 (ns) | ratio | costliest energy at tt_025C_3v30 (pJ) | at tt_025C_5v00 (pJ) | ratio | mean leakage at tt_025C_3v30 (nW) | at tt_025C_5v00 (nW) | ratio |
|---|---|---|---|---|---|---|---|---|---|
| BUF_2 | 0.248 | 0.187 | 0.75 | 0.1641 | 0.4214 | 2.57 | 0.0507 | 0.1233 | 2.43 |
| INV_1 | 0.264 | 0.189 | 0.72 | 0.0277 | 0.0719 | 2.60 | 0.0168 | 0.0408 | 2.43 |
| INV_4 | 0.116 | 0.088 | 0.76 | 0.1107 | 0.3280 | 2.96 | 0.0672 | 0.1633 | 2.43 |
| MAJ3_1 | 0.526 | 0.374 | 0.71 | 0.1575 | 0.3856 | 2.45 | 0.0574 | 0.1375 | 2.40 |
| MIN3_1 | 0.635 | 0.428 | 0.67 | 0.0749 | 0.1778 | 2.38 | 0.0406 | 0.0967 | 2.38 |
| MUX2_1 | 0.594 | 0.426 | 0.72 | 0.2485 | 0.6246 | 2.51 | 0.0760 | 0.1832 | 2.41 |
| XNOR3_1 | 1.018 | 0.686 | 0.67 | 0.3117 | 0.7564 | 2.43 | 0.1182 | 0.2843 | 2.40 |
| XOR3_1 | 1.129 | 0.768 | 0.68 | 0.3093 | 0.7539 | 2.44 | 0.1213 | 0.2935 | 2.42 |
