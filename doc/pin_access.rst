Pin access
==========

A router reaches a Metal1 pin through a Via1 from Metal2. We count an access point wherever a
Metal2 track crosses a Metal1 track and a Via1 centred on that crossing, with its Metal1
enclosure, lies wholly inside the pin's Metal1. The via is 0.19 um square (V1.a) and Metal1 must
enclose it by 0.01 um on two opposite sides (V1.c) and 0.05 um on the other two (V1.c1), so the
landing is a 0.21 by 0.29 um rectangle in either orientation. ``ubrik access`` makes this count
from a LEF, with the rule values read from the kit's rule table and the tracks read from the
technology LEF or from the flow platform's ``make_tracks.tcl``.

The pin pattern
---------------

Every signal pin of a ``ub_`` cell must hold at least two access points on the technology LEF's
tracks (Metal2 vertical at x = k * 0.48 um, Metal1 horizontal at y = k * 0.42 um).
``ubrik access`` enforces this bar. On those tracks it exits with 1 when a signal pin of a ``ub_``
macro falls short, and its last line names every such pin with its count. A short pin of any other
macro, such as a kit cell, is listed as ``reported`` and never fails the command, and neither does
any pin on the platform's tracks. ``make access`` runs it on the
committed LEFs as part of ``make check``.

The logic builder gets there in one of three ways:

* an input pin is a bar centred on a Metal2 track across two Metal1 tracks, 0.21 um wide and
  0.71 um tall, holding the gate's poly contact (widened where the contact sits right over a gate
  that is a little off the track), or a bar along one Metal1 track across two Metal2 tracks;
* an output gets access from its own wiring where a trunk lies on a Metal1 track at via width,
  or where a strap 0.21 um wide is centred on a Metal2 track;
* otherwise the builder adds a bar on a Metal2 track across two Metal1 tracks, touching the net.

The search shifts the whole column block so that an output slot or the input gates fall on
tracks, and it tries the other orientations of each diffusion run, because these move the
contacts. When no layout gives every pin two points up to three sites past the narrowest
placement, the builder stops with a named error; it never draws a short pin. The guard taps at
both cell edges carry Metal1 straps, so the Metal2 tracks at x = 0.48 um and one pitch in from the
right edge are out of reach, and a six-site cell has three usable tracks (0.96, 1.44 and 1.92 um).

On the kit's tracks the count is the same at every placement, because the site is one Metal2
pitch and the row nine Metal1 pitches, so one count per pin serves every block that keeps those
tracks. The library ships them as ``flow/tracks.tcl`` for OpenROAD.

Results
-------

