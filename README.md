# thickcell

thickcell builds a SKY130 standard-cell library of thick-oxide (g5v0d10v5) devices at 3.3 V from small hand-written cell sources. Each cell is kept as a 1.8 V SPICE netlist and a symbolic placement with no coordinates. The package retargets the devices, compacts the cell in x against a rule table that carries a yield margin, doubles every contact that can take two cuts, and writes Magic `.mag` files. Magic then writes GDS and LEF. You change the margin or the contact policy in the rule table, run `make`, and every cell is drawn again with no hand edit.

The library uses a 12-track row template (`template/thick12.toml`) with a 0.48 um by 4.44 um site named `thick12`. The cells built so far are listed below, with their size at margin 0.03 um and contact policy `widen` (from `make cells`, as printed by `thickcell build`).

| cell | function | width (um) | area (um2) |
|---|---|---|---|
| INV_1 | Y = !A | 1.44 | 6.39 |
| INV_4 | Y = !A, four fingers a side | 4.32 | 19.18 |
| BUF_2 | X = A, a two-finger output stage | 4.32 | 19.18 |
| TIEHI | HI = 1, through a p channel whose gate a diode-connected n device holds low | 1.44 | 6.39 |
| TIELO | LO = 0, through an n channel whose gate a diode-connected p device holds high | 1.44 | 6.39 |
| MAJ3_1 | X = AB + BC + CA | 7.68 | 34.10 |
| MIN3_1 | Y = !(AB + BC + CA) | 6.24 | 27.71 |
| XOR3_1 | X = A ^ B ^ C | 14.40 | 63.94 |
| XNOR3_1 | X = !(A ^ B ^ C), an XOR2 stage and an XNOR2 stage of its own | 14.40 | 63.94 |
| MUX2_1 | X = S ? A1 : A0 | 8.16 | 36.23 |
| TAP | nwell and substrate ties under both rails | 1.44 | 6.39 |
| FILL_1 | rails and bands only | 0.48 | 2.13 |
| FILL_4 | rails and bands only | 1.92 | 8.52 |

Logic cells carry no taps, so every row needs TAP cells between them. Each cell has a datasheet with its layout picture in `doc/datasheets/`, listed in [doc/datasheets/README.md](doc/datasheets/README.md).

## Set-up

You need the machine's EDA tools on PATH (Magic, Netgen, KLayout, ngspice and `signoff`), `PDK_ROOT` pointing at the folder that holds `sky130A`, and Python 3.11 or later with its `venv` module (Debian and Ubuntu ship it as `python3-venv`). From a clean clone, two commands set up, test, build and sign off:

```
make test
make
```

Each of them first makes a virtual environment in `build/venv` with the `python3` on PATH (set `PYTHON` to use another) and installs the package there with its test extras, as an editable install of your clone. Nothing is installed into the machine's Python, so the commands also work where that Python refuses pip installs (PEP 668). Every Python step of make runs from the venv, and so do signoff's cut-study benches and fault builds, through the entry `python` of `[vars]` in `signoff/thickcell.toml`. A stamp file, `build/installed.stamp`, keeps a second run from installing again, and a change to `pyproject.toml` makes the venv again. `make clean` removes it with the rest of `build/`.

`make test` runs the tests that need no build of make's. Tests marked `built` read what make itself built, so you run them with `make test-built` after `make lib faults block variants sweep`: the extracted cells, the Liberty and the fault study of `build/`, the main block, the comparison's committed variant, and the wide block of the sweep. Each of them fails, never skips, when what it reads is missing. `make` builds every cell in `cells/` and runs the sign-off command `signoff`, which judges DRC, abutment, LVS, extraction, LEF and the rest. Only a last line of `SIGNOFF PASS` means the library is signed off. `SIGNOFF OPEN` means every failure is listed in `signoff/pending` with its reason.

## Use

The make targets build the library in order:

| command | what it does |
|---|---|
| `make cells` | builds every cell into `build/` (`make -j` builds cells in parallel) |
| `make lib` | extracts every cell with `signoff extract` and characterises the logic cells at the five corners of both configurations into `build/lib/` (`thickcell characterise`) |
| `make verilog` | writes the Verilog models into `build/verilog/` from the typical Liberty (`thickcell verilog`) |
| `make reports` | writes the yield report of every cell and the library summary into `build/yield/` (`thickcell yield`) |
| `make block` | synthesises, places, routes and streams the proof block into `build/block/` (below) |
| `make datasheets` | writes a datasheet, a layout picture and a delay plot of every cell into `build/datasheets/` (`thickcell datasheet`, below) |
| `make faults` | sticks every transistor of every logic cell open and closed at tt and ss, and every pair of faults inside each cell of the voted adder at tt, writes the fault tables and models into `build/faults/` (`thickcell faults`), and combines them into the adder's rating, `build/faults/adder.md` (`thickcell rating`, below) |
| `make convergence` | runs every logic cell's single faults at tt at the fault study's settings, at a tenth of its largest step and at a tenth of its tolerances, and writes the comparison to `reports/faults_convergence.md` (below) |
| `make variants` | builds and measures every variant of the margin sweep, then compares their area, delay, energy and yield figures in `build/variants/variants.md` (`thickcell sweep`, `thickcell compare`, below) |
| `make views` | copies the rebuilt LEF, Liberty, Verilog, yield reports, datasheets, fault tables and variant comparison over the committed ones in `lef/`, `lib/`, `verilog/`, `reports/yield/`, `doc/datasheets/`, `reports/faults/` and `reports/variants.md` |
| `make signoff` | runs `signoff run signoff/thickcell.toml` whole, at the 3.3 V corners, after the steps whose views it holds equal |
| `make signoff5v` | runs `signoff run signoff/thickcell5v.toml` whole, at the 5 V corners (below); `make` runs both, the main run first |
| `make sweep` | runs `make variants` where it is not up to date, then signs off the sample and the wide variant (below) |
| `make test-built` | runs the tests marked `built` on the extracted cells, the Liberty, the fault study, the variants and the blocks that `make lib faults block variants sweep` wrote |

Each step is also a command of its own, `python3 -m thickcell COMMAND` (`--help` gives its options), run in the venv (activate it first with `. build/venv/bin/activate`). Every file that a step writes names its generator by this command, never by a module path.

