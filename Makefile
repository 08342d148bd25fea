# UBRIK cells: `make` rebuilds every listed cell into build/, `make check` tests and signs off.

# The package lives in a virtual environment of this build folder, which sees the system's site
# packages for the kit's klayout module. Every recipe runs that environment's Python.
HOST_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
UBRIK := $(PYTHON) -m ubrik.cli
# ngspice runs at once in the characterisation, one thread each
JOBS ?= $(shell nproc)

.PHONY: all layout gds lef extract char lib verilog decap views check test signoff access kitlvs harden clean

all: layout gds lef lib verilog decap

# The package and its test tools, once per build folder
build/.installed: pyproject.toml
	rm -rf $(VENV)
	$(HOST_PYTHON) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

layout: build/.installed
	$(UBRIK) build

gds: build/.installed
	$(UBRIK) magic

lef: gds
	$(UBRIK) lef

# Liberty and Verilog from ngspice runs on the netlists that signoff extracts
extract: gds
	signoff extract signoff/ubrik.toml

char: extract
	$(UBRIK) characterise --corner tt --jobs $(JOBS)
	$(UBRIK) characterise --corner ss --jobs $(JOBS)

lib: char
	$(UBRIK) liberty --corner tt
	$(UBRIK) liberty --corner ss

verilog: lib
	$(UBRIK) verilog

# Each decap's datasheet capacitance from large devices, beside the kit's decap of its entry
decap: extract
	signoff extract signoff/ubrik.toml sg13g2_decap_4 sg13g2_decap_8
	$(UBRIK) decap --jobs $(JOBS)

# Copy the generated views over the committed ones, after a change to the generator or a CDL
views: layout
	cp build/layout/*.tcl layout/
	$(MAKE) gds lef lib verilog decap
	cp build/lef/*.lef lef/
	mkdir -p lib verilog
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/doc/datasheets/*.rst doc/datasheets/

# The block's tests read the cells' GDS, which Magic writes in seconds
test: gds
	$(PYTHON) -m pytest -q

# Its routed check reads the block, which `make block` builds; make check runs that first.
signoff: all
	signoff run signoff/ubrik.toml

# Via1 landings of every signal pin, on the technology LEF's tracks and on the platform's
access: build/.installed
	$(UBRIK) access lef/*.lef
	$(UBRIK) access lef/*.lef --tracks platform

# The kit's KLayout LVS of the tap cell, the filltaps and the antenna cell, whose ties signoff does
# not judge, nor the antenna diode's perimeter. It runs Magic itself, because signoff's faults run it
# in a copy of the project. Every cell is run, and a cell whose Magic run fails is not judged on an
# older GDS.
kitlvs: build/.installed
	status=0; \
	for cell in ub_tap_gr ub_filltap_1 ub_filltap_2 ub_filltap_4 ub_antenna; do echo "== $$cell"; \
	    $(UBRIK) magic $$cell && \
	    $(UBRIK) kitlvs build/gds/$$cell.gds cells/$$cell/$${cell}_ties.cdl --cell $$cell || status=1; done; \
	exit $$status

# The hardening rules on every cell, on the tap row of kit cells between ub_tap_gr, and on the
# far row with and without ub_filltap_4 in its middle. Like kitlvs it runs Magic itself, for
# signoff's faults. The far row without the filltap must fail HR_TAP, and only on a distance,
# so the target fails if it passes or stops on an error instead.
harden: build/.installed
	$(UBRIK) magic
	status=0; \
	for folder in cells/*/; do gds=build/gds/$$(basename $$folder).gds; echo "== $$gds"; \
	    $(UBRIK) harden $$gds || status=1; done; \
	echo "== build/harden/tap_row.gds"; \
	$(PYTHON) tests/cases/harden/rows.py tests/cases/harden/tap_row.toml build/harden/tap_row.gds \
	    --gds-dir build/gds && $(UBRIK) harden build/harden/tap_row.gds --scope block || status=1; \
	mkdir -p build/harden; rm -f build/harden/far_row.gds build/harden/far_row_filltap.gds build/harden/far_row.txt; \
	$(PYTHON) tests/cases/harden/far_row.py build/harden --gds-dir build/gds || status=1; \
	echo "== build/harden/far_row_filltap.gds"; \
	$(UBRIK) harden build/harden/far_row_filltap.gds --scope block || status=1; \
	echo "== build/harden/far_row.gds, which must fail HR_TAP"; \
	$(UBRIK) harden build/harden/far_row.gds --scope block > build/harden/far_row.txt; code=$$?; \
	cat build/harden/far_row.txt; \
	if [ $$code -eq 1 ] && grep -q '^HR_TAP  FAIL  farthest ' build/harden/far_row.txt \
	    && [ "$$(tail -n 1 build/harden/far_row.txt)" = "harden: FAIL (HR_TAP)" ]; then \
	    echo "far_row fails HR_TAP, as it must"; \
	else echo "far_row must fail HR_TAP on a distance, but exited with $$code"; status=1; fi; \
	exit $$status

