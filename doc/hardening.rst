Hardening check
===============

``ubrik harden`` checks the three hardening rules of ``rules/hardening.toml`` on a GDS with
``klayout.db``. It reads every limit from that file and the kit's layers by their GDS numbers
(Activ 1/0, GatPoly 5/0, Cont 6/0, pSD 14/0, NWell 31/0, prBoundary 189/4), and prints one line
per rule with its worst figure, the place in um and the cell that holds it:

.. code-block:: text

   $ ubrik harden build/gds/ub_spare_nand2.gds
   HR_NP   pass  least 1.000 um (min 1.00) at (1.470, 1.680) in ub_spare_nand2
   HR_TAP  pass  farthest 0.950 um (max 10.00) at (1.440, 1.165) in ub_spare_nand2
   HR_GR   pass  largest edge gap 0.190 um (max 0.50) at (2.880, 2.810) in ub_spare_nand2
   harden: pass

A violation of any rule ends in ``harden: FAIL`` with the rules named, and exit status 1. A GDS
that is missing or can't be read, a layer that the rules need (Activ, pSD, NWell, Cont,
prBoundary), a cell that isn't there and a rules file without a key it needs are errors, which
also exit non-zero. So is a cell checked in cell scope that places other cells, because a row
must be checked with ``--scope block`` (see Scopes below). GatPoly may be absent, as it is in the
tap cell, which then holds no transistor.

What is measured
----------------

N+ Activ is Activ without pSD, P+ Activ is Activ under pSD. A transistor is N+ Activ outside
NWell (nMOS) or P+ Activ inside NWell (pMOS) that meets GatPoly. A tie is P+ Activ outside NWell
(ptap) or N+ Activ inside NWell (ntap), and its rail strip is the part within 0.15 um of a rail
centre, which is the bottom or top edge of a placed cell's prBoundary. A guard tap is a piece of
tie beyond its rail strip that touches the strip, reaches at least 1.00 um into the row, is at
least 0.30 um wide, and has a contact at least every 0.48 um of its length. That last condition is
taken on contact centres, counting the strip edge and the far end of the guard tap as ends of the
list, so a guard tap that lost its last contact fails as well as one that lost a middle one.

HR_NP
  The least distance from N+ Activ outside NWell to P+ Activ inside NWell within one ``ub_`` cell.
  Ties are never in either set, because a ptap is P+ outside NWell and an ntap N+ inside it.

HR_TAP
  For every transistor, the largest distance from a point of its Activ to the nearest guard tap
  of its own well. A pMOS's own well is the NWell polygon that holds it. An nMOS's own well is the
  substrate stripe, the y interval between two NWell stripes, that holds it, so a ptap in the next
  row's stripe does not count. A transistor with no guard tap in its own well fails.

HR_GR
  Every ``ub_`` cell that holds a transistor or diode needs, for each well that holds devices and
  at each side edge, a guard tap whose gap to the edge is at most 0.50 um and whose y span covers
  every device Activ of that well in the cell. Where no tie serves, the line names the tie nearest
  the edge and the condition it misses.

Distances are exact on the 5 nm grid. All shapes are split into rectangles with integer
nanometre corners, and distances are compared squared, in integers. HR_TAP takes the farthest
5 nm grid point of each Activ rectangle by branch and bound. The bound of a rectangle is the least,
over the guard taps, of the largest distance from one of its corners to that guard tap, because
the distance to a rectangle is convex and no inner point can lie farther. A rectangle is dropped
only where that bound can't beat the farthest point found so far, so the result is the same as a
walk over every grid point (``tests/test_harden_geometry.py`` compares the two). No circle is
drawn as a polygon, so a point 6 um across and 8 um up from a guard tap lies at exactly 10 um and
passes.

Tap and filler cells
--------------------

A ``ub_`` cell that holds no transistor or diode is there for its guard taps, which serve HR_TAP
in the rows it is placed in. In cell scope the HR_TAP line of such a cell judges the guard taps it
draws instead of distances. Every piece of tie beyond the rail strips must be a guard tap as
defined above, joined to its strip, so a guard tap that falls short can't drop out of the count
unseen. A cell of class ``CORE WELLTAP`` must also draw at
least one guard tap of each well, a ptap in its substrate and an ntap in its NWell. A cell of
another class, such as a filler that holds guard taps (``CORE SPACER``), needs none, but every
one it draws is judged. The line names each guard tap that passes, or the worst fault with its
place:

