Routed block
============

The routed block is where the library's cells have to abut, tap and route among the kit's own
cells. ``ub_readout`` is a small read-out channel of ``sg13g2_stdcell`` logic, placed and routed
by the OpenROAD flow scripts on the ``ihp-sg13g2`` platform, with ``ub_tap_gr`` as its only tap
cell, the three filltaps as its only fillers, and one kept instance of every ``ub_`` row cell.
``signoff``'s ``routed`` check judges its database and GDS, and the hardening check and the
pin-access count run on it as well.

The design
----------

A serial front end shifts bits into a 32-bit register while a 16-bit counter counts them. Every
32nd enabled bit the word is latched into the frame register with its parity, and its two halves
are added into a 16-bit checksum. A host reads the results through a registered 16-bit port.

===============  =========  ====  ====================================================
Port             Direction  Bits  Use
===============  =========  ====  ====================================================
``clk``          in         1     clock, 10 ns
``rst_n``        in         1     asynchronous reset, asserted low
``enable``       in         1     shifts ``din`` in and counts the bit
``din``          in         1     serial data
``clear``        in         1     clears the bit count, the checksum and ``frame_valid``
``address``      in         3     selects the word on ``data`` in the next cycle
``data``         out        16    read port
``frame_valid``  out        1     a frame has been latched since reset or ``clear``
===============  =========  ====  ====================================================

=========  =====================================
Address    ``data``
=========  =====================================
0          frame bits 15 to 0
1          frame bits 31 to 16
2          checksum (sum of both halves of every frame, modulo 2^16)
3          bit count
4          parity of the last frame in bit 1, ``frame_valid`` in bit 0
5 to 7     zero
=========  =====================================

The sources are in ``flow/block/``: ``ub_readout.v``, its constraints ``ub_readout.sdc``, the flow
settings ``config.mk`` and the hook scripts. The 10 ns clock is set for the ss corner
(1.08 V, 125 C), the slowest that the library is characterised at, so tt meets it with room to
spare. The flow itself times tt only, and ``make block`` times the routed block again at ss.

Kept instances
--------------

``signoff``'s ``routed`` check needs every row cell in the block as now drawn, and neither
synthesis nor filler placement promises one of each. ``flow/block/row_cells.py`` therefore reads
the row cells from ``signoff/ubrik.toml`` (``library.cells``, less any ``[[cell]]`` with
``row = false``) and writes ``build/block/ub_spares.v``, a module with one ``(* keep *)`` instance
of each. ``ub_tielo`` drives every input of the others, whose outputs stay open. The tap, the decap
and the filltaps have no signal pins. A cell added to the list is thus placed in the next run
without an edit here, and the script stops with an error if the list lacks ``ub_tielo`` or a cell
lacks its GDS, LEF or Verilog model.

The floorplan hooks check the instances twice before placement: ``pre_floorplan.tcl`` on the
synthesised netlist, and ``post_floorplan.tcl`` after the floorplan's dead-logic removal and
repairs. Both take the list from ``signoff/ubrik.toml`` again and stop the flow with every missing
master named:

.. code-block:: text

   Error: floorplan.tcl, 5 ub_readout has no instance of ub_filltap_2, a row cell listed in signoff/ubrik.toml

That line came from the flow's ``floorplan`` target on a copy of ``ub_spares.v`` without
``ub_filltap_2``. ``ub_tap_gr`` has a kept instance as well, so the check of every master runs
before tapcell, and the tap does not depend on tapcell to be counted.

Running it
----------

.. code-block:: console

   $ make block NUM_CORES=4

``make block`` empties ``build/block``, writes the kept instances, runs every stage of the flow
with ``WORK_HOME=build/block`` and then reports the setup slack at ss, failing if it is negative.
It uses the committed LEF and Liberty and the GDS in ``build/gds``, so ``make`` must have run
first. ``NUM_CORES`` defaults to the machine's core count. Nothing in ``build/block`` is committed.
The final database and GDS are
``build/block/results/ihp-sg13g2/ub_readout/base/6_final.odb`` and ``6_final.gds``, which the
``[routed]`` table of ``signoff/ubrik.toml`` names.