Counts from ``make access`` (``ubrik access lef/*.lef`` on both track sets) on the commit that
adds ``ub_tiehi`` and ``ub_antenna``, and from ``ubrik access`` on the kit's ``sg13g2_stdcell.lef`` with ``--cell``
for each kit cell. The platform columns give the least and the most over one period of both grids
(7 site offsets and 8 rows, N and FN in even rows, FS and S in odd rows).

==================  ====  ===========  ===============  ===============
Cell                Pin   Kit tracks   Platform least   Platform most
==================  ====  ===========  ===============  ===============
``ub_spare_nand2``  A     2            0                1
``ub_spare_nand2``  B     2            0                1
``ub_spare_nand2``  Y     3            0                2
``ub_spare_aoi21``  A1    2            0                1
``ub_spare_aoi21``  A2    2            0                1
``ub_spare_aoi21``  B1    2            0                1
``ub_spare_aoi21``  Y     3            0                1
``ub_tielo``        L_LO  2            0                1
``ub_tiehi``        L_HI  2            0                1
``ub_spare_nor2``   A     2            0                1
``ub_spare_nor2``   B     2            0                1
``ub_spare_nor2``   Y     4            0                4
``ub_spare_inv_2``  A     2            0                1
``ub_spare_inv_2``  Y     8            0                7
``ub_antenna``      A     2            0                2
``sg13g2_nand2_1``  A     1            0                1
``sg13g2_nand2_1``  B     1            0                1
``sg13g2_nand2_1``  Y     5            0                4
``sg13g2_nor2_1``   A     1            0                1
``sg13g2_nor2_1``   B     1            0                1
``sg13g2_nor2_1``   Y     2            0                3
``sg13g2_a21oi_1``  A1    1            0                1
``sg13g2_a21oi_1``  A2    1            0                1
``sg13g2_a21oi_1``  B1    1            0                1
``sg13g2_a21oi_1``  Y     2            0                2
``sg13g2_inv_2``    A     1            0                1
``sg13g2_inv_2``    Y     1            0                3
``sg13g2_tielo``    L_LO  1            0                2
``sg13g2_tiehi``    L_HI  1            0                1
==================  ====  ===========  ===============  ===============

``ub_tap_gr``, the filltaps and both decaps have no signal pins.

The platform's tracks
---------------------

The flow platform's ``make_tracks.tcl`` lays Metal1 at a 0.48 um pitch and Metal2 at 0.42 um,
the other way round from the technology LEF. Metal2 then no longer repeats with the site, and
Metal1 no longer repeats with the row, so the count moves with the placement. Every pin of every
kit cell above falls to 0 at some placement, and so do ours. A vertical input bar 0.21 um wide
takes a via only where a Metal2 track runs along its centre, which happens at one site offset in
seven, and its 0.71 um height holds at most one Metal1 track at a 0.48 um pitch. The platform
figure is therefore informational, and ``ubrik access --tracks platform`` exits with 0 whatever it
counts. The bar of two applies on the technology LEF's tracks, which the block and users' flows
take from ``flow/tracks.tcl``.

The block's count
-----------------

A cell's count from its LEF holds in a block only if the block keeps the kit's tracks and places
the cell on the site grid. ``ubrik block-access`` checks this on the routed block. It reads the
flow's ``6_final.def``, takes the Metal2 and Metal1 tracks from the DEF's ``TRACKS`` patterns,
and counts every signal pin of every placed instance with the definition above, after moving the
master's pin shapes to the instance's placement and orientation. A landing is counted only between
the first and the last track of a pattern. Masters named ``ub_`` come from ``lef/<cell>.lef`` and
the rest from the kit's cell LEF. For every ``ub_`` pin the block's count is set beside the count
of ``ubrik access`` on the cell's own LEF, on the technology LEF's tracks.

.. code-block:: sh

   ubrik block-access build/block/results/ihp-sg13g2/ub_readout/base/6_final.def

The command reads the DEF rather than the ``.odb`` database because the package imports nothing
outside the standard library but ``klayout.db``, and only OpenROAD reads an ``.odb``. The flow's
final stage writes the DEF from the same database in the same step, and a DEF is text, so the
tests are small hand-counted DEFs that need no OpenROAD. One test still has OpenROAD write a DEF
of both rows to keep the reader honest about the writer's format.

==============================================  ===========================
Finding                                         Verdict
==============================================  ===========================
``ub_`` pin with 2 or more, equal to its LEF    pass
``ub_`` pin with fewer than 2                   fail
``ub_`` pin that differs from its LEF count     fail
kit pin with fewer than 2                       listed, outside the library
==============================================  ===========================

The command also fails, with the file and line, on a DEF it can't read or that ends before
``END DESIGN``, on a ``COMPONENTS`` count that doesn't match its entries, on a missing Metal2
``X`` or Metal1 ``Y`` track pattern or a second one, on an unplaced instance, on one turned by 90
degrees (``E``, ``W``, ``FE``, ``FW``), and on a master that no LEF holds. Power and ground pins
are not counted.

A disagreement on a pin that still has two landings fails as well. On the kit's tracks every
on-grid placement gives the LEF count, so a different count means an instance off the site grid,
a row off the Metal1 grid, or tracks that are not the kit's, and the next cell may not be as lucky.
The miss list names every short pin with its instance, and the closing line names the first ten
failures.

On the routed read-out channel (the first ``make block`` run on 1af43ab with the block's files
added) the command took 0.9 s for 2,927 placed instances, 761 of them with signal pins.

======================================  =====
Signal pins                             Count
======================================  =====
``ub_`` pins, all agreeing, least 2     8
kit pins                                2,556
kit pins with 1 landing                 1,532
kit pins with none                      143
======================================  =====

The eight ``ub_`` pins are those of ``ub_spare_nand2`` (N row), ``ub_spare_aoi21`` (FS row) and
``ub_tielo``. The kit's short pins belong to 101 of the 133 pins of the kit cells that synthesis
used. Every instance of a kit master has the same count, as the tracks predict. Detailed routing
in the same run ended at 0 violations and reported no pin without an access point, so the router
reaches the 143 pins with no landing away from the track crossings.
