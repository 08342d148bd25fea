Characterisation
================

The timing and power models of our cells come from ngspice runs on the very netlist that the
sign-off simulates: ``signoff extract signoff/ubrik.toml`` writes ``build/extracted/<cell>.spice``
from the layout, and ``ubrik characterise --corner tt|ss`` simulates it with the kit's PSP models
(the corner's section of ``cornerMOSlv.lib``, the OSDI module loaded by every deck itself). ``make``
runs the extraction, both corners, ``ubrik liberty`` and ``ubrik verilog`` on every build, and
``make views`` copies the results to ``lib/`` and ``verilog/``.

How a cell is measured
----------------------

The tables are 7 by 7 on the kit's own index values (input slew 0.0186 to 2.5074 ns, load 0.001
to 0.3 pF), read from the kit's Liberty. The input is a straight ramp whose 20 to 80 % time is
the index slew. Delay runs from 50 % of the input to 50 % of the output, and the output slew from
20 to 80 %, the thresholds the kit's Liberty states. One ngspice run covers one arc, one side
state and one slew, with one copy of the cell per load, each on its own supply. The time step is
at most 5 ps and at most a twentieth of the input's 20 to 80 % time. An arc's entry is the
slowest over the side states in which the output follows the input. The function of each output
comes from a switch-level evaluation of the transistors, and the DC run checks it.

Per cell the characteriser also gives the input capacitance (charge over swing on both edges),
the leakage in every input state (all sources, inputs included) and the internal energy of each
edge: the energy drawn from VDD over the window after the edge, less the leakage over that window
and, when the output rises, less the load's C V^2. A tie cell has a constant function and no arc,
and the tap and the decap get area and leakage only.

The Verilog models take their ``specify`` delays from the tt Liberty at one index point, input
slew 0.0966 ns and load 0.0234 pF (``SPECIFY_SLEW`` and ``SPECIFY_LOAD`` in ``ubrik/verilog.py``).
Their ports come from the cell's CDL and their function from the Liberty. Before it writes any
model, ``ubrik verilog`` evaluates each Liberty function in every input state and compares it
with the switch-level function of the CDL's transistors, so a Liberty whose NAND reads ``A&B``
stops with the cell, the pin and the first state where the two differ.

Results beside the kit
----------------------

Each of our logic cells is compared with the kit's nearest cell, and both are measured by the same
runs. ``signoff/kit.toml`` lists the kit's cells with the kit's CDL, GDS and LEF, and serves
``signoff extract`` only. ``signoff extract signoff/kit.toml --to build/extracted_kit`` extracts
them from the kit's GDS, ``ubrik characterise --kit signoff/kit.toml`` runs the decks described
above on those netlists into ``build/char_kit``, and ``ubrik compare`` prints our cell, the kit's
cell from our runs and the kit's own Liberty side by side. ``make compare`` does all of it at both
corners.

==================  ==================
Our cell            Kit's nearest cell
==================  ==================
``ub_spare_nand2``  ``sg13g2_nand2_1``
``ub_spare_aoi21``  ``sg13g2_a21oi_1``
``ub_tielo``        ``sg13g2_tielo``
``ub_spare_nor2``   ``sg13g2_nor2_1``
``ub_spare_inv_2``  ``sg13g2_inv_2``
==================  ==================

A pair is compared once our cell is in the cell list and has been characterised, so the NOR and
the inverter show up in ``make compare`` as soon as ``make`` has built them. Until then the
command says that they are left out.

We compare against the kit's cells in our own runs, not against the kit's Liberty, because that
Liberty was not made by our bench and differs from it. In the tables below it lies up to 16 %
above the kit's own extracted cell (the fall slew of ``sg13g2_a21oi_1`` B1 at tt, whose fall delay
is 12 to 15 % above), and its input capacitance up to 15 % below (``sg13g2_nand2_1`` A and
``sg13g2_a21oi_1`` B1). Our Liberty holds our runs unchanged, so a comparison of our Liberty with
the kit's would make our cells look faster than they are.

