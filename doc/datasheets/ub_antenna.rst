ub_antenna
==========

Antenna diode, four sites wide (1.92 by 3.78 um, LEF class ``CORE ANTENNACELL``). An N+ diode
(``dantenna``) of 0.52 by 0.55 um runs from the pin A to the substrate, and a ring of substrate
tap surrounds it. The router places the cell on a net whose gates collect too much charge during
processing, and the diode's diffusion area lets that charge leave through the substrate. In
operation the diode is reverse biased and only adds its leakage and capacitance to the net.

The ring is made of the VSS tie strip, a guard tap 0.30 um wide at each side edge (x = 0.19 to
0.49 um and 1.43 to 1.73 um, y = 0.15 to 1.42 um) and a bar of the same width across the top of
the substrate (y = 1.12 to 1.42 um). Both guard taps are contacted every 0.34 um and strapped to
VSS in Metal1. The top bar carries no contact, so that A's Metal1 can cross it, and it is tied
through the guard taps' silicided Activ. The NWell holds no device, but it gets a well guard tap
at each edge as well, so that the cell serves the rows around it like any other guard-tapped cell.

The diode sits at x = 0.70 to 1.22 um and y = 0.36 to 0.91 um, Act.b inside the ring's Activ and
pSD.d away from the ring's pSD. It has one contact, with 0.05 um of Metal1 around it (M1.c1).
Pin A is a Metal1 bar from (0.83, 0.505) to (1.09, 1.405) um, which holds the Metal2 track at
x = 0.96 um and the Metal1 tracks at y = 0.84 and 1.26 um of the technology LEF, so it has two
access points.

=====  =========  =============================================================
Pin    Direction  Use
=====  =========  =============================================================
A      input      signal, cathode of the diode, ``ANTENNADIFFAREA 0.2860``
VDD    inout      power, Metal1 rail (ties the NWell only)
VSS    inout      ground, Metal1 rail, anode of the diode through the substrate
=====  =========  =============================================================

The Verilog model is a module with A as an input and no logic behind it, and VDD and VSS as
``supply1`` and ``supply0``.

Width
-----

Three sites are too narrow for two reasons. Between the guard taps, which take the first 0.49 um
of each side, and Act.b beyond them, the diode would have 1.44 - 2 * 0.70 = 0.04 um of width,
under the 0.30 um that a contacted diffusion needs. The pin's Metal1 must also keep M1.b from the
guard taps' straps, which leaves x = 0.60 to 0.84 um, and no Via1 landing (0.21 um wide, centred
on a Metal2 track at a multiple of 0.48 um) fits there. At four sites both fit, with the pin on
the middle track at x = 0.96 um.

The top bar of the ring costs diode height. Without it the diode could reach up to the guard taps'
top and be 1.06 um tall. We keep the bar because the NWell lies directly above the diode, and the
bar puts a substrate tap between the two. The 0.286 um^2 that remain are well above the 0.16 um^2
where the technology LEF's diffusion ratios step up, on every metal layer
(ANTENNACUMDIFFAREARATIO from 200 to 3200) and every via layer (ANTENNADIFFAREARATIO from 20 to 80).

Why only the N diode
--------------------

The kit's ``sg13g2_antennanp`` adds a P+ diode (``dpantenna``) from A to the NWell. We draw only
the N diode, for these reasons:

* The antenna rules credit any diffusion on the net, N+ or P+, so one diode gives the router all
  the protection that it counts.
* A P+ diode on A in the NWell, beside an N+ diode on A in the substrate, would put both emitters
  of the parasitic PNPN path (P+, NWell, substrate, N+) on one signal net inside one cell. With the
  N diode alone, A's only junction is to the substrate, inside a ring of substrate taps.
* A second diode would need its own guard taps in the NWell and its own Via1 landings on A, which
  would make the cell wider for no gain in the router's figures.

DC bench
--------

The ``antenna`` bench (``benches/antenna.sp``) runs two copies of the extracted cell. In one, A is
held at VDD and the bench prints the reverse current into A. In the other, 1 uA is drawn out of A,
and the bench prints how far A falls below VSS. The same deck on the kit's extracted
``sg13g2_antennanp`` gives the reference figures. The table comes from
``signoff sim signoff/ubrik.toml antenna`` on both extracted cells of the commit that adds the cell.

===================  ======  ==========  ==========  ===================
Figure               Corner  ub_antenna  antennanp   Row
===================  ======  ==========  ==========  ===================
Reverse current      tt      88.57 pA    88.57 pA    at most 700 pA
Reverse current      ss      680.2 pA    680.3 pA    at most 700 pA
Forward drop, 1 uA   tt      905.2 mV    881.5 mV    at most 925 mV
Forward drop, 1 uA   ss      773.2 mV    744.4 mV    at most 925 mV
===================  ======  ==========  ==========  ===================

The kit's model of the diode is fitted to reverse bias, and most of its reverse current comes from
the terms for the corners, so our smaller diode leaks as much as the kit's. The forward drop is
mostly the model's series resistance, which grows as the area shrinks. The forward row allows the
kit cell's figure at tt plus 5 %. A missing diode fails the forward row, and a short or a diode
turned round fails the reverse row.

Liberty
-------

The Liberty entry has the cell's area, its leakage in both states of A, and A's capacitance. The
kit's ``dantenna`` model stalls ngspice's transient analysis, so the characteriser takes A's
capacitance from an AC analysis at 1 MHz with A biased at 0, VDD/2 and VDD, and averages the three
by Simpson's rule, which gives the charge of a full swing. The leakage with A high is the diode's
reverse current times VDD. The table comes from ``ubrik characterise`` at tt and ss as ``make lib``
runs it on the commit that adds the cell.

======  ================  ====================
Corner  A capacitance     Leakage with A high
======  ================  ====================
tt      0.495 fF          106.3 pW
ss      0.666 fF          734.6 pW
======  ================  ====================

The kit's ``sg13g2_antennanp`` lists 1.08 fF at tt for its two diodes.

LVS
---

``signoff`` matches the diode's polarity and area, but not its perimeter, and it does not judge the
ties. ``make kitlvs`` therefore runs the kit's KLayout deck on the cell against
``cells/ub_antenna/ub_antenna_ties.cdl``, which holds the diode with its area and perimeter, the
substrate ring as a ``ptap1`` and the well ties as an ``ntap1``. As for ``ub_tap_gr``, the ring
carries a ``sub!`` text on the VSS strip and the NWell a ``well`` text. The deck compares A and P of
the diode within 1 %, and a perimeter of 2.2 um instead of 2.14 um fails in
``tests/test_antenna.py``. The deck prints:

.. code-block:: text

   dantenna: 1 in the layout, A 0.286 um2, P 2.14 um
   ntap1: 1 in the layout, A 1.56 um2, P 11 um
   ptap1: 1 in the layout, A 1.62 um2, P 10.8 um
   kitlvs: ub_antenna matches