.. code-block:: text

   $ ubrik harden build/gds/ub_tap_gr.gds
   HR_NP   n/a   ub_tap_gr has no N+ Activ outside NWell and no P+ Activ inside NWell
   HR_TAP  pass  no transistor, and the 2 guard taps of ub_tap_gr (CORE WELLTAP) meet the guard-tap definition: ptap at (0.480, 0.785), ntap at (0.480, 2.810)
   HR_GR   n/a   no ub_ cell holds a transistor or diode
   harden: pass

The class is the ``class`` key of the cell's entry in the cell list (``cells/library.toml``, or the
file given with ``--library``), which is the key that ``ubrik lef`` writes into the cell's LEF. The
check reads the cell list for every ``ub_`` cell in cell scope. A cell list that is missing or
can't be read, and a cell without devices that has no entry or no ``class`` key there, are errors,
since the check can't know which guard taps the cell needs. In block scope the placed tap cells
are judged through HR_TAP only, because a guard tap that falls short there leaves the transistors
near it farther from a guard tap that counts.

Cases
-----

``tests/cases/harden/`` makes every case from the committed layout scripts, with Magic and
``klayout.db``, so the cases follow the cells (``cells.py``, ``taps.py``, ``rows.py`` and
``scope.py``). ub_spare_nand2 as drawn has its nMOS exactly 1.000 um below its pMOS, and a copy
one grid step closer fails HR_NP. Copies with a guard tap 0.295 um wide, contacts 0.485 um apart
or a guard tap 0.505 um from the edge fail HR_GR, and their twins at 0.300, 0.480 and 0.500 um
pass. Two layouts that each lack one guard-tap contact (the
``nsc`` at (0.26, 2.54) or the ``psc`` at (0.26, 1.065)) pass ``signoff``'s ``drc``, ``lvs``,
``lef``, ``pex`` and ``abutment``, as a random draw at review found, and fail here on the contact
pitch:

.. code-block:: text

   HR_GR   FAIL  ub_spare_nand2_no_nsc: ntap guard tap at the left edge: contact pitch 0.680 um (max 0.48) at (0.340, 2.620)
   HR_GR   FAIL  ub_spare_nand2_no_psc: ptap guard tap at the left edge: contact pitch 0.615 um (max 0.48) at (0.340, 1.112)

The tap cell as drawn passes with both guard taps. Without the ``nsc`` at (0.40, 2.54) its ntap
guard tap has contacts 0.680 um apart and the cell fails. Copies with either guard tap 0.295 um
wide, reaching 0.995 um from its rail strip or with contacts 0.485 um apart fail, and their twins
at 0.300, 1.000 and 0.480 um pass. A copy without its ptap guard tap, one without its ntap guard
tap, and copies with either guard tap cut 0.05 um off its rail strip fail. Two copies with faults
of unequal excess in both wells, one each way round, report the larger.

``scope.py`` writes ``my_row``, which places ``ub_tap_gr``, a copy of the kit's ``sg13g2_inv_1``
named ``ub_kit_inv_1``, and ``ub_tap_gr``. Cell scope refuses it, and block scope fails it on
HR_NP at 0.745 um, the kit inverter's own n-to-p spacing.

The tap row places ``ub_tap_gr``, kit inverters, NOR, NAND and buffers, a middle ``ub_tap_gr``,
more kit cells and an end ``ub_tap_gr`` with no fillers and no partner row. It passes at 5.925 um.
Without its middle tap, buf_8's Activ lies 10.005 um from the nearest guard tap and the row fails,
while a twin with the last tap 10 nm closer passes at exactly 10.000 um. The test works both
figures out from the cells' Activ on its own. With a cell that holds only guard taps in place of
the middle tap, the row passes, and with ``--taps-from ub_tap_gr`` its second HR_TAP line fails.
The ``[[fault]]`` entries ``np_spacing_one_step`` and ``tap_distance_just_past`` plant the two
failing cases in a copy of the project, where ``make harden`` must fail. These figures come from
``tests/test_harden.py`` and ``make harden`` on the commit that added this section.

