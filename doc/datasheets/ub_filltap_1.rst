ub_filltap_1
============

One-site filler (0.48 by 3.78 um, LEF class ``CORE SPACER``) for a gap of one site between any two
cells of a row. It ties both wells through its rail strips and holds no guard tap. The substrate
tie is the Activ strip under VSS and the well tie is the strip under VDD, each 0.48 by 0.30 um
with one contact to its Metal1 rail. Over the pMOS band the cell is covered with pSD, so that a kit
cell can sit on either side of it.

=====  =========  ======================
Pin    Direction  Use
=====  =========  ======================
VDD    inout      power, Metal1 rail
VSS    inout      ground, Metal1 rail
=====  =========  ======================

The Verilog model is an empty module with VDD as ``supply1`` and VSS as ``supply0``, as for
ub_tap_gr.

Why it holds no guard tap
-------------------------

The kit's cells run pSD up to 0.16 um past their side edges, so no Activ of a ``ub_`` cell is
drawn within 0.19 um of a side edge (row template, edge keep-out; Design review, first reading,
finding 3). In one site of 0.48 um that leaves 0.10 um between the two keep-outs, while a guard
tap must be at least 0.30 um wide (hardening rules, ``guard_tap``). The rail strips are ties but
not guard taps, so the cell counts for nothing in HR_TAP:

.. code-block:: text

   $ ubrik harden build/gds/ub_filltap_1.gds
   HR_TAP  n/a   no transistor (0 guard taps)

A row gets its guard taps from ub_tap_gr, ub_filltap_2 and ub_filltap_4. This cell is meant for
the gaps that are one site wide, where none of those fits.

pSD across the gap
------------------

Two kit cells one site apart would leave 0.48 - 2 x 0.16 = 0.16 um between their pSD edges, less
than the kit's pSD spacing of 0.31 um (pSD.b). The cell therefore carries a pSD rectangle from
y = 1.76 to 3.60 um that runs 0.03 um past both side edges (pSD.c1), as the substrate strip's pSD
does. It starts 0.30 um (pSD.i) below the bottom of the pMOS band, where a pMOS's own pSD would
start, and stops 0.03 um (pSD.d1) below the well strip. The substrate strip has its own pSD from
y = -0.18 to 0.18 um.

Magic has no type for pSD on its own, so the cell's script carries the rectangle as a
``# gds pSD`` line, and ``ubrik magic`` adds it to the GDS that Magic wrote. The LEF is written
from that GDS, and ``rebuilt`` compares the committed script and LEF with the same build.

Ties and the kit's LVS
----------------------

The substrate strip is painted as Magic's ``ptap``, which writes the Substrate marker (40/0) over
it, and carries a ``sub!`` text on TEXT (63/0) at its centre. The well strip is painted as ``nsd``
and carries a ``well`` text. Each tie is 0.144 um^2 of Activ. ``make kitlvs`` runs the kit's
KLayout LVS deck on the cell (``ubrik kitlvs``) against
``cells/ub_filltap_1/ub_filltap_1_ties.cdl``, which holds a ``ptap1`` and an ``ntap1`` with those
drawn areas, in the same way as for ub_tap_gr. The deck extracts both ties and the cell
matches. The ``[[fault]]`` ``filltap_1_ptap_contacts`` removes this cell's ptap contacts, and
``make kitlvs`` must then fail on it.

Liberty and DC bench
--------------------

==============================  ======  ======
Figure                          tt      ss
==============================  ======  ======
Liberty area (um^2)             1.8144  1.8144
Liberty leakage power (pW)      0       0
Current from VDD to VSS (nA)    0       0
==============================  ======  ======

The Liberty figures come from ``ubrik characterise --corner tt`` and ``ubrik liberty --corner tt``
(and the same at ss), as ``make lib`` runs them on the netlist of
``signoff extract signoff/ubrik.toml ub_filltap_1``. That netlist holds a 60 aF capacitor between
the rails and nothing else, because Magic's extraction keeps no well diode.

The ``filltap_1`` bench (``benches/filltap_1.sp``) is the tap's bench for this cell. It holds the
extracted cell between the corner's supply and ground and prints the current from VDD to VSS. The
current in the table is that deck run in ngspice with the kit's models on the extracted netlist,
at 1.20 V and 25 C (tt) and 1.08 V and 125 C (ss). Its spec row ``filltap_1_rail_current``
allows 1 nA at every corner, so a short between the rails or between the wells fails the row.

The sizes on this page are read from the GDS as boxes by layer, with KLayout's Python module:

.. code-block:: text

   build/venv/bin/python -c "import klayout.db as db; l = db.Layout(); l.read('build/gds/ub_filltap_1.gds'); c = l.top_cell(); [print(l.get_info(i), s.dbbox()) for i in l.layer_indexes() for s in c.shapes(i).each() if not s.is_text()]"