The figures are taken at input slew 0.0966 ns and load 0.0234 pF, the point the Verilog models use.
Delays and slews are in ps, C in (the arc's input) in fF and leakage (the cell's mean over its
input states) in pW. Each arc has three rows: our cell, the kit's cell in our runs, and the kit's
Liberty, from its arc without a ``when`` condition. The kit's ``sg13g2_inv_2`` is tabled on loads
twice those of the other cells, so its Liberty row is read between the two loads around 0.0234 pF,
linearly, as a timing tool reads it. The tie cells have leakage only. Our rows are those of the
committed ``lib/`` files, and the kit's rows come from the run of ``make compare`` given under Run
time.

tt (1.20 V, 25 C):

============================  =======  ==========  ==========  =========  =========  ====  =======
Cell                          Arc      Delay rise  Delay fall  Slew rise  Slew fall  C in  Leakage
============================  =======  ==========  ==========  =========  =========  ====  =======
``ub_spare_nand2``            A to Y   117.6       157.3       104.0      149.0      3.16  71.7
``sg13g2_nand2_1``, own runs  A to Y   118.3       151.3       104.6      140.9      3.31  73.7
``sg13g2_nand2_1``, Liberty   A to Y   129.5       165.6       111.8      146.4      2.89  81.2
``ub_spare_nand2``            B to Y   120.3       159.6       106.8      149.0      3.10  71.7
``sg13g2_nand2_1``, own runs  B to Y   120.9       153.0       107.5      141.0      3.14  73.7
``sg13g2_nand2_1``, Liberty   B to Y   133.5       165.1       115.4      143.8      2.98  81.2
``ub_spare_aoi21``            A1 to Y  201.6       168.1       211.5      159.8      3.01  101.6
``sg13g2_a21oi_1``, own runs  A1 to Y  199.3       158.9       207.8      147.8      3.12  104.7
``sg13g2_a21oi_1``, Liberty   A1 to Y  211.2       176.3       209.7      155.4      3.01  114.5
``ub_spare_aoi21``            A2 to Y  208.1       170.7       217.6      159.8      3.05  101.6
``sg13g2_a21oi_1``, own runs  A2 to Y  205.3       160.7       214.3      147.9      3.01  104.7
``sg13g2_a21oi_1``, Liberty   A2 to Y  219.6       175.6       218.3      153.2      3.05  114.5
``ub_spare_aoi21``            B1 to Y  201.4       110.0       217.6      87.8       3.35  101.6
``sg13g2_a21oi_1``, own runs  B1 to Y  199.1       105.2       214.4      82.3       3.25  104.7
``sg13g2_a21oi_1``, Liberty   B1 to Y  213.1       120.5       219.3      95.4       2.88  114.5
``ub_tielo``                  L_LO     -           -           -          -          -     64.8
``sg13g2_tielo``, own runs    L_LO     -           -           -          -          -     54.3
``sg13g2_tielo``, Liberty     L_LO     -           -           -          -          -     57.8
``ub_spare_nor2``             A to Y   197.1       108.4       212.0      82.2       3.06  74.2
``sg13g2_nor2_1``, own runs   A to Y   193.2       106.9       207.9      80.6       3.06  75.9
``sg13g2_nor2_1``, Liberty    A to Y   204.0       123.2       208.4      93.2       3.04  82.9
``ub_spare_nor2``             B to Y   195.3       106.1       211.9      79.7       3.19  74.2
``sg13g2_nor2_1``, own runs   B to Y   192.4       104.9       207.9      78.3       3.18  75.9
``sg13g2_nor2_1``, Liberty    B to Y   203.2       119.8       209.5      89.8       2.92  82.9
``ub_spare_inv_2``            A to Y   84.0        77.9        61.6       48.5       6.08  113.4
``sg13g2_inv_2``, own runs    A to Y   81.9        76.0        59.6       47.2       5.98  116.0
``sg13g2_inv_2``, Liberty     A to Y   79.2        74.8        66.4       54.2       5.67  126.0
============================  =======  ==========  ==========  =========  =========  ====  =======

ss (1.08 V, 125 C):

