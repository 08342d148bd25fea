Pseudo-edge pairing
===================

A row of transistors is placed along one Euler path of its diffusion graph, in which every
diffusion net is a vertex and every finger an edge. A path can only start and end on a net with
an odd number of edges, so a row with k odd nets needs k/2 - 1 pseudo-edges before one path
covers it. Each pseudo-edge becomes a diffusion break (a gap column) in the placed row. Any
choice of pseudo-edges gives the same number of gaps, but the choice decides which nets come
back later in the path, and with that the metal tracks and the metal length of the row.

We have two ways to make the choice.

The thesis rule (``--pairing thesis``, the default) follows Sections 4.4 and 4.5 of "Module
Generators from Topological Descriptions and Graph Theoretic Approach". It joins the two odd nets
with the most edges, and on a tie it takes the net with the later number from Step 1. It repeats
this until two odd nets are left, and those two become the ends of the path.

The exact mode (``--pairing exact``) tries every set of pseudo-edges that leaves two odd nets
as path ends, runs the path search on each, and keeps the best by gaps, then tracks, then metal
length. It also joins a row that falls into unconnected parts, where the thesis rule can pick two
nets of the same part and leave no path at all (``tests/cases/graph/two_chains.cdl``). Every
pairing it tries counts against the search limit (``EXPANSION_LIMIT``), so a row with many odd
nets can pass the limit. The pMOS row of the kit's ``sg13g2_dfrbp_1`` is one (``ubrik pairing``
on the kit's ``sg13g2_stdcell.cdl`` with ``--subckt sg13g2_dfrbp_1``).

The pairing only matters for a cell with a single row. When both rows hold transistors, the
shared search of ``ubrik/euler.py`` picks one column order for both rows and places its own
breaks, and neither pairing mode is used. The build calls the placement with the thesis rule.

Comparing the modes
-------------------

``ubrik pairing CDL... [--subckt NAME ...]`` builds the diffusion graph of every row on its own
and runs the path search with both modes. Without ``--subckt`` it takes every subcircuit of
each file. The figures are:

=============  ===============================================================================
Column         Meaning
=============  ===============================================================================
Pseudo-edges   Net pairs joined, in the net numbers of Step 1
Gaps           Diffusion breaks in the row
Tracks         Left-edge track count, the figure that the search minimises
Thesis tracks  Track count by the steps of Section 4.6.1 of the thesis
Metal          Sum of the net spans, in gate pitches
=============  ===============================================================================

A cell with both rows also gets a shared line with the figures of the placed cell (columns,
gaps in each row, and the tracks and metal of both rows together). Its per-row lines are the
rows taken alone and need not match the placed cell.

Where the thesis rule leaves a row that no path covers, or a search passes its limit, the line
gives the reason in place of the figures, and the other lines are printed as usual. A missing or unreadable CDL or an unknown
subcircuit name stops the command with exit code 1 and prints no table.

The thesis's worked example
---------------------------

The twelve-transistor example of Section 4.4, from
``ubrik pairing tests/fixtures/thesis_4_4.cdl``:

====  ======  ============  ====  ======  =============  =====
Row   Mode    Pseudo-edges  Gaps  Tracks  Thesis tracks  Metal
====  ======  ============  ====  ======  =============  =====
nmos  thesis  3-8           1     3       2              24
nmos  exact   3-7           1     3       3              22
====  ======  ============  ====  ======  =============  =====

The odd nets are 3 (five edges) and 4, 7 and 8 (three each). The thesis rule joins 3 with 8,
the latest of the three-edge nets, as the thesis does. The exact mode finds that joining 3 with
7 gives the same gap and the same three tracks with 2 gate pitches less metal.

The thesis's track steps count 2 tracks on the 3-8 path, where left-edge packing needs 3.
Step 4 tests for a conflict one way only, by asking whether a net appears inside the span of
another. Nets 2 (slots 8 to 11) and 8 (slots 10 to 12) lie inside the span of net 7 (slots 4 to
13) and contain no 7, so Step 4 takes both as free of 7, and Step 5 puts 7 and 2 on one track
although they overlap. Because of this we always take the left-edge count for the search and
the layout, and print the thesis count only for comparison. On the 3-7 path no span nests in this way and the two counts agree.

The thesis rule also depends on the card order when two nets tie on edges. In
``tests/cases/graph/pairing.cdl`` the nets u and v have three edges each. From ``ubrik pairing
tests/cases/graph/pairing.cdl``, the rule joins w with v in ``odd_four`` (1 gap, 3 tracks,
12 pitches), and with the same cards reversed it joins w with u (1 gap, 2 tracks, 8 pitches),
which is what the exact mode finds for both card orders.

Our logic cells
---------------

From ``ubrik pairing cells/ub_spare_nand2/ub_spare_nand2.cdl
cells/ub_spare_aoi21/ub_spare_aoi21.cdl cells/ub_tielo/ub_tielo.cdl``. The rows marked shared
are the shared lines, whose gaps are given as nMOS and pMOS.

==================  ======  ======  ============  =======  =======  ======  =============  =====
Cell                Row     Mode    Pseudo-edges  Columns  Gaps     Tracks  Thesis tracks  Metal
==================  ======  ======  ============  =======  =======  ======  =============  =====
``ub_spare_nand2``  nmos    thesis  none                   0        0       0              0
``ub_spare_nand2``  nmos    exact   none                   0        0       0              0
``ub_spare_nand2``  pmos    thesis  none                   0        1       1              2
``ub_spare_nand2``  pmos    exact   none                   0        1       1              2
``ub_spare_nand2``  both    shared                2        0 and 0  1       1              2
``ub_spare_aoi21``  nmos    thesis  none                   0        1       1              3
``ub_spare_aoi21``  nmos    exact   none                   0        1       1              3
``ub_spare_aoi21``  pmos    thesis  none                   0        1       1              2
``ub_spare_aoi21``  pmos    exact   none                   0        1       1              2
``ub_spare_aoi21``  both    shared                3        0 and 0  2       2              5
``ub_tielo``        nmos    thesis  none                   0        0       0              0
``ub_tielo``        nmos    exact   none                   0        0       0              0
``ub_tielo``        pmos    thesis  none                   0        0       0              0
``ub_tielo``        pmos    exact   none                   0        0       0              0
``ub_tielo``        both    shared                3        0 and 0  0       0              0
==================  ======  ======  ============  =======  =======  ======  =============  =====

No row of these cells has more than two odd nets, so neither mode adds a pseudo-edge and the
two modes agree on every row. The thesis's track steps agree with left-edge packing here as
well, because no span nests inside another. ``ub_tielo`` takes three columns although each row
holds only two transistors, because its gate net2 drives one transistor in each row and must
keep one column in both. The spare column sits at the left end of the pMOS row and the right
end of the nMOS row, and a column at the end of a row is not a gap.

Tests
-----

``tests/test_pairing.py`` checks the command on the tables above and on bad input.
``tests/test_euler.py``, ``tests/test_graph.py`` and ``tests/test_tracks.py`` check every place
where the generator picks a best (gate order, pairing, track packing and the tie-breaks of the
shared order) with two candidates of unequal cost given in both card orders, so that a search
that keeps the first or the last candidate it finds fails one of them. The cases are in
``tests/cases/graph/gate_order.cdl`` and ``tests/cases/graph/pairing.cdl``.
