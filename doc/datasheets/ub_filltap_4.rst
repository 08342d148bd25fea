ub_filltap_4
============

Four-site filler with guard taps (1.92 by 3.78 um, LEF class ``CORE SPACER``). It is drawn as
ub_tap_gr is, but each guard tap spans the whole width between the 0.19 um edge keep-outs and
holds two contact columns instead of one.

The substrate tie runs under VSS, and a guard tap of 1.54 by 1.27 um rises from it to the top of
the nMOS band (y = 0.15 to 1.42 um). The well tie runs under VDD, and its guard tap of 1.54 by
1.64 um reaches down to the bottom of the pMOS band (y = 1.99 to 3.63 um). The contact columns are
centred at x = 0.575 and 1.345 um, with contacts every 0.34 um (three in the substrate guard tap
and four in the well guard tap of each column), and each column is strapped to its rail by a
0.16 um Metal1 strap. Each rail strip has one contact per site.

=====  =========  ======================
Pin    Direction  Use
=====  =========  ======================
VDD    inout      power, Metal1 rail
VSS    inout      ground, Metal1 rail
=====  =========  ======================

The Verilog model is an empty module with VDD as ``supply1`` and VSS as ``supply0``, as for
ub_tap_gr.

Guard taps across the width
---------------------------

Four sites leave room either for guard taps at both side edges or for one wider guard tap with
more contacts. We draw one guard tap of each well across the whole device width, with two contact
columns, which gives both. HR_TAP measures from a transistor to the nearest point of a guard tap,
and a guard tap from x = 0.19 to 1.73 um comes as close to the cells on both sides as two edge
taps would, while the tie between the edges adds contacts instead of leaving a gap. In a row whose
gaps are filled with ub_filltap_4, every kit transistor next to such a gap therefore has a guard
tap of its own well 0.19 um past its cell's side edge, on either side. The farthest distance in
the row is then set by the kit cells between two gaps, and ``ubrik harden --scope block``
measures it on the placed row.

Both guard taps meet the guard-tap definition of the hardening rules (at least 0.30 um wide,
reaching at least 1.00 um from the rail strip, contacts at most 0.48 um apart):

.. code-block:: text

   $ ubrik harden build/gds/ub_filltap_4.gds
   HR_TAP  pass  no transistor, and the 2 guard taps of ub_filltap_4 (CORE SPACER) meet the guard-tap definition: ptap at (0.960, 0.785), ntap at (0.960, 2.810)

The hardening check of the routed block also runs once counting only ub_tap_gr's guard taps for
HR_TAP (Design review, second reading, R1), so the filltaps add margin to the tap grid but never
replace it.

Ties and the kit's LVS
----------------------

The ties are drawn and labelled as in ub_tap_gr: the substrate tie is Magic's ``ptap`` under the
Substrate marker (40/0) with a ``sub!`` text, and the well tie is ``nsd`` in an NWell with a
``well`` text. The substrate tie with its guard tap is 2.5318 um^2 of Activ
(1.92 x 0.30 + 1.54 x 1.27), and the well tie 3.1016 um^2 (1.92 x 0.30 + 1.54 x 1.64).
``make kitlvs`` runs the kit's KLayout LVS deck on the cell (``ubrik kitlvs``) against
``cells/ub_filltap_4/ub_filltap_4_ties.cdl``, which holds a ``ptap1`` and an ``ntap1`` with those
drawn areas, in the same way as for ub_tap_gr. The deck extracts both ties and the cell
matches.

Liberty and DC bench
--------------------

==============================  ======  ======
Figure                          tt      ss
==============================  ======  ======
Liberty area (um^2)             7.2576  7.2576
Liberty leakage power (pW)      0       0
Current from VDD to VSS (nA)    0       0
==============================  ======  ======

The Liberty figures come from ``ubrik characterise --corner tt`` and ``ubrik liberty --corner tt``
(and the same at ss), as ``make lib`` runs them on the netlist of
``signoff extract signoff/ubrik.toml ub_filltap_4``. That netlist holds a 163 aF capacitor between
the rails and nothing else, because Magic's extraction keeps no well diode.

The ``filltap_4`` bench (``benches/filltap_4.sp``) is the tap's bench for this cell. It holds the
extracted cell between the corner's supply and ground and prints the current from VDD to VSS. The
current in the table is that deck run in ngspice with the kit's models on the extracted netlist,
at 1.20 V and 25 C (tt) and 1.08 V and 125 C (ss). Its spec row ``filltap_4_rail_current``
allows 1 nA at every corner, so a short between the rails or between the wells fails the row.

The sizes on this page are read from the GDS as boxes by layer, with KLayout's Python module:

.. code-block:: text

   build/venv/bin/python -c "import klayout.db as db; l = db.Layout(); l.read('build/gds/ub_filltap_4.gds'); c = l.top_cell(); [print(l.get_info(i), s.dbbox()) for i in l.layer_indexes() for s in c.shapes(i).each() if not s.is_text()]"
