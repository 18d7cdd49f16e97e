<!-- TAP datasheet: written by thickcell datasheet from the cell source and the build's LEF, GDS, Liberty and yield report; do not edit -->
# TAP

Well and substrate tie.

![TAP layout](TAP.svg)

## Size

| width (um) | height (um) | area (um2) | sites | LEF class |
|---|---|---|---|---|
| 1.44 | 4.44 | 6.39 | 3 | CORE WELLTAP |

## What it carries

TAP is a CORE WELLTAP cell. It carries the well and substrate ties of its row, and has no logic. Its pins are VDD (power), VSS (ground).

| carried | merged shapes |
|---|---|
| n tap in the n well | 1 |
| p tap in the substrate | 1 |
| nwell | 1 |
| hvi | 1 |
| hvntm | 1 |
| nsdm | 2 |
| psdm | 2 |
| tap | 2 |
| licon1 | 4 |
| li1 | 2 |
| mcon | 6 |
| met1 | 2 |

## Margin and contacts

| margin (um) | contact policy | margin entries | nets with cuts | nets doubled | share |
|---|---|---|---|---|---|
| 0.030 | widen | 0 | 2 | 2 | 100.0 % |
