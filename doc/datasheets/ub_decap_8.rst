ub_decap_8
==========

Decoupling capacitor between VDD and VSS, eight sites wide (3.84 by 3.78 um). It is drawn by the
same template as ``ub_decap_4``: one nMOS and one pMOS capacitor whose poly is split between the
rows, the nMOS gate reaching VDD through the pMOS diffusion strap and the pMOS gate reaching VSS
through the nMOS strap, with guard taps for both wells at both side edges. It stands in for
``sg13g2_decap_8``, which is seven sites wide, so our cell is 14 % wider.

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
MN0        sg13_lv_nmos    0.45    1.76    VDD (S, D, B on VSS)
MP0        sg13_lv_pmos    1.24    1.76    VSS (S, D, B on VDD)
=========  ==============  ======  ======  ================

The pMOS fills its device band, as in ``ub_decap_4``, and the nMOS takes 0.45 of the 0.58 um
that HR_NP leaves it, with most of the gate area in pMOS because an nMOS capacitor leaks about five
times more per um^2. With ``ub_decap_4``'s 0.50 um the cell leaked 790.9 pW at tt, 0.7 % more than
``sg13g2_decap_8``, so its nMOS is 0.05 um narrower. The gate length is what the
template leaves at eight sites. The guard taps, the contacted diffusion ends and their spacing
take 2.08 um of the cell width at any size, so each added site lengthens the gate by 0.48 um.

Capacitance
-----------

The datasheet value is computed as for ``ub_decap_4``. Each drawn gate area (Activ under GatPoly
in ``build/gds/ub_decap_8.gds``, split by NWell) is multiplied by the capacitance per um^2 of a 10
by 10 um device of the same type at the same corner, and the capacitance that Magic extracts
between VDD and VSS is added. The large devices are the same runs for both decaps, so the two
pages show the same figures per um^2 of gate.

The sign-off's ``decap_8`` bench (``benches/decap_8.sp``) simulates the extracted cell between
VDD and VSS at the corner's supply. Its spec rows require the capacitance to lie within 10 % of the
datasheet value at tt and at ss, and the leakage power to stay at or below 785 pW, the leakage
of ``sg13g2_decap_8`` at tt in the second table below. The simulated capacitance lies 1.7 % (tt)
and 1.8 % (ss) under the datasheet value.

.. include:: ub_decap_8_capacitance.rst

Beside the kit's decap
----------------------

The second table is simulated by ``ubrik decap`` with the bench's measurement on the extracted
netlists of both cells (``signoff extract``), with cell areas from the LEF files. Our cell stores
5 % more capacitance than ``sg13g2_decap_8`` and leaks less per fF (19.92 against 22.00 pW/fF at
tt, 5.28 against 5.73 pW/fF at ss). In absolute terms it leaks 5 % less at tt (746.5 against
785.4 pW) and 3 % less at ss.

Capacitance per um^2 of cell grows with the width, because the guard taps and diffusion ends take
the same 2.08 um at every size and the rest is gate. At eight sites 46 % of the width is gate,
at six sites 28 %.

==============  =====  ========  ========  ===========  ===========
Cell            Sites  Area um2  C tt fF   fF/um2 (tt)  fF/um2 (ss)
==============  =====  ========  ========  ===========  ===========
ub_decap_4      6      10.886    17.53     1.611        1.539
ub_decap_8      8      14.515    37.47     2.581        2.464
sg13g2_decap_4  4      7.258     18.02     2.483        2.372
sg13g2_decap_8  7      12.701    35.71     2.811        2.684
==============  =====  ========  ========  ===========  ===========

Our eight-site cell stores 60 % more per um^2 than ``ub_decap_4`` and comes within 9 % of
``sg13g2_decap_8``, against 35 % under ``sg13g2_decap_4`` for the six-site cell.

Every figure on this page comes from ``make decap`` (``ubrik decap --jobs 8``), the ``ub_decap_4``
rows from that cell's page of the same run. The table file says that it is generated, and
``rebuilt`` compares it with a fresh run on every CI run.
