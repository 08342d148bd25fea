# UBRIK

```
make          # installs the ubrik package into build/venv, builds every listed cell into build/
              # and characterises it
make check    # runs the tests, rebuilds and re-characterises everything as make does, and runs
              # the sign-off (signoff run signoff/ubrik.toml), the pin access count, the kit's LVS
              # of the tap cells and the hardening check on the fresh views
```

UBRIK is a library of radiation-hardened infrastructure cells for IHP SG13G2 rows. The cells
sit on the kit's `CoreSite` beside `sg13g2_stdcell` and obey our own latch-up and spacing
rules (`rules/hardening.toml`) on top of the kit's design rules. Each cell starts as a
hand-written CDL netlist in `cells/<cell>/`. The `ubrik` package places the transistors with
the Euler-path method of the thesis "Module Generators from Topological Descriptions and Graph
Theoretic Approach" (Sections 4.2 to 4.6), draws the masks in Magic types with every spacing
taken from the kit's rule table, and writes a Magic Tcl script. Magic runs that script in batch
and writes the GDS, from which the LEF abstract is written.

## Tools

The build needs Python 3.11 or newer, Magic, ngspice, KLayout (its Python module and the `klayout`
program, which the kit's LVS deck runs) and the IHP SG13G2 kit under `$PDK_ROOT`; the tests also run OpenROAD, and `ubrik access --tracks platform` reads the flow
scripts under `$FLOW_HOME`. The sign-off needs `signoff` (see `signoff help`), which judges DRC, LVS,
extraction, the LEF, originality, abutment with the kit's cells, logic, Liberty, the DC benches,
the rebuilt views and the planted faults.

`make` installs the package, editable, into a virtual environment of its own build folder
(`build/venv`, made with `--system-site-packages` so that the kit's `klayout` module stays
visible), and every recipe, sign-off fault build and bench script runs that environment's Python.
Two clones on one machine therefore never run each other's code, and an interpreter that refuses
installs of its own (PEP 668, as Debian's `/usr/bin/python3`) can still build: give it with
`make HOST_PYTHON=/usr/bin/python3`. Python 3.10 and older can't import the package, because its
rule loaders use `tomllib` (`tests/test_install.py` shows it on 3.10.13). The tests of the netlist
reader, rules, graphs, tracks, Euler path and pairing also pass on Debian's Python 3.13.5 (259
tests, in a copy of the tree built with `make build/.installed HOST_PYTHON=/usr/bin/python3`).

A cell, view or figure is signed off only where the last line of `signoff run` is
`SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`,
the list of what is not built or not met yet, which CI prints at the end of every run.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ubrik/` | netlist reader, diffusion graphs, Euler path and track assignment, mask builder, Magic and LEF writers, command line |
| `cells/` | hand CDL of each cell, and `library.toml`, which says how each is drawn |
| `rules/` | `row.toml` (row template), `hardening.toml` (locked) |
| `layout/`, `lef/` | committed Magic scripts and LEF files, generated and saying so |
| `lib/`, `verilog/` | committed Liberty (tt and ss) and Verilog models, generated and saying so |
| `benches/` | ngspice decks of the DC benches, which `signoff` runs |
| `signoff/` | `ubrik.toml`, the locked `ubrik.limits.toml`, and `pending` |
| `flow/` | `tracks.tcl`, the technology LEF's routing tracks for OpenROAD |
| `doc/` | notes and tables in reStructuredText, datasheets in `doc/datasheets/` |
| `tests/` | pytest; `cases/` holds inputs written here, `fixtures/` inputs taken from elsewhere, `faults/` the planted faults' patches |

## Working on a cell

A new cell needs its hand CDL in `cells/<cell>/<cell>.cdl`, an entry in `cells/library.toml`
(how it is drawn and its LEF class) and its name in the `cells` list of `signoff/ubrik.toml`,
which is what the sign-off judges; a cell missing from that list is built but never signed off.

`make` regenerates `build/layout/<cell>.tcl` from the CDL, runs Magic on the committed
`layout/<cell>.tcl` and writes `build/gds/` and `build/lef/`. It then extracts each cell with
`signoff extract`, characterises it in ngspice at tt and ss (`ubrik characterise`, `JOBS` runs
at once, one thread each) and writes `build/lib/` and `build/verilog/` (`doc/characterisation.rst`). After a change to a CDL or to the
generator, `make views` copies the fresh scripts, LEF, Liberty and Verilog files over the committed ones; the
sign-off's `rebuilt` check fails until they agree. `ubrik graph CDL --subckt NAME` prints the
diffusion graphs, the Euler path, the gaps and the tracks of one subcircuit. `ubrik access LEF...`
counts the on-grid Via1 landings of every signal pin, on the technology LEF's tracks or, with
`--tracks platform`, on the flow platform's; every signal pin of a `ub_` cell needs two on the
former (`doc/pin_access.rst`). `ubrik widths` runs the generator on the kit's own netlists and
prints its widths beside the kit's, under the kit's rules alone and with ours (`doc/widths.rst`),
and `ubrik pairing CDL...` prints the thesis's pairing rule beside the exact mode for every row
(`doc/pairing.rst`).

Cells without logic get DC benches instead of a logic comparison, and the tie cells a bench of
their output level with 100 and 150 uA drawn, held to the kit's tie cells' levels at tt and ss
(`benches/tielo.sp`, `benches/tiehi.sp`). `ubrik decap` (`make decap`)
computes each decap's datasheet capacitance from large devices and its drawn gate areas, and
simulates it beside the kit decap that its `kit` key in `cells/library.toml` names
(`doc/datasheets/ub_decap_4.rst`, `ub_decap_8.rst`). `ubrik kitlvs GDS CDL
--cell NAME` (`make kitlvs`) runs the kit's KLayout LVS deck on the tap cell and the three
filltaps, each against a schematic that holds its `ptap1` and `ntap1`, which `signoff` does not
judge (`doc/datasheets/ub_tap_gr.rst`).

`ubrik harden GDS` checks the hardening rules HR_NP, HR_TAP and HR_GR of `rules/hardening.toml`
on one cell or, with `--scope block`, on a placed row or block (`doc/hardening.rst`). `make harden`
runs it on every cell, on a tap row of kit cells between `ub_tap_gr`, and on a longer row of kit
cells with `ub_filltap_4` in its middle, and fails on a violation. The same longer row without
the filltap must fail HR_TAP, and the target fails if it doesn't.

## The block

`make block` places and routes `ub_readout`, a read-out channel of kit logic with one kept
instance of every row cell listed in `signoff/ubrik.toml`, `ub_tap_gr` as its tap cell and the
filltaps as its only fillers, with the OpenROAD flow scripts into `build/block/` (`doc/block.rst`).
The sign-off's `routed` check reads it, so `make check` builds it before the sign-off. `make
block-access` prints the miss list of every placed signal pin with fewer than two on-grid Via1
landings and fails on a `ub_` pin, and `make harden-block` runs the hardening check on the routed
GDS, counting every guard tap and `ub_tap_gr`'s alone. `make block-large` builds a three-channel
variant outside CI, for the hardening check's run time.

`make compare` extracts the kit's nearest cells with `signoff/kit.toml`, characterises them with
our own runs and prints our cells, the kit's cells and the kit's Liberty side by side
(`doc/characterisation.rst`). It takes a few minutes and is not part of `make check`.