# Every step runs even after one fails, and each prints its time; the target fails if any failed.
# The block comes before the sign-off, whose routed check reads it.
CHECK_STEPS = test all block signoff access kitlvs harden block-access harden-block
check: build/.installed
	@status=0; \
	for step in $(CHECK_STEPS); do start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$step || { status=1; echo "check: $$step failed"; }; \
	    echo "check: $$step took $$(( $$(date +%s) - start )) s"; done; \
	exit $$status

clean:
	rm -rf build

# The routed block of kit logic that holds every row cell, by the OpenROAD flow scripts into
# build/block, from the committed LEF and Liberty and the GDS that `make` built. Every run starts
# afresh. The flow times the tt corner, so its setup slack at ss is reported after it.
NUM_CORES ?= $(shell nproc)
BLOCK_RESULTS := build/block/results/ihp-sg13g2/ub_readout/base
BLOCK_SS_LIBS = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib lib/ubrik_ss_1p08V_125C.lib

# Yosys's abc hangs on a long TMPDIR where TERM is unset or dumb, so the flow gets TMPDIR=/tmp.
.PHONY: block
block: build/.installed
	@test -n "$(FLOW_HOME)" || { echo "block: FLOW_HOME names no OpenROAD flow scripts"; exit 1; }
	rm -rf build/block
	$(PYTHON) flow/block/row_cells.py signoff/ubrik.toml --verilog build/block/ub_spares.v
	TMPDIR=/tmp $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/block/config.mk \
	    WORK_HOME=$(CURDIR)/build/block NUM_CORES=$(NUM_CORES)
	UB_RESULTS=$(BLOCK_RESULTS) UB_SS_LIBS="$(BLOCK_SS_LIBS)" \
	    openroad -exit -no_init -no_splash flow/block/timing_ss.tcl

# On-grid Via1 landings of every signal pin placed in the routed block, on the block's own tracks
.PHONY: block-access
block-access: build/.installed
	$(UBRIK) block-access $(BLOCK_RESULTS)/6_final.def

# The hardening rules on the routed block, counting every guard tap and, on a second HR_TAP line,
# ub_tap_gr's alone; either line failing fails the target. It is kept out of make harden, which
# the hardening faults run in a copy of the project.
.PHONY: harden-block
harden-block: build/.installed
	$(UBRIK) harden $(BLOCK_RESULTS)/6_final.gds --scope block --taps-from ub_tap_gr

# Three channels of the block in a core of three times the area, for the hardening check's run
# time. It has the block's settings and hooks and runs into build/block_large, outside CI.
BLOCK_LARGE_RESULTS := build/block_large/results/ihp-sg13g2/ub_readout_large/base

.PHONY: block-large
block-large: build/.installed
	@test -n "$(FLOW_HOME)" || { echo "block-large: FLOW_HOME names no OpenROAD flow scripts"; exit 1; }
	rm -rf build/block_large
	$(PYTHON) flow/block/row_cells.py signoff/ubrik.toml --verilog build/block_large/ub_spares.v
	TMPDIR=/tmp $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/block/large/config.mk \
	    WORK_HOME=$(CURDIR)/build/block_large NUM_CORES=$(NUM_CORES)
	UB_RESULTS=$(BLOCK_LARGE_RESULTS) UB_SS_LIBS="$(BLOCK_SS_LIBS)" \
	    openroad -exit -no_init -no_splash flow/block/timing_ss.tcl

# Our cells beside the kit's nearest, the kit's extracted from its own GDS into build/extracted_kit
# and characterised by our runs into build/char_kit, with the kit's Liberty as a third column. It
# reads our cells' runs in build/char, which `make` writes.
.PHONY: compare
compare: build/.installed
	signoff extract signoff/kit.toml --to build/extracted_kit
	$(UBRIK) characterise --kit signoff/kit.toml --corner tt --jobs $(JOBS)
	$(UBRIK) characterise --kit signoff/kit.toml --corner ss --jobs $(JOBS)
	$(UBRIK) compare
