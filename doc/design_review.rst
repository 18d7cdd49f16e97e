Design review
=============

This table keeps the findings of the review of the plan and of the work since, each with the case that fails, its severity, the fix or the reason for none, and the test or run that covers it. A row whose cover is marked *open* names the part that will cover it once that part is built, and stands in ``signoff/pending`` until then.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - li1 straps on the 0.37 um met1 tracks sit 0.17 um apart, inside the margin band (li1 needs 0.20 um width and 0.20 um space at margin 0.03).
     - high
     - li1 has its own tracks at a pitch of li.1 plus li.3 plus twice the margin, counted from the channel centre. Straps and gate-contact pads on tracks that overlap another shape in y get spacing arcs in the compactor.
     - ``test_template.py::test_li_pitch`` (0.40 um at margin 0.03, 0.46 um at 0.06); the yield rows ``margin_MAJ3_1`` and ``margin_XOR3_1`` in the main run and in ``thickcell-wide``
   * - R2
     - ``tapcell`` makes a checkerboard, so interior rows get taps at twice the distance given and Magic's LU.2 and LU.3 reach (14.915 um) is missed.
     - high
     - ``thickcell.tapdistance`` derives the distance d given to tapcell from the reach, TAP's contact offset (0.395 um, read from the built TAP), the least diffusion inset (0.165 um, read from the built cells) and the margin: 30 sites, 14.40 um, at 0.03 um and at the cap. Every band of well then holds a TAP every d (R60).
     - ``test_block.py``: the distance against a hand calculation and at a reach just inside and just past 30 sites; every band of the placed block within the reach; signoff ``routed`` (Magic's full rules, LU.2 and LU.3 included) in CI
   * - R3
     - A fill between TAPs gets hvi only up to a band edge under nwell that reaches 5.00 um (nwell.9, hvi.2a), and TAP's P tap grows hvi down to -0.42 um.
     - high
     - The hvi band runs from -0.45 to 5.00 um across the whole width of every cell as a Magic mask hint.
     - signoff ``drc`` and ``abutment`` on FILL_1 and TAP in CI; ``test_layout.py::test_mask_hint_band`` reads the hvi edges back from each GDS
   * - R4
     - INV_1, FILL_1, INV_1 in a row leave a 0.44 um hvntm gap (hvntm.2).
     - high
     - A full-width hvntm band over the N zone (0.48 to 1.765 um) in every cell, with TAP's P tap below it.
     - signoff ``abutment`` in CI; ``test_layout.py::test_mask_hint_band`` reads the hvntm edges back; *open*: signoff ``routed``
   * - R5
     - A unate arc characterised at one side state is too fast where another state is slower (MAJ3_1 A to X).
     - high
     - Every side state that moves the output is simulated, and each table point takes the slowest state of its arc for its edge. In the drawn MAJ3_1 the two states of A to X differ by up to 5 % and those of B to X by up to 63 % (tt_025C_3v30, points where both delays pass 50 ps), and for every input the slower state at 0.1 ns and 20 fF changes between rise and fall.
     - ``test_characterise.py::test_side_state_picker_takes_the_slower_state_for_each_edge``; signoff ``arcs`` on MAJ3_1 and XOR3_1 at both corners in CI
   * - R6
     - A margin past what the fixed template edges allow gives cells that cannot be drawn.
     - medium
     - The template keeps its edges fixed and the package derives the supported margin (0.09 um) from them and the rule table. A larger margin stops the build with the binding rule named.
     - ``test_template.py::test_check_margin_at_cap_and_one_step_past``, ``test_cli_margin_past_cap_leaves_no_outputs``; the margin sweep in CI (R30 to R32) and its wide variant, signed off with ``spec`` as ``thickcell-wide``
   * - R7
     - Narrow devices hold one diffusion contact, so the library reaches only 57 to 82 % doubled nets.
     - medium
     - Contact policy ``widen`` (the default) puts two cuts side by side on a lengthened landing or a widened poly head. Fill cells draw met1 rails only.
     - the yield benches: 26 of 26 nets with cuts doubled in the five built cells (``reports/yield/library.txt``); *open*: the ``double_cut_pct`` goal, which needs all 13 cells
   * - R8
     - The block uses no TIEHI and the first-phase block has no tie cell.
     - medium
     - The stand-in block keeps the full structure (MAJ3_1 and INV_1 for a minority, XOR3_1 and INV_1 for an XNOR3, INV_1 for the odd bits' operands), its carry-in is a port, and ``block/flow.tcl`` says why the tie step is left out. *open*: each tie cell drives a real constant once TIEHI and TIELO exist.
     - signoff ``routed`` on the stand-in block in CI; *open* for the tie cells
   * - R9
     - The XOR3_1 inner-node fault as a placement patch is rejected by the reader, which is no catch.
     - medium
     - The fault's build (``tests/faults/cut_strap.py XOR3_1 AXB 0``) erases the li1 strap that joins the N and P landings of AXB in column 0 from the built .mag and writes the GDS again. The placement is untouched, so the reader passes.
     - ``[[fault]]`` ``xor3_inner_node`` on ``lvs:XOR3_1`` in CI; ``test_straps.py::test_xor3_inner_node_without_its_strap_is_rejected`` (the same strap taken out of the placement stops the reader)
   * - R10
     - CI time left no room for the cut study and the margin variant.
     - medium
     - Both get budget lines, and CI prints each step's time.
     - ``.ci/run`` prints the wall time of every step
   * - R11
     - TAP with inset taps leaves 0.15 um of nwell around the N tap at a row end and a 0.18 um diffusion gap between TAPs of neighbouring rows.
     - high
     - TAP is three sites wide, with full-width taps under both rails and its nwell 0.33 um past both sides.
     - signoff ``drc`` and ``abutment`` on TAP in CI

Findings since the plan review
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R12
     - A logic cell at a row end, with no TAP or fill beside it, has only 0.165 um of nwell around its P diffusion (difftap.17 asks 0.33 um).
     - high
     - The nwell of every logic cell reaches 0.33 um past both sides, as TAP's does.
     - ``test_layout.py::test_row_end_nwell_encloses_pdiff`` (each logic cell's own nwell encloses its P diffusion by 0.33 um)
   * - R13
     - The kit asks 0.43 um from thick-oxide N diffusion to nwell (difftap.18) and 0.37 um from diffusion to the opposite tap (difftap.15b). With the first zone edges (0.60 to 1.65 um and a P zone top of 3.85 um) the template held a margin of about 0.02 um, and the yield report, which reads one cell at a time, could not see the gap to the TAP of the row across the rail.
     - high
     - Both rules are in the table and in the margin calculation, TAP's taps included. The zones are now 0.665 to 1.58 um and 2.43 to 3.775 um, which hold 0.09 um.
     - ``test_template.py::test_margin_cap_of_committed_template``, ``test_margin_cap_names_the_nearer_rule`` and ``test_check_margin_names_the_worst_rule`` (each rule binding in turn)
   * - R14
     - Rail mcons off the site lines (TAP's first draft put them on the site edges) meet the site-line mcons of a cell in the row that shares the rail 0.07 um apart (ct.2).
     - high
     - Every rail mcon is on a site line. TAP's tap contacts sit on its inner site edges instead.
     - signoff ``abutment`` in CI
   * - R15
     - Magic grows npc 0.10 um around each poly contact. A contact 0.10 um from a side gives two npc shapes 0.20 um apart when the cell meets its own mirror image (npc.2 asks 0.27 um).
     - high
     - Poly contacts keep licon.15 plus half of npc.2 with margin from each side.
     - signoff ``abutment`` (every pair and flip) in CI
   * - R16
     - Adding the margin to the cut width would draw 0.20 um licon and mcon cuts, which the kit does not allow (ct.1_b asks exactly 0.17 um).
     - medium
     - Cut sizes and the retargeter's device floors are their own kinds in the rule table and take the kit value.
     - signoff ``drc`` in CI
   * - R17
     - A NAND2 source whose output joins the P drains on both sides of the shared VDD source stops the reader on every li1 track, because the output strap must pass a gate pad or a VDD or VSS landing. Only cells without such a crossing, such as INV_1, can be drawn.
     - high
     - Straps may run on met1 router tracks 1 to 10. Each end takes two mcons on a li1 riser from the gate pad, or from the landing on the track's side of the channel, so the met1 track chosen for a gate net acts as that pad's track. Magic writes met1 of a port into its LEF pin and met1 of an inner net as an obstruction.
     - signoff ``drc``, ``abutment``, ``lvs``, ``lef`` and ``pex`` on MAJ3_1 and XOR3_1 in CI; ``test_straps.py::test_output_passes_gate_columns_on_met1`` (XB of MAJ3_1 passes the C and A gate columns on met1); ``test_met1_track_between_the_rails`` (tracks 0 and 11 refused, 1 and 10 read)
   * - R18
     - At margin 0.09 um INV_1 grows from 1.44 to 2.88 um, because the pad and pin in the channel meet the source li1, so a 0.06 um step doubles the area of the wide-margin variant.
     - medium
     - The variant table gives area beside margin, and the compactor's binding arc is printed for each width jump, so that a design change can be chosen from data.
     - ``thickcell sweep`` prints every width jump with the arcs that hold the right side in CI; ``reports/variants.md`` sets area beside delay, energy and doubled nets for every variant (R76)
   * - R19
     - Every LEF gave ``CLASS CORE``, so a placer, ``tapcell`` or a filler step that chooses cells by class takes TAP and FILL_1 for logic cells.
     - medium
     - Magic's ``LEFclass`` property follows the cell's kind: ``CORE`` for logic, ``CORE WELLTAP`` for TAP, ``CORE SPACER`` for fills. The tie cells are to take ``CORE TIEHIGH`` and ``CORE TIELOW`` when they are drawn.
     - ``test_lef.py::test_lef_class_follows_kind`` (one case a kind); signoff ``lef`` and ``rebuilt`` in CI
   * - R20
     - On a machine without the package's Python dependencies, ``make test`` stopped with an import error, and the set-up took three commands.
     - medium
     - ``make`` and ``make test`` install the package with its test extras first, behind the stamp file ``build/installed.stamp``, since R33 into a venv in ``build/venv``. ``.ci/run`` calls the same targets.
     - ``make test`` and ``make`` in a fresh venv from a clean clone (wall times in the closing note of the repair); ``.ci/run``
   * - R21
     - Magic checks li.3 and li.c2 inside one net too. An mcon patch 0.05 um below a gate pad, joined to it by a 0.20 um riser, left notches on both sides of the riser. A pin strip that widened the pad past the patch left one more.
     - high
     - A gap under li.3 between a patch and its pad or landing is filled across their whole overlap, and a pin strip reaches over any li1 of its port that lies within li.3 above or below.
     - signoff ``drc`` and ``abutment`` on MAJ3_1 and XOR3_1 in CI
   * - R22
     - The reader took a strap to join every place of its net in its columns. That holds for li1, but a met1 strap reaches only its two ends, and only one row of a landing column. Read that way, XOR3_1 without the li1 join of AXB in column 0 counts as joined through the met1 straps that end in column 0, and the drawing splits AXB into its N and P landings.
     - high
     - The reader joins the two ends of a met1 strap only, in the row on the track's side of the channel, by the same rule that the drawing uses to pick the landing.
     - ``test_straps.py::test_xor3_inner_node_without_its_strap_is_rejected``, ``test_met1_strap_must_end_on_its_net``
   * - R23
     - signoff runs a command bench at every corner side by side, ``no_corners`` included. The two runs of one cut study shared ``build/cutstudy/CELL`` and signoff refused the second extraction ("another run is using"), which the study counts as an unread verdict and fails on. Two full studies in separate folders would do every extraction twice, which on 2 cores doubles the study's time.
     - medium
     - The study takes a lock in the bench's folder, which signoff empties every run. The second corner waits and prints the first one's verdicts, only where the GDS, the netlist and the extract command are the same.
     - ``test_cutstudy.py::test_second_corner_reuses_verdicts``; the whole ``signoff run`` in CI (``cutstudy_MAJ3_1`` and ``cutstudy_XOR3_1`` at both corners)

Findings of the characterisation work
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R24
     - A point whose side states differ in slew as well as delay. In XOR3_1, A to X falling at 1 ns and 20 fF gives slews of 269 and 465 ps in the two states of one sense. A table that took each point's slew from one state only could be up to 42 % fast.
     - high
     - Delay and slew tables each take their own slowest state at every point.
     - ``test_characterise.py::test_side_state_picker_takes_the_slower_state_for_each_edge``; signoff ``arcs`` at both corners, which prints the range of the side states beside each table value
   * - R25
     - ngspice 45 runs a second OpenMP thread in every run (6.4 s of user time in 5.7 s of wall time on one INV_1 deck), so a pool of one run a core oversubscribes the cores.
     - medium
     - Every run folder gets a ``.spiceinit`` with ``set num_threads=1``. ``OMP_NUM_THREADS`` alone did not stop the second thread.
     - one INV_1 deck run with the file: 5.7 s of user time in 6.0 s of wall time; the characterise step's time in CI
   * - R26
     - ``meas ... find ... at=`` the stop time fails in ngspice, so every point of every cell failed.
     - medium
     - Final values and the supply current at the end are read one time step before the stop time. A failed measure still fails the cell, with its line.
     - ``test_characterise.py::test_broken_point_fails_the_cell``, ``test_stuck_output_fails_and_writes_no_liberty``
   * - R27
     - Liberty ranks ``^`` above ``&``, and Verilog ranks ``&`` above ``^``, so a model that copied the function text would read ``A ^ B & C`` as ``A ^ (B & C)``.
     - medium
     - The model writer parenthesises every operation of the parsed function.
     - ``test_function.py::test_xor_binds_tighter_than_and``, ``test_liberty.py::test_models_follow_their_functions``; signoff ``logic``
   * - R28
     - XOR3_1 at the largest load of the table, 0.1 pF, gives output slews of 3.3 ns at tt_025C_3v30 and 4.6 ns at ss_100C_3v00, past the largest input slew (3 ns), so a timer would read the next cell's tables outside their range.
     - medium
     - ``max_capacitance`` of each output is the load at which its slowest arc reaches 3 ns at that corner (XOR3_1: 0.089 pF at tt, 0.061 pF at ss). A stronger XOR3 output stage is left to a later drive.
     - ``test_liberty.py::test_max_capacitance_follows_the_slowest_arc``, ``test_max_capacitance_at_the_limit``
   * - R29
     - TAP and FILL_1 have no logic, so logic and arcs have nothing to simulate, and their Liberty views would hold only an area.
     - low
     - They stay out of the Liberty, as the kit's tap and fill cells do. The bench ``rails`` stands in for logic and arcs, with a bound of 1 pA between the rails at both corners. It reads 0, because the extracted netlists hold only capacitance there. A short between the rails would read as a large current.
     - signoff ``logic`` (bench items of TAP and FILL_1) and ``spec`` rows ``rail_current_TAP`` and ``rail_current_FILL_1``

Findings of the second landing's review: set-up
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R33
     - On a machine whose Python is an externally managed environment (PEP 668, the default of current Debian and Ubuntu), ``make test`` stopped at once because pip refused to install. A clean-clone CI run also pointed the machine's editable install at that clone, so a later ``make test`` in the work tree imported the clone's package.
     - medium
     - ``make`` and ``make test`` make a venv in ``build/venv`` with the Python that runs make, install the package there behind the stamp, and run every Python step from it. Nothing goes into the machine's Python. ``.ci/run`` installs ``python3-venv`` where ``python3 -m venv`` fails.
     - ``make test`` and ``make`` from a clean clone with ``/usr/bin/python3`` (3.13) first on PATH and with the CI machine's Python (3.11); ``make test`` in the work tree after a clean-clone ``.ci/run`` (figures in the closing note of the repair)
   * - R38
     - A ``signoff run`` typed by hand ran the benches' bare ``python3``, the operating system's, which lacks networkx, so the fault build crashed and counted as no catch. A minimal Debian or Ubuntu lacks ``python3-venv``.
     - high
     - ``signoff/thickcell.toml`` names the venv's interpreter as ``$python`` in ``[vars]`` (``build/venv/bin/python``) for the cut-study benches and the fault build, and the fault entry needs no ``PYTHONPATH``. ``.ci/run`` installs ``python3-venv`` where it is missing.
     - a whole ``signoff run signoff/thickcell.toml`` typed by hand after ``make`` with ``/usr/bin/python3`` first on PATH (cut studies and ``xor3_inner_node``); ``.ci/run``

Review of the venv and the drawing split
----------------------------------------

The repair that added the venv also split the drawing of a logic cell into the steps of one ``LogicDrawing`` object. Every ``.mag``, schematic and cut count was compared before and after the split over the five cells and three cells from outside the library, at the committed point and at every margin from 0 to 0.09 um in 0.005 um steps with each policy. The review below reads the venv against the ways the project is run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R40
     - signoff plants a fault in a copy of the project and its build, venv included. The copied venv's editable install still points at the tree that made it, so ``$python tests/faults/...`` imports that tree's package, not the copy's. A fault that patched the package would build with the unpatched code and could count as no catch.
     - low
     - None now: the only fault, ``xor3_inner_node``, patches no package code and only edits a built ``.mag``. A fault that patches the package must run its build as ``$python -m`` from the copy's root, where the copy's package comes first on the path.
     - the fault check of the whole ``signoff run`` in CI
   * - R41
     - The stamp follows ``pyproject.toml`` only, so a venv made with one Python stays after you put another first on PATH, and ``make clean`` removes the venv with ``build/``, so the next ``make`` needs PyPI again.
     - low
     - None: the venv is rebuilt by ``make clean`` or by a change to ``pyproject.toml``, and CI starts from an empty ``build/`` every run.
     - ``.ci/run`` from a clean clone

Findings of the margin sweep
----------------------------

The second landing's review built every cell at each margin from 0 to 0.09 um in 0.005 um steps with each contact policy, and ran signoff's drawn checks on twelve of those variants. Only the committed point (0.03 um, ``widen``) had been checked before. The rows below are that review's, then the review of the repair.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R30
     - XOR3_1 at 0.035 um and above, with every policy, stopped the build: the met1 line of NR1 on track 3 met the head of B's strap on track 4 in pad3. A head 0.23 um tall beside a line on the next track keeps 0.185 um less half the margin, which is m1.2 plus the margin only up to 0.03 um.
     - high
     - Past the margin at which a head clears a line on the next track (``Template.head_beside_line_limit``, 0.03 um), the reader refuses a met1 head that lies along the line of another net on the track beside it, names m1.2 and the limit, and gives the placement's line. XOR3_1 now runs its met1 straps on tracks 2, 4, 6, 8 and 10 only, and joins the two A pads (columns 5 and 9) and the two AXB pads (19 and 23) on li1 track 0 through the channel, where no gate lies between them.
     - ``test_straps.py::test_head_beside_a_line_is_drawn_up_to_its_limit`` and ``test_head_beside_a_line_is_refused_past_its_limit`` (the earlier XOR3_1 placement, kept in ``tests/cases/straps``); the margin sweep in CI
   * - R31
     - MAJ3_1 at 0.065 um and above stopped the build: its N2 head on track 1 keeps 0.20 um from the 0.48 um rail, and m1.2 plus the margin asks more. ``thickcell margin`` still printed 0.09 um.
     - high
     - The cap counts a met1 head and a met1 line on the first and last inner tracks against both rails, and now prints 0.06 um with m1.2 named. The zone and well edges alone would still allow 0.09 um.
     - ``test_template.py::test_margin_cap_of_committed_template``, ``test_check_margin_at_cap_and_one_step_past``, ``test_strap_next_to_the_rail_at_the_cap_and_one_step_past``; the margin sweep
   * - R32
     - The policies other than ``widen``: MAJ3_1 with ``single`` at 0.01 and 0.03 um failed poly.4, and with ``double`` at 0.01 and 0.03 um abutment failed hvntm.2. MAJ3_1 with ``widen`` at 0.06 um built but failed li.3 in both decks. The package's own check passed all of them.
     - high
     - poly.4: where the devices beside a landing or an inner node differ in width, the landing was drawn at the wider width, 0.025 um from the narrower gate's poly once the gates came close. Diffusion now runs at the narrower width, and the wider device's rest reaches poly.7 from its own gate and stops poly.4 short of the other gate, with an arc between the two gates that leaves room for both. li.3: pieces of one net drawn apart (a landing's li1, a riser and a head's patch) met with a 0.01 um jog that left a 0.11 um notch. Gaps inside one net under li.3 or m1.2 are now filled, and the package's own check reports any gap left on li1, poly or met1. hvntm.2: both ``double`` points passed abutment on the landed main when this repair began, so no cause was found or changed.
     - the margin sweep (every policy at every step built; ``double`` and ``single`` at 0.03 um and the cap signed off); ``test_outside_cells.py`` (unequal widths); ``test_geometry.py`` (gaps inside a net)
   * - R35
     - Pin access on a li1 pin in the channel relies on the router's via on a free track between two met1 straps. Its met1 (0.26 um in y in the technology LEF's M1M2_PR) keeps 0.17 um less half the margin from the straps, against the LEF's 0.14 um, so past 0.06 um a variant passes every drawn check and still cannot be routed.
     - high
     - The template names the via's met1 and the LEF's met1 spacing in ``[router]``, and the cap counts the via between two straps. It binds at 0.065 um with the head next to the rail. XOR3_1 now leaves track 5, which crosses every pad in the channel, free of straps.
     - ``test_template.py::test_router_via_room_by_hand``, ``test_router_via_binds_a_taller_via``, ``test_router_figures_match_the_technology_lef``; *open*: signoff ``routed`` at the committed margin
   * - R36
     - The full grid through signoff, 10 margins by 3 policies with 13 cells, would take about 58 core-minutes of drawn checks, past the 60-minute CI limit on 2 cores with the rest of CI. Each signoff run also takes every core by default.
     - high
     - Every variant is built, with the package's own check, and signoff's drawn checks run on a fixed sample: ``widen`` at 0, 0.03, 0.06 um and the cap, ``double`` and ``single`` at 0.03 um and the cap. ``make sweep`` runs the sample with two cores a run and as many runs at once as the cores allow. The full grid through signoff is a review measurement.
     - CI wall time on 8 and 2 cores in the closing note of the repair
   * - R37
     - A variant judged against the committed views: the lef check read ``lef/INV_1.lef`` (1.44 um) against a 2.88 um layout, and abutment lays cells at the LEF outline. The cut study empties ``build/cutstudy/CELL``, so two variants at once would destroy each other's copies.
     - high
     - Each variant is built in ``build/variants/POLICY-MARGIN``, and its run reads GDS, schematic and LEF from there through ``[vars]`` (``build`` and ``views``). A variant runs drc, abutment, lvs and lef only. The committed views, ``rebuilt``, the benches, the faults and routed belong to the main run.
     - the sample's runs in CI
   * - R39
     - A ``thickcell:`` row of the pending list covers every variant and the main run, so a row for a variant's failure would stand empty in the main run, and signoff asks for its removal. ``set -e`` ended ``.ci/run`` at the first failing variant before the pending list printed.
     - high
     - Each variant runs as ``thickcell-POLICY-MARGIN``, so its row would name that variant alone. ``make sweep`` runs every sampled variant with ``make -k`` and fails after all have run, and ``.ci/run`` keeps the status and prints the pending list and the times before it exits.
     - the sweep step of ``.ci/run``

Review of the repair
--------------------

One reviewer read the changed generator, the sweep and the CI step against the rule table and the drawn results of every variant.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R42
     - At a margin that is an odd number of grid steps (0.005, 0.015 um and so on) the met1 strap width is odd in grid steps, so the strap cannot be centred on its track. The hand figure of the router's via (0.1375 um at 0.065 um) is 0.0025 um better than what is drawn on one side.
     - low
     - ``Template.met1_line`` puts the strap's lower edge on the grid point below, and the cap, the head limit and the drawing all read that same band, so the cap counts what is drawn (0.135 um above the via at 0.065 um).
     - ``test_template.py::test_router_via_room_by_hand`` (both figures)
   * - R43
     - Filling a gap inside one net can bring that net nearer to a shape of another net than either piece was.
     - low
     - The spacing check between nets runs after the fill, so such a fill stops the build with both shapes named.
     - the margin sweep (every variant built with the check)
   * - R44
     - The package's own check sees spacing, gaps and cut spacing only. A variant outside the sample with a fault that only Magic or KLayout sees (poly.4 or hvntm.2, as in R32) passes CI.
     - medium
     - The sample covers both ends of the range for every policy, and the full grid (21 variants) was signed off once for this repair. A generator change that touches diffusion, poly or implants needs the full grid run again.
     - the full-grid run in the closing note of the repair
   * - R45
     - The supported cap is now set by met1 (0.06 um), 0.03 um below what the zone and well edges allow. A wider margin needs a taller template or a larger track pitch.
     - low
     - None: the architecture (Studies and planted faults) asks for a cap of at least 0.06 um, and a taller template would change the site.
     - ``test_template.py::test_fixed_edges_alone_would_reach_0_09``


Review of the yield report
--------------------------

The yield report was run on every cell of every variant of the margin sweep and on the three cells from outside the library, and its first findings were in the generator. Each row below names the run that found it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R46
     - Under ``single``, the li1 under a met1 strap's one mcon is as wide as the mcon (0.17 um), the kit's li.1 with no margin. The report found 9 to 10 entries in MAJ3_1 and 36 to 38 in XOR3_1 at every margin from 0.01 to 0.06 um; drc passed them all.
     - medium
     - The li1 under a strap's mcons is li.1 with the margin wide in both directions.
     - the sweep's yield pass (every variant); ``test_yield.py::test_outside_cells_have_no_entry``; ``test_drawings_keep_npc_and_li1_out_of_the_band``
   * - R47
     - With ``widen`` at 0.06 um, MAJ3_1 and XOR3_1 leave 0.325 um of npc between the poly contacts of two gate pads. Magic grows npc by licon.15 and bridges only gaps under the kit's 0.27 um, so the gap is a margin entry of npc.2.
     - medium
     - The solve loop pushes two parts apart where their poly contacts would leave an npc gap from npc.2 to npc.2 plus the margin. A gap under 0.27 um is bridged by Magic and left alone, so no cell grows at the committed point.
     - ``test_yield.py::test_npc_step_moves_the_contacts`` (0.325 um without the step, none with it); the sweep's yield pass
   * - R48
     - At a margin of an odd number of grid steps (0.005, 0.015 um and so on) li.1 is an odd number of steps, and li1 tracks and pins centred on it lie off the 5 nm grid. The ``.mag`` writer rounds them half to even, so li1 can lose 5 nm. Across the 0.005 um grid, 478 sets of shapes of one cell, policy, margin and layer were off the grid. The sweep's 0.01 um steps never meet such a margin.
     - medium
     - li1 track bands (``Template.li_band``) and pin strips are split on the grid, one step wider on one side. No drawing at a 0.01 um step changed.
     - ``test_yield.py::test_drawings_keep_npc_and_li1_out_of_the_band`` (every coordinate on the grid at every 0.005 um step, eight cells, three policies)
   * - R49
     - A cell measured alone shows FILL_1's nwell at 0.48 um, under nwell.1, though its neighbours continue it, and none of the spacing across its sides.
     - medium
     - The report measures each cell amid eight mirrored copies of itself and keeps the entries that touch the cell. Each side then meets its own mirror image, so for a spacing rule of one layer the side keeps at least half of the rule with the margin, and any two cells meet the whole of it. Rules between two layers across a side are not bounded this way; those layers (nwell, implants) follow the template's bands in every cell.
     - ``test_yield.py::test_band`` (li1 at 0.095 and 0.100 um from the side, the fill cell's nwell). A one-off measurement with the report's rule layers of every ordered pair of the five cells in both flips, abutted in x (100 junctions), found no entry across a junction in any of the 27 variants of the full-grid run of the issue that added the report; at a margin of 0.2 um on the 0.03 um build it found 574, so it can see them. That measurement is not part of CI.
   * - R50
     - Inner nets are named by KLayout's netlist comparer. Where the circuit is symmetric, two nets of the same role could take each other's names. The counts do not depend on the names.
     - low
     - None: a name swap changes only the wording of a miss.
     - ``test_yield.py::test_inner_nets_take_the_schematic_names`` (XOR3_1)
   * - R51
     - The wide variant's run adds both cut studies at 0.06 um (its ``spec`` took 329 s at ``-j 2`` while the other sample runs shared the cores), so the sweep step grows from under a minute to about six on 8 cores.
     - medium
     - The wide run starts first and the other sample runs fill the remaining cores. The cut studies of the other sample variants are not run.
     - CI wall time in the closing note
   * - R52
     - A run typed as ``-D variant=wide`` alone would judge the main build under another name: ``[vars]`` can build a path from ``variant`` but cannot give the main run's ``build`` when ``variant`` is empty.
     - low
     - The wide run passes its folders as the sample runs do (``-D variant=-wide -D build=... -D views=...``), and the Makefile holds the one command line.
     - ``make sweep`` in CI; the report of the run lands in ``build/signoff/thickcell-wide/``

Repair of the one-track step
----------------------------

The yield report and the sweep caught a drawing that the generator should not make, on a 1.8 V XOR2 written apart from the project. The case is kept as ``tests/cases/cells/XOR2_1``: its NR runs on met1 track 3 from column 1 to 8 and on track 2 from column 8 to 12. Every ``.mag``, schematic, cut count, single-cut list and width of the five library cells and the three outside cells was compared before and after the repair at every margin from 0 to 0.09 um in 0.005 um steps with each policy (456 points of eight cells), and none changed. Past the cap, the same 90 points are refused as before, and the messages now name their rule.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R53
     - A net that steps from met1 track 3 to track 2 at one column: the two strap ends' mcons are one track pitch apart in y, 0.20 um against ct.2 0.19 um, so from 0.02 um every policy draws a margin entry (one with ``single``, two with ``widen`` and ``double``). The drawing's self-check compared cuts of different nets only, and did not see it.
     - high
     - Ends of one net in one column on the same or neighbouring tracks share one met1 head over both tracks, with one row of mcons on the track nearer the li1 below and li1 from every landing that an end reaches; the reader counts the shared head as a join. Ends two tracks apart keep a head each (0.57 um between their mcons). The self-check now spaces any two cuts of a layer (ct.2, licon.2) whatever their nets, names the rule in each message, and the compactor's spacing arcs no longer leave out cuts of one net. No margin up to the cap refuses the step, so there is no case past it.
     - ``test_yield.py::test_step_case_has_no_entry_at_any_step`` (XOR2_1 through Magic and the yield report at all 39 points, no entry); ``test_straps.py::test_self_check_names_ct2_at_the_step_without_the_shared_head`` (drawn at 0.010 um, ct.2 named at 0.015 um); ``test_straps.py::test_step_draws_one_head_over_both_tracks``; ``test_straps.py::test_shared_head_joins_both_rows``; ``test_straps.py::test_self_check_spaces_cuts_of_one_net``
   * - R54
     - One cell of a variant stops, and the sweep's tables print STOP for every cell of that variant, so the figures of the cells that built are lost.
     - low
     - ``thickcell build --keep-going`` builds the other cells and names the one that stopped. The sweep shows STOP only where a cell has no figure, lists each stop as ``STOP VARIANT CELL: reason``, leaves out the doubled share of a variant with a stop, and still fails.
     - ``test_sweep.py::test_one_of_two_cells_stops_in_every_variant`` (TAP's widths and yields in the tables beside INV_1's STOP); ``test_reader.py::test_cli_keep_going_builds_the_other_cell``

Review of the proof block
-------------------------

The voted four-bit adder was synthesised, placed, routed and streamed by ``make block`` from the cells of the committed point, and judged by signoff's check routed. The rows below are what that work found.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R60
     - tapcell starts the first TAP of every band d past the row start, not at it (TAPs at 14.4, 28.8 and 43.2 um from the core's left side at 30 sites). The diffusion farthest from a contact is therefore at the row start, d plus TAP's contact offset less the inset away: 14.630 um, against 14.885 um of reach with the margin.
     - medium
     - The derivation takes exactly that worst case, so no change; the test reads the placed TAPs and measures it in every band, rather than trusting the checkerboard's pitch.
     - ``test_block.py::test_tapcell_checkerboard_keeps_every_diffusion_in_reach`` (12 bands, 14.630 um in each); signoff ``routed``
   * - R61
     - OpenROAD's detailed router ends with violations left and still exits 0, so a block with shorts would go on to streaming and reach signoff as a routing failure rather than stopping the flow.
     - low
     - ``block/flow.tcl`` stops when the router's report is missing or not empty.
     - none by a test: no block that the router cannot finish was made, so the stop has not been seen to act
   * - R62
     - Pin access ran on one thread and took 13 s of an 18 s flow.
     - low
     - The flow sets OpenROAD's thread count to make's ``JOBS``; the flow then takes about 9 s on 8 cores.
     - the flow time in the closing note
   * - R63
     - XOR3_1 is 14.40 um wide, the tap distance, so it fits between no two TAPs of a first or last row (12.96 um apart). At the 60 % target every XOR3_1 lands in an interior row, but a higher target or a wider cell may fail to place by chance (R34, R59).
     - medium
     - None here: placement blockages that keep cells wider than that gap out of the boundary rows come with the full adder's issue, which builds the block at the cap too.
     - *open*: the full adder's flow test
   * - R64
     - Yosys needs the Liberty only for the cells' pins. ``make block`` reads the Liberty just characterised, so the block follows characterisation. The tests run before any characterisation.
     - low
     - The block test gives ``make block`` the committed typical Liberty (``BLOCK_LIBERTY``), which signoff's check rebuilt holds equal to the rebuilt one.
     - ``test_block.py`` fixture ``block``; signoff ``rebuilt``


Review of the drive, tie and fill cells
---------------------------------------

INV_4, BUF_2, TIEHI, TIELO and FILL_4 were added and used in the proof block. Rows R56 to R58 are the plan review's, taken in this work; the others are what the work found, each with the run that found it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R56
     - INV_4 on a block output flips it; once MIN3_1 replaces the minority stand-in, the carry-out is wrong on every vector, or INV_4 goes and routed fails on an unused row cell.
     - high
     - INV_4 makes the odd bits' inverted operands (six loads each), BUF_2 drives every output port, and the RTL's header states every port's polarity.
     - ``test_block.py::test_routed_adder_over_every_vector`` (512 vectors, sum, carry and identifier); signoff ``routed`` (every row cell used)
   * - R57
     - The sweep step was 324 s on 8 cores against its 4-minute line, most of it the wide run's cut studies at two extractions each after the sample runs had finished.
     - high
     - Each cut study takes ``--workers $study_workers``. make gives both studies half the cores each (``STUDY_WORKERS``), in the wide run and in the main run, so no check is dropped and the cores that the sample runs leave free are used.
     - the sweep's wall time on 8 and 2 cores in the closing note
   * - R58
     - TIELO on the carry-in makes it a constant, so the 512-vector test cannot drive it, and the block has no real constant 1 for TIEHI.
     - medium
     - The tie cells drive the identifier ``id[3:0]`` = 4'b0101 on output ports; the carry-in stays a port.
     - ``test_block.py::test_routed_adder_over_every_vector`` (the identifier on every vector)
   * - R65
     - The yield report could not name the nets of INV_4 and BUF_2: KLayout's SPICE reader keeps names in upper case, so each finger of the reference netlist made a device class of its own and no parallel devices combined.
     - high
     - The report looks up a model's class whatever its case.
     - ``test_yield.py::test_parallel_devices_of_a_spice_netlist_combine``; the yield benches of INV_4 and BUF_2
   * - R66
     - The Liberty writer took a tie output's level above 0 V as a pull-up, and TIELO's level from ngspice is 1e-16 V, so TIELO was written as ``pull_up``.
     - medium
     - The pull's sense follows the output's constant function.
     - ``test_drive_cells.py::test_tie_output_at_its_rail`` (it failed on TIELO before the fix)
   * - R67
     - INV_4's four A pads sit in neighbouring gate columns, and their poly heads left 0.04 um notches under poly.2 inside one net, which the self-check refused.
     - medium
     - ``fill_gaps`` fills narrow gaps inside a net's poly as it does for li1 and met1, never over diffusion, where poly would make a transistor. No drawing of the earlier cells changed at any margin or policy.
     - ``test_outside_cells.py::test_draws_at_every_margin`` (INV_4 at every 0.005 um step with each policy); signoff ``drc``
   * - R68
     - signoff's arcs notes that TIEHI and TIELO have no arc, and compares neither their leakage nor their drive.
     - low
     - A ``tool:`` row in ``signoff/pending``. A DC ngspice run of each extracted tie cell, apart from the characteriser's deck, stands in: level at the rail, resistance through a 330 kohm load against ``pulling_resistance`` within 10 %, and leakage against Liberty within a factor of 1.35.
     - ``test_drive_cells.py::test_tie_output_at_its_rail``

Review of the last three cells and the full voted adder
-------------------------------------------------------

XNOR3_1, MIN3_1 and MUX2_1 were added, the MUX2_1 fault planted, and the block built in the paper's form from the main cells and from the wide variant's. Rows R55, R59 and R34 at the cap are the plan review's; the others are what the work found.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R55
     - The MUX2_1 select swap planted in the placement stops the build, because a pin needs li1 of its own net in its column, and signoff counts that as no catch; a swap in the source changes the schematic too, and LVS matches.
     - high
     - ``tests/faults/swap_pins.py MUX2_1 S A0`` exchanges the two port labels of the built layout in signoff's copy, ``fails = "lvs:MUX2_1"``. The placement swap is a drawing test of its own.
     - signoff ``faults`` (mux2_select_swap caught); ``test_drive_cells.py::test_select_swap_in_the_placement_stops_the_build`` ("pin A0 column 7 has no li1 of A0"); ``test_swap_pins_exchanges_two_labels``
   * - R59, R34 at the cap
     - The tap distance is 30 sites at the cap too, so boundary-row TAPs are 12.96 um apart and no XOR3_1 or XNOR3_1 (14.40 um) fits between them in either block; a lower utilisation passes or fails by chance.
     - medium
     - After tapcell, ``block/flow.tcl`` puts placement blockages over every stretch of the first and last rows between their TAPs, wherever the block uses a cell wider than that gap.
     - ``test_block.py::test_no_cell_wider_than_the_boundary_gap_in_a_boundary_row`` (main and wide blocks) and ``test_wide_cell_in_a_boundary_row_is_found``; signoff ``routed`` for both blocks
   * - R69
     - A blockage over a whole boundary row took the row away from its own TAPs, and detailed placement's check failed on them ("placed in rows").
     - medium
     - The blockages cover only the stretches between the TAPs and the row's ends.
     - ``make block`` in CI (the check passes); signoff ``routed``
   * - R70
     - With the two boundary rows blocked, a 60 % target left the other rows at 82 %, and placement failed.
     - medium
     - The target is 50 %, which the placer reports as 68.7 % (main) and 69.6 % (wide) of the rows it may use, as the first block had.
     - ``make block`` and ``make sweep`` in CI
   * - R71
     - Once the stand-ins went, INV_1 had no use in the block, and routed asks for every row cell.
     - medium
     - The test select is an active-low port, ``test_n``, and INV_1 makes the active-high select of the four MUX2_1; the RTL's header states it.
     - signoff ``routed`` (INV_1 used); ``test_block.py::test_routed_adder_over_every_vector`` with ``test_n`` 0 and 1

Repair of the cell edges
------------------------

Three points that the package accepts failed signoff when a new user built them: XOR3_1 with INV_4 and BUF_2 at ``double`` 0.05 um and with BUF_2 at ``widen`` 0.005 um (abutment, hvntm.2), and INV_4 alone at ``single`` 0.035 um (drc and abutment, npc.2). None of them was in the sweep's signed-off sample. Every drawing of the thirteen cells and the four cells of ``tests/cases/cells`` at every 0.005 um step from 0 to 0.09 um with each policy was compared before and after the repair. Up to the cap, 526 of the 663 drawings changed, each by a lengthened N diffusion, a drawn npc join or both, and no width changed. ``thickcell build`` refuses every point past the cap as before. Drawn without the template's margin check, 48 points from 0.075 to 0.09 um that drew before now stop with hvntm.2.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R72
     - Two N diffusions that meet across a cell side 1.065 um apart: Magic grows hvntm 0.185 um around each, leaving 0.695 um against hvntm.2's 0.70 um. XOR3_1 (right inset 0.745 um) beside INV_4 or BUF_2 (left inset 0.320 um) at ``double`` 0.05 um failed abutment with 12 hvntm.2 errors, and BUF_2 beside XOR3_1 at ``widen`` 0.005 um with 3. Neither point was in the sample, and abutment lays only a sample of the pairs.
     - high
     - An edge rule from the rule table (hvntm.2, hvntm.3, difftap.15a) and the margin, ``Template.n_edges``: every N-diffusion inset from a side is at most 0.185 um, where any two merge, or at least 0.37 um plus hvntm.2 plus the margin less the least inset (0.935 um at 0.03 um). The drawing's ``reach_sides`` lengthens the outer source or drain to the least inset wherever an inset falls between, and stops with hvntm.2 named where poly, a poly contact or another run is in the way. The self-check names any inset left between. Past 0.07 um, where the least inset passes 0.185 um, the template's margin check lists hvntm.2. Magic also closes hvntm gaps under 0.69 um, but the rule does not lean on that. The sample gains ``double`` 0.05 um.
     - ``test_edges.py``: the limits against a hand calculation, insets just inside and just past each limit on both sides, the nearest diffusion of each strip, a piece stopped by poly, the Magic GDS of the library, and every library and case cell at every 0.005 um step to the cap with each policy, measured on the merged diffusion apart from the product's code; signoff abutment at both points (closing note) and ``thickcell-double-0.050`` in every CI sweep
   * - R73
     - INV_4 alone at ``single`` 0.035 um: the npc around the A contacts of columns 1 and 3 is 0.265 um apart. The drawing left gaps under 0.27 um to Magic, which merges only gaps under 0.26 um, so npc.2 failed in drc and abutment.
     - high
     - ``bridge_npc`` joins every npc gap under 0.27 um with drawn npc, written as Magic's ``MASKHINTS_NPC`` property, and ``npc_apart`` keeps pushing gaps of 0.27 um and more out to npc.2 plus the margin. The self-check names any npc gap left under npc.2 plus the margin.
     - ``test_edges.py``: a join at 0.265 um and none at 0.27 um in both orders, the self-check at 0.265, 0.295 and 0.30 um, INV_4 at that point through Magic with no npc gap under 0.27 um in its GDS, and every cell at every step with no npc gap under npc.2 plus the margin; signoff drc and abutment at the point (closing note)
   * - R81
     - The tests built and extracted what CI had just built: both blocks (with all thirteen cells again at the cap), six extracted cells and INV_1's Liberty, about 45 s of the test step, which took 173 to 233 s in clean-clone runs against the plan's 3 minutes.
     - medium
     - Tests marked ``built`` read what ``make lib block sweep`` wrote, through ``--built`` and ``--wide``, and run in CI's ``test-built`` step after the sweep; ``make test`` runs the rest. A built test whose input is missing fails. The INV_1 comparison now reads the Liberty that ``make lib`` wrote, in place of characterising INV_1 a second time.
     - the CI runs of this repair (test and test-built steps, closing note)
   * - R82
     - The lengthened sources and drains add junction area, on the output where the outer landing is the output.
     - low
     - None needed. The worst delay at 0.1 ns and 20 fF grows by at most 0.6 % (BUF_2 at ss_100C_3v00, 0.330 to 0.332 ns), and no width changes.
     - ``python3 -m thickcell.summary`` on the Liberty before and after (closing note)

Datasheets
----------

The datasheet writer adds a view, so its failing cases are kept here with the rest.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R83
     - The pictures are held equal to a rebuild byte for byte, but matplotlib's SVG writer changes its output between releases and by default salts its ids at random, so a new install or a second run would fail ``rebuilt``.
     - high
     - matplotlib is pinned to one release in ``pyproject.toml``. Each picture is drawn with matplotlib's default style, a fixed hash salt, text left as text and no date in its metadata, and names its source in words rather than by path.
     - ``test_picture.py``: two writes give the same bytes, and no path of the test's folder is in the picture; signoff ``rebuilt`` on every landing
   * - R84
     - The kit's internal energy tables split the load's charge between the edges in their own way (maj3_1's fall energy is negative at every table load from 23 fF up), so one edge set beside this library's would compare different things.
     - medium
     - Every energy on the pages is the rise plus fall of one arc, which is the energy of one full cycle less leakage and the load's C V2 in this library, and the page says so.
     - ``test_datasheet.py``: maj3_1's C to X energy against a hand interpolation of the four table points
   * - R85
     - The kit's figures lie between its table points (slews 0.053 and 0.122 ns, loads 8.8 and 23 fF) and are interpolated linearly, while this library's are read at its own table points.
     - low
     - None needed for figures given for context. The page says that the kit's figures are interpolated.
     - ``test_datasheet.py``: maj3_1's C to X delay against a hand interpolation, both edges
   * - R86
     - The kit has no minority cell, so MIN3_1 has no counterpart of its own.
     - low
     - MIN3_1 is set beside maj3_1, and its page says why.
     - the committed ``doc/datasheets/MIN3_1.md``
   * - R87
     - Without the kit's Liberty the comparison could be left out of a page unnoticed.
     - medium
     - The writer stops with the missing path, and CI checks for the file before it starts.
     - ``test_datasheet.py``: a missing kit Liberty and one without the counterpart both stop the writer with the path

Variant comparison
------------------

The comparison bench adds a study and changes the characteriser's deck writer, so the plan review's rows for it and the failing cases found while building it are kept here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R76
     - ``reports/variants.md`` is under ``[[rebuilt]]`` in the main configuration, but CI's main run came before ``make sweep``, so the rebuilt file would not exist yet and the check would fail on every landing.
     - high
     - ``make variants`` runs the sweep's builds and the comparison, and make's ``signoff`` target depends on it. ``.ci/run`` runs ``make variants`` before ``make``, and ``make sweep`` then runs only the sample and wide runs.
     - the clean-clone CI runs of the comparison's issue: ``rebuilt`` holds ``reports/variants.md`` equal in the main run
   * - R77
     - Budgets: one ngspice process a cell and variant would be 168 model loads of about 5 s for the comparison, about 630 s on 2 cores against the plan's 6 minutes.
     - medium
     - One deck a variant, so the models load 21 times. Each cell runs as instances of at most 12 arc cases, and the n-th case of every instance runs in the n-th transient, so a variant takes 12 transients.
     - the step's time in the clean-clone CI runs: 193 s on 8 cores and 523 s on 2, over the plan's line on a machine that ran the characterise step, with the same transients as before, about twice as slowly. With the trimmed models of R99, the adder rating's clean-clone CI runs took 89 s on 8 cores and 308 s on 2, under the line, and ``release:budget:variant_comparison`` left ``signoff/pending``
   * - R89
     - One instance a case (90 instances in one deck, one transient) took 76 s of ngspice for the committed variant, 41 s of it in subcircuit expansion, against 24.5 s with one instance a cell in 24 transients.
     - medium
     - Instances of at most 12 cases: 11 instances and 12 transients took 20.8 s on the same deck.
     - the timings on the committed variant's deck, named at ``ROUNDS`` in ``thickcell/studies/compare.py``
   * - R90
     - In a deck of several cells, a printed line that names only its case number could be read as another cell's, and give a cell another cell's delay with no error.
     - high
     - Every printed line names its unit, and ``parse`` reads only the lines of the unit it is given. Two units of one name in a deck are refused.
     - ``test_compare.py``: a log of two units read for each, and two units of one name refused
   * - R91
     - A case number in ngspice's output that is no whole number made ``parse`` crash with a Python error rather than fail the cell with the line.
     - low
     - ``parse`` refuses such a line and names it.
     - ``test_characterise.py``: the broken point whose case number is 0.5
   * - R92
     - The deck writer now serves the characteriser too: new node names, arcs run before quiet cases and every input set in each case could move a Liberty figure.
     - high
     - None needed: the Liberty rebuilt with the new writer equals the committed one byte for byte.
     - signoff ``rebuilt`` on ``lib/*.lib`` in every run
   * - R93
     - A variant with a stopped cell would add up fewer cells and look cheaper than the rest.
     - medium
     - Its totals show ``-`` and it is left out of the cheapest variant at its share. The cell keeps its row with the stop named, and the command fails.
     - ``test_compare.py``: totals and the cheapest pick with a stop, and the report of a variant with one cell stopped

Transistor fault tables
-----------------------

The fault study adds a deck writer, a reading of floating nets and a model format that the adder's rating will read, so the plan review's rows for it and the failing cases found while building it are kept here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R74
     - XOR3_1 with MN4 stuck open at 110: the inner node AXB floats, and X = AXB ^ C reads 1 after 010 and 0 after 001, though X was 1 after both. A model keyed on (previous output, vector) would hold two outputs for one key.
     - high
     - The state of a faulty cell is the held level of every output or inner gate net that floats at some vector, read at the end of each vector with the output, and the model maps (held levels, vector) to (output levels, new held levels).
     - ``test_faults.py``: the built XOR3_1 model at tt keeps the two apart by AXB's held level, and a made-up cell of the same shape
   * - R77
     - Budgets: one ngspice process a fault would be 376 model loads of about 5 s, about 940 s on 2 cores against the plan's 6 minutes for the tables and the combination.
     - medium
     - One deck a cell and corner, with every faulty copy as its own instance on shared inputs and supply, so the models load 20 times.
     - the study alone on the work tree's extracted cells took 90 s on 8 cores and 270 s on 2, and the CI step 75 s and 277 s in the fault tables' clean-clone CI runs; the line holds the adder's combination too, which is not built yet (``release:study:transistor_fault_tables`` in ``signoff/pending``)
   * - R94
     - The reading of floating nets took a transistor whose gate was tied to the rail of its own source (an n device stuck open, gate and source on VSS) for a diode-connected one, so it conducted, and XOR3_1 with MN1 stuck open showed no floating node although NR1 floats at 100.
     - high
     - A gate on a rail never makes a diode. Only a gate on an inner net that is also the transistor's drain or source does, as in the tie cells.
     - ``test_faults.py``: a gate on its own rail is off, and a diode-connected device conducts
   * - R95
     - Some keys of the model have two answers: in XOR3_1 with MN6 stuck open, NR2 floats at 010 holding 0, and after 001 or 111 C falls before AXB rises, so NR2 charges for a moment and X reads 0, while after 011, 100 or 101 X reads 1. The held levels alone do not decide such a key, because the order of the input edges within the vector does.
     - medium
     - The model keeps every answer of such a key with the previous vectors that gave it, and the report lists them. All inputs switch at once in the study, so in a circuit with other skews the answer can differ, and the combination must treat such keys as timing-dependent.
     - ``test_faults.py``: one key with two answers is listed with both; ``reports/faults/library.md`` counts such keys for each cell and corner
   * - R96
     - Parallel fingers with one gate and one pair of terminals (INV_4, BUF_2's output stage) cannot be told apart by the extracted netlist or by LVS, which merges them, so a fault's name among them is not a place in the layout.
     - low
     - They are paired in the order of each netlist and named so in the README. Their faults differ only by the fingers' own parasitics, and the tables give the same readings for each.
     - ``test_faults.py``: INV_4's fingers paired in netlist order
   * - R97
     - Netlist expansion in ngspice grows with the square of the instance count: one XOR3_1 copy took 0.09 s, 11 took 1.4 s, 21 took 4.6 s and 41 took 15 s, with 4.5 s of parsing, so the XOR3_1 and XNOR3_1 decks set the step's time on 8 cores.
     - medium
     - None within R77's one deck a cell and corner. Two decks of 21 copies would spend about 2 x 6.4 s on expansion and parsing against 19.5 s, but load the models once more (about 6 s), so they would save little processor time and only shorten the longest deck.
     - the timings above, measured on decks of 1, 11, 21 and 41 copies with ngspice's ``rusage``
   * - R98
     - At the first vector, a floating node takes the level that the operating point and gmin give it, which is no held level of any vector.
     - low
     - The first vector is left out of the tables and only gives the held levels for the second. The tie cells, which have no input, are read at two vectors after it, so their floating nodes keep the operating point's levels, as leakage would decide in silicon.
     - ``test_faults.py``: every ordered pair of vectors after the first, for 0 to 3 inputs

The adder's fault rating
------------------------

The rating adds pairs of faults simulated at transistor level, a trimmed model file, decks of a few copies and a logic-level simulator of the paper's circuits, so the plan review's R75 and the failing cases found while building it are kept here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R75
     - Tables of single faults cannot build a pair inside one cell. The plan named MAJ3_1 with MN1 and MN2, its series pull-down of XB, both stuck closed, as correct at 000 and 111 for each fault alone and failing at 000 together. Simulated, the pair holds XB at 2.13 V at 000 and the output inverter keeps X at 0.03 V, so it is correct there; it fails at 001, 010 and 100, and at 001 neither fault fails alone.
     - high
     - Every pair of faults on two transistors of each cell of the voted adder (XOR3_1, XNOR3_1, MAJ3_1, MIN3_1, INV_4) is its own faulty copy, simulated at tt in decks like the single faults'; the rating reads a pair in one cell from that model and a pair in two cells from their single models. Of the pairs, 7 of MAJ3_1, 7 of MIN3_1, 5 of XNOR3_1 and none of XOR3_1 or INV_4 fail at a vector where neither fault fails alone.
     - ``test_faultrating.py``: the MAJ3_1 pair at transistor level, read from its own deck, and its failures in a lone MAJ3_1 against the two single models (``make test-built``); ``reports/faults/adder.md`` counts such pairs for each cell
   * - R99
     - Budget: the pairs add 2076 faulty copies at tt to the 376 single ones. In one deck a cell (R77) the XOR3_1 pairs would be 760 copies, whose expansion grows with their square (R97), and the kit's whole library takes about 10 s to load a deck.
     - medium
     - The decks include the kit's models trimmed at run time to the two g5v0d10v5 subcircuits and every parameter and option of the corner (0.1 s to load), and hold six faulty copies and a fault-free one each, 415 decks in all. A test runs one deck on both files and finds the same tables to the last digit. The pairs run at tt only. The study and the rating together still take longer than the plan's line; see ``release:budget:fault_study``.
     - ``test_faults.py``: the trimmed models against the kit's library; the measured times in the README and ``signoff/pending``
   * - R100
     - A held level that the transient reached only before some vectors leaves keys of the model that it never reached: 32 such keys at tt and ss in the single-fault models, all of faults that fail anyway, such as XNOR3_1 with MN3 stuck open, whose AXB held at X was seen before one vector only.
     - medium
     - Such a key takes the answer that every held level gave at that vector where they agree, and X, a failure, where they do not.
     - ``test_faultrating.py``: a key never reached, with agreeing and with differing answers
   * - R101
     - The rating takes every held level that each faulty cell's transient reached, for each faulty cell on its own, whatever the circuit's input history: two faulty cells may be given held levels that no sequence of the circuit's inputs brings about together.
     - low
     - None: each such state can follow power-up, when a floating node holds any level, so the counts are those of the first vector after power-up and bound the later ones from above. The report says so.
     - ``reports/faults/adder.md``'s opening paragraph
   * - R102
     - A key with two answers depends on the deck's time steps: XNOR3_1 with MP9 stuck open at 000 after 110 read 0 in the deck of 41 copies and X in a deck of seven, so its keys with two answers went from 4 at tt and 6 at ss to 5 at both.
     - low
     - The rating follows every answer of such a key through the circuit. Such keys sit where a floating node's held level lies near VIL or VIH, and R95's note stands: other skews and loads are not studied.
     - the committed ``reports/faults/library.md`` and ``XNOR3_1.md``
   * - R103
     - The voted bit as the block builds it fails for three single faults, all in the sum voter's output inverter: MAJ3_1 with MN6 stuck open, MN6 stuck closed or MP6 stuck open sets S whatever the three replicas give. The paper's argument that a voted bit never fails for a single fault rests on its voter never failing at 000 and 111, which MAJ3_1's inverter breaks.
     - high
     - None in this issue, which rates the block as it is. The rating also rates a bit whose sums are voted by MIN3_1, one inverting stage, on replicas that give the inverted sum (XNOR3_1 in an even bit, XOR3_1 on the inverted operands of an odd one): it fails for no single fault, and for 9.25 % of pairs against 11.20 % (even bit). Building it means a new test port, since the first replica's sum would be inverted; it is a proposal for the block, not yet a requirement.
     - ``reports/faults/adder.md``: the single faults that fail a voted bit, and the MIN3_1-voted rows of the Table VI analogue
   * - R104
     - The paper counts every pair of its faults, 32,640 of 256, including two faults of one transistor; here a transistor's own two faults make no pair, since its gate cannot sit on both rails.
     - low
     - The counts differ in kind from the paper's by those pairs (118 in the even bit), and the report says so.
     - ``test_faults.py`` and ``test_faultrating.py``: pairs leave out a transistor's own two faults

Repair of the fault study's step, matching and time
---------------------------------------------------

The review after the rating found that nothing had shown the fault tables converged, that the study could not name the transistors of a cell whose stack nets the extraction leaves unnamed, and that the study and the rating were over the plan's line. Rows R105, R106, R108 and R109 are that review's; the others are what the repair found, each with the run that found it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R105
     - XNOR3_1 with MN9 stuck open, at 100 after 111: a deck at a 10 ps largest step read 1.126 V against VIL 1.117 V, and the study's 1 ns step 1.169 V; at 001 after 010, 1.244 V against 1.297 V. The study's own second simulation ran at the same step, so it could not see this.
     - high
     - The largest step and ngspice's tolerances come from a convergence run, ``make convergence``, whose report ``reports/faults_convergence.md`` is committed: every single-fault deck of every logic cell at tt, at a tenth of the step and at a tenth of each tolerance, must keep every class and level and read within 10 mV. With the default tolerances only a step near 10 ps met that, at ten times the time (R115), so the study runs reltol = 1e-4 and chgtol = 1e-15 with a largest step of 5 ns; the largest differences are 4.2 mV and 9.4 mV. The report names the step, the tolerances and the model file and section, and a test fails when the study's differ. The second simulations, decks written apart from the study's deck writer, run at the study's tolerances.
     - ``test_faults.py``: ``test_xnor3_reading_near_vil_against_a_tenth_of_the_step`` (1.136 V against the study's 1.133 V) and ``test_xnor3_table_at_a_tenth_of_the_step`` (11,440 readings, largest 1.9 mV), both in ``make test-built``; ``test_convergence_report_names_the_study_settings``
   * - R106
     - MIN3_1 with MN5 stuck open, at 011 after 000: Y reads 3.68 V after 100, 000, 011 and 3.80 V after 010, 000, 011, because N1 keeps charge from two vectors back. The class is the same, but the report's previous-vector column suggests a one-step history.
     - low
     - Each report says that its readings are those of its own sequence and lists, for each fault, the inner nets that drive no gate and carry charge from further back than the previous vector into a floating node, with their vectors. A floating output that reads within ``spread_v`` (0.12 V, this case's measured 0.116 V) of VIL, VIH or the band's edge is marked ``~``. A floating output or held node within 0.12 V of VIL or VIH gives its key the neighbouring level as a second answer, listed under ``near`` in the model, and the rating follows it as it follows R95's keys.
     - ``test_faults.py``: ``test_min3_reading_after_two_histories`` (3.691 V and 3.807 V, both faulty, in ``make test-built``); the spread and the carried nets on made-up runs
   * - R108
     - An 18-transistor ganged minority gate built and passed drc, lvs, lef and abutment, but the study refused it: ``has no transistor for MNA1 (n, gate A, between nA1 and VSS, w=0.42)``, because the extraction leaves the stacks' inner nets unnamed.
     - medium
     - Extracted nets with no schematic name are first mapped to schematic nets by the circuit's structure (networkx's graph matcher on devices and nets, labelled by polarity, width, the names both netlists share and the terminal each device uses), and devices are then paired as before. A netlist that no one-to-one mapping fits is refused with its path. Every built cell maps as it did before.
     - ``test_matching.py``: unnamed stack nets, two stacks that only structure tells apart, and five refusals
   * - R109
     - Budgets: the 2-core CI took 3016 to 3311 s, and the convergence rule adds runs at a tenth of the step.
     - high
     - The convergence run is a committed report, made again when the step, the tolerances or the models change, and is not run in CI; ``make test-built`` runs one cell, XNOR3_1, at the finer step. At the converged settings R116 to R118 bring the study and the rating under the plan's line on 8 cores, and to 87 s over it on 2.
     - the study and the rating alone: 116 s on 8 cores and 447 s on 2; the CI step ``faults`` in the clean-clone CI runs of 62d5c6f: 125 s on 8 cores and 446 s on 2, whose CI took 609 s and 1659 s in all; ``release:budget:fault_study`` holds the 2-core line open
   * - R115
     - With ngspice's default tolerances no largest step converges at a practical cost: XNOR3_1's deck of MN8, MN9 and MN10 read 75 mV apart at 1 ns and 10 ps, 44 mV at 0.1 ns and 10 ps, and 1.6 mV at 10 ps and 1 ps, where 10 ps took ten times as long as 1 ns. A floating node has no path to a rail, and the default reltol of 1e-3 accepts each Newton solution within a few millivolts, which the node keeps. Tightening chgtol alone left 16 mV between 5 ns and 0.5 ns (MUX2_1, chgtol = 1e-16) and 16.5 mV with chgtol = 1e-17.
     - high
     - The tolerances are part of the convergence run's settings and are tightened instead of the step: reltol = 1e-4 and chgtol = 1e-15. Looser sets failed the run: reltol = 2e-4 (10.4 mV), chgtol = 2e-15 (16.6 mV), trtol = 14 (11.0 mV at a tenth of the tolerances).
     - ``reports/faults_convergence.md``
   * - R116
     - Time: at the converged tolerances a deck costs about twice as much (one of XOR3_1's pair decks, 2.1 s against 4.0 s), and the 2076 pairs ran every ordered pair of vectors, though at most of their vectors no node can float and the reading does not depend on the vector before.
     - medium
     - A pair runs the shortest walk that enters every vector where a node can float (found by the switch-level reading for both levels of every inner gate net) from every vector, and holds every other vector once; it starts at a vector where nothing floats. The pairs run 65,951 vectors where the de Bruijn sequence would take 130,296, in decks dealt by walk length. It assumes that a driven node has one steady level, which the static cells of the voted adder meet. Tables IV to VI came out the same; the pairs' counts of keys with two answers and of state-keeping pairs moved by a few, because the walks reach a floating vector through other earlier vectors (R106).
     - ``test_faults.py``: the walks of floating vectors, every edge into a floating vector and the walk's length; the decks of MIN3_1's pairs
   * - R117
     - A pair's walk that first started at a floating vector held the operating point's level there, so the vector after it read keys that no vector gave: MAJ3_1's pairs showed 71 keys with two answers instead of 43, and 97 keys near a limit.
     - medium
     - The walk starts at a vector where nothing can float. The counts came back to 45 and 29.
     - ``test_faults.py``: the walk's first vector is a driven one
   * - R118
     - Each instance of a g5v0d10v5 subcircuit carried all 56 or 49 of its model bins through ngspice's expansion, which took about a fifth of a deck's time.
     - low
     - The trimmed model file keeps only the bins that hold a length and width that the netlists use, and an edge between two bins keeps both; a size that no bin holds fails. The faulty decks' tables and both Liberty files came out byte for byte equal, and twelve copies a deck then ran fastest of 6, 12 and 24.
     - ``test_devicemodels.py``; ``test_faults.py``: the trimmed models against the kit's library; ``rebuilt`` on the Liberty in CI
   * - R119
     - A second deck of XNOR3_1 with MN9 stuck open that starts at 111 from the operating point reads 1.143 V at 100, 9.6 mV from the study, which reached 111 from 011: X floats at 100 and keeps what the end of 111 left, and 111 had not fully settled after 4.4 ns.
     - low
     - The second simulation runs the study's own three vectors, 011, 111 and 100, and reads 1.136 V. A run folder left from a study with other decks also gave the test two tables of one fault; the study now clears its run folders first.
     - ``test_xnor3_reading_near_vil_against_a_tenth_of_the_step``

Review of the package layout
----------------------------

The package moved from 29 flat modules into ``layout``, ``views`` and ``studies`` with the command line on top, and the drawing of a logic cell became a list of passes in ``layout/draw/``. The first commit named every generator by its command and rewrote the views with ``make views``: only their generator lines changed. After that, the ``.mag`` of every cell at each 0.005 um margin step from 0 to the cap (0.06 um) with each policy, 507 files, was compared with those of the main before the work after the move, after each of the fifteen drawing commits and after the reader's refusals, and none changed. ``rebuilt`` held every other view equal in the clean-clone CI runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R88
     - A met1 strap that ends in a column whose row on the strap's side holds another net's landing, while the strap's own net lands only in the other row (a transmission-gate MUX2 with YB's strap on track 1 ending over A0B's N landing): the reader accepts it, and at ``widen`` 0.03 um the drawing's self-check stops with li.3, m1.2 and ct.2 at coordinates (li.3 alone in the test's own MUX2), naming neither the strap nor the line.
     - low
     - The reader refuses such an end with the placement's path and the strap's line, both nets, the column and the rules that the li1 riser would break (li.3, m1.2, ct.2), and the README lists it among the reader's stops. The same end across an empty row, or over a landing of an inner net that carries no contact, is read and drawn.
     - ``test_straps.py``: ``test_met1_end_over_another_nets_landing_is_refused``, ``test_library_strap_moved_over_another_nets_landing_is_refused``, ``test_met1_end_across_an_empty_row_is_drawn``, ``test_met1_end_over_an_uncontacted_landing_is_drawn``; both legal cases drawn with the self-check at all 39 points of the sweep in this work
   * - R107
     - A device wider than its row's diffusion zone after retargeting (a p device of W = 3.1 um in the 1.345 um P zone): the reader accepts it and the self-check stops with li.3 between Y and VDD, naming no device. A p device of 1.35 um passes the self-check and runs 5 nm out of its zone.
     - low
     - The reader refuses it with the netlist's path and line, the device, its retargeted width, the zone and its height, and the least number of fingers whose retargeted width fits. The zone is the template's and does not move with the margin (0.915 um N, 1.345 um P). The retargeter's width rule is one function that both use.
     - ``test_reader.py``: ``test_device_as_wide_as_its_zone_is_drawn`` (both rows at 0, 0.03 and 0.06 um with each policy), ``test_device_wider_than_its_zone_is_refused`` (5 nm past each zone), the review's 3.1 um case among the read errors; INV_1 with both devices as wide as their zones drawn at all 39 points in this work
   * - R112
     - R107's refusal against fingers made by the retargeter: a finger with no placement column is refused as unnamed, and fingers of a series pair in one row become parallel chains unless the middle net is strapped.
     - medium
     - Fingers stay in the source and the placement, as INV_4's are. R107's message gives the count that fits, each finger raised to the width floor and the grid on its own (2.695 um needs 3, not 2).
     - ``test_device_wider_than_its_zone_is_refused``: 0.92 um N and 1.35 um P give 2, 2.695 um P gives 3
   * - R114
     - Generated files named their generator by module path (``python3 -m thickcell.datasheet``), so moving a module changed every view and the byte-equal proof of the move could not hold.
     - medium
     - Each step is a command, ``thickcell COMMAND``, which make, signoff's benches and the sweep call, and every file names that command. This came in a commit before the move, whose rewritten views differ from the old ones in their generator lines only.
     - ``test_committed_reports_name_their_generator``, the datasheet and picture header tests; ``rebuilt`` in the clean-clone CI runs after the move
   * - R120
     - An import circle: ``characterise`` took ``cell_names`` and ``source_arguments`` from ``cli``, which imported ``compare``, which imported ``characterise``. ``datasheet``, ``faults`` and ``verilog`` took them from ``cli`` too.
     - medium
     - Both helpers live in ``views/sources.py``, the lowest package that uses them, and no module but ``__main__`` imports ``cli``.
     - ``test_imports.py``: the package itself, and made-up trees with an import upward from each level, two and three modules in a circle, a garbled module, an import of a missing module, a relative import past the top and a missing package, each of which fails
   * - R121
     - The worst delay, the costliest energy and the largest capacitance were picked in three places. The summary broke a tie of capacitance by the greater pin name, while the datasheets and the comparison took the first.
     - low
     - One pick of each in ``views/summary.py``, the first of two equal figures, called by the summary, the datasheets and the comparison. ``thickcell summary`` printed the same table on the committed Liberty before and after, and no view changed.
     - ``test_liberty.py``: the picks with unequal values in both orders, equal values and no value; the datasheet and comparison tests through their own readers
   * - R122
     - The npc layer pair was defined in the picture writer and in the yield report, and the label pairs of li1, met1 and met2 in both, apart from ``layers.py``.
     - low
     - Every GDS pair is defined once, in ``layout/layers.py``.
     - a search of the package for layer pairs in this work; no test
   * - R123
     - A test that imported a module by its old path (``from thickcell import faultrating``) loaded that module from the first checkout when run in a second work tree, because the venv's editable install points there, and failed on an exception class of the other copy.
     - low
     - The import was corrected. CI makes its own venv in the clone, where such an import fails.
     - the clean-clone CI run

Review of the 5 V corner set
----------------------------

The characteriser writes Liberty at tt_025C_5v00, ss_100C_4v50 and ff_n40C_5v50 from the same extracted netlists, and ``signoff/thickcell5v.toml`` signs the library off at those corners. R78 and R109 are the design review's; the others are what this work found, each with the run that found it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R78
     - The tie cells at 5 V: signoff's arcs skip TIEHI and TIELO, and the stand-in test read only the tt 3.3 V Liberty, so the 5 V tie levels, drive and leakage were compared with nothing.
     - medium
     - The tie test runs at every corner of both configurations, each with its own Liberty and with the supply and temperature of that Liberty's header, on the kit's full models at that corner's process. The ``tool:`` row for the tie cells names every corner.
     - ``test_tie_output_at_its_rail`` at the five corners; ``test_tie_drive_at_ff_tells_the_corners_apart``: at ff_n40C_5v50 the DC run lies within 10 % of that corner's Liberty and of no other corner's, nor of half or twice its own
   * - R109
     - Budgets: three 5 V corners of characterisation and a second signoff run on top of a 2-core CI that already took 1905 s.
     - high
     - Each step was measured on 8 cores and on 2 (the README's table under "5 V corner set"). With the set, the clean-clone CI of 55375a7 took 764 s on 8 cores and 2365 s on 2, against 668 s and 1905 s for 6b6451d on the same machine. Characterise grew by 277 s, and the 5 V signoff run added 51 s. The hour on 2 cores holds on this machine, with 21 minutes to spare. On a machine 1.7 times as slow, 2365 s would become about 4020 s, past the hour. No time was taken back from the other steps: the cut studies and the fault study are the slowest steps, and nothing in them was changed here.
     - the clean-clone CI runs of 55375a7, 8 and 2 cores
   * - R124
     - A tie cell has no device off between its rails, so its supply current at rest is round-off: at every corner it read -1.5e-16 to +2.4e-17 A as gmin went from 1e-12 to 1e-21 S, each value a whole multiple of 2^-59 A. The characteriser wrote it as leakage, and TIELO's at ff_n40C_5v50 was negative (-1.3e-07 nW). The tie test found it at that corner, where the 3.3 V test could not.
     - medium
     - The characteriser writes a supply current under 1 fA at rest as a leakage of 0, and fails a cell whose supply takes back more than 1 fA. Every logic cell draws 3e-12 A or more in every state, so only the ties moved. The datasheets say what a 0 means. The tie test asks for a 0 where the DC run reads under 1 fA, and for a factor of 1.35 elsewhere.
     - ``test_leakage_below_the_floor_is_zero`` (just above and below 1 fA, both signs); ``test_leakage_back_into_the_supply_fails``; the tie test at the five corners
   * - R125
     - The datasheet writer took each Liberty's corner from its file name. A file that held another corner's library, or a header with no supply, was read as the corner of its name.
     - medium
     - ``library_corner`` reads the corner back from the header (``default_operating_conditions``, ``nom_voltage``, ``voltage_map`` VDD, ``nom_temperature``). It fails with the file's path when a figure is missing, when the figures disagree with each other or with the name, or when the library is named for another corner. The datasheet writer also compares the header with the limits file's corner of that name.
     - ``test_corners.py``: ten garbled headers; ``test_datasheet.py``: a 5 V Liberty missing, a header without its supply, and the ff and tt 5 V files swapped
   * - R126
     - The characteriser took a corner's process, supply and temperature from the limits file without reading its name, so a corner named ff_n40C_5v50 that gave tt or 5.0 V would have been characterised and named as ff. The kit was not read at all.
     - medium
     - ``load_corners`` reads both limits files. It fails with the file's path when a name does not parse, when it disagrees with the process, vdd or temp, when vdd or temp is missing, when one corner is given twice, and when the kit is not on this machine (sky130 under ``$PDK_ROOT/sky130A`` is the only one).
     - ``test_corners.py``: names that parse and nine that do not, each disagreement, a supply and a temperature missing, the kit nokit, a missing kit folder, garbled files and the characteriser stopped on nokit with no Liberty written
   * - R127
     - The DC decks of ``tests/test_drive_cells.py`` (the tie test, MIN3_1 against MAJ3_1 and INV_1, the MUX2_1 select arc) ran ngspice without a start-up file, so each ran on ngspice's default of two threads.
     - low
     - Each deck now runs in its own folder with ``set num_threads=1`` in a ``.spiceinit`` there.
     - no test
   * - R128
     - ngspice ran without the kit's start-up file, so ff_n40C_5v50 missed 5 % or 2 ps at 3 ns slew (MUX2_1 S to X, 2.8 ps).
     - high
     - Each run's ``.spiceinit`` is the kit's ``spinit`` plus one thread.
     - ``test_slow_edges_at_ff_match_a_simulation_in_the_kit_mode``
   * - R129
     - Past max_capacitance the window can close while the load still charges. Leakage then includes charging current, and the output energy reads low.
     - low
     - The README and ``_energy_pj`` say so. The tables are not changed.
     - no test