============================  =======  ==========  ==========  =========  =========  ====  =======
Cell                          Arc      Delay rise  Delay fall  Slew rise  Slew fall  C in  Leakage
============================  =======  ==========  ==========  =========  =========  ====  =======
``ub_spare_nand2``            A to Y   162.8       237.5       159.9      246.5      3.04  306.7
``sg13g2_nand2_1``, own runs  A to Y   163.9       227.2       160.8      232.8      3.19  311.8
``sg13g2_nand2_1``, Liberty   A to Y   175.3       240.9       162.2      232.1      2.72  316.2
``ub_spare_nand2``            B to Y   166.9       244.0       164.1      246.5      2.98  306.7
``sg13g2_nand2_1``, own runs  B to Y   167.7       232.7       165.3      232.8      3.02  311.8
``sg13g2_nand2_1``, Liberty   B to Y   180.7       246.0       167.5      231.5      2.79  316.2
``ub_spare_aoi21``            A1 to Y  303.3       255.6       328.9      264.3      2.89  427.4
``sg13g2_a21oi_1``, own runs  A1 to Y  299.5       239.8       322.8      243.9      3.00  433.6
``sg13g2_a21oi_1``, Liberty   A1 to Y  311.9       258.0       323.1      247.2      2.82  439.0
``ub_spare_aoi21``            A2 to Y  313.1       262.7       337.8      264.3      2.93  427.4
``sg13g2_a21oi_1``, own runs  A2 to Y  308.2       245.5       332.4      243.9      2.89  433.6
``sg13g2_a21oi_1``, Liberty   A2 to Y  324.2       262.9       336.0      246.7      2.83  439.0
``ub_spare_aoi21``            B1 to Y  299.3       155.6       337.8      144.3      3.24  427.4
``sg13g2_a21oi_1``, own runs  B1 to Y  295.2       147.4       332.4      133.9      3.13  433.6
``sg13g2_a21oi_1``, Liberty   B1 to Y  308.9       165.7       336.0      141.9      2.72  439.0
``ub_tielo``                  L_LO     -           -           -          -          -     13.1
``sg13g2_tielo``, own runs    L_LO     -           -           -          -          -     11.5
``sg13g2_tielo``, Liberty     L_LO     -           -           -          -          -     12.6
``ub_spare_nor2``             A to Y   296.3       152.8       329.3      134.3      2.95  395.4
``sg13g2_nor2_1``, own runs   A to Y   289.9       150.2       322.9      131.3      2.95  404.7
``sg13g2_nor2_1``, Liberty    A to Y   301.2       170.0       321.1      138.7      2.84  408.9
``ub_spare_nor2``             B to Y   289.7       149.0       329.3      130.0      3.07  395.4
``sg13g2_nor2_1``, own runs   B to Y   285.0       147.0       322.9      127.4      3.06  404.7
``sg13g2_nor2_1``, Liberty    B to Y   294.5       165.0       321.0      133.4      2.76  408.9
``ub_spare_inv_2``            A to Y   110.2       102.1       87.0       70.3       5.85  592.9
``sg13g2_inv_2``, own runs    A to Y   106.7       99.0        83.2       67.3       5.74  606.8
``sg13g2_inv_2``, Liberty     A to Y   107.9       102.9       92.3       77.5       5.34  612.9
============================  =======  ==========  ==========  =========  =========  ====  =======

On the same bench the falling edges of our NAND and AOI are slower than the kit's, by 4 to 7 % in
delay and 6 to 8 % in slew at both corners, because their nMOS are 0.70 um wide against the kit's
0.74 um. The NOR and the inverter, sized as described below, lie within 2.3 % and 4.6 % of the
kit's cells at this point. Our rising
edges are within 2 % of the kit's, our input capacitance within 5 % (lower on the NAND's inputs and
the AOI's A1, higher on A2 and B1) and our leakage 1 to 3 % lower. Our tie cell leaks 14 to 19 % more than the kit's. Its output nMOS is 0.94 um wide, against
the kit's 0.88 um, so that it holds its level under load (Design review, B3), and its other
devices differ from the kit's too (the kit's inner pMOS and nMOS are 0.30 and 0.385 um, ours
0.88 and 0.70 um). Its row comes from the ``lib/`` files of the commit that widened it, beside
the kit's rows of the earlier ``make compare`` run, which do not depend on our cell.

