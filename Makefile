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

# The decap's datasheet capacitance from large devices, beside the kit's decap
decap: extract
	signoff extract signoff/ubrik.toml sg13g2_decap_4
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

test: build/.installed
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/ubrik.toml

# Via1 landings of every signal pin, on the technology LEF's tracks and on the platform's
access: build/.installed
	$(UBRIK) access lef/*.lef
	$(UBRIK) access lef/*.lef --tracks platform

# The kit's KLayout LVS of the tap cell and the filltaps, whose ties signoff does not judge. It runs
# Magic itself, because signoff's faults run it in a copy of the project. Every cell is run, and a
# cell whose Magic run fails is not judged on an older GDS.
kitlvs: build/.installed
	status=0; \
	for cell in ub_tap_gr ub_filltap_1 ub_filltap_2 ub_filltap_4; do echo "== $$cell"; \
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

check: test signoff access kitlvs harden

clean:
	rm -rf build
