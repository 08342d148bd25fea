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
adds ``ub_tielo`` and ``ub_spare_aoi21``, and from ``ubrik access`` on the kit's ``sg13g2_stdcell.lef`` with ``--cell``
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
``ub_tielo``        L_LO  2            0                2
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

``ub_tap_gr`` and ``ub_decap_4`` have no signal pins.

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
