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

Figures at input slew 0.0966 ns and load 0.0234 pF, read from our ``lib/`` files and the kit's
``sg13g2_stdcell_typ_1p20V_25C.lib`` and ``sg13g2_stdcell_slow_1p08V_125C.lib``. Delays and
slews are in ps, capacitance in fF and leakage (the cell's mean) in pW. For the kit's
``sg13g2_a21oi_1`` the B1 arc without a ``when`` condition is given.

tt (1.20 V, 25 C):

==================  ======  ==========  ==========  =========  =========  =====  =======
Cell                Arc     Delay rise  Delay fall  Slew rise  Slew fall  C in   Leakage
==================  ======  ==========  ==========  =========  =========  =====  =======
``ub_spare_nand2``  A to Y  117.6       157.3       104.0      149.0      3.16   71.7
``sg13g2_nand2_1``  A to Y  129.5       165.6       111.8      146.4      2.89   81.2
``ub_spare_aoi21``  A1      201.6       168.1       211.5      159.8      3.01   101.6
``sg13g2_a21oi_1``  A1      211.2       176.3       209.7      155.4      3.01   114.5
``ub_spare_aoi21``  B1      201.4       110.0       217.6      87.8       3.35   101.6
``sg13g2_a21oi_1``  B1      213.1       120.5       219.3      95.4       2.88   114.5
==================  ======  ==========  ==========  =========  =========  =====  =======

ss (1.08 V, 125 C):

==================  ======  ==========  ==========  =========  =========  =====  =======
Cell                Arc     Delay rise  Delay fall  Slew rise  Slew fall  C in   Leakage
==================  ======  ==========  ==========  =========  =========  =====  =======
``ub_spare_nand2``  A to Y  162.8       237.5       159.9      246.5      3.04   306.7
``sg13g2_nand2_1``  A to Y  175.3       240.9       162.2      232.1      2.72   316.2
``ub_spare_aoi21``  A1      303.3       255.6       328.9      264.3      2.89   427.4
``sg13g2_a21oi_1``  A1      311.9       258.0       323.1      247.2      2.82   439.0
``ub_spare_aoi21``  B1      299.3       155.6       337.8      144.3      3.24   427.4
``sg13g2_a21oi_1``  B1      308.9       165.7       336.0      141.9      2.72   439.0
==================  ======  ==========  ==========  =========  =========  =====  =======

At this point our delays are within about 10 % of the kit's Liberty, and our input capacitance
is up to 16 % higher (B1 of the AOI). The sign-off simulates every table again at one grid point
and compares capacitance, leakage and energy (``signoff run``'s ``arcs``). Our own tests compare
one arc with a run at a 1 ps step and one energy entry with a second integration of the supply
current over the whole edge.

Run time
--------

A corner takes 54 ngspice runs for the five cells (15 for the NAND, 36 for the AOI and one DC
run for each of the others). With ``ubrik characterise --corner tt --jobs 8`` and the same for ss,
on the commit that adds the characteriser and on the 8-core machine that runs CI, tt took 63.7 s
and ss 68.0 s of wall time.