The far row (``far_row.py``) shows what the filltaps are for. It places kit inverters, NOR and
buffers between two ``ub_tap_gr``, with no gap. The script reads HR_TAP's limit and the cells'
widths and makes each half of the logic at least 1.25 times the limit wide, with the right half
the left one in reverse order, so the transistors on both sides of the middle lie far from either
end tap. The row fails at 14.455 um, on the nMOS of the second buf_8 at (15.495, 0.590). Its twin
places ``ub_filltap_4`` in the middle, which moves the right half four sites (1.92 um) along, and
passes at 7.390 um in the first inv_4. The kit cells' NWell and ours join into one stripe because
neither row has a gap, so the filltap's ntap guard tap serves the pMOS on both sides. A gap of
0.48 um or more would split the stripe and leave the pMOS beyond it to the end tap alone. The test
measures both figures again from the row's GDS with ``klayout.db`` alone. It grows the guard taps
of each well by a disc and finds by bisection the least radius that covers every transistor of
that well, and the result must agree with the printed figure to 5 nm. ``make harden`` fails if the row without
the filltap passes or ends on an error rather than on the distance. These figures come from
``tests/test_harden.py`` and ``make harden`` on the commit that added the three filltaps.

Scopes
------

``--scope cell`` (the default) checks one library cell: HR_NP and HR_GR if its name starts with
``ub_``, HR_TAP on every transistor in it, and the guard taps of a tap or filler cell. A cell that
places other cells is refused with a message that names ``--scope block``, because its HR_NP and
HR_GR would otherwise look at the row's top cell only and judge nothing. On a cell that is not a
``ub_`` cell, such as a kit cell, the HR_NP and HR_GR lines say that they apply to ``ub_`` cells
only.

``--scope block`` checks a placed row or block: HR_NP and HR_GR on each ``ub_`` cell placed in
it, in its own coordinates, and HR_TAP on every transistor of the flattened layout, kit cells
included. ``--taps-from CELL`` judges HR_TAP a second time in the same run, counting only the
guard taps that lie in instances of the named cells (see Block scope below).

``make harden`` runs the check on every cell of the library and, in block scope, on a tap row of
kit cells between three ``ub_tap_gr`` (``tests/cases/harden/tap_row.toml``) and on the far row
with and without its filltap, and ``make check`` runs it in CI.

Block scope
-----------

A routed block holds thousands of transistors, and with the filltaps as its only fillers nearly
every gap holds guard taps as well. Measuring each transistor against every guard tap of its well
makes the run time grow much faster than the block, so the check files the guard taps first.
Every ptap guard tap goes to the substrate stripe that holds its centre, every ntap guard tap to
the NWell polygon that holds its centre, and within its well each is filed under the 5 um squares
that it covers. For a transistor's Activ rectangle the check takes the guard taps of the squares
around it, widening the search until it finds one. The least distance from any of them to the
rectangle's farthest corner bounds the distance of every point of the rectangle to its nearest
guard tap, so a guard tap of the well that lies farther than that bound from the whole rectangle
can never be the nearest one. The branch and bound then runs on the guard taps within the bound
only, and finds the same farthest point and distance that a search over every guard tap of the
well would find. ``tests/test_harden_geometry.py`` compares the two on 150 random cases, and
checks that a guard tap in another stripe, outside an L-shaped NWell or far along the row is
never counted. Contacts are filed the same way in 1 um squares, so every tie piece finds its own
contacts among its neighbours. The layout is read once for both guard sets.

Review row R1 asks for HR_TAP on the routed block counting only ``ub_tap_gr``'s guard taps, so
that the block keeps the rule even where the fillers' guard taps would be left out. With
``--taps-from ub_tap_gr`` the report prints that figure on a second HR_TAP line, below the one
that counts every guard tap, and either line failing fails the run. The verdict names the second
line ``HR_TAP from ub_tap_gr``. Here it is on the test's filled block, four flipped rows of
24.96 um with ``ub_tap_gr`` at the row ends only and filltaps between the kit cells:

