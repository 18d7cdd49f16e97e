# thickcell

thickcell builds a SKY130 standard-cell library of thick-oxide (g5v0d10v5) devices at 3.3 V from small hand-written cell sources. Each cell is kept as a 1.8 V SPICE netlist and a symbolic placement with no coordinates. The package retargets the devices, compacts the cell in x against a rule table that carries a yield margin, doubles every contact that can take two cuts, and writes Magic `.mag` files. Magic then writes GDS and LEF. You change the margin or the contact policy in the rule table, run `make`, and every cell is drawn again with no hand edit.

The library uses a 12-track row template (`template/thick12.toml`) with a 0.48 um by 4.44 um site named `thick12`. The cells built so far are listed below, with their size at margin 0.03 um and contact policy `widen` (from `make cells`, as printed by `thickcell build`).

| cell | function | width (um) | area (um2) |
|---|---|---|---|
| INV_1 | Y = !A | 1.44 | 6.39 |
| MAJ3_1 | X = AB + BC + CA | 7.68 | 34.10 |
| XOR3_1 | X = A ^ B ^ C | 14.40 | 63.94 |
| TAP | nwell and substrate ties under both rails | 1.44 | 6.39 |
| FILL_1 | rails and bands only | 0.48 | 2.13 |

Logic cells carry no taps, so every row needs TAP cells between them.

## Set-up

You need the machine's EDA tools on PATH (Magic, Netgen, KLayout, ngspice and `signoff`), `PDK_ROOT` pointing at the folder that holds `sky130A`, and Python 3.11 or later with pip. From a clean clone, two commands set up, test, build and sign off:

```
make test
make
```

Each of them first installs the package with its test extras into the Python that runs make (`pip install -e '.[test]'`). A stamp file, `build/installed.stamp`, keeps a second run from installing again, and a change to `pyproject.toml` installs again. Activate a venv first if you want the package kept out of the machine's Python.

`make test` runs the tests. `make` builds every cell in `cells/` and runs the sign-off command `signoff`, which judges DRC, abutment, LVS, extraction, LEF and the rest. Only a last line of `SIGNOFF PASS` means the library is signed off. `SIGNOFF OPEN` means every failure is listed in `signoff/pending` with its reason.

## Use

| command | what it does |
|---|---|
| `make cells` | builds every cell into `build/` (`make -j` builds cells in parallel) |
| `make views` | copies the rebuilt LEF views over the committed ones in `lef/` |
| `python3 -m thickcell build INV_1 --margin 0.06 --build build/wide` | builds cells at another margin into their own folder |
| `python3 -m thickcell build --policy single` | builds with one cut in every landing, the baseline for comparisons |
| `python3 -m thickcell margin` | prints the largest margin that the template supports and the rule that binds next |

`thickcell build` writes, for each cell:

| file | content |
|---|---|
| `build/spice/NAME.spice` | LVS schematic, written from the retargeted source |
| `build/mag/NAME.mag` | layout |
| `build/gds/NAME.gds`, `build/lef/NAME.lef` | written by Magic in batch |
| `build/cells/NAME.json` | width, area, cut counts and any landing left with one cut |

A cell that fails leaves none of these files behind.

## Cell sources

A cell lives in `cells/NAME/`. `NAME.spice` holds one `.subckt NAME` with `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` devices, W and L in um, and ports in the order inputs, outputs, `VDD`, `VSS`.

`NAME.place.toml` lists the columns of the cell from left to right. In each column, the `n` and `p` entries give a device name (a gate), a net name (a source or drain landing), `"|"` (a diffusion break) or nothing. Devices in one column share their gate. Straps join the landings and gates of one net, and pins name the column of each signal port. A strap runs on one of two layers:

| layer | track | joins |
|---|---|---|
| `li1` | li1 track, counted from the channel centre (track 0), at a pitch of li.1 plus li.3 plus twice the margin | every landing and gate pad of its net in columns `first` to `last` |
| `met1` | router track 1 to 10 (y = 0.185 + 0.37 k um), between the rails | its two end columns only, each through two mcons on a li1 riser from the gate pad, or from the landing on the track's side of the channel |

A li1 strap cannot pass a gate pad or a landing of another net on its track, so a net that must cross a gate column goes on met1. met1 of a port is written into the LEF as part of the pin, and met1 of an inner net as an obstruction. Magic stacks an mcon on a licon where the two meet.

