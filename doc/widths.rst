Cell widths
===========

The table gives the width of each drawn cell in sites of the kit's ``CoreSite`` (0.48 um)
beside the kit's nearest cell. Our widths are the ones that ``ubrik build`` prints when ``make``
runs, and the areas are the ``area_um2`` figures of ``signoff run signoff/ubrik.toml`` on the same
build. The kit's widths are the ``SIZE`` lines of ``sg13g2_stdcell.lef``.

==================  =====  ===========  ==================  =====
Cell                Sites  Area (um^2)  Nearest kit cell    Sites
==================  =====  ===========  ==================  =====
``ub_spare_nand2``  6      10.886       ``sg13g2_nand2_1``  4
``ub_decap_4``      6      10.886       ``sg13g2_decap_4``  4
``ub_tap_gr``       2      3.6288       none                
==================  =====  ===========  ==================  =====

The extra width comes from the hardening rules. Every ``ub_`` cell with transistors carries a
substrate and a well guard tap at both side edges (HR_GR), each 0.30 um wide and at least 0.19 um
from the edge, so 0.98 um of every such cell holds no device. Counted by hand from the kit's rule
values (Act.b, Cnt.c, Cnt.a, Cnt.f), between the guard taps the NAND
needs a contacted diffusion end on each side (0.55 um from the guard tap to the gate), two gates
and a contacted middle slot, 1.74 um in all, so the cell comes to 2.72 um and rounds up to six
sites. The pin pattern of the pin access document (two Via1 landings per signal pin) keeps the
NAND at six sites, as ``make`` builds it.

``ub_decap_4`` keeps its name at six sites. Both of its capacitors are contacted at both ends with
0.80 um gates. A four-site version with diffusion ends butted to the guard taps was drawn first
and failed the kit's pSD.c, pSD.c1 and pSD.j checks at the corners where each butted end meets the
free edge of its guard tap, so that form is not used. Its capacitance is stated with the decap
bench, which is not written yet.

The kit's cells tap their wells through their own tie strips, so ``ub_tap_gr`` has no kit
counterpart. It is two sites wide, the least that holds a guard tap beside the kit's pSD.