.. code-block:: text

   $ ubrik harden filled_block.gds --scope block --taps-from ub_tap_gr
   HR_NP   pass  least 1.000 um (min 1.00) at (1.725, 1.680) in ub_spare_aoi21
   HR_TAP  pass  farthest 4.858 um (max 10.00) at (19.330, 6.270) in sg13g2_o21ai_1
   HR_TAP  FAIL  guard taps of ub_tap_gr only: farthest 11.710 um (max 10.00) at (12.480, 13.680) in sg13g2_and2_1
   HR_GR   pass  largest edge gap 0.190 um (max 0.50) at (2.880, 2.810) in ub_decap_4
   harden: FAIL (HR_TAP from ub_tap_gr)

The second line counts a subset of the guard taps, so its figure is never below the first. The
tests check that on every block and row case. Both figures of the filled block agree to 5 nm
with the measure that grows the guard taps by a disc. Two stacks of four rows, with the end taps
0.43 um past the last kit cell in two rows and 0.44 um in the other two, report 10.010 um in the
rows with the wider gap, in either order.

The routed block is not checked by ``make harden``. The sign-off's faults run ``make harden`` in
a copy of the project, with and without each planted fault, and that copy has no routed block.
The block's check therefore belongs to a target of its own that runs after ``make block``:

.. code-block:: text

   $ ubrik harden build/block/results/ihp-sg13g2/ub_readout/base/6_final.gds --scope block --taps-from ub_tap_gr

Run time
~~~~~~~~

``tests/cases/harden/block.py`` writes a block of kit logic for the timing. Its rows are flipped
in turn as a placer places them, so neighbouring rows share a rail, and every row holds
``ub_tap_gr`` at its ends and every 20 um, half a step along in odd rows, with a filltap after
every second kit cell and filltaps closing every stretch. The two synthetic blocks and the routed
block that ``make block`` built for the block page (4.731 um with either guard set) were checked
with both guard sets, on one core of an 8-core machine. The check before binning (commit
1af43ab) needed one run for each guard set, and its times below are the sums of both runs:

.. code-block:: text

   $ build/venv/bin/python tests/cases/harden/block.py build/harden/block_3k.gds --rows 41 --width 155.04
   $ build/venv/bin/python tests/cases/harden/block.py build/harden/block_9k.gds --rows 70 --width 269.76
   $ time build/venv/bin/python -m ubrik.cli harden build/harden/block_3k.gds --scope block --taps-from ub_tap_gr

.. list-table::
   :header-rows: 1
   :widths: 34 14 26 26

   * - Layout
     - Cells
     - Before binning (two runs)
     - Binned (one run)
   * - ``block_3k`` (41 rows of 155.04 um)
     - 3,256
     - 69.2 s (47.7 + 21.5)
     - 5.5 s
   * - ``block_9k`` (70 rows of 269.76 um)
     - 9,660
     - 357.1 s (244.0 + 113.1)
     - 15.2 s
   * - routed block, ``6_final.gds``
     - 2,927
     - 146.7 s (118.1 + 28.6)
     - 6.5 s

Between the two synthetic blocks the run time grew as n^1.51 before binning and grows as n^0.93
now, which is linear within the scatter of the runs. The machine's speed drifted by up to a third
over the session, so the binned times of the synthetic blocks are medians of five runs that
alternated between the two. The routed block's time is the slowest of three runs, and its cell
count leaves out the 5,832 via instances of its GDS. Every figure and place that the check
printed before binning is unchanged, on these blocks as on every case of ``tests/test_harden.py``.

The routed block was also timed against a routed block of three of its channels, 9,665 instances
that ``make block-large`` builds outside CI with the same settings (see the block page). Three
runs of ``build/venv/bin/python -m ubrik.cli harden 6_final.gds --scope block --taps-from
ub_tap_gr`` on each block's GDS (in ``build/block`` and ``build/block_large``), in alternation,
took 6.36 s and 17.01 s (medians), so the time grows as n^0.82 between routed blocks as well.
