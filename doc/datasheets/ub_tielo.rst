ub_tielo
========

Tie-low cell, seven sites wide (3.36 by 3.78 um), which holds the spare gates' inputs at VSS in
the block. The output nMOS (MN1) pulls L_LO to VSS, and its gate is driven from inner nodes
rather than from a rail, as in the kit's ``sg13g2_tielo``. MP0 is diode-connected, so net2 sits
one threshold below VDD and turns MN0 on. MN0 pulls net3 low, which turns MP1 on, and MP1 holds
net1, the gate of MN1, at VDD. Both wells have guard taps at both side edges.

=====  =========  ======================
Pin    Direction  Use
=====  =========  ======================
L_LO   output     constant 0
VDD    inout      power, Metal1 rail
VSS    inout      ground, Metal1 rail
=====  =========  ======================

Devices
-------

======  ==============  ======  ======  ========  =========
Device  Model           W (um)  L (um)  Gate      Drain
======  ==============  ======  ======  ========  =========
MP0     sg13_lv_pmos    0.88    0.13    net2      net2
MP1     sg13_lv_pmos    0.88    0.13    net3      net1
MN0     sg13_lv_nmos    0.70    0.13    net2      net3
MN1     sg13_lv_nmos    0.94    0.13    net1      L_LO
======  ==============  ======  ======  ========  =========

MN1 fills the nMOS device band (0.48 to 1.42 um), which stops at the top of the substrate guard
tap, so 0.94 um is the widest single finger the row allows. HR_NP leaves 1.82 um for an nMOS and
the pMOS above it, so both pMOS drop to 0.88 um. They only hold gates, and their width does not
show in the output level. A folded MN1 (two fingers of 0.70 um) gives a level about a third lower
but takes an eighth site, and the single finger already meets every row below.

Output level under load
-----------------------

The sign-off's ``tielo`` bench (``benches/tielo.sp``) pushes a DC current into L_LO and prints
the level of L_LO above VSS at 100 uA and at 150 uA. A spec row for each current and corner holds
the extracted cell at or below ``sg13g2_tielo``'s level, which is the same deck run by
``signoff sim`` on the kit cell's extracted netlist. The limits are the kit's figures rounded
down to 0.1 mV. The figures below come from ``signoff sim signoff/ubrik.toml tielo`` on our
extracted cell of the commit that widened MN1 and on the kit's extracted cell.

======  ========  ===============  =================  ==============
Corner  Current   ``ub_tielo``     ``sg13g2_tielo``   Row limit
======  ========  ===============  =================  ==============
tt      100 uA    81.1 mV          88.0 mV            88.0 mV
tt      150 uA    130.5 mV         143.1 mV           143.0 mV
ss      100 uA    144.3 mV         160.7 mV           160.7 mV
ss      150 uA    298.9 mV         368.1 mV           368.0 mV
======  ========  ===============  =================  ==============

The first drawing had a 0.70 um MN1 and 1.12 um pMOS. The same deck on its extracted cell gave 117.9 and 203.1 mV at tt and 251.9
mV at ss with 100 uA, and at ss with 150 uA MN1 saturated and L_LO rose to 1215 mV.

The spare inputs that the tie drives draw no DC current, so these currents only stand for a
leaking or damaged input. ``ub_tiehi`` has the same bench (``benches/tiehi.sp``), which pulls the
current out of L_HI and prints VDD minus the level of L_HI.
