Design review
=============

The UBRIK architecture was read for faults before any design work, and a second reading added four more cases
(R1 to R4). A third reading, of the built library at d236cc4 as a new user meets it on a fresh clone with
an empty HOME, found the faults S1 to S10, and a review of the block and its budgets the findings B1,
B2 and B3. Each row gives the failing case, its severity, the fix, and the test or run that covers
it. Where the covering part is not built yet, the row says so and ``signoff/pending`` holds the row
named in the last column.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - Painting GDS layer names (``Activ``, ``pSD``) in Magic paints nothing, and Magic still exits 0.
     - The builder paints Magic types. The Magic step fails on any line of its log that a clean run does not print (S6).
     - ``tests/test_layout.py``: every cell's GDS is read back and its Activ, GatPoly and Metal1 equal the builder's shapes; a script that paints ``Activ`` must fail.
   * - 2
     - high
     - With HR_NP at 1.00 um an nMOS and the pMOS above it can be 1.82 um wide together, less than the kit's nand2_1, nor2_1, a21oi_1, inv_2 and tielo need.
     - Device bands are computed from the rule table and checked before the Euler step, with an error that names HR_NP. The hand CDLs size each pair within the bands.
     - ``tests/test_rules.py``: a pair 5 nm over the budget stops with HR_NP, the same pair at the budget passes. ``ubrik harden`` measures HR_NP on every cell in CI, and the ``[[fault]]`` ``np_spacing_one_step`` moves ub_spare_nand2's nMOS to 0.995 um, which it must fail. The datasheets and the critical-charge report are not written yet (``brief:view:datasheet``, ``brief:qcrit``).
   * - 3
     - high
     - A one-site filler can't hold a guard tap beside the kit's pSD, which runs up to 0.16 um past a kit cell's side.
     - No ``ub_`` Activ within 0.19 um of a side edge, ub_tap_gr at least two sites, ub_filltap_1 ties only through its strips.
     - ``signoff`` ``abutment`` with the ``library.abuts`` list passes for the eight cells drawn, ub_filltap_1 among them, in both flips. ub_filltap_1 covers the pMOS band with pSD, added to the GDS after Magic. The block is not built yet (``brief:block:taps_fill_spares``).
   * - 4
     - high
     - The block held no instance of some row cells, while ``routed`` needs every one.
     - The block instantiates every ``ub_`` row cell as a kept instance and stops before routing if a master has none.
     - Not built yet (``ubrik:routed``, ``brief:block:taps_fill_spares``).
   * - 5
     - high
     - Removing one tap from the routed block never lands just past HR_TAP.
     - HR_TAP's limit is tested on a tap row of kit cells between ub_tap_gr, at 10.005 um (must fail) and 10.000 um (must pass).
     - ``ubrik harden`` in block scope on the tap row ``tests/cases/harden/tap_row.toml``: the full row passes, the row without its middle tap fails at 10.005 um and its twin passes at 10.000 um (``tests/test_harden.py``); the ``[[fault]]`` ``tap_distance_just_past`` removes the middle tap and ``make harden`` must fail. The routed block is not built yet (``brief:harden:block``).
   * - 6
     - medium
     - Four sites can't hold contacted MOS capacitors between guard taps at both edges.
     - ub_decap_4 keeps its name at six sites with contacted capacitors. Diffusion ends butted to the guard taps were tried in four sites and fail the kit's pSD.c, pSD.c1 and pSD.j at the butt's corners.
     - ``signoff`` ``drc``, ``lvs`` and ``abutment`` pass for the six-site cell. The ``decap`` bench (``benches/decap_4.sp``) and its spec rows ``decap_capacitance`` (within 10 % of the datasheet value at tt and ss) and ``decap_leakage`` pass; the datasheet value comes from ``ubrik decap`` (``doc/datasheets/ub_decap_4.rst``).
   * - 7
     - medium
     - The tap's ptap fault can't be caught unless the tie is extracted as a device, which the kit's LVS deck does only under the Substrate marker and a ``sub!`` text.
     - ub_tap_gr's ptap is painted as Magic's ``ptap`` (Substrate marker 40/0) with a ``sub!`` text on TEXT 63/0. Its well ties are ``nsd``/``nsc``, never ``ntap``.
     - ``tests/test_layout.py`` checks the marker over the ptap, the text, and that no cell has nBuLay. ``signoff`` ``drc`` and ``lvs`` pass with them in place, and with the ``well`` text that the deck needs for an ``ntap1``. ``ubrik kitlvs`` runs the kit's KLayout LVS deck on ub_tap_gr against ``cells/ub_tap_gr/ub_tap_gr_ties.cdl`` in CI (``make kitlvs``), and the ``[[fault]]`` ``tap_gr_ptap_contacts`` removes every ptap contact, which ``tests/test_kitlvs.py`` checks, and must fail it. ``routed`` is not built yet (``ubrik:routed``).
   * - 8
     - medium
     - Writers that write the committed views in place make ``rebuilt`` compare each file with itself.
     - Writers write to ``build/``, Magic runs the committed ``layout/*.tcl``, and ``[[rebuilt]]`` pairs each committed folder with its build twin.
     - ``signoff`` ``rebuilt`` on ``layout/*.tcl``, ``lef/*.lef``, ``lib/*.lib``, ``verilog/*.v`` and the decap's capacitance table. ``signoff`` ``faults`` runs ``aoi21_a1_b1_swapped`` (its build regenerates the Tcl and runs Magic; ``logic`` fails), ``tielo_output_cut`` (Magic only; ``lvs`` fails) and ``tap_gr_ptap_contacts`` (``make kitlvs`` fails), and the two hardening faults ``np_spacing_one_step`` and ``tap_distance_just_past`` (``make harden`` fails).
   * - 9
     - low
     - 7 by 7 tables at a 1 ps step take about 29 minutes on two cores.
     - The step is at most 5 ps and a twentieth of the fastest edge.
     - ``tests/test_characterise.py`` compares one ub_spare_nand2 arc at the chosen step with a run at 1 ps.
   * - 10
     - low
     - With an empty HOME ngspice finds no ``.spiceinit`` and stops on ``psp103va``.
     - Each deck loads the OSDI models from ``$PDK_ROOT`` itself.
     - Every deck of ``ubrik characterise`` and ``ubrik decap`` loads the OSDI modules with ``pre_osdi``, and CI runs with an empty HOME.
   * - 11
     - low
     - A whole-file read of the kit's CDL stops at ``dpantenna``.
     - The reader parses only the subcircuit asked for.
     - ``tests/test_netlist.py`` reads kit cells after and including ``sg13g2_antennanp``. ``ubrik widths`` reads its eight kit cells one by one from the kit's CDL (``doc/widths.rst``).
   * - 12
     - low
     - The thesis's track example prints per-node lengths and a Step 5 pairing that disagree with its own path and rule.
     - Tests assert only the track count (3) and the total length (20).
     - ``tests/test_tracks.py``.

Second reading
--------------

These cases concern parts that are not built yet, so nothing could be simulated for them. Each
rule below is part of the description of the part it names, and the pending row in the last
column stays until the part is built and the case is shown.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Rule for the part
     - Pending row
   * - R1
     - high
     - ``ubrik harden`` on the finished block counts the filler cells' guard taps, so a tap script that leaves ub_tap_gr 30 um apart in the bottom row still passes, and a denser block that gets one-site fillers breaks HR_TAP.
     - The hardening check runs on the routed block a second time, counting only ub_tap_gr's guard taps for HR_TAP, and that run gates CI as well.
     - ``brief:harden:block``
   * - R2
     - medium
     - A Verilog model of ub_antenna with supply ports only has no port for the diode pin that the routed netlist connects, so gate-level simulation stops at elaboration.
     - Every Verilog module has all the signal pins of its CDL and LEF. ub_antenna's diode pin is an input with no logic behind it.
     - Built, so no row is pending: ``verilog/ub_antenna.v`` declares A as an input beside its supply ports, and ``signoff``'s ``routed`` passes with the cell on the block's tied spare-input net.
   * - R3
     - high
     - A filler tap that lost every tie contact passes every stated check, because no check looks at a filltap's ties.
     - Each ub_filltap cell's ties to VDD and VSS are checked as ub_tap_gr's are, with the markers and texts that the kit's LVS deck needs, and the missing-contact fault is planted in a filltap too.
     - Built, so no row is pending: ``make kitlvs`` runs the kit's LVS deck on the three filltaps against their tie schematics, the ``[[fault]]`` ``filltap_1_ptap_contacts`` removes ub_filltap_1's ptap contacts and must fail it, and the benches ``filltap_1``, ``filltap_2`` and ``filltap_4`` hold each filltap's rail current.
   * - R4
     - medium
     - Access points counted only where the block happens to place each spare gate say nothing of the same pin one site or one row away on the platform's default tracks.
     - On the default tracks, each pin's on-grid access points are counted at every distinct site and row offset against the tracks, in each allowed orientation, and the least is reported.
     - ``brief:block:pin_access``

Third reading
-------------

Each case below was a test that failed before its fix. The severities follow the order of the
reading, most serious first.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - high
     - ``make`` ran ``pip install -e .`` into whatever ``python3`` was, so the last clone to run ``make`` took over the machine's one ``ubrik`` command, and a PEP 668 interpreter stopped at ``externally-managed-environment``.
     - ``make`` installs the package into ``build/venv`` (``--system-site-packages``, for the kit's ``klayout``). Every recipe, fault build line and bench script runs ``build/venv/bin/python``. ``requires-python`` only excludes Python 3.10 and older, which can't import ``tomllib``.
     - ``tests/test_install.py``: two clones installed one after the other each run their own ``ubrik``, the machine's interpreter gains none, and Python 3.10 fails to import the package.
   * - S2
     - high
     - ``ubrik harden`` in cell scope passed a row (kit inverter copy between two taps) that fails HR_NP at 0.745 um in block scope, and called a kit inverter a cell without both diffusions.
     - Cell scope refuses a top cell that places other cells and names ``--scope block``. On a cell that is not a ``ub_`` cell, HR_NP and HR_GR say they apply to ``ub_`` cells only.
     - ``tests/test_harden.py``: ``test_row_in_cell_scope_is_refused``, ``test_row_in_block_scope_fails_on_the_kit_copy``, ``test_kit_cell_is_no_ub_cell``, ``test_ub_cell_without_both_diffusions``.
   * - S3
     - high
     - ub_tap_gr without the well contact at (0.40, 2.54) passed in cell scope, because HR_GR skips a cell without devices.
     - A ``ub_`` cell without devices has every tie piece past its rail strips judged against the guard-tap definition, and a ``CORE WELLTAP`` cell (class from ``cells/library.toml``) needs a ptap and an ntap guard tap. ``CORE SPACER`` filltaps have their guard taps judged but need none.
     - ``tests/test_harden.py``: ``test_tap_without_a_guard_contact_fails`` (the mutant made by ``tests/cases/harden/taps.py`` from the committed script), ``test_tap_guard_limits`` (width, reach and contact pitch at and one step past each limit, in both wells), ``test_tap_without_a_guard_tap_of_one_well``, ``test_tap_passes_with_both_guard_taps``. ``make harden`` runs every cell in CI.
   * - S4
     - medium
     - ``ubrik access`` printed ``ub_`` pins with one landing and exited 0, so ``make check`` never enforced the bar of two.
     - It exits 1 when a signal pin of a ``ub_`` macro has fewer than two landings on the technology LEF's tracks. Kit macros and the platform's tracks are reported only.
     - ``tests/test_access.py``: ``test_bar_on_kit_tracks`` (a ``ub_`` pin with two passes, with one or none fails, a kit pin with one passes, both orders), ``test_platform_tracks_are_reported_only``, ``test_cli_bar``. ``make access`` in CI.
   * - S5
     - medium
     - A CDL with ``sg13_hv_nmos``, ``l=0.10u`` or ``w=0.15u`` built thin-oxide devices, a 0.10 um gate, or stopped with a message naming no card.
     - Before placement the builder refuses every model but ``sg13_lv_nmos`` and ``sg13_lv_pmos``, a gate under Gat.a1 or Gat.a2, and a finger narrower than Cnt.a with Cnt.c on both sides, each with the card's file and line. The decap template names its own least width.
     - ``tests/test_rules.py`` (each limit at and 5 nm past, nMOS and pMOS, with fingers), ``tests/test_build.py``: ``test_build_names_the_card_it_cant_draw``, ``test_least_contacted_finger_and_least_gate_build``, ``test_decap_names_its_least_contacted_width``.
   * - S6
     - medium
     - With a label line removed from ``layout/ub_tap_gr.tcl`` Magic logged ``Exactly one label may be present under the cursor box`` and ``ubrik magic`` exited 0.
     - The script runs one command at a time behind a marker line, a Tcl error stops the run, and any line that a clean run does not print fails the step with the script line that caused it.
     - ``tests/test_magic.py``: one case for each known message (19), an unknown line, the tap without each label, clean runs of the five committed scripts, and the earlier GDS kept after a failed run.
   * - S7
     - low
     - An output folder under a file or under ``/proc``, a cell list or rules file with bytes that are not UTF-8, ``min = "one"`` in a rules file and a Liberty that is not UTF-8 ended as ``internal error``. ``min = -1.0`` was accepted. ``ubrik verilog`` and ``ubrik build`` wrote some files before they stopped on a bad cell.
     - Output folders are checked before any work. Every file set is written to scratch names and renamed only when all are written. Each length of the rules files must be a positive number on the grid. An OS error that names a file ends in one line that names it.
     - ``tests/test_errors.py``, ``tests/test_rules.py`` (the loaders), ``tests/test_liberty.py`` and ``tests/test_verilog.py`` (folders, UTF-8, no partial output), ``tests/test_kitlvs.py`` (the run folder).
   * - S8
     - low
     - The Verilog header said the function came from the CDL, and a Liberty with ``Y = A & B`` for the NAND gave a wrong model with exit 0.
     - ``ubrik verilog`` compares each Liberty function with the switch-level function of the CDL's transistors in every input state and stops on a difference, naming the state. The header names both sources.
     - ``tests/test_verilog.py``: ``test_wrong_function_is_refused``, ``test_equal_function_written_differently``, ``test_output_missing_from_the_liberty``.
   * - S9
     - low
     - Messages that named the wrong cause: a hierarchical CDL (``unknown model inv``), ``kitlvs --cell nosuch`` (``the kit's LVS deck exited with 1``), an empty Liberty (``the library is not closed``), a missing layout script.
     - Each names its cause: hierarchy is not read (with the instance), the missing cell, an empty file, and ``make views`` or ``build/layout`` for the script.
     - ``tests/test_netlist.py`` and ``tests/test_graph.py`` (hierarchy), ``tests/test_kitlvs.py`` (missing cell), ``tests/test_liberty.py`` (empty file), ``tests/test_magic.py`` (missing script).
   * - S10
     - low
     - Stale words: the widths note said the decap bench was not written, rows 3 and 8 above counted three cells and no hardening faults, and the README named neither the sign-off's cell list nor that ``make check`` rebuilds everything.
     - The documents are brought up to date.
     - Read in this change, not tested.

Block and budgets
-----------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - high
     - With filltaps as the only fillers a block holds about as many cells with guard taps as kit cells, and ``ubrik harden --scope block`` scanned every guard tap of a stripe for each corner it visited and every contact for each tie piece. Its time grew as about n^1.5 (69.2 s at 3,256 cells and 357.1 s at 9,660 for both guard sets, two runs), and the routed block took 146.7 s.
     - Guard taps are filed by well and into 5 um squares, and each transistor meets only those that can be nearest to one of its points. Contacts are filed in one pass. Both guard sets (every guard tap, and ``ub_tap_gr``'s alone) are judged in one read, on two HR_TAP lines. The block is checked by ``make harden-block``, apart from ``make harden``, which the hardening faults run.
     - ``make harden-block`` in CI on the routed block (6.36 s, median of three). The same run on ``make block-large`` (three channels, 9,665 instances) took 17.01 s, so the time grows as n^0.82 (``doc/block.rst``). ``tests/test_harden_geometry.py`` compares the binned search with a walk over every grid point, and every case of ``tests/test_harden.py`` gives the figures it gave before.
   * - B2
     - high
     - CI's budget was stated on two cores, and its lines added up past the 60-minute limit before the block was counted.
     - ``make check`` runs each step on its own and prints its time, and ``.ci/run`` prints the time of its own steps and the whole. The whole must stay under 40 minutes on the 8-core CI machine.
     - ``.ci/run`` on a clean clone of 356b9d9 with an empty HOME, on the 8-core machine while other jobs ran on it: tests 486 s, build and characterisation 146 s, block 123 s, sign-off 246 s, pin access 0 s, ``make kitlvs`` 21 s, ``make harden`` 6 s, ``make block-access`` 1 s, ``make harden-block`` 4 s, 1,049 s (17.5 minutes) in all.
   * - B3
     - medium
     - A DC bench drawing 100 uA through the tie's output measured ``ub_tielo`` at 117.9 mV above VSS against ``sg13g2_tielo``'s 88.0 mV at tt, and 251.9 against 160.7 mV at ss. At ss with 150 uA it lost its level (1215 mV against 368 mV). Its output nMOS was 0.70 um wide against the kit's 0.88 um.
     - The output nMOS of ``ub_tielo`` fills the nMOS device band at 0.94 um (0.96 um does not fit it), and the two pMOS, which only hold gates, drop to 0.88 um for HR_NP. The cell keeps its seven sites. The output pMOS of ``ub_tiehi`` fills the pMOS device band at 1.24 um. Both tie cells have a DC bench (``benches/tielo.sp``, ``benches/tiehi.sp``) with a row for each current and corner, whose limit is the kit cell's level from the same deck on its extracted netlist.
     - Rows ``tielo_level_*`` and ``tiehi_level_*`` of the sign-off's spec check. ``signoff sim`` of both benches on the netlists extracted from this change's layouts gave, at 100 and 150 uA, ``ub_tielo`` 81.1 and 130.5 mV at tt and 144.3 and 298.9 mV at ss (``sg13g2_tielo`` 88.0, 143.1, 160.7, 368.1 mV), and ``ub_tiehi`` 179.0 and 305.9 mV at tt and 335.9 and 1096.1 mV at ss (``sg13g2_tiehi`` 194.5, 340.2, 383.5, 1474.0 mV). ``tests/test_benches.py::test_tie_holds_the_kit_cells_level`` extracts each tie cell and judges it against its rows. On the 0.70 um cell it failed all four (117.9 and 203.1 mV at tt, 251.9 and 1215.1 mV at ss).