```
columns = [
  { n = "VSS", p = "VDD" },
  { n = "MN", p = "MP" },
  { n = "Y", p = "Y" },
]
straps = [
  { net = "Y", layer = "li1", track = 0, first = 2, last = 2 },
]
pins = { A = 1, Y = 2 }
```

The reader stops the build, with the file and line, on a garbled file, an unknown model, a device that the placement does not name, a net that nothing joins, and a strap on a track that the template does not have at the margin in use. TAP and fill cells give `kind = "tap"` or `kind = "fill"` and their `sites`.

## Rule table and margin

`rules/sky130_thick.toml` holds every rule that the compactor uses, each with the kit's rule name and minimum. `margin_um` is added to every width and spacing rule. `contact_policy` is one of:

| policy | contacts |
|---|---|
| `widen` | every landing holds two cuts, a source or drain being lengthened or a poly head widened where needed |
| `double` | two cuts only where the landing as placed holds two |
| `single` | one cut in every landing |

The template fixes the zone, well and implant edges. The largest margin that they support is 0.09 um, set by difftap.15b (N diffusion to the P tap under the VSS rail, and P diffusion to the N tap under the VDD rail) and difftap.18 (N diffusion to nwell). A larger margin stops the build with the rule named.

## Layout

| item | value |
|---|---|
| rails | met1, 0.48 um wide, on y = 0 (VSS) and y = 4.44 um (VDD), over li1 rails with an mcon on every site line |
| N diffusion zone | y = 0.665 to 1.58 um |
| P diffusion zone | y = 2.43 to 3.775 um |
| nwell | y = 2.10 to 5.00 um, and 0.33 um past both sides of every cell with P diffusion or an N tap |
| bands | hvi, hvntm, nsdm and psdm across the whole cell width, given as Magic mask hints |
| pins | li1, centred on a site line (x = 0.24 + 0.48 k um) |
| LEF class | `CORE` for logic cells, `CORE WELLTAP` for TAP, `CORE SPACER` for fills, from Magic's `LEFclass` property in the .mag |

The nwell of every logic cell reaches 0.33 um past its sides, so that a cell placed at a row end still encloses its P diffusion (difftap.17) without a neighbour.

## Sign-off

`signoff/thickcell.toml` names the cells and views, and includes `signoff/thickcell.limits.toml`, a locked copy of the specification that is never edited. CI (`.ci/run`) runs `make test`, builds every cell, runs `make` (which runs `signoff run signoff/thickcell.toml` whole on what was just built) and prints `signoff/pending`.

### Single-cut study

The benches `cutstudy_MAJ3_1` and `cutstudy_XOR3_1` run `python3 -m thickcell.cutstudy CELL`. The study reads the cell's GDS with KLayout and groups its cuts by the two shapes that each joins (diffusion, tap or poly to li1, li1 to met1, met1 to met2). For each cut of every group of two or more, it writes a copy of the GDS with that one cut erased into `build/cutstudy/CELL/`. It extracts and matches each copy with `signoff extract signoff/thickcell.toml CELL -D layout=COPY`, two at a time, and prints `removals`, `untried` and `mismatches` for the specification's rows. A verdict that cannot be read, a missing copy or a time-out fails the bench. A copy that matches but holds another transistor count than the netlist in `$SIGNOFF_NETLIST` counts as a mismatch. signoff runs the bench at both corners, and the second run reads the first one's verdicts when the GDS, netlist and command are the same.

| cell | cuts removed | mismatches | time in CI (8 cores) | time on 2 cores |
|---|---|---|---|---|
| MAJ3_1 | 94 | 0 | 101 s | 70 s |
| XOR3_1 | 190 | 0 | 193 s | 145 s |

The CI times come from `bash .ci/run` on a clean clone of the commit that added the study, where the studies share the cores with signoff's other checks. The 2-core times come from `taskset -c 0,1 signoff run signoff/thickcell.toml --only spec` on a built clone of the same cells, which took 3 min 38 s in all. Most of the cuts are rail mcons, one a site on each rail.

### Planted faults

Each `[[fault]]` of the configuration is planted in a copy of the project, and signoff checks that it turns a passing item into a failing one.

| fault | how it is planted | must fail |
|---|---|---|
| `xor3_inner_node` | `tests/faults/cut_strap.py XOR3_1 AXB` erases the li1 strap that joins the N and P landings of AXB (A ^ B) from the built .mag and writes the GDS again | `lvs:XOR3_1` |

The fault leaves the placement alone. The same strap taken out of the placement stops the reader, which `tests/test_straps.py` checks.