The sign-off simulates every table of our Liberty again at one grid point and compares capacitance,
leakage and energy (``signoff run``'s ``arcs``). Our own tests compare one arc with a run at a 1 ps
step, one energy entry with a second integration of the supply current over the whole edge, and
the tt delays of ``sg13g2_nand2_1`` A to Y from the characteriser with a deck of one cell and two
measures of its own.

Sizing the NOR and the inverter
-------------------------------

An nMOS and the pMOS above it may be 1.82 um wide together under HR_NP, while the kit's
``sg13g2_nor2_1`` uses 0.74 and 1.12 um and ``sg13g2_inv_2`` two fingers of the same. We keep the
whole 1.82 um and chose the split on the 5 nm grid by running ``ubrik characterise`` at tt and ss
on both our cell and the kit's extracted cell at each size, in a scratch tree. The worst difference
of our delay from the kit's cell's was:

===============  ==========================  ==========================
nMOS / pMOS      ``ub_spare_nor2``, rise /   ``ub_spare_inv_2``, rise /
(um per finger)  fall, worst over the grid   fall, worst at 23.4 fF or more
===============  ==========================  ==========================
0.70 / 1.12      -6.4 % / +9.1 %             +2.8 % / +8.4 %
0.72 / 1.10      +1.9 % / +3.2 %             +4.5 % / +5.5 %
0.725 / 1.095    +2.3 % / +2.3 %             +4.9 % / +4.9 %
0.74 / 1.08      +4.4 % / +0.2 %             +6.2 % / +2.9 %
===============  ==========================  ==========================

0.725 / 1.095 um balances the two edges in both cells and is what the CDLs hold. The NOR then lies
within 2.3 % of the kit's NOR over the whole 7 by 7 grid at tt and ss. The inverter lies within
4.9 % wherever the load is 23.4 fF or more, but is 8 to 19 % slower at the 1 fF column. That part
is set by the layout, not the sizes. The Euler search puts Y on both outer slots of each row
(``Y VSS Y``), which gives about 1.8 times the kit's output diffusion and 2.2 times its A to Y
coupling (0.25 against 0.11 fF). The other order (``VSS Y VSS``, the output shared in the middle
as in the kit's cell) routes at the same six sites and passes drc, lvs, lef, abutment, original,
``ubrik harden`` and ``ubrik access`` when forced in a scratch tree, and it brings the 1 fF column
to within 3.2 %. The builder has no way to prefer it without possibly reordering the other cells,
so the inverter keeps the search's order, and the 1 fF column is a listed miss of the 5 % aim.

``ub_spare_inv_2`` is six sites wide, as are the NAND and the NOR. Five sites were tried and can't
hold it: each side edge needs 0.70 um to the device Activ (0.19 um keep-out, a 0.30 um guard tap
and Act.b), and three contacted slots and two gates take 1.32 um between them, 2.72 um or 5.67
sites in all. With the width forced to five sites the builder stops with ``no Metal1 routing with
2 access points on every signal pin up to 5 sites``. One finger per row (1.45 / 2.19 um) breaks
the pMOS band of 1.24 um.

Run time
--------

A corner takes 54 ngspice runs for the five cells (15 for the NAND, 36 for the AOI and one DC
run for each of the others). With ``ubrik characterise --corner tt --jobs 8`` and the same for ss,
on the commit that adds the characteriser and on the 8-core machine that runs CI, tt took 63.7 s
and ss 68.0 s of wall time.

``make compare`` extracts the five kit cells in a few seconds and then takes 75 ngspice runs per
corner (15 each for the NAND and the NOR, 36 for the AOI, 8 for the inverter and one for the tie
cell). On an 8-core machine shared with other jobs, at a load average of 12 to 22, it took 4 min
3 s of wall time (tt 96.8 s, ss 143.4 s), so it is kept out of ``make check``.
