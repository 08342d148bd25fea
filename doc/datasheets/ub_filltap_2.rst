ub_filltap_2
============

Two-site filler with guard taps (0.96 by 3.78 um, LEF class ``CORE SPACER``). It is drawn exactly
as ub_tap_gr, with the same shapes on every layer, and differs from it only in its name and LEF
class. ub_tap_gr is placed as the row's tap, while this cell is a filler, so every gap of two
sites that is filled with it gains a guard tap of each well.

The substrate tie runs under VSS, and a guard tap of 0.58 by 1.27 um rises from it to the top of
the nMOS band (y = 0.15 to 1.42 um). The well tie runs under VDD, and its guard tap of 0.58 by
1.64 um reaches down to the bottom of the pMOS band (y = 1.99 to 3.63 um). Both guard taps keep
0.19 um from the side edges, are contacted every 0.34 um in one column at the middle of the cell,
and are strapped to their rails on Metal1.

=====  =========  ======================
Pin    Direction  Use
=====  =========  ======================
VDD    inout      power, Metal1 rail
VSS    inout      ground, Metal1 rail
=====  =========  ======================

The Verilog model is an empty module with VDD as ``supply1`` and VSS as ``supply0``, as for
ub_tap_gr.

Guard taps
----------

Both guard taps meet the guard-tap definition of the hardening rules (at least 0.30 um wide,
reaching at least 1.00 um from the rail strip, contacts at most 0.48 um apart):

.. code-block:: text

   $ ubrik harden build/gds/ub_filltap_2.gds
   HR_TAP  pass  no transistor, and the 2 guard taps of ub_filltap_2 (CORE SPACER) meet the guard-tap definition: ptap at (0.480, 0.785), ntap at (0.480, 2.810)

The hardening check of the routed block also runs once counting only ub_tap_gr's guard taps for
HR_TAP (Design review, second reading, R1), so the filltaps add margin to the tap grid but never
replace it.

Ties and the kit's LVS
----------------------

The ties are drawn and labelled as in ub_tap_gr: the substrate tie is Magic's ``ptap`` under the
Substrate marker (40/0) with a ``sub!`` text, and the well tie is ``nsd`` in an NWell with a
``well`` text. The substrate tie with its guard tap is 1.0246 um^2 of Activ
(0.96 x 0.30 + 0.58 x 1.27), and the well tie 1.2392 um^2 (0.96 x 0.30 + 0.58 x 1.64).
``make kitlvs`` runs the kit's KLayout LVS deck on the cell (``ubrik kitlvs``) against
``cells/ub_filltap_2/ub_filltap_2_ties.cdl``, which holds a ``ptap1`` and an ``ntap1`` with those
drawn areas, in the same way as for ub_tap_gr. The deck extracts both ties and the cell
matches.

Liberty and DC bench
--------------------

==============================  ======  ======
Figure                          tt      ss
==============================  ======  ======
Liberty area (um^2)             3.6288  3.6288
Liberty leakage power (pW)      0       0
Current from VDD to VSS (nA)    0       0
==============================  ======  ======

The Liberty figures come from ``ubrik characterise --corner tt`` and ``ubrik liberty --corner tt``
(and the same at ss), as ``make lib`` runs them on the netlist of
``signoff extract signoff/ubrik.toml ub_filltap_2``. That netlist holds a 155 aF capacitor between
the rails and nothing else, because Magic's extraction keeps no well diode.

The ``filltap_2`` bench (``benches/filltap_2.sp``) is the tap's bench for this cell. It holds the
extracted cell between the corner's supply and ground and prints the current from VDD to VSS. The
current in the table is that deck run in ngspice with the kit's models on the extracted netlist,
at 1.20 V and 25 C (tt) and 1.08 V and 125 C (ss). Its spec row ``filltap_2_rail_current``
allows 1 nA at every corner, so a short between the rails or between the wells fails the row.

The sizes on this page are read from the GDS as boxes by layer, with KLayout's Python module.
The same listing of ``build/gds/ub_tap_gr.gds`` is identical line for line:

.. code-block:: text

   build/venv/bin/python -c "import klayout.db as db; l = db.Layout(); l.read('build/gds/ub_filltap_2.gds'); c = l.top_cell(); [print(l.get_info(i), s.dbbox()) for i in l.layer_indexes() for s in c.shapes(i).each() if not s.is_text()]"
