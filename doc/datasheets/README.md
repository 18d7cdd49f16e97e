<!-- library datasheet index: written by thickcell datasheet from the cell source and the build's LEF, GDS, Liberty and yield report; do not edit -->
# thickcell datasheets

Worst delays are at 0.1 ns input slew and 20 fF.

| cell | function | area (um2) | worst delay at tt_025C_3v30 (ns) | worst delay at ss_100C_3v00 (ns) | datasheet |
|---|---|---|---|---|---|
| BUF_2 | `X = A` | 19.18 | 0.248 | 0.332 | [BUF_2.md](BUF_2.md) |
| FILL_1 | the rails and wells across a gap in a row | 2.13 | - | - | [FILL_1.md](FILL_1.md) |
| FILL_4 | the rails and wells across a gap in a row | 8.52 | - | - | [FILL_4.md](FILL_4.md) |
| INV_1 | `Y = !A` | 6.39 | 0.264 | 0.347 | [INV_1.md](INV_1.md) |
| INV_4 | `Y = !A` | 19.18 | 0.116 | 0.146 | [INV_4.md](INV_4.md) |
| MAJ3_1 | `X = (A&B) \| (B&C) \| (A&C)` | 34.10 | 0.526 | 0.746 | [MAJ3_1.md](MAJ3_1.md) |
| MIN3_1 | `Y = !((A&B) \| (B&C) \| (A&C))` | 27.71 | 0.635 | 0.884 | [MIN3_1.md](MIN3_1.md) |
| MUX2_1 | `X = (A0 & !S) \| (A1 & S)` | 36.23 | 0.594 | 0.840 | [MUX2_1.md](MUX2_1.md) |
| TAP | the well and substrate ties of its row | 6.39 | - | - | [TAP.md](TAP.md) |
| TIEHI | `HI = 1` | 6.39 | - | - | [TIEHI.md](TIEHI.md) |
| TIELO | `LO = 0` | 6.39 | - | - | [TIELO.md](TIELO.md) |
| XNOR3_1 | `X = !(A ^ B ^ C)` | 63.94 | 1.018 | 1.448 | [XNOR3_1.md](XNOR3_1.md) |
| XOR3_1 | `X = A ^ B ^ C` | 63.94 | 1.129 | 1.608 | [XOR3_1.md](XOR3_1.md) |