Settings
--------

Every setting below differs from the platform's default, and each was needed. The reasons name the
failure that shows it, where we hit one.

.. list-table::
   :header-rows: 1
   :widths: 22 24 54

   * - Setting
     - Value
     - Reason
   * - ``ADDITIONAL_LEFS``, ``ADDITIONAL_GDS``
     - ``lef/*.lef``, ``build/gds/*.gds``
     - The library's abstracts for the flow, its layouts for the final GDS merge.
   * - ``ADDITIONAL_TYP_LIBS``, ``ADDITIONAL_SLOW_LIBS``
     - the committed tt and ss Liberty
     - The platform builds its Liberty lists from these and never reads ``ADDITIONAL_LIBS``, and
       synthesis stops on the ``ub_`` modules without them.
   * - ``DONT_USE_CELLS``
     - ``ub_*``
     - Synthesis and the resizer would otherwise use the spare gates as logic. The pattern covers
       every cell the library will get.
   * - ``DIE_AREA``, ``CORE_AREA``
     - 200 um square, core inset by 20 um
     - The platform's power ring needs a core of 100 um or more and about 20 um around it. A
       140 um core reached 71 % utilisation after tapcell, above the placement density, so the
       core is 160 um (56 % after tapcell).
   * - ``MAKE_TRACKS``
     - ``flow/tracks.tcl``
     - The cells meet the two-access-point bar only on the technology LEF's tracks. On the
       platform's tracks the same block took 65 s instead of 7 s for pin access and 150 s instead
       of 72 s for detailed routing (see Results).
   * - ``PRE_FLOORPLAN_TCL``
     - ``pre_floorplan.tcl``: the check of every master, then ``dont_touch`` on the kept instances
     - ``(* keep *)`` holds through synthesis, but the floorplan's ``eliminate_dead_logic`` removes
       instances that drive nothing. Without this hook it removed ``ub_decap_4``,
       ``ub_spare_nand2``, ``ub_spare_aoi21`` and ``ub_tielo``, and the check in
       ``post_floorplan.tcl`` stopped the flow naming those four.
   * - ``POST_FLOORPLAN_TCL``
     - ``post_floorplan.tcl``: the check of every master
     - Catches an instance lost in the floorplan stage, before placement.
   * - ``PRE_PDN_TCL``, ``POST_PDN_TCL``
     - clear and restore ``dont_touch`` around the power grid step
     - ``global_connect`` skips ``dont_touch`` instances with only a warning (ODB-0383), so their
       VDD and VSS stay open, and only LVS finds it. ``tests/test_block.py`` shows both.
   * - ``TAPCELL_TCL``, ``TAP_CELL_NAME``
     - ``cut_rows``, then ``tapcell`` with ``ub_tap_gr`` as tap and endcap, ``-distance 10``
     - The platform's ``tapcell.tcl`` only cuts rows, because the kit has no tap cell.
   * - ``FILL_CELLS``
     - ``ub_filltap_4 ub_filltap_2 ub_filltap_1``
     - No gap is left without guard taps. The kit's decaps break M1.b in the kit's DRC deck, so
       only fillers are listed.
   * - ``USE_FILL``
     - 0
     - No metal fill. ``routed`` does not judge density (see Results).
   * - ``PLACE_DENSITY``
     - 0.60
     - Spreads the logic for the router.
   * - ``TMPDIR`` (environment)
     - ``/tmp``
     - Yosys's ``abc`` hangs where TERM is unset or dumb and TMPDIR is long. ``make block`` sets
       it, and it ran to the end with TERM unset and a TMPDIR of 99 characters.

The hooks are sourced inside a procedure of the flow scripts, so variables that one hook leaves for
another (``pre_pdn.tcl`` for ``post_pdn.tcl``) must be global. Our first floorplan stopped on
``can't read "ub_root": no such variable`` until they were.

Results
-------

The figures below come from one run of ``make block NUM_CORES=4`` on the 8-core development
machine, with TERM unset, unless a row names another run. That run held the eight row cells of its
day. The list now holds thirteen (the NOR, the inverter, the eight-site decap, the tie-high cell
and the antenna cell were added later), each with its kept instance, and ``make check`` runs the
block, ``routed``, ``make block-access`` and ``make harden-block`` on every CI run with all of them.
The spare inputs are tied to ``ub_tielo`` and ``ub_tiehi`` in turn, and ``ub_antenna``'s A sits
on the tie-low net. The run took 2 minutes 20 seconds. A
second run after the last edit of the hook scripts' messages and comments wrote the same database
at every stage (the checksums in the flow's table) in 2 minutes 30 seconds.

==================================  =======================================================
Figure                              Value
==================================  =======================================================
cells after synthesis               687: 679 kit cells and the 8 kept instances
die, core                           200 by 200 um, core (20.16, 22.68) to (180.00, 177.66) um
rows                                41
``ub_tap_gr``                       427: 344 taps, 82 endcaps and the kept one
filltaps                            1,738: 1,066 ``ub_filltap_4``, 309 ``ub_filltap_2``,
                                    363 ``ub_filltap_1``, the kept ones included
instances after routing             2,927, with 758 kit cells
worst setup slack, tt               5.95 ns (the flow's ``6_finish.rpt``)
worst setup slack, ss               4.742 ns, on ``din`` to ``checksum[15]``
worst hold slack, ss                0.498 ns
==================================  =======================================================

Stage times, in seconds, from the flow's own table:

===========  ===========  =====  ===  =============  ======  =====  =====
Synthesis    Floorplan    Place  CTS  Global route   Route   Final  Total
===========  ===========  =====  ===  =============  ======  =====  =====
1            1            3      5    8              72      7      97
===========  ===========  =====  ===  =============  ======  =====  =====

Detailed routing ended at 0 violations after five iterations: 194, 69, 61, 4 and 0. Its pin
access took 7 s. A second run of the flow up to ``route`` with ``MAKE_TRACKS`` empty, so that the
platform's ``make_tracks.tcl`` was used, also ended at 0, through 375, 127, 82 and 0 violations,
but took 65 s for pin access, 69 s for global routing and 150 s for detailed routing.

``signoff run signoff/ubrik.toml --only routed -v`` on this block passed every item that judges
it: each of the eight row cells is used as now drawn, LVS matched 8,014 devices, and the kit's DRC
decks found no violation. The check took 68 s. The one failing item says that nothing fails under
the pending row ``ubrik:routed``, which must therefore leave ``signoff/pending``. In a copy of the
project without that row, ``routed`` passed 10 of 10 items. It notes that it checks neither
timing, antennas nor density.

HR_TAP on the routed GDS, from ``build/venv/bin/python -m ubrik.cli harden
build/block/results/ihp-sg13g2/ub_readout/base/6_final.gds --scope block``, and the same with
``--taps-from ub_tap_gr``:

=================================  ==========  ===========================  ==================
Guard taps counted                 Farthest    At (um)                      In
=================================  ==========  ===========================  ==================
every guard tap                    4.731 um    (92.865, 145.565)            ``sg13g2_mux4_1``
``ub_tap_gr``'s only               4.731 um    (131.265, 39.725)            ``sg13g2_mux4_1``
=================================  ==========  ===========================  ==================

The taps alone keep HR_TAP (10.00 um) with 5.27 um to spare, because the endcaps close every row.
The fillers do not lower the farthest distance, since it lies between two taps in a full stretch
of row. HR_NP and HR_GR passed as well (1.000 um in ``ub_spare_aoi21``, 0.190 um in
``ub_decap_4``).

Metal fill did not run (``USE_FILL = 0``). The flow's own ``make drc`` with the platform's
minimal deck reports 14 errors on the final GDS, all of them density and fill rules: the Metal1
to Metal5 density rules (``M1.j/k`` to ``M5.j/k``), their fill rules (``M1Fil.h/k`` to
``M5Fil.h/k``), ``TM1.c/d``, ``TM2.c/d``, ``AFil.g/g1`` and ``GFil.g``. The flow's ``make lvs``
fails as installed, and neither target is the sign-off.

Pin access
----------

``make block-access`` runs ``ubrik block-access`` on the final DEF, which the flow writes from the
same database as ``6_final.odb``. It counts the on-grid Via1 landings of every placed signal pin on
the block's own tracks, as ``ubrik access`` counts them on a LEF, and prints the miss list of pins
with fewer than two (``doc/pin_access.rst``). On this block it took 0.6 s and passed: all 8
``ub_`` signal pins have two or more landings and agree with their LEF's count, while 1,675 of the
2,556 kit pins are short of two (1,532 with one landing, 143 with none). Those are reported as
outside the library's reach. The router still reached every pin.

Hardening run time
------------------

The hardening check's time grows with the block, so we also time it on a block of the same design
about three times larger. ``ub_readout_large`` in ``flow/block/large/`` holds three ``ub_readout``
channels, each with its own ``din`` and its own 16 bits of ``data`` and ``frame_valid``, and the
channels share the clock, reset, ``enable``, ``clear`` and ``address``. The channels are read from
``ub_readout.v`` with ``UB_SPARES_ABOVE`` defined, which leaves out their kept instances, and the
top holds the one ``ub_spares`` instance, so the large block too has one kept instance of every row
cell. Its ``config.mk`` includes the block's own, so the hooks and settings are the same, and
changes only the design, the sources, the constraints and the floorplan. The die is 320 um square
with the core inset by 20 um, so the core of 280 um has about three times the area of the routed
block's 160 um.

.. code-block:: console

   $ make block-large NUM_CORES=6

``make block-large`` runs it into ``build/block_large`` the way ``make block`` runs the block, the
ss timing included. CI does not run it. The figures below come from one run on the 8-core
development machine, which other jobs shared. It took 3 minutes 40 seconds, 174 s of it in the
flow's stages (115 s of them in detailed routing).

==================================  =======================================================
Figure                              Value
==================================  =======================================================
cells after synthesis               2,155, with the 8 kept instances
rows                                73
``ub_tap_gr``                       1,234: 1,087 taps, 146 endcaps and the kept one
filltaps                            6,295: 4,158 ``ub_filltap_4``, 1,116 ``ub_filltap_2``,
                                    1,021 ``ub_filltap_1``, the kept ones included
instances after routing             9,665, with 2,132 kit cells
detailed routing violations         508, 128, 114 and 0
worst setup slack, ss               3.400 ns
worst hold slack, ss                0.448 ns
==================================  =======================================================

The large block passes the hardening check. HR_TAP is 4.722 um counting every guard tap, at
(246.440, 243.700) um, and 4.722 um counting ``ub_tap_gr``'s only, at (160.040, 293.060) um, both
in an ``sg13g2_dfrbpq_1``. HR_NP and HR_GR give the same figures as on the routed block.

The check ran three times on each block, alternating between the two because the machine's speed
drifts, on one core while the load average stood between 1.7 and 2.9:

.. code-block:: console

   $ time build/venv/bin/python -m ubrik.cli harden build/block_large/results/ihp-sg13g2/ub_readout_large/base/6_final.gds --scope block --taps-from ub_tap_gr
   $ time build/venv/bin/python -m ubrik.cli harden build/block/results/ihp-sg13g2/ub_readout/base/6_final.gds --scope block --taps-from ub_tap_gr

================  =========  ==========================  ========
Block             Instances  Runs (wall clock)           Median
================  =========  ==========================  ========
``ub_readout``    2,927      5.72, 6.36 and 6.89 s       6.36 s
large block       9,665      17.01, 16.97 and 19.40 s    17.01 s
================  =========  ==========================  ========

From the medians, the time grows as n^0.82 (log(17.01 / 6.36) / log(9,665 / 2,927)), and the three
pairs of runs give exponents from 0.82 to 0.91, so the growth is no faster than linear. An
earlier set of three alternating runs, while the load average stood between 3.5 and 5.7, gave
medians of 6.67 s and 16.28 s, or n^0.75.
