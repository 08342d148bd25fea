ub_tap_gr
=========

Well and substrate tap, two sites wide (0.96 by 3.78 um), placed between the kit's cells so that
every transistor has a guard tap of its own well within HR_TAP. The substrate tie runs under VSS
as the kit's cells have it, and a guard tap of 0.58 um by 1.27 um rises from it to the top of the
nMOS band. The well tie runs under VDD, and its guard tap of 0.58 by 1.64 um reaches down to the
bottom of the pMOS band. Each guard tap is contacted every 0.34 um and strapped to its rail on
Metal1.

=====  =========  ======================
Pin    Direction  Use
=====  =========  ======================
VDD    inout      power, Metal1 rail
VSS    inout      ground, Metal1 rail
=====  =========  ======================

Ties and the kit's LVS
----------------------

The substrate tie is painted as Magic's ``ptap``, which writes the Substrate marker (40/0), and
it carries a ``sub!`` text on TEXT (63/0). The NWell carries a ``well`` text. With those, the kit's
KLayout LVS deck extracts the ties as a ``ptap1`` and an ``ntap1``, which it does for no kit cell.
The well tie is painted as ``nsd`` because Magic's ``ntap`` type would add nBuLay under the NWell.

``signoff`` does not judge a tap's ties in its own cell, so ``make kitlvs`` runs the kit's deck
(``ubrik kitlvs``) on the tap against ``cells/ub_tap_gr/ub_tap_gr_ties.cdl``, which holds both ties
with their drawn areas. The deck compares A and P to about one part in a million (a ptap1 with A
1.024602 instead of 1.0246 um^2 fails in ``tests/test_kitlvs.py``), so a tie drawn smaller or
larger fails as well as an open one. On the commit that added this page, ``make kitlvs`` prints:

.. code-block:: text

   ntap1: 1 in the layout, A 1.2392 um2, P 5.8 um
   ptap1: 1 in the layout, A 1.0246 um2, P 5.06 um
   kitlvs: ub_tap_gr matches

The deck exits 0 even when the netlists differ, so ``ubrik kitlvs`` takes the verdict from the
deck's log and lists the mismatches from its lvsdb. A missing deck, log line or lvsdb is an error.
The ``[[fault]]`` ``tap_gr_ptap_contacts`` draws the tap with no contact on its ptap. The ``ptap1``
is still extracted but no longer reaches VSS, and the run ends with
``kitlvs: ub_tap_gr does not match: pin VSS missing from the layout``.

DC bench
--------

The ``tap`` bench (``benches/tap_gr.sp``) holds the extracted tap between the corner's supply and
ground and prints the current from VDD to VSS. Its spec row ``tap_rail_current`` allows 1 nA at tt
and ss. Magic's extraction keeps no well diode, so a clean tap draws no current at all (0 nA at
both corners in ``signoff run``), and a
short between the rails or between the wells shows as a resistor or a merged net that fails the
row or the run.
