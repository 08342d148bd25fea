Cell widths
===========

The table gives the width of each drawn cell in sites of the kit's ``CoreSite`` (0.48 um)
beside the kit's nearest cell. Our widths are the ones that ``ubrik build`` prints when ``make``
runs, and the areas are the ``area_um2`` figures of ``signoff run signoff/ubrik.toml`` on the same
build. The kit's widths are the ``SIZE`` lines of ``sg13g2_stdcell.lef``.

==================  =====  ===========  ====================  =====
Cell                Sites  Area (um^2)  Nearest kit cell      Sites
==================  =====  ===========  ====================  =====
``ub_spare_nand2``  6      10.886       ``sg13g2_nand2_1``    4
``ub_spare_aoi21``  8      14.515       ``sg13g2_a21oi_1``    5
``ub_tielo``        7      12.701       ``sg13g2_tielo``      4
``ub_decap_4``      6      10.886       ``sg13g2_decap_4``    4
``ub_spare_nor2``   6      10.886       ``sg13g2_nor2_1``     4
``ub_spare_inv_2``  6      10.886       ``sg13g2_inv_2``      4
``ub_decap_8``      8      14.515       ``sg13g2_decap_8``    7
``ub_tiehi``        7      12.701       ``sg13g2_tiehi``      4
``ub_antenna``      4      7.2576       ``sg13g2_antennanp``  3
``ub_tap_gr``       2      3.6288       none
``ub_filltap_1``    1      1.8144       ``sg13g2_fill_1``     1
``ub_filltap_2``    2      3.6288       ``sg13g2_fill_2``     2
``ub_filltap_4``    4      7.2576       ``sg13g2_fill_4``     4
==================  =====  ===========  ====================  =====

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
free edge of its guard tap, so that form is not used. Its capacitance (18.14 fF at tt, from
``make decap``) is stated in its datasheet page, and the ``decap`` bench holds the simulated value
within 10 % of it at tt and ss.

The kit's cells tap their wells through their own tie strips, so ``ub_tap_gr`` has no kit
counterpart. It is two sites wide, the least that holds a guard tap beside the kit's pSD.

``ub_spare_aoi21`` takes eight sites where the plan expected seven. Its three inputs and its
output each need a Metal2 track of their own, and with the search's gate order the output's
vertical wire at the right-hand diffusion end leaves no room for the last input's bar beside it
until that end slot is widened. ``ub_tielo`` takes seven sites. Its three gates are driven from
inner nodes, so each gate pad is wired in Metal1 to a diffusion contact, and the three wires and
the output's landings must not cross. The shared search's own column order (the two single-row
gates at the ends) can't be wired that way, so the builder takes another order of the same three
columns (nMOS-only, pMOS-only, shared), which it tries when the search's order and its
orientations fail. ``ub_tiehi`` is the same circuit with the rows swapped and is drawn the same
way at seven sites, from the fifth of its nine variants.

The builder gives the variants of a cell (the search's order, its turned diffusion runs and the
other column orders) one layout attempt each in turn, at one width before the next. An attempt
that can't be wired usually runs the shape search to its limit (``SEARCH_LIMIT``, 5000 shape
options), and ``CELL_LIMIT`` (100000) is checked between rounds only. A variant whose every
attempt fails therefore can't use up the cell's limit before a later variant is tried, which
``ub_tiehi`` and the kit's tie cells below need.

The generator on the kit's netlists
-----------------------------------

``ubrik widths`` runs the generator on the kit's own CDL for the eight kit cells that match ours
and prints its width beside the kit's. The first generator column uses the kit's rules alone: no
guard taps, no HR_NP, Activ and Metal1 kept half their spacing from the cell edge so that cells
abut, and the nMOS band up to NW.d below the NWell. The second uses our hardening rules. The
kit's pairs break our device bands (an nMOS and the pMOS above it may add up to 1.82 um, the kit
uses 1.86 um), so for that column the wider fingers are narrowed to the bands first, the pMOS
giving up the width where a pair is over the budget, as our own netlists are sized. Both columns
keep the rule of two on-grid Via1 landings per signal pin. The decaps use the decap template,
with the least number of sites whose gate is as long as the kit's (with the kit's fingers laid
end to end). The figures are printed by ``build/venv/bin/python -m ubrik.cli widths`` with the
builder's search taking its variants in rounds.

==================  ===  ==============  ==============  =========================================
Kit cell            Kit  Kit rules       Hardened        Note
==================  ===  ==============  ==============  =========================================
``sg13g2_nand2_1``  4    4               6               pMOS narrowed from 1.12 to 1.08 um
``sg13g2_nor2_1``   4    4               6               pMOS narrowed from 1.12 to 1.08 um
``sg13g2_a21oi_1``  5    5               8               pMOS narrowed from 1.12 to 1.08 um
``sg13g2_inv_2``    4    4               6               pMOS narrowed from 1.12 to 1.08 um
``sg13g2_tielo``    4    5               7               MP1 narrowed from 1.045 to 0.94 um
``sg13g2_tiehi``    4    5               7               MP1 narrowed from 1.155 to 1.025 um
``sg13g2_decap_4``  4    4               7               gates 1.03 um (kit rules) and 1.28 um
                                                         (hardened) for the kit's 1 um
``sg13g2_decap_8``  7    7               9               gates 2.47 um and 2.24 um for 2 um
==================  ===  ==============  ==============  =========================================

Under the kit's rules alone the generator matches the kit's width on six of the eight cells, so
most of our extra width is the cost of hardening. The two guard taps and their keep-outs take
1.40 um of every hardened cell with transistors (0.19 um keep-out, 0.30 um guard tap and 0.21 um
Act.b on each side) against 0.21 um under the kit's rules, so 1.19 um more, about two and a half
sites. A test checks the generator's kit-rules width of ``sg13g2_nand2_1`` against a count by
hand: two columns and no gap, 2 * 0.105 + 2 * 0.34 + 2 * 0.13 + 0.38 = 1.53 um, so four sites.
Under the kit's rules both tie cells come out one site wider than the kit's.