| command | what it does |
|---|---|
| `thickcell build INV_1 --margin 0.06 --build build/wide` | builds cells at another margin into their own folder |
| `thickcell build --policy single` | builds with one cut in every landing, the baseline for comparisons |
| `thickcell build --keep-going` | builds every cell that can be read and drawn, names each one that stops, and still fails |
| `thickcell margin` | prints the largest margin that the template supports and the rule that binds next |
| `thickcell characterise` | characterises every extracted logic cell at the five corners of both configurations into `build/lib/` |
| `thickcell verilog` | writes the Verilog models from the typical Liberty |
| `thickcell yield INV_1 --netlist build/extracted/INV_1.spice` | prints one cell's yield report and its three figures |
| `thickcell summary lib/*.lib` | prints each cell's worst delay at 0.1 ns and 20 fF, largest input capacitance and mean leakage |
| `thickcell datasheet` | writes the datasheets and their pictures |
| `thickcell faults` | writes the fault tables and faulty models |
| `thickcell rating` | combines the faulty models into the adder's rating |
| `thickcell cutstudy MAJ3_1` | removes each doubled cut of a cell in turn and extracts it again (a bench of signoff's) |
| `thickcell tapdistance` | prints the tapcell distance that the latch-up reach allows for the built TAP and cells |
| `thickcell sweep --jobs 4` | builds every variant into `build/variants/`, runs the yield report on each, and prints the width and yield tables and the width jumps |
| `thickcell compare --jobs 4` | extracts and simulates the logic cells of every built variant and writes `build/variants/variants.md` |

`thickcell build` writes, for each cell:

| file | content |
|---|---|
| `build/spice/NAME.spice` | LVS schematic, written from the retargeted source |
| `build/mag/NAME.mag` | layout |
| `build/gds/NAME.gds`, `build/lef/NAME.lef` | written by Magic in batch |
| `build/cells/NAME.json` | width, area, cut counts and any landing left with one cut |

A cell that fails leaves none of these files behind, and the build stops with no output of any cell; with `--keep-going` only that cell's files are missing.

## Package

The package follows the pipeline in three sub-packages, with the command line on top:

| folder | modules | what it does |
|---|---|---|
| `thickcell/layout/` | reader, model, function, retarget, rules, template, site, layers, geometry, compact, cuts, draw, magic | source to .mag, GDS and LEF |
| `thickcell/views/` | sources, devicemodels, characterise, liberty, verilog, summary, datasheet, picture | extracted netlist to Liberty, Verilog and datasheets |
| `thickcell/studies/` | yieldreport, cutstudy, sweep, tapdistance, compare, faults, faultrating | reports over built cells and variants |
| `thickcell/cli.py` | | the `thickcell` command |

A module imports only from its own sub-package or a lower one (studies, then views, then layout), no two modules import each other, and nothing but `python3 -m thickcell` imports `cli.py`. `tests/test_imports.py` reads every module's imports and fails on an import upward or a circle. The cell list of a folder and the arguments that name the sources live in `views/sources.py`, the lowest package that uses them. GDS layer pairs are defined once, in `layout/layers.py`.

## Cell sources

A cell lives in `cells/NAME/`. `NAME.spice` holds one `.subckt NAME` with `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` devices, W and L in um, and ports in the order inputs, outputs, `VDD`, `VSS`.

`NAME.place.toml` lists the columns of the cell from left to right. In each column, the `n` and `p` entries give a device name (a gate), a net name (a source or drain landing), `"|"` (a diffusion break) or nothing. Devices in one column share their gate. Straps join the landings and gates of one net, and pins name the column of each signal port. A strap runs on one of two layers:

| layer | track | joins |
|---|---|---|
| `li1` | li1 track, counted from the channel centre (track 0), at a pitch of li.1 plus li.3 plus twice the margin | every landing and gate pad of its net in columns `first` to `last` |
| `met1` | router track 1 to 10 (y = 0.185 + 0.37 k um), between the rails | its two end columns only, each through two mcons on a li1 riser from the gate pad, or from the landing on the track's side of the channel |

A li1 strap cannot pass a gate pad or a landing of another net on its track, so a net that must cross a gate column goes on met1. met1 of a port is written into the LEF as part of the pin, and met1 of an inner net as an obstruction. Magic stacks an mcon on a licon where the two meet.

A net may step from one met1 track to the next at a column: end one strap and start the other there. The two ends share one met1 head over both tracks, with one row of mcons on the track nearer the landing or pad below and li1 from each landing that an end reaches, because two rows of mcons one track pitch apart (0.20 um) break ct.2 with a margin past 0.01 um. The reader counts such a shared head as a join. Ends two tracks apart keep a head each.

Keep the met1 track beside each strap end free of other nets' straps over that column. A head on one track and a line of another net on the next keep m1.2 only up to a margin of 0.03 um, so past that margin the reader refuses the placement and names both straps. Two gate pads of one net with no other gate between them can be joined on li1 track 0 through the channel, as XOR3_1 joins its two A pads. Keep met1 track 5, which crosses every gate pad, free where you can, because the router reaches a pin in the channel through a via there.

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

A logic cell also gives the Liberty function of each output, as `function = { Y = "!A" }`, with `!`, `^`, `&`, `|`, parentheses and the constants `0` and `1`. The characteriser, the Liberty and the Verilog models take the function from here.

Fingers are devices in parallel: list each as a device of its own, place them so that neighbours share their landings (output, rail, output, ...), and join every output landing with straps, as `cells/INV_4` does; the reader refuses any landing of the net that nothing joins. A cell may have no input: TIEHI and TIELO give only an output whose function is a constant, and the LEF then gives `CLASS CORE TIEHIGH` or `CLASS CORE TIELOW` for the flow's tie step. A device may take its gate from its own drain (a diode-connected device): join the gate column and the landing with a li1 strap.

The reader stops the build, with the file and line, on a garbled file, an unknown model, a device that the placement does not name, a net that nothing joins, a strap on a track that the template does not have at the margin in use, a device wider than its row's diffusion zone after retargeting (the message gives the number of fingers that would fit), and a met1 strap that ends over another net's contacted landing in the row on its track's side of the channel while its own net lands only in the other row. TAP and fill cells give `kind = "tap"` or `kind = "fill"` and their `sites`.

## Rule table and margin

`rules/sky130_thick.toml` holds every rule that the compactor uses, each with the kit's rule name and minimum. `margin_um` is added to every width and spacing rule. `contact_policy` is one of:

| policy | contacts |
|---|---|
| `widen` | every landing holds two cuts, a source or drain being lengthened or a poly head widened where needed |
| `double` | two cuts only where the landing as placed holds two |
| `single` | one cut in every landing |

The template fixes the zone, well, implant and track positions, and the package derives the largest margin that they support for every cell. `thickcell margin` prints it:

| limit | rule | margin |
|---|---|---|
| met1 head on track 1 or 10 to the 0.48 um rail (0.20 um) | m1.2 | 0.06 um |
| the router's via (M1M2_PR, 0.26 um of met1 in y) on a free track between two met1 straps, against the technology LEF's 0.14 um | `[router]` of the template | 0.06 um |
| met1 strap on track 1 or 10 to the rail | m1.2 | 0.07 um |
| the least N-diffusion inset (half of difftap.15a) within the hvntm growth of 0.185 um (below) | hvntm.2 | 0.07 um |
| N zone to the P tap and P zone to the N tap, N zone to nwell | difftap.15b, difftap.18 | 0.09 um |

The supported margin is therefore 0.06 um. A larger margin stops the build with the rule named. A met1 head beside another net's line is allowed only up to 0.03 um, as the reader enforces (see Cell sources).

### Cell edges

Magic grows hvntm 0.185 um (hvntm.3) around every N diffusion whatever the bands say, and its DRC checks hvntm.2 on what it grows. Any cell can abut any other, a mirror image of itself included, so every N diffusion keeps its inset from each cell side in one of two ranges:

| range | inset from the side | why |
|---|---|---|
| near | from the least inset (half of difftap.15a with the margin, 0.165 um at 0.03 um) to 0.185 um | two such insets sum to at most 0.37 um, so the two hvntm shapes meet |
| far | from 0.37 + hvntm.2 + margin - least inset up, 0.935 um at 0.03 um | hvntm.2 with the margin holds against the least inset of any cell |

The compactor places every part at its least x and the width rounds up to whole sites, so the N diffusion nearest a side often lands between the ranges. The drawing then lengthens that source or drain toward the side, to the least inset, in every strip of y where it is nearest the side. Such a piece keeps poly.4 from poly, licon.14 from poly contacts and difftap.15a from diffusion of another run. If anything stood in its way the drawing would stop with hvntm.2 named. No cell of the library or of `tests/cases/cells` meets that at any point. TAP's N tap lies under the VDD rail and runs the full width, far in y from every N zone. Past 0.07 um the least inset passes 0.185 um, so the near range is empty and the template's margin check lists hvntm.2 among the rules that such a margin breaks.

Magic grows npc 0.10 um around each poly contact and merges only gaps under 0.26 um, while npc.2 asks for 0.27 um or a merge. The drawing therefore joins every npc gap under 0.27 um itself with drawn npc, which the .mag carries as the `MASKHINTS_NPC` property, and the compactor pushes every gap from 0.27 um up to npc.2 plus the margin out to that. The self-check names any N-diffusion inset between the ranges and any npc gap left under npc.2 plus the margin.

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

### How a logic cell is drawn

`draw()` in `thickcell/layout/draw/` draws a logic cell as a list of passes, run in the order of the table below. Each pass is a function in a module of its own that adds to one drawing object, the `LogicDrawing` of `drawing.py`, which holds the parts, the constraint graph and the shapes drawn so far. A part is a group of shapes that moves as one in x (a gate stripe, a gate pad, a landing column or a pin), drawn relative to its own x until the graph is solved. A new cell feature goes into the pass that draws its kind of shape.

| step | module | functions | what it adds |
|---|---|---|---|
| gate columns | `gates` | `draw_gates`, `draw_gate`, `draw_pad` | the poly stripe over each row's channel, and the pad in the gate-contact row with its poly contacts, li1 and risers to li1 straps |
| landing columns | `landings` | `draw_landings`, `draw_landing`, `landing_cuts` | diffusion, cuts and li1 of each source or drain, the cut count by the contact policy, and risers to the rails and li1 straps |
| strap ends | `ends` | `draw_strap_ends`, `shared_ends`, `draw_strap_head` | the mcons, li1 and met1 head at each end of a met1 strap, one head for the ends of a net in one column on the same or neighbouring tracks |
| constraint graph | `constraints` | `constrain`, `diffusion_runs`, `space_parts`, `space_gates`, `bound_sides`, `join_pads` | arcs between parts that face each other in y (none within one unbroken diffusion run), between gates beside a landing of unequal widths, from the cell's sides, and from each pad to its stripe |
| strap lines | `lines` | `space_lines`, `space_li_straps`, `space_metal_lines`, `space_metal_heads` | arcs that keep li1 and met1 of other nets off each strap's line, and met1 straps of different nets on close tracks one after the other |
| pins | `pins` | `add_pins`, `add_pin` | a li1 strip on each pin's column, with its arcs |
| solving | `solve` | `solve_graph`, `explain` | the least x of every part, with pins moved up to site lines, stripes kept under their pads and npc gaps from npc.2 up to npc.2 plus the margin pushed out to that, the cell width, and the arcs that hold the right side |
| absolute shapes | `shapes` | `place_shapes`, `place_parts`, `fill_diffusion` | every part at its x, and the diffusion between each gate and its neighbours, at the narrower width of two devices that share a landing |
| edge rule and npc | `edges` | `apply_edge_rules`, `reach_sides`, `bridge_npc` | the N diffusion lengthened to a side where the edge rule asks, and npc joined between poly contacts under npc.2 |
| straps | `straps` | `draw_straps` | the li1 and met1 lines between strap ends |
| rails and labels | `finish` | `finish_cell`, `fill_gaps` | rails, gaps under li.3 or m1.2 inside one net filled, nwell and port labels, then the self-check |

The self-check (`self_check` in `check.py`) runs on every logic cell and on TAP. It names li.3, poly.2 and m1.2 between nets, ct.2 and licon.2 between any two cuts whatever their nets, gaps left inside a net, the edge rule and npc.2, each error with its rule. TAP and the fill cells are drawn whole by `draw_tap` and `draw_fill` in `rails.py`, which also holds the rails, well and rail labels that every cell shares.

Where the devices beside a landing differ in width, the wider one's extra diffusion starts at its own gate, reaches poly.7 from it and stops poly.4 short of the other gate's poly. An arc between the two gates keeps room for both.

## Sign-off

`signoff/thickcell.toml` names the cells and views, and includes `signoff/thickcell.limits.toml`, a locked copy of the specification that is never edited. CI (`.ci/run`) runs `make test`, builds every cell, characterises the logic cells and writes their models (`make lib verilog`), places and routes the proof block (`make block`), writes the datasheets (`make datasheets`), runs the fault study and the adder's rating (`make faults`), builds and compares the variants of the margin sweep (`make variants`), runs `make signoff` (`signoff run signoff/thickcell.toml` whole on what was just built) and `make signoff5v` (`signoff run signoff/thickcell5v.toml` whole at the 5 V corners), signs off the sweep's sample (`make sweep`), runs `make test-built` on what those steps made, and prints `signoff/pending` and the time of each step. The fault study and the variants come before the main run because their reports are among the views that `rebuilt` holds equal. A failure in either signoff run, in the sample or in `make test-built` fails CI after the pending list is printed. signoff simulates the models again in its checks `logic` and `arcs`, and `rebuilt` holds the committed LEF, Liberty, Verilog, yield reports, datasheets, fault tables, the adder's rating and the variant comparison equal to the rebuilt ones.

### Yield report

`thickcell yield CELL` reads the GDS that Magic wrote with KLayout and measures two things.

- **Margin entries.** Every width and spacing rule of the rule table is measured, and each value at or above the kit minimum but under the minimum plus the margin is an entry, with the rule, the value, both limits and the place. A value under the kit minimum is listed too and marked as a rule violation. The cell is measured amid eight mirrored copies of itself, as flipped neighbours and rows place it, so a spacing across a side counts and a layer that its neighbours continue (the nwell of FILL_1) is not cut short. Rules that Magic scopes are measured the same way: poly.4 and poly.5 from field poly, licon.11 from diffusion contacts to gates, licon.14 and licon.9 from poly contacts, difftap.15b, difftap.18 and difftap.20 by implant type. Zero distances count as touching where Magic allows it (poly.4 at a gate's corner, difftap.3, 15a and 15b at a butted tap). A diffusion or tap outside `hvi` stops the report, because the table holds thick-oxide rules only.
- **Doubled nets.** Cuts are grouped by the two shapes that they join, after diffusion is split by poly into its sources and drains. A net is doubled when every group on every layer transition it uses holds two cuts or more. Net names come from the port labels and, for inner nets, from the netlist in `$SIGNOFF_NETLIST` (or `--netlist`), matched to the layout's transistors by KLayout's netlist comparer. A layout that does not match that netlist stops the report. Each group of one cut is printed as a miss, with net, transition and place.

The report prints `margin_entries`, `nets_doubled` and `nets_with_cuts`. The benches `yield_NAME`, one a cell, run it for the specification's rows: every cell must have no margin entry, and the library goal asks 90 % of nets with cuts doubled. `make reports` writes `build/yield/NAME.txt` and the library summary `build/yield/library.txt`, and `make views` copies them to `reports/yield/`.

At the committed point (margin 0.03 um, `widen`), from `make views` of the issue that added the report, with the cells that came later from `make views` of their issues:

| cell | margin entries | nets with cuts | doubled |
|---|---|---|---|
| INV_1 | 0 | 4 | 4 |
| INV_4 | 0 | 4 | 4 |
| BUF_2 | 0 | 5 | 5 |
| TIEHI | 0 | 4 | 4 |
| TIELO | 0 | 4 | 4 |
| MAJ3_1 | 0 | 9 | 9 |
| XOR3_1 | 0 | 11 | 11 |
| TAP | 0 | 2 | 2 |
| FILL_1 | 0 | 0 | 0 |
| FILL_4 | 0 | 0 | 0 |
| MIN3_1 | 0 | 8 | 8 |
| XNOR3_1 | 0 | 11 | 11 |
| MUX2_1 | 0 | 9 | 9 |
| library | 0 | 71 | 71 (100 %) |

The library goal adds the nets of all 13 cells of the specification and asks 90 % doubled: 71 of 71 are.

### Margin sweep

`make variants` first runs `thickcell sweep`, which builds every cell at each margin from 0 to the supported cap in 0.01 um steps with each of the three policies, 21 variants at a cap of 0.06 um. Each variant is a `thickcell build --keep-going` into its own folder, `build/variants/POLICY-MARGIN` (for example `widen-0.060`), with the package's own checks; a cell that stops is named and the others are still built. The sweep then runs the yield report on every built cell of every variant, with net names from the variant's own schematics. A cell that stops, a report that fails or a margin entry fails the target. The sweep writes `build/variants/sweep.txt` with the width, the margin entries and the doubled nets of every cell at every point and, for each width jump, the compactor arcs that hold the right side, each with its change since the margin before. A cell with no figure at a point shows `STOP` there, and the list below the tables gives each stop as `STOP VARIANT CELL: reason`; the library's doubled share is left out (`-`) for a variant with any stop. `make variants` then runs the variant comparison (see Variant comparison).

`make sweep` has signoff's drawn checks (drc, abutment, lvs and lef) judge a fixed sample of those variants: `widen` at 0, 0.03, 0.06 um and the cap, `double` at 0.03, 0.05 um and the cap, and `single` at 0.03 um and the cap. `double` at 0.05 um is where XOR3_1 once met INV_4 and BUF_2 1.065 um apart in N diffusion, under hvntm.2 (see Cell edges); signoff's abutment lays only a sample of the pairs, so the edge rule, not the sample, keeps every pair legal. The sample is written out in the Makefile, and `thickcell sweep` fails if it is not the one that the cap gives. Each run reads its variant's GDS, schematic and LEF through `[vars]` and runs under its own name, so its report lands in `build/signoff/thickcell-POLICY-MARGIN/`:

```
signoff run signoff/thickcell.toml -D variant=-widen-0.060 -D build=build/variants/widen-0.060 \
    -D views=build/variants/widen-0.060/lef --only drc,abutment,lvs,lef -j 2
```

The widths below come from `build/variants/sweep.txt` of the 8-core CI run of the repair that added the sweep, with policy `widen`, and are unchanged in the CI run of the issue that added the yield report. Every variant of the three policies built, and the sample passed drc, abutment, lvs and lef.

| cell | 0 | 0.01 | 0.02 | 0.03 | 0.04 | 0.05 | 0.06 um |
|---|---|---|---|---|---|---|---|
| INV_1 | 1.44 | 1.44 | 1.44 | 1.44 | 1.92 | 1.92 | 1.92 |
| MAJ3_1 | 7.20 | 7.68 | 7.68 | 7.68 | 8.16 | 8.64 | 9.60 |
| XOR3_1 | 13.44 | 13.92 | 14.40 | 14.40 | 16.32 | 16.32 | 17.76 |
| TAP | 1.44 | 1.44 | 1.44 | 1.44 | 1.44 | 1.44 | 1.44 |
| FILL_1 | 0.48 | 0.48 | 0.48 | 0.48 | 0.48 | 0.48 | 0.48 |

The yield pass found no margin entry in any of the 21 variants. The share of doubled nets over the five cells (26 nets with cuts) moves with the policy, not with the margin, from the same `sweep.txt` of the 8-core CI run of the issue that added the report:

| policy | 0 to 0.05 um | 0.06 um |
|---|---|---|
| `widen` | 100 % | 100 % |
| `double` | 57.7 % | 42.3 % |
| `single` | 7.7 % (TAP's two rails) | 7.7 % |

Under `double` at 0.06 um, MAJ3_1 and XOR3_1 each lose two doubled nets, because a 0.64 um N landing holds one row of cuts there (the same change that narrows MAJ3_1 from 8.64 to 8.16 um).

The wide variant is the table's policy at the cap (`widen-0.060`), and `thickcell sweep` fails if the Makefile names another. It runs once, under the name `thickcell-wide`, with `spec` added to the drawn checks, so its yield benches, cut studies and rail bench are judged against the specification at the largest margin. Its cut studies work in `build/variants/widen-0.060/cutstudy/` and extract with `-D build=` set to that folder. The other sample variants run the drawn checks only: under `single` no cut group holds two cuts, so the cut-study rows could not be met, and the cut studies of each further variant would add about five minutes of two cores. The sweep's own yield pass still measures every variant.

```
signoff run signoff/thickcell.toml -D variant=-wide -D build=build/variants/widen-0.060 \
    -D views=build/variants/widen-0.060/lef -D study_workers=4 --only drc,abutment,lvs,lef,spec,routed -j 2
```

Each cut study extracts `study_workers` variants at once (2 when the configuration is run by hand). make sets it to half the cores for both the main run and the wide run, because the two studies run side by side: the wide run's studies then use the cores that the sample runs leave free.

In the 8-core CI run of the issue that added the report, the wide run's cut studies removed 97 cuts of MAJ3_1 and 186 of XOR3_1 at 0.06 um, with no mismatch, and every yield row of the five cells passed.

The sample runs two cores a run, with as many runs at once as the cores allow, and the wide run starts first. In the CI runs on clean clones, the sweep step took 47 s on 8 cores and 159 s on 2 (`taskset -c 0,1`) before the wide run had `spec`, and with it 324 s on 8 cores and 442 s on 2, most of it the wide run's `spec` (316 s and 302 s). With the cut studies on half the cores each, the issue that added the drive, tie and fill cells measured 193 s on 8 cores and 817 s on 2. With `double` 0.05 um added to the sample (eight runs and the wide run), the repair that added the edge rule measured 150 s on 8 cores and 484 s on 2, in clean-clone CI runs of that repair. With the sweep's builds moved to `make variants`, the sample step of the variant-comparison issue's clean-clone CI runs took 391 s on 8 cores and 1018 s on 2, on a machine about twice as slow as before. The wide run also judges routed on its own block; the other variants leave routed out, as they have no block, and all of them leave out the faults, models and `rebuilt`, which belong to the main run. A variant that still failed would get a pending row under its own name, such as `thickcell-single-0.060:drc`.

### Characterisation

`thickcell characterise` simulates each logic cell's netlist from `signoff extract` (`build/extracted/NAME.spice`) with the kit's combined models at the corners of both configurations: the two of the main specification and the three of the 5 V set (see "5 V corner set" below). One ngspice process runs every point of one cell at one corner in a single control loop, on one thread in its own folder (`build/characterise/CORNER/NAME/`), and a pool runs one process a core. The folder's `.spiceinit` is the kit's start-up file (`$PDK_ROOT/sky130A/libs.tech/combined/spinit`) with `set num_threads=1` added, so ngspice reads the models in the kit's HSPICE compatibility mode (`ngbehavior=hsa`), as signoff's re-simulation does. The fault study and the variant comparison start ngspice the same way. Each deck includes the kit's models trimmed to the devices that the extracted cells call (`build/characterise/models/PROCESS.spice`, written at run time by `thickcell/views/devicemodels.py`; see "Transistor fault tables"), which load in 0.1 s where the whole library takes about 10 s. The Liberty that the work tree's run wrote with them equals, byte for byte, the one written with the whole library.

| corner | process | VDD | temperature |
|---|---|---|---|
| tt_025C_3v30 | tt | 3.30 V | 25 C |
| ss_100C_3v00 | ss | 3.00 V | 100 C |
| tt_025C_5v00 | tt | 5.00 V | 25 C |
| ss_100C_4v50 | ss | 4.50 V | 100 C |
| ff_n40C_5v50 | ff | 5.50 V | -40 C |

Inputs are straight ramps. Delays are taken at 50 % of the supply and slews from 20 % to 80 %, and the Liberty header says so. Every table is 5 x 5, with the axes of `template/characterise.toml`:

| axis | values |
|---|---|
| input slew (ns) | 0.03, 0.1, 0.3, 1.0, 3.0 |
| output load (pF) | 0.002, 0.007, 0.02, 0.045, 0.1 |

Each input is switched, both ways, in every state of the other inputs in which it moves the output. The states of one sense make one arc, and each point of the arc's tables takes the slowest of its states, for the delay and the slew apart. An arc that has both senses (every input of XOR3_1) is written as a positive and a negative unate arc, each with a `when` that names its states. In MAJ3_1, B&!C is the slower state of A to X at every point when X rises, and !B&C at most points when X falls.

The same runs give the rest of the Liberty:

| figure | how it is measured |
|---|---|
| pin capacitance | charge from the input source over the swing, at 0.3 ns and 2 fF, mean of the side states, each edge apart |
| tie drive | for an output whose function is a constant: its level from an operating point, and the resistance to its rail from the drop that 10 uA pulls it by, written as `driver_type` (`pull_up` or `pull_down`) and `pulling_resistance` in kohm |
| leakage | supply current in every input state, from an operating point; under 1 fA it is written as 0 (see below) |
| output energy | energy from the supply less leakage, and less the load's C V2 when the output rises, mean of the side states. Each run's window ends 4 ns plus 100 ns/pF after the input ramp (`[simulation]` in `template/characterise.toml`). Past an output's max_capacitance the window can close before the load has charged, so the output energy there reads low |
| input energy | the same, for side states in which the output stays |
| max_capacitance | the largest load at which no arc gives a slew past 3 ns, the largest input slew |

A measure that fails, an output that ends more than 1 % of the supply from its rail, or a missing extracted netlist fails the cell, and no Liberty is written. `thickcell verilog` then writes `build/verilog/NAME.v`: a continuous assignment of the function and a specify block whose delays are the slowest arc of each pin at 0.1 ns and 0.02 pF in the tt_025C_3v30 Liberty. TAP, FILL_1 and FILL_4 get modules with power pins only. They have no logic, so the bench `rails` (`benches/rails.spice`) stands in for their logic and arcs, with a bound of 1 pA between the rails at every corner of both configurations. TIEHI and TIELO get an assignment of their constant; signoff's logic simulates them on one step, and its arcs notes that they have no arc and compares neither their leakage nor their drive, so `tests/test_drive_cells.py` compares both, and the level at the rail, with a DC run of the extracted cells at every corner of both configurations, each with its own Liberty and the supply and temperature of that Liberty's header (a `tool:` row in `signoff/pending` says so).

BUF_2's input stage is INV_1 scaled by 1.2. `ngspice -b benches/buf2_sizing.spice` drives the buffer from an INV_1 into 20 fF at tt and prints the mean delay of each scale: 0.277 ns at 1.0, 0.273 ns at 1.2, 0.271 ns at 1.5 (the least), 0.275 ns at 2.0. 1.2 is the largest scale at which each input device fits its diffusion zone in one finger.

Characterising the three logic cells at both corners took 2 min 20 s on 2 cores (`taskset -c 0,1 thickcell characterise --jobs 2`). The two XOR3_1 runs, 24 switching cases of 25 points each, take most of it, so the pool starts the largest runs first.

The worst delay, the costliest energy and the largest input capacitance of a cell are picked in one place, `thickcell/views/summary.py`, for this summary, the datasheets and the variant comparison alike. The first of two equal figures is taken.

The figures below were printed by `thickcell summary lib/thickcell__tt_025C_3v30.lib lib/thickcell__ss_100C_3v00.lib` on the committed Liberty files, which `make views` wrote in the work tree of the repair that runs ngspice in the kit's mode.

| cell | corner | worst delay at 0.1 ns, 20 fF (ns) | arc | largest input capacitance (fF) | mean leakage (nW) |
|---|---|---|---|---|---|
| INV_1 | tt_025C_3v30 | 0.264 | A to Y, output rise | 3.74 (A) | 0.017 |
| INV_1 | ss_100C_3v00 | 0.347 | A to Y, output rise | 3.67 (A) | 0.088 |
| MAJ3_1 | tt_025C_3v30 | 0.526 | A to X, output fall | 6.92 (A) | 0.057 |
| MAJ3_1 | ss_100C_3v00 | 0.746 | A to X, output fall | 6.82 (A) | 0.227 |
| XOR3_1 | tt_025C_3v30 | 1.129 | A to X, output rise | 6.64 (C) | 0.121 |
| XOR3_1 | ss_100C_3v00 | 1.607 | A to X, output rise | 6.54 (C) | 0.492 |
| INV_4 | tt_025C_3v30 | 0.116 | A to Y, output rise | 14.86 (A) | 0.067 |
| INV_4 | ss_100C_3v00 | 0.146 | A to Y, output rise | 14.57 (A) | 0.350 |
| BUF_2 | tt_025C_3v30 | 0.248 | A to X, output fall | 4.59 (A) | 0.051 |
| BUF_2 | ss_100C_3v00 | 0.332 | A to X, output fall | 4.50 (A) | 0.272 |
| MIN3_1 | tt_025C_3v30 | 0.635 | B to Y, output rise | 6.77 (B) | 0.041 |
| MIN3_1 | ss_100C_3v00 | 0.884 | B to Y, output rise | 6.65 (B) | 0.138 |
| XNOR3_1 | tt_025C_3v30 | 1.018 | A to X, output rise | 6.81 (C) | 0.118 |
| XNOR3_1 | ss_100C_3v00 | 1.447 | A to X, output rise | 6.71 (C) | 0.454 |
| MUX2_1 | tt_025C_3v30 | 0.594 | S to X, output fall | 6.91 (S) | 0.076 |
| MUX2_1 | ss_100C_3v00 | 0.840 | S to X, output fall | 6.79 (S) | 0.313 |

| tie cell | corner | output | resistance to its rail (kohm) | mean leakage (nW) |
|---|---|---|---|---|
| TIEHI | tt_025C_3v30 | HI = 1 | 6.53 | 0 |
| TIEHI | ss_100C_3v00 | HI = 1 | 9.15 | 0 |
| TIELO | tt_025C_3v30 | LO = 0 | 3.03 | 0 |
| TIELO | ss_100C_3v00 | LO = 0 | 4.55 | 0 |

The tie cells' leakage is 0 since the 5 V corner set: see "Leakage under the floor" below. Before, these rows gave 9.16e-08 to 1.67e-07 nW.

XNOR3_1 has its own second stage, the dual of XOR3_1's, rather than XOR3_1 with an inverter after it: at 14.40 um and 1.018 ns it is smaller than XOR3_1 and INV_1 together (15.84 um) and faster than XOR3_1 alone (1.129 ns), before any inverter's delay. MUX2_1's select arc is non-unate and is written as a positive and a negative unate arc, each with its `when` (`!A0&A1` and `A0&!A1`). `tests/test_drive_cells.py` simulates each half directly on the extracted cell at 0.1 ns into 20 fF and finds the Liberty within 0.3 %, and checks MIN3_1 against MAJ3_1 followed by INV_1 over every input vector in a second deck.

INV_4 against four INV_1, from the same Liberty (`tests/test_drive_cells.py`): its input capacitance is 14.86 fF against 4 x 3.74 = 14.97 fF, and its worst delay at 0.1 ns into 80 fF is 0.266 ns against INV_1's 0.264 ns into 20 fF.

### 5 V corner set

The g5v0d10v5 devices are rated to 5 V, and you may run the library there. The characteriser writes three more Liberty files from the same extracted netlists, deck writer, axes and thresholds, each with its corner's supply and temperature in its header:

| corner | process | VDD | temperature | Liberty |
|---|---|---|---|---|
| tt_025C_5v00 | tt | 5.00 V | 25 C | `lib/thickcell__tt_025C_5v00.lib` |
| ss_100C_4v50 | ss | 4.50 V | 100 C | `lib/thickcell__ss_100C_4v50.lib` |
| ff_n40C_5v50 | ff | 5.50 V | -40 C | `lib/thickcell__ff_n40C_5v50.lib` |

signoff judges every cell of a configuration at every corner of it, so the 5 V set has its own configuration, `signoff/thickcell5v.toml`. It includes the locked `signoff/thickcell5v.limits.toml` and names the same thirteen cells, the committed LEF, the routed block of the main run and the three Liberty files. `make signoff5v` runs it whole, `make` runs it after the main run, and CI runs it as a step of its own. Its logic, liberty and arcs run at all three corners. The main run's `[[rebuilt]]` rows take every file of `lib/`, so they hold the committed 5 V Liberty equal to the one just built. The Verilog models keep the tt_025C_3v30 delays.

The characteriser reads its corners from both limits files (`thickcell/views/corners.py`). It stops with the file's path when:
- a corner's name does not parse as process, temperature and supply (`tt_025C_3v30`, `ff_n40C_5v50`);
- the name disagrees with the corner's process, vdd or temp;
- a corner has no vdd or no temp;
- the file names a kit that is not on this machine (only sky130, under `$PDK_ROOT/sky130A`);
- one corner is given twice.

The datasheet writer reads each Liberty's corner back from its header: `default_operating_conditions`, `nom_voltage`, `voltage_map` VDD and `nom_temperature`. It stops with the file's path when the header gives no supply, when the figures disagree with each other or with the name, or when a file holds another corner's library. `tests/test_corners.py` and `tests/test_datasheet.py` test each of these stops.

**tt at 3.3 V beside tt at 5 V.** The table gives each logic cell's worst delay and costliest rise plus fall internal energy at 0.1 ns input slew and 20 fF, and its mean leakage. The ratio is the 5 V figure over the 3.3 V one. `make lib datasheets` wrote it into `doc/datasheets/README.md` in the work tree of this change. The clean-clone CI runs in the closing note of the 5 V issue rebuilt it equal.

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

At 5 V each cell's worst delay is 0.67 to 0.76 times its delay at 3.3 V. Its energy grows 2.38 to 2.96 times, more than the (5.0 / 3.3)^2 = 2.30 of the charge alone; the rest was not broken down. Its leakage grows 2.38 to 2.43 times.

**Leakage under the floor.** A tie cell has no device off between its rails. At every corner its supply current at rest read from -1.5e-16 A to +2.4e-17 A as gmin went from 1e-12 to 1e-21 S, and each value was a whole multiple of 2^-59 A. That is round-off, not leakage. Before this change, TIELO's Liberty at ff_n40C_5v50 held a leakage of -1.3e-07 nW, and the tie test found it. The characteriser now writes a supply current under 1 fA at rest as a leakage of 0. Where the supply takes back more than 1 fA, the cell fails. Every logic cell draws at least 3e-12 A in each state, so only the ties are written as 0.

**The tie cells at every corner.** signoff's arcs skips TIEHI and TIELO at every corner, so `tests/test_drive_cells.py` runs a DC deck of each extracted tie cell at each of the five corners. Each deck uses the kit's full models at that corner's process, with the supply and temperature read from that corner's Liberty header. With 330 kohm to the other rail, the output's drop gives the resistance to its rail, and the result is compared with `pulling_resistance` within 10 %. At ff_n40C_5v50 the DC run lies within 10 % of that corner's Liberty and of no other corner's, so a swapped corner fails, and so does a factor of 2. These figures come from the work tree's `make lib` and `pytest -m built tests/test_drive_cells.py -k tie` of this change:

| cell | DC run at ff_n40C_5v50 (kohm) | Liberty at ff_n40C_5v50 | tt_025C_5v00 | ss_100C_4v50 | tt_025C_3v30 | ss_100C_3v00 |
|---|---|---|---|---|---|---|
| TIEHI | 3.722 | 3.709 | 4.853 | 6.493 | 6.533 | 9.153 |
| TIELO | 1.808 | 1.803 | 2.394 | 3.391 | 3.030 | 4.548 |

**Time.** The 5 V set adds three corners of characterisation, a second signoff run and the tie test at three more corners. The table gives each CI step's time in the clean-clone CI runs with an empty HOME, before the set (6b6451d) and with it (55375a7), on 8 cores and on 2 (`taskset -c 0,1`), on one machine:

| step | 6b6451d, 8 cores (s) | 55375a7, 8 cores (s) | 6b6451d, 2 cores (s) | 55375a7, 2 cores (s) |
|---|---|---|---|---|
| install | 4 | 4 | 5 | 4 |
| test | 101 | 101 | 158 | 135 |
| build | 1 | 2 | 5 | 4 |
| characterise | 66 | 138 | 186 | 463 |
| block | 10 | 9 | 10 | 11 |
| datasheets | 11 | 9 | 11 | 11 |
| faults | 138 | 132 | 507 | 507 |
| variants | 46 | 45 | 161 | 176 |
| signoff | 81 | 76 | 336 | 401 |
| signoff5v | - | 12 | - | 51 |
| sample | 147 | 130 | 465 | 509 |
| test-built | 63 | 106 | 61 | 93 |
| whole CI | 668 | 764 | 1905 | 2365 |

The characterise step grew by 277 s on 2 cores, two and a half times its old length, as five corners of the same transients should. The 5 V signoff run took 51 s on 2 cores. The tie test's ten DC decks, which load the kit's full models, took 44 s of the 8-core test-built (`pytest --durations` on that clone), one after another; they now run at once on as many processes as there are cores, which took 14 s on 8 cores in the work tree. The whole CI stays within the hour on 2 cores, at 39 min. No time was taken back from the other steps. Two ways were looked at for the characteriser and dropped. Saving only the measured vectors ran MAJ3_1's tt deck in 22.7 s against 20.2 s, one run of each. One ngspice process for all the corners of a cell would save only ngspice's start-up and the trimmed models' load, which take 0.1 s, against some 20 s of transients a run. The slowest steps are the cut studies, about 370 s of the main run's and 390 s of the wide run's `spec` on 2 cores, and the fault study, whose budget row stays in `signoff/pending`.

### Variant comparison

`make variants` runs `python3 -m thickcell compare` after the sweep. It weighs what a margin or a contact policy costs in area, speed and energy against what it buys in doubled nets, for every variant of the sweep. For each variant it:

1. extracts the variant's logic cells with `signoff extract` under the variant's `[vars]`, into `build/variants/POLICY-MARGIN/compare/extracted/`:
   ```
   signoff extract signoff/thickcell.toml BUF_2 INV_1 ... -D variant=-widen-0.060 -D build=build/variants/widen-0.060 \
       -D views=build/variants/widen-0.060/lef --to build/variants/widen-0.060/compare/extracted \
       --out build/variants/widen-0.060/compare/logs -j 1
   ```
2. simulates every cell with an arc (the eight logic cells; the tie cells, TAP and the fills have none) at tt_025C_3v30, 0.1 ns input slew and 20 fF, the point of `[comparison]` in `template/characterise.toml`. It uses the characteriser's deck writer and the characteriser's window, step, thresholds and energy sum. Every side state of every arc edge gets a transient, and the slowest side state gives the delay, as in the Liberty;
3. records each cell's area, its worst delay with the arc and output edge, the rise plus fall internal energy of the input that costs most, its largest input capacitance, its margin entries and its doubled nets.

All the cells of one variant share one deck and one ngspice process, so the models load 21 times for the whole sweep, from the kit's models trimmed to the devices that the committed variant's schematics call (`build/variants/models/tt.spice`). The deck writer gives each cell its own supply, inputs and load. XOR3_1 and XNOR3_1 each run as two instances of 12 arc cases, the other cells as one instance of 12 or fewer, and the n-th case of every instance runs in the n-th transient: 12 transients a variant. Each variant's folder keeps the deck, `ngspice.log`, `extract.log` and one `CELL.json` a cell with the characteriser's summary at the point.

The report is `build/variants/variants.md`. `make views` copies it to [reports/variants.md](reports/variants.md), and a `[[rebuilt]]` entry holds the two equal. The variants are therefore built and compared before the main `signoff run`, and only the sample and wide runs of `make sweep` come after it. To read the report:

| part | what it tells you |
|---|---|
| Library totals | one row a variant: the logic area, the sum of the eight worst delays, the sum of the eight energies, each with its ratio to the committed variant (`widen` at 0.030 um), and the doubled nets and margin entries over all 13 cells |
| Least delay and energy at each doubled-net share | the variants grouped by their share of doubled nets, with the one whose delays and the one whose energies add up least. Read across a row to see what a share costs; read down the rows to see what each share buys |
| one table a policy | margins across, and for each cell its area, worst delay, energy and capacitance as `figure / ratio to the committed variant`, and its doubled nets |
| Worst arcs, costliest inputs and largest capacitances | which arc, input and pin give each figure at the committed variant, and each variant where another one does |
| Stops | each cell that stopped, with the step (`build`, `yield`, `extract`, `simulate`) and the message, which names the log or netlist |

A cell that stopped keeps its row, with `STOP` where it has no figure, and its variant's totals show `-`. The command then exits with 1 and make does not touch `build/variants/compared`, so the next `make` runs the variants again. A missing or garbled netlist or ngspice output stops the cell with the file's path.

The library's totals from the committed `reports/variants.md`, which `make variants` wrote in the work tree for the variant-comparison issue and `rebuilt` held equal in that issue's clean-clone CI runs:

| variant | logic area (um2) | sum of worst delays (ns) | sum of energies (pJ) | doubled nets |
|---|---|---|---|---|
| `widen` 0.030 um, committed | 270.66 | 4.529 | 1.4044 | 71/71, 100 % |
| `widen` 0.060 um, the cap | 330.34 (1.220) | 4.702 (1.038) | 1.5001 (1.068) | 71/71, 100 % |
| `single` 0.030 um | 217.38 (0.803) | 4.304 (0.950) | 1.2764 (0.909) | 3/71, 4.2 % |
| `single` 0.060 um | 230.17 (0.850) | 4.351 (0.961) | 1.3050 (0.929) | 2/71, 2.8 % |

Over the whole sweep, area moves from 0.756 to 1.220 times the committed variant's, energy from 0.882 to 1.068 and delay only from 0.935 to 1.038. At the committed margin, doubling every net (`widen`) costs 25 % in area, 5 % in delay and 10 % in energy against `single`; at the cap it costs 44 %, 8 % and 15 %. At each share, the least margin is the cheapest in both delay and energy. `double` at 0.06 um is smaller and faster than at 0.05 um, because its 0.64 um N landings hold one row of cuts there, and it gives up doubled nets for it (42.3 % against 57.7 %).

The time of the CI step `variants` (the sweep's builds and the comparison) in this issue's clean-clone CI runs with an empty HOME:

| cores | variants step | plan's line | whole CI | characterise step, for scale |
|---|---|---|---|---|
| 8 | 193 s | 120 s | 1218 s | 166 s (79 s in the datasheets issue's run) |
| 2 (`taskset -c 0,1`) | 523 s | 360 s | 3311 s | 603 s (258 s in the datasheets issue's run) |

The machine ran every step about twice as slowly in these runs as in the datasheets issue's, by the characterise step, which runs the same transients as before and writes the same Liberty. Earlier on the same day, `thickcell compare` alone took 83 s on 8 cores in the work tree, and 136 s later. The plan's line was not met in these runs.

Since the adder's rating, every deck of the comparison includes the kit's models trimmed to the two devices (R99), which load in 0.1 s where the whole library took about 10 s a variant. In that issue's clean-clone CI runs with an empty HOME the step met the line, and its report was the committed one (`rebuilt`):

| cores | run | variants step | plan's line | whole CI | characterise step, for scale |
|---|---|---|---|---|---|
| 8 | ef5ff85 | 89 s | 120 s | 996 s | 125 s |
| 2 (`taskset -c 0,1`) | 19e6a28 | 308 s | 360 s | 3016 s | 301 s |

`tests/test_compare.py` holds the committed variant against the committed typical Liberty, read at the same point: every arc's delay at both edges (50), every input's energy (25) and every pin's capacitance (18), within 2 % for delay and capacitance and 5 % for energy. In the work tree's run the largest differences were 0.001 % in delay, 0.003 % in energy and 0.11 % in capacitance (the Liberty takes capacitance at 0.3 ns and 2 fF). The same file tests the picks of the worst delay, the costliest input, the largest capacitance and the cheapest variant with unequal values in both orders, and a variant with one cell stopped. It also stops a cell on a missing or garbled netlist, garbled or cut-short ngspice output, and a failing ngspice, each with the path.

### Transistor fault tables

`make faults` runs `thickcell faults`, which sticks every transistor of every extracted logic cell open and closed and writes a fault table and a faulty model of each cell. The users combine these models at logic level to rate defect-tolerant arithmetic, as the controllable-polarity adder paper does (A fault-tolerant ripple-carry adder with controllable-polarity transistors, Sections 3.3 and 3.4).

Each transistor of `build/extracted/NAME.spice`, every finger counted on its own, has two faults:

| fault | the gate is tied to | n device | p device |
|---|---|---|---|
| stuck-open | the rail that turns it off | VSS | VDD |
| stuck-closed | the rail that turns it on | VDD | VSS |

A fault is named by the schematic device that the transistor matches, by polarity, gate net, the two other terminals and width. Where the extraction leaves a net with no schematic name, as it does between the devices of a series stack that no strap joins, the study first maps each such net to a schematic net by the circuit's structure: the devices on it, their polarity and width, the named nets they share and the terminal that each one uses. A netlist that no one-to-one mapping fits is refused with its path. Parallel fingers with one gate and one pair of terminals (INV_4's four a side, BUF_2's two output fingers a side) cannot be told apart by either netlist, so they are paired in the order of each netlist. The fault is injected into a copy of the extracted subcircuit that differs from it only in that gate.

Each faulty copy is its own instance on shared supply, twelve copies and a fault-free one a deck, so a cell at a corner takes a few decks: 40 decks for the single faults of the ten logic cells at tt_025C_3v30 and ss_100C_3v00, and 175 for the 2076 pairs of the adder's rating at tt (below). ngspice's subcircuit expansion grows faster than the instances in a deck, and of 6, 12 and 24 copies a deck, 12 ran fastest. The decks include a file of the kit's models trimmed to the two g5v0d10v5 devices, `build/faults/models/PROCESS.spice`, which `thickcell/views/devicemodels.py` writes at run time from the kit's library: every parameter and option of the corner's section, the two subcircuits, and of each subcircuit's model bins only those that hold a length and width that the netlists use (two of 56 n bins and two of 49 p bins). A bin on the edge of a size is kept with its neighbour, and a size that no bin holds fails with the library's path. The file loads in a fraction of the time of the whole library, and a test runs one deck on both and finds the same tables to the last digit. Each deck's fault-free copy must read correct at every vector, or the study fails.

The single faults run through every ordered pair of input vectors in one transient, a de Bruijn sequence opened into a line, after a first vector that settles from the operating point. That is 66 vectors for three inputs, 6 for one and 3 for the tie cells. Each vector lasts 5 ns, its input edge starts 0.5 ns in and takes 0.1 ns, each output drives 7 fF, and every output and every inner net that drives a gate is read at the end of the vector. The first vector is left out of the tables, because a floating node there takes the level that the operating point gives it. These settings are in `template/faults.toml`.

A pair runs a shorter walk of its own. At a vector where no output or inner gate net of the faulty copy can float, whatever level each inner gate net takes, every such node is driven, so its reading does not depend on the vectors before. The study finds those vectors by the switch-level reading below, trying both levels of every inner gate net, and gives each pair the shortest walk that enters every other vector (where a node can float) from every vector and holds each vector at least once. The walk starts at a vector where nothing floats, so that the settling vector leaves no node at the operating point's level. A pair where nothing can float holds each vector once (9 vectors), and a pair where a node can float at every vector runs the de Bruijn sequence. The 2076 pairs run 65,951 vectors in all, where the de Bruijn sequence would take 130,296, and they are dealt into decks by the length of their walks. Each copy has its own input sources where its walk differs from the deck's longest, which the fault-free copy runs. The argument assumes that a driven node has one steady level, which holds for the static cells of the voted adder; the single faults keep every ordered pair.

The transient's largest time step and ngspice's tolerances come from a convergence run, `make convergence`, which writes [reports/faults_convergence.md](reports/faults_convergence.md). It runs every single-fault deck of every logic cell at tt three times: at the study's settings, at a tenth of the largest step, and with each tolerance a tenth as large. Every reading of every output and inner gate net must keep its class (or level) and lie within 10 mV of the study's. With ngspice's default tolerances a floating node's reading wandered by tens of millivolts down to a step near 10 ps, which takes about ten times as long as 1 ns, because the default reltol of 1e-3 accepts each Newton solution within a few millivolts and a node with no path to a rail keeps every error. XNOR3_1's deck of MN8, MN9 and MN10 read 44 mV apart at 0.1 ns and at 10 ps, and 1.6 mV apart at 10 ps and 1 ps. With reltol = 1e-4 and chgtol = 1e-15, a largest step of 5 ns (the vector) converges: the committed report's largest difference is 4.2 mV at a tenth of the step and 9.4 mV at a tenth of the tolerances, both on MUX2_1 with MNB stuck open. The report names the step, the tolerances and the model file and section, and a test fails when the study's settings differ from them, so you run `make convergence` and commit its report whenever you change the step, the tolerances or the models. It takes about a minute on 8 cores and is not run in CI. `make test-built` runs XNOR3_1's whole single-fault table at a tenth of the step against the study's own decks instead.

INV_1's deck also sweeps a fault-free copy in 1 mV steps. VIL and VIH are the points where the slope of its transfer curve passes -1, and each corner's pair is printed with its tables. An output reading is classed as the paper classes it:

| class | mark | the output is |
|---|---|---|
| correct | `c` | within 10 % of the supply from its right rail |
| masked | `m` | at the right level (at most VIL for 0, at least VIH for 1), but further from its rail |
| faulty | `F` | at the wrong level, or between VIL and VIH |

A net floats at a vector when no path of conducting transistors joins it to a rail or an input. A transistor conducts when its gate is at its turn-on level or between VIL and VIH, as read at that vector, and a diode-connected one always conducts. The state of a faulty cell is the held level of every output or inner gate net that floats at some vector, and its model maps (held levels, vector) to (output levels, new held levels). In XOR3_1 with MN4 stuck open, AXB floats at 110, and X reads 1 after 010 and 0 after 001 although X was 1 after both. The model keeps the two apart by AXB's held level. A fault keeps state when its output at some vector follows the previous vector.

A few keys have two answers, because the input edges within the vector decide them. In XOR3_1 with MN6 stuck open, NR2 floats at 010. After 001 or 111, C falls before AXB rises, so NR2 charges for a moment and X reads 0. The model gives every answer of such a key with the previous vectors that gave it, and the report lists them.

The readings are those of the study's own sequence. A floating node keeps the charge that earlier vectors left, and where it shares an inner net that drives no gate and that floated at the vector before as well, the charge comes from further back than the previous vector. MIN3_1 with MN5 stuck open reads 3.69 V at 011 after 100 and 000, and 3.81 V after 010 and 000, because N1 floats at 000 and keeps what 100 or 010 left on it. Each report lists such nets under its table. A floating output that reads within 0.12 V (`spread_v`, that case's spread) of VIL, VIH or the band's edge is marked `~` in the table. Where a floating output or held node reads within 0.12 V of VIL or VIH, the model gives its key the neighbouring level as a second answer, which the rating follows as it follows a key with two answers.

The reports are `build/faults/NAME.md`, `build/faults/NAME.json` and `build/faults/library.md`. `make views` copies them to [reports/faults/](reports/faults/library.md), and two `[[rebuilt]]` entries hold them equal. To read a cell's report:

| part | what it tells you |
|---|---|
| counts | for each corner, the transistors and faults, the faults that are always masked (never faulty), those correct at every vector, those that fail at least one vector, those that keep state, the keys of the models with two answers, and the entries near a limit |
| one table a corner | a row a fault with the rail on its gate, and for each input vector the output voltage with its class. Where the output follows the previous vector, the entry shows the worst reading and a `*`; where a floating output read near a limit, a `~`. The last column names the floating nodes that make the state |
| outputs that follow the previous vector | each such entry with the previous vectors grouped by the output they give, with the held levels and the voltage |
| inner nets that carry charge from further back | each fault, inner net and vector where a net that drives no gate floated at the vector before and joins a floating node |
| keys with two answers | each key of the model that the timing decides, with both answers |

The model's JSON holds, for each corner, VDD, VIL, VIH and one line a fault: the device, the fault, the rail on its gate, the state nodes, the table rows of held levels, vector, output levels, new held levels and, for a key with two answers, the previous vectors, and under `near` the rows that a reading near VIL or VIH added. Levels are `0`, `1` or `X` (between VIL and VIH).

The counts from the committed `reports/faults/library.md`, as the work tree's run of the study at the converged settings wrote them (`make faults`):

| cell | transistors | faults | always masked | correct at every vector | failing | keeping state | keys with two answers | entries near a limit |
|---|---|---|---|---|---|---|---|---|
| INV_1 | 2 | 4 | 1 | 0 | 3 | 0 | 0 | 0 |
| INV_4 | 8 | 16 | 16 | 12 | 0 | 0 | 0 | 0 |
| BUF_2 | 6 | 12 | 9 | 7 | 3 | 0 | 0 | 0 |
| TIEHI | 2 | 4 | 4 | 4 | 0 | 0 | 0 | 0 |
| TIELO | 2 | 4 | 4 | 4 | 0 | 0 | 0 | 0 |
| MAJ3_1 | 12 | 24 | 6 | 5 | 18 | 10 | 1 at tt, 0 at ss | 0 |
| MIN3_1 | 10 | 20 | 5 | 0 | 15 | 10 | 0 | 4 |
| XOR3_1 | 20 | 40 | 10 | 7 | 30 | 12 | 4 | 3 at tt, 5 at ss |
| XNOR3_1 | 20 | 40 | 9 | 5 at tt, 7 at ss | 31 | 13 | 4 at tt, 6 at ss | 7 at tt, 6 at ss |
| MUX2_1 | 12 | 24 | 6 | 5 | 18 | 8 | 5 at tt, 3 at ss | 0 |

The two corners give the same counts of faults that are masked, fail or keep state. VIL and VIH are 1.117 V and 1.679 V at tt_025C_3v30, and 1.071 V and 1.576 V at ss_100C_3v00. Of the 188 faults, 70 are always masked and 118 fail at least one vector. The controllable-polarity gates of the paper fail for 8 of their 16 faults (the three-input XOR) and 4 of 16 (MAJ), where XOR3_1 fails for 30 of 40 and MAJ3_1 for 18 of 24. A fixed-polarity device has no second gate to keep a faulty transistor half useful, so a stuck-open device leaves a node floating and a stuck-closed one fights its complement. Every fault of INV_4's fingers, of BUF_2's output fingers and of the tie cells is masked.

Against the tables read before, at a 1 ns step with ngspice's default tolerances in decks of six, only the keys with two answers moved: XOR3_1 from 5 to 4 at both corners, XNOR3_1 from 5 to 4 at tt and to 6 at ss, and MUX2_1 from 4 to 3 at ss. Such keys sit where a floating node's held level lies near VIL or VIH, so a few millivolts move them (R95, R102). No count of masked, failing or state-keeping faults moved.

The times of the study are under "The adder's rating" below, with the rating's.

`tests/test_faults.py` holds the XOR3_1 case above against the built model, and three decks in `tests/cases/faults/`, written apart from the study's deck writer, whose faulty copies the test makes with its own edit of the extracted netlist and which run on the kit's whole library with the study's tolerances (`make test-built`):

| deck | case | result in the work tree's run |
|---|---|---|
| `maj3_second.spice` | MAJ3_1 with MP1 stuck closed and MN5 stuck open, at 101 after 000 | within 2.4 mV of the study on X and XB |
| `xnor3_second.spice` | XNOR3_1 with MN9 stuck open at 100 after 111 and 011, at a tenth of the study's step (R105) | 1.136 V against the study's 1.133 V, 16 mV above VIL, and the model gives that key 0 as well as X |
| `min3_history.spice` | MIN3_1 with MN5 stuck open at 011 after 100, 000 and after 010, 000 (R106) | 3.691 V and 3.807 V, both faulty, 0.116 V apart, within `spread_v`; the study's own reading after 010, 000 is 3.807 V |

`make test-built` also runs every single-fault deck of XNOR3_1 at tt at a tenth of the largest step against the study's own decks: 11,440 readings, the largest 1.9 mV apart, no class moved. `make test` holds VIL and VIH at tt against a reading of the transfer curve at 20 mV steps (1.116 V and 1.680 V), the unity-gain finder against a tanh curve worked by hand, INV_1's counts against a reading of its four faults, and the committed convergence report's settings against the study's. It tests the classes, the spread around VIL, VIH and the band's edge, and the convergence limit just past each limit; the worst reading, the largest difference and the outer crossings with unequal values in both orders; floating nets, diode-connected devices and the nets that carry charge from further back; the walks of floating vectors and their decks; a fault on a device that does not exist; pairs that leave out a transistor's own two faults; and a missing or garbled netlist, settings file, ngspice table or log, and decks to compare that differ in number or length, each of which fails. `tests/test_matching.py` matches made-up netlists whose stack nets are unnamed, two stacks that only their second device tells apart, and refuses, with the netlist's path, a stack in another order, a shared name on the wrong net, an extra or a missing transistor. `tests/test_devicemodels.py` tests the trimming on a made-up library: what it keeps and drops, the model bins that hold each size (an edge between two bins keeps both), and a missing section, subcircuit, include, `.ends` or bin, each of which fails with the library's path.

### The adder's rating

`make faults` then runs `thickcell rating`, which combines the models at logic level into the circuits of the controllable-polarity adder paper (A fault-tolerant ripple-carry adder with controllable-polarity transistors, Sections 3.4 and 4), as the paper combines its gates' models, and writes `build/faults/adder.md`. `make views` copies it to [reports/faults/adder.md](reports/faults/adder.md), and the `[[rebuilt]]` entry for `reports/faults/*.md` holds it equal.

| circuit | cells | the paper's table |
|---|---|---|
| the 1-bit adder of Figure 5 | XOR3_1 (S), XNOR3_1 (nS), MAJ3_1 (C) and MIN3_1 (nC), each on A, B and Cin | Table IV: single faults that fail each output at each vector, and those always masked |
| the voted bit of Figure 7, as `block/voted_adder4.v` builds each bit | three replicas, each a sum cell and MAJ3_1; MAJ3_1 votes the sums, MIN3_1 the carries; an odd bit adds INV_4 for A and B and uses XNOR3_1 | Table V: pairs of faults that fail S and the carry out, for each input connection (none; ABC CAB BAC; BCA ACB CBA). Table VI: single and double faults with their failures and share, at the block's connection BCA ACB CBA |

How a fault is judged:

| step | rule |
|---|---|
| state | every held level of each faulty cell that the cell's transient reached, each faulty cell on its own, since a floating node can hold any level at power-up |
| failure | an output at the wrong level or X, at some state and some answer of the models |
| a key the transient never reached | the answer that every held level gave at that vector where they agree, X where they do not |
| an input at X | the answers of both levels, merged to X where they differ |
| a key with two answers | both, each followed through the circuit; so is the second level of a floating node that read near VIL or VIH |
| a pair in two cells | the two single models together; a fault that no held level or vector tells from the fault-free cell passes its partner's failures through unchanged |
| a pair in one cell | its own faulty copy, simulated at transistor level by `thickcell faults` at tt (`[pairs]` in `template/faults.toml`); a transistor's own two faults make no pair, as its gate cannot sit on both rails |

The Table IV analogue is given at tt and ss; the voted bit's tables at tt, where the pairs inside one cell are simulated. The report also lists where the failing pairs sit (one cell, two replicas, a replica and a voter, two voters, INV_4), each single fault that fails a voted bit, the pairs inside each cell with those that fail at a vector where neither fault fails alone, those that keep state, the keys with two answers and the keys that a reading near VIL or VIH gave a second answer, and a paragraph, written from the counts, on where this library masks more or fewer faults than the paper's gates.

The main figures from the work tree's run of the study and the rating, at tt:

| figure | this library | the paper |
|---|---|---|
| single faults of the Figure 5 adder always masked | 30 of 124 | 40 of 64 |
| single faults that fail the even voted bit | 3 of 236 | 0 of 256 |
| pairs that fail the even voted bit, BCA ACB CBA | 3092 of 27,612 (11.20 %) | 136 of 32,640 (0.41 %) |
| pairs that fail the even voted bit, no permutation | 2790 | 160 |
| single faults that fail an even bit whose sums MIN3_1 votes (not built) | 0 of 232 | |
| pairs that fail that bit, BCA ACB CBA | 2467 of 26,680 (9.25 %) | |

The three single faults are all in the sum voter's output inverter (MAJ3_1's MN6 and MP6): a stuck-open device leaves X at its held level and MN6 stuck closed fights MP6, whatever the voter reads. The paper's voter never fails at 000 and 111, and its argument rests on that. MIN3_1, one inverting stage, votes the carry with no such fault. A bit whose replicas give the inverted sum (XNOR3_1 in an even bit, XOR3_1 on the inverted operands of an odd one) and whose sums MIN3_1 votes gives the true sum with no output inverter; the rating rates it too, and it fails for no single fault (R103). The block does not build it yet, because its test port reads the first replica's sum, which would then be inverted.

The study and the rating, on copies of the work tree's extracted cells (`thickcell faults --build COPY --jobs N`, then `thickcell rating --faults COPY/faults --jobs N`, with `taskset -c 0,1` for 2 cores), one run at a time on one machine, took:

| cores | study | rating | together | plan's line | before this repair (1 ns step, default tolerances, every pair on the de Bruijn sequence), same machine |
|---|---|---|---|---|---|
| 8 | 111 s | 5 s | 116 s | 120 s | 106 s and 9 s, 115 s |
| 2 | 431 s | 16 s | 447 s | 360 s | 361 s and 15 s, 377 s |

At the converged tolerances a deck costs about twice as much as before. The pairs' walks (65,951 vectors where the de Bruijn sequence takes 130,296), the model bins trimmed to the cells' sizes and decks of twelve copies win most of it back, and the 8-core figure meets the plan's line, but the 2-core one is 87 s over it, and `release:budget:fault_study` in `signoff/pending` holds it open. Each run wrote the same reports and pair models as the work tree's run (`cmp`). In the clean-clone CI runs of 62d5c6f with an empty HOME, the CI step `faults` (the study and the rating) took 125 s on 8 cores (609 s in all) and 446 s on 2 (`taskset -c 0,1`, 1659 s in all). The same machine ran the study of the previous issue (the commit before this repair) in 115 s and 377 s, where that issue measured 208 s and 586 s on another machine, so times from different machines are not compared here.

Every figure of Tables IV to VI and the main figures above came out the same at the converged settings. Against the rating before this repair, only the pairs' own counts moved:

| cell | keeping state | keys with two answers | keys near a limit (new) |
|---|---|---|---|
| MAJ3_1 | 111 | 43 to 45 | 29 |
| MIN3_1 | 101 | 20 | 5 |
| XNOR3_1 | 295 | 122 to 123 | 100 |
| XOR3_1 | 286 to 288 | 121 to 126 | 127 |

The walks reach a floating vector through other earlier vectors than the de Bruijn sequence did, and a floating node keeps charge from further back (R106), so a few keys are reached with other held levels.

`tests/test_faultrating.py` holds:

- the voter of three INV_1 replicas and MAJ3_1 against a count by hand from the committed tables: 3 of 36 single faults fail, and 15 of the 48 pairs in two replicas;
- R75 at transistor level: MAJ3_1 with MN1 and MN2 both stuck closed holds XB at a degraded high level at 000 while X stays 0, and fails at 001, where each fault alone reads 0; the combination takes the pair from its own model (`make test-built`);
- the fault-free model of every cell at both corners equal to its Verilog model in iverilog over every vector, and every fault-free circuit of the rating adding right;
- the voted bit's connections against `block/voted_adder4.v`; the best connection with unequal counts in both orders and a tie; branching, X inputs, keys never reached, transparent faults and a pair in one cell with no simulated model;
- a missing or garbled model, and a circuit that reads a net before it is driven, drives a net twice or names a fault in no instance, each of which fails (the models with their path).

### Datasheets

`make datasheets` runs `thickcell datasheet`, which writes one page a cell, `NAME.md`, from the cell source, the built LEF and GDS, the Liberty of every corner and the yield report. Each logic cell's page holds its function with a truth table, its size and LEF class, its pins with their capacitance at both corners, and the delay and output slew of each arc's slower edge at 0.1 ns input slew into 2, 7, 20 and 45 fF at both corners. It also holds the rise plus fall internal energy of each arc at 0.1 ns and 20 fF, the leakage of every input state, the transistors, and the margin entries and doubled nets with the margin and policy of the build. TIEHI and TIELO give their level and their resistance to the rail. A section "At every corner" gives, for each of the five corners of both configurations, the supply and temperature of its Liberty header, and then the worst delay and the energy of each arc at 0.1 ns and 20 fF with the mean leakage; for a tie cell, it gives each output's resistance to its rail and the leakage. TAP, FILL_1 and FILL_4 give their LEF class and what they carry. `doc/datasheets/README.md` lists every cell with its function, area and worst delay at all five corners, and sets each logic cell at tt_025C_3v30 beside tt_025C_5v00 (the table under "5 V corner set").

`NAME.svg` is the layout, drawn from the GDS with KLayout's Python module and matplotlib. Every layer has a fixed colour and place in the drawing order and is named in the legend with its GDS layer, the pins are named at their labels, and the cell outline is the prBoundary. `NAME_delay.svg` plots the worst delay of a logic cell against load at both corners. Neither file holds a date, a path or a random id, and matplotlib is pinned in `pyproject.toml`, so a rebuild gives the same bytes. Two `[[rebuilt]]` entries hold the pages and pictures in `doc/datasheets/` equal to the ones just built, and `make views` copies them there.

XOR3_1, XNOR3_1, MAJ3_1, MIN3_1 and MUX2_1 are set beside the kit's sky130_fd_sc_hd xor3_1, xnor3_1, maj3_1 (MIN3_1 too, since the kit has no minority cell) and mux2_1. The writer reads the kit's cells from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` at run time, interpolates them linearly to 0.1 ns and 20 fF, and stops with that path when the file is missing. They are thin-oxide 1.8 V cells, so they are given for context only. Both libraries take delays at 50 % and slews from 20 % to 80 %. The energy is summed over the rise and fall of each arc because the kit splits the load's charge between the two edges in its own way (its fall energy turns negative at large loads). The figures below are this library's at tt_025C_3v30 against the kit's at tt_025C_1v80, as the committed pages give them.

| cell | kit cell | area (um2) | worst delay (ns) | largest input capacitance (fF) | costliest rise plus fall energy (pJ) | mean leakage (nW) |
|---|---|---|---|---|---|---|
| XOR3_1 | xor3_1 | 63.94 / 23.77 | 1.129 / 0.521 | 6.64 / 5.28 | 0.3093 / 0.0932 | 0.1213 / 0.0152 |
| XNOR3_1 | xnor3_1 | 63.94 / 22.52 | 1.018 / 0.509 | 6.81 / 5.28 | 0.3117 / 0.0910 | 0.1182 / 0.0156 |
| MAJ3_1 | maj3_1 | 34.10 / 10.01 | 0.526 / 0.460 | 6.92 / 3.05 | 0.1575 / 0.0290 | 0.0574 / 0.0021 |
| MIN3_1 | maj3_1 | 27.71 / 10.01 | 0.635 / 0.460 | 6.77 / 3.05 | 0.0749 / 0.0290 | 0.0406 / 0.0021 |
| MUX2_1 | mux2_1 | 36.23 / 11.26 | 0.594 / 0.419 | 6.91 / 3.40 | 0.2485 / 0.0235 | 0.0760 / 0.0040 |

The thick-oxide cells are 2.7 to 3.4 times the area of the kit's, since the 12-track row is 4.44 um high against 2.72 um and every gate is 0.5 um long. Their energy is 2.6 to 10.6 times the kit's, of which the supply alone gives (3.3 / 1.8)^2 = 3.4.

`tests/test_datasheet.py` checks the kit's maj3_1 delay and energy at 0.1 ns and 20 fF against a hand interpolation of the four table points around it, its largest input capacitance against a second reading of the Liberty text, and truth-table rows of MUX2_1 and XNOR3_1 by hand. It also checks every pick of a worst, slower or costliest figure with unequal values in both orders, and that a missing or garbled Liberty, LEF, GDS, yield report or kit Liberty stops the writer with its path. `tests/test_picture.py` counts the licon1 shapes of MAJ3_1's picture against the shapes of its GDS.

### Single-cut study

The benches `cutstudy_MAJ3_1` and `cutstudy_XOR3_1` run `thickcell cutstudy CELL` on the GDS of the run's own build folder (`$build` of `[vars]`). The study reads the cell's GDS with KLayout and groups its cuts by the two shapes that each joins (diffusion, tap or poly to li1, li1 to met1, met1 to met2), with the same grouping as the yield report (`thickcell/layout/cuts.py`). For each cut of every group of two or more, it writes a copy of the GDS with that one cut erased into `BUILD/cutstudy/CELL/`. It extracts and matches each copy with `signoff extract signoff/thickcell.toml CELL -D build=BUILD -D layout=COPY`, two at a time, and prints `removals`, `untried` and `mismatches` for the specification's rows. A verdict that cannot be read, a missing copy or a time-out fails the bench. A copy that matches but holds another transistor count than the netlist in `$SIGNOFF_NETLIST` counts as a mismatch. signoff runs the bench at both corners, and the second run reads the first one's verdicts when the GDS, netlist and command are the same.

| cell | cuts removed | mismatches | time in CI (8 cores) | time on 2 cores |
|---|---|---|---|---|
| MAJ3_1 | 94 | 0 | 101 s | 70 s |
| XOR3_1 | 184 | 0 | 193 s | 145 s |

The XOR3_1 count comes from the 8-core CI run of the repair that moved its straps to free tracks (190 before). The CI times come from `bash .ci/run` on a clean clone of the commit that added the study, where the studies share the cores with signoff's other checks. The 2-core times come from `taskset -c 0,1 signoff run signoff/thickcell.toml --only spec` on a built clone of the same cells, which took 3 min 38 s in all. Most of the cuts are rail mcons, one a site on each rail.

### Planted faults

Each `[[fault]]` of the configuration is planted in a copy of the project, and signoff checks that it turns a passing item into a failing one.

| fault | how it is planted | must fail |
|---|---|---|
| `xor3_inner_node` | `tests/faults/cut_strap.py XOR3_1 AXB 0` erases the li1 strap that joins the N and P landings of AXB (A ^ B) in column 0 from the built .mag and writes the GDS again | `lvs:XOR3_1` |
| `only_cut_removed` | `tests/faults/drop_only_cut.py INV_1 A` builds INV_1 again with policy `single`, since no node holds a single cut at the committed point, and erases A's one poly contact from the built .mag | `lvs:INV_1` |
| `mux2_select_swap` | `tests/faults/swap_pins.py MUX2_1 S A0` exchanges the labels of S and A0 in the built .mag, after the reader and the drawing, and writes the GDS again | `lvs:MUX2_1` |
| `li1_in_margin_band` | `tests/faults/narrow_li1.py INV_1 Y 0.02` erases 0.02 um along the right side of Y's li1 line in the channel, away from any cut, leaving 0.18 um: inside the kit's li.1 of 0.17 um, so drc and lvs pass, but under li.1 plus the margin | `spec:margin_INV_1` |

The same swap in the placement stops the build, because a pin needs li1 of its own net in its column, and signoff would count that as no catch; `tests/test_drive_cells.py` checks that refusal and its message. Each fault leaves the placement alone. The same strap taken out of the placement stops the reader, which `tests/test_straps.py` checks.

## Proof block

The proof block shows that the cells route in a real block. It is the four-bit voted ripple-carry adder of the paper "A fault-tolerant ripple-carry adder with controllable-polarity transistors" (Section 4, Figure 7), in `block/voted_adder4.v`:

- Each bit has three full-adder replicas, each an XOR3 and a MAJ3_1, with inputs permuted BCA, ACB and CBA (the paper's Table V).
- The sums are voted by MAJ3_1 and the carries by MIN3_1, so the carry into the next bit is inverted. Odd bits take inverted operands, and use XNOR3_1 for their sums; even bits use XOR3_1.
- INV_4 makes each of the odd bits' inverted operands, which feed six inputs. BUF_2 drives every output port, where an inverter would flip the output.
- For test, MUX2_1 selects each bit's voted sum or its first replica's sum. The select port `test_n` is active low, and INV_1 makes the active-high select of the four MUX2_1.
- The block identifier `id[3:0]` = 4'b0101 is tied off on output ports, as a chip ties off its revision bits. Synthesis gives each bit a TIEHI or TIELO of its own, which is the flow's tie step.
- The carry-in stays a port. Every port is active high, as the RTL's header states.
- Every instance carries `(* keep *)`.

`make block` runs these steps into `build/block/`:

| step | tool and script | writes |
|---|---|---|
| synthesis | Yosys, `block/synth.tcl`: reads the typical Liberty as a library, elaborates and flattens, and maps each constant bit to a tie cell (`hilomap`) | `voted_adder4.v` |
| tap distance | `thickcell tapdistance` | `tapdistance.txt` |
| place and route | OpenROAD, `block/flow.tcl` (details below) | `voted_adder4.odb`, `.def`, `.routed.v`, `voted_adder4.txt` |
| stream | KLayout with the flow scripts' `def2stream.py` and a technology file that `generate_klayout_tech.py` makes from the sky130hd one, both read where they lie | `voted_adder4.gds` |

`block/flow.tcl` does the following:

- It reads the kit's `sky130_fd_sc_hd__nom.tlef` in place, then the `thick12` site and the cell LEFs.
- It floorplans on `thick12` at a 50 % utilisation target, with the core corner on the site and track grid; with the boundary rows blocked, the placer sees about 69 %.
- It makes li1, met1 and met2 tracks on the 0.48 um by 0.37 um grid, and leaves met3 and met4 on the kit's pitches.
- It places TAP with `tapcell` at the derived distance. Where the block uses a cell wider than the gap between two TAPs of the first or last row (12.96 um: XOR3_1 and XNOR3_1), it puts placement blockages over those rows between their TAPs, so that no such cell can land there by chance.
- It builds met1 follow-pin rails and a met4 grid.
- It places the cells and fills the rows with FILL_4 and FILL_1.
- It routes on met1 to met4, and stops on any violation that the router leaves.

`make sweep` builds the same block a second time from the wide variant's cells (`widen-0.060`), with the tap distance at that margin, into `build/variants/widen-0.060/block/`, and the wide run judges it with routed under the name `thickcell-wide`.

`[routed]` in `signoff/thickcell.toml` points signoff's check routed at the odb and GDS. That check confirms that the block uses every row cell as now drawn, and that it passes DRC (Magic's full rules, latch-up included, and KLayout) and LVS.

The tap distance comes from the latch-up reach. Magic's sky130A rules (LU.2 and LU.3) grow each tap contact by 14.915 um. tapcell starts a TAP every d along each band of well, from d past the row start, so the diffusion farthest from a contact lies d, plus the contact's offset inside TAP (0.395 um), less the least diffusion inset of any cell (0.165 um), from that contact. d is the largest whole number of sites that keeps this within 14.915 um less the margin: 30 sites, 14.40 um, at 0.03 um and at the cap.

Both blocks as `make block` and `make sweep` built them in the issue that added the last three cells (`voted_adder4.txt` and `flow.log` of each); the first block, with the central cells only, had a core of 50.40 x 48.84 um and 46 logic cells:

| figure | main block (margin 0.03 um) | wide block (`widen-0.060`) |
|---|---|---|
| core | 59.52 x 57.72 um, 3435.5 um2 | 65.76 x 62.16 um, 4087.6 um2 |
| logic cells | 50: 16 MAJ3_1, 6 XOR3_1, 6 XNOR3_1, 4 MIN3_1, 4 MUX2_1, 4 INV_4, 5 BUF_2, 1 INV_1, 2 TIEHI, 2 TIELO; 1773.2 um2 | the same 50 |
| row cells placed | 252, with 30 TAP, 98 FILL_4 and 74 FILL_1 | 272, with 32 TAP, 120 FILL_4 and 70 FILL_1 |
| utilisation the placer reports | 68.7 % (50 % target, boundary rows blocked) | 69.6 % |
| tap distance | 30 sites, 14.40 um | 30 sites, 14.40 um |
| routing | no violation left; signoff routed passes | no violation left; routed passes as `thickcell-wide` |

`tests/test_block.py` checks the distance against a hand calculation, at a reach just inside and just past 30 sites, and against each band of the placed block: in every band the farthest diffusion lies 14.630 um from a contact. The same test file builds both blocks from its own cell builds and simulates each routed netlist with the committed Verilog models and their specify delays over all 512 vectors of a, b and cin, against a + b + cin and the identifier, once with the voted sums and once with the first replicas' sums (`test_n` 1 and 0). Each wrong vector is printed as a miss. It then forces bit 0's first sum replica and bit 2's third carry replica to their complements: the votes mask both on every vector, and the test select shows the first replica's wrong sum bit on all 512. It also checks that no XOR3_1 or XNOR3_1 sits in a boundary row of either block. The bench is `tests/cases/block/voted_adder4_bench.v`.

