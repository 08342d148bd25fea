ub_decap_4
==========

Decoupling capacitor between VDD and VSS, six sites wide (2.88 by 3.78 um). It holds one nMOS
and one pMOS capacitor, both with 0.80 um gates, whose poly is split between the rows: the nMOS
gate reaches VDD through the pMOS diffusion strap, and the pMOS gate reaches VSS through the nMOS
strap. Both wells have guard taps at both side edges. The cell keeps the kit's name for a
four-site decap because it stands in for ``sg13g2_decap_4``, but it is 50 % wider.

=====  =========  ======================
Pin    Direction  Use
=====  =========  ======================
VDD    inout      power, Metal1 rail
VSS    inout      ground, Metal1 rail
=====  =========  ======================

Devices
-------

=========  ==============  ======  ======  ================
Device     Model           W (um)  L (um)  Gate on
=========  ==============  ======  ======  ================
MN0        sg13_lv_nmos    0.50    0.80    VDD (S, D, B on VSS)
MP0        sg13_lv_pmos    1.24    0.80    VSS (S, D, B on VDD)
=========  ==============  ======  ======  ================

The pMOS fills its device band (2.06 to 3.30 um), and the nMOS takes 0.50 of the 0.58 um that
HR_NP leaves it (1.82 um for a pair). Most of the gate area is pMOS because an nMOS capacitor
leaks about five times more per um^2 at the same capacitance per um^2 (470 against 92 pW/um^2 and
12.7 against 12.2 fF/um^2 at tt in a 10 by 10 um device, from the table below). The first drawing, with 0.94 um of nMOS
and 0.88 um of pMOS, gave 18.5 fF and 534 pW at tt, 28.8 pW/fF against the kit decap's 21.8.
With 0.50 and 1.24 um the cell gives 5 % less capacitance and leaks 31 % less, which puts its
leakage per fF below the kit decap's at both corners.

Capacitance
-----------

The datasheet value is computed apart from any simulation of the cell. Each drawn gate area
(Activ under GatPoly in ``build/gds/ub_decap_4.gds``, split by NWell) is multiplied by the
capacitance per um^2 of a 10 by 10 um device of the same type at the same corner, biased as in the
cell and measured by AC at 1 MHz, and the capacitance that Magic extracts between VDD and VSS is
added. The W L Cox column is the oxide capacitance of the same gate areas, from the model card's
``toxo`` and ``epsroxo`` with the corner's ``toxo`` factor. It lies about 30 % above the datasheet
value because the model includes poly depletion and the depth of the inversion layer, and a test
keeps the ratio between 0.6 and 0.9, so that a factor of two in either figure is caught. The last
two columns give the leakage power per um^2 of the same large devices, gate edges included (a
20 by 20 um nMOS leaks 4 % less per um^2 in ``tests/test_decap.py``).

The sign-off's ``decap`` bench (``benches/decap_4.sp``) simulates the extracted cell between VDD
and VSS at the corner's supply, and its spec rows require the capacitance to lie within 10 % of
the datasheet value at tt and at ss, and the leakage power to stay at or below 390 pW.

.. include:: ub_decap_4_capacitance.rst

The second table is simulated by ``ubrik decap`` with the bench's measurement on the extracted
netlists of both cells (``signoff extract``), with cell areas from the LEF files. The kit's
decap stores 50 % more capacitance per um^2 of cell, because it is four sites wide with 1.0 um
gates and its nMOS and pMOS together are 1.42 um wide, which HR_NP and the guard taps don't allow
us.

Both tables come from ``make decap`` (``ubrik decap --jobs 8``) on the layout of the commit that
added this page. The table file says that it is generated, and ``rebuilt`` compares it with a
fresh run on every CI run. The figures of the first drawing come from the same command on that
drawing.
