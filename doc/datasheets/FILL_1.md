<!-- FILL_1 datasheet: written by thickcell datasheet from the cell source and the build's LEF, GDS, Liberty and yield report; do not edit -->
# FILL_1

One-site filler.

![FILL_1 layout](FILL_1.svg)

## Size

| width (um) | height (um) | area (um2) | sites | LEF class |
|---|---|---|---|---|
| 0.48 | 4.44 | 2.13 | 1 | CORE SPACER |

## What it carries

FILL_1 is a CORE SPACER cell. It carries the rails and wells across a gap in a row, and has no logic. Its pins are VDD (power), VSS (ground).

| carried | merged shapes |
|---|---|
| n tap in the n well | 0 |
| p tap in the substrate | 0 |
| nwell | 1 |
| hvi | 1 |
| hvntm | 1 |
| nsdm | 2 |
| psdm | 2 |
| met1 | 2 |

## Margin and contacts

| margin (um) | contact policy | margin entries | nets with cuts | nets doubled | share |
|---|---|---|---|---|---|
| 0.030 | widen | 0 | 0 | 0 | - |
