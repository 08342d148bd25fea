Design review
=============

The UBRIK architecture was read for faults before any design work, and a second reading added four more cases
(R1 to R4). Each row gives the failing case, its severity, the fix, and the test or run that covers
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
     - The builder paints Magic types. The Magic step fails on any ``Unrecognized layer`` or error line of its log.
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
     - ``signoff`` ``abutment`` with the ``library.abuts`` list passes for the three cells drawn. ub_filltap_1 and the block are not built yet (``brief:cell:ub_filltap_1``, ``brief:block:taps_fill_spares``).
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
     - ``signoff`` ``rebuilt`` on ``layout/*.tcl``, ``lef/*.lef``, ``lib/*.lib``, ``verilog/*.v`` and the decap's capacitance table. ``signoff`` ``faults`` runs ``aoi21_a1_b1_swapped`` (its build regenerates the Tcl and runs Magic; ``logic`` fails), ``tielo_output_cut`` (Magic only; ``lvs`` fails) and ``tap_gr_ptap_contacts``. The two hardening faults are not planted yet (``brief:fault:tap_distance_just_past``, ``brief:fault:np_spacing_one_step``).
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
     - ``brief:view:verilog``, ``brief:cell:ub_antenna``
   * - R3
     - high
     - A filler tap that lost every tie contact passes every stated check, because no check looks at a filltap's ties.
     - Each ub_filltap cell's ties to VDD and VSS are checked as ub_tap_gr's are, with the markers and texts that the kit's LVS deck needs, and the missing-contact fault is planted in a filltap too.
     - ``brief:cell:ub_filltap_1``, ``brief:cell:ub_filltap_2``, ``brief:cell:ub_filltap_4``, ``brief:bench:no_logic_dc``
   * - R4
     - medium
     - Access points counted only where the block happens to place each spare gate say nothing of the same pin one site or one row away on the platform's default tracks.
     - On the default tracks, each pin's on-grid access points are counted at every distinct site and row offset against the tracks, in each allowed orientation, and the least is reported.
     - ``brief:block:pin_access``
