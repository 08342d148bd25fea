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

# The kit's KLayout LVS of the tap cell, whose ties signoff does not judge. It runs Magic itself,
# because signoff's faults run it in a copy of the project.
kitlvs: build/.installed
	$(UBRIK) magic ub_tap_gr
	$(UBRIK) kitlvs build/gds/ub_tap_gr.gds cells/ub_tap_gr/ub_tap_gr_ties.cdl --cell ub_tap_gr

# The hardening rules on every cell, and on the tap row of kit cells between ub_tap_gr. Like
# kitlvs it runs Magic itself, for signoff's faults.
harden: build/.installed
	$(UBRIK) magic
	status=0; \
	for folder in cells/*/; do gds=build/gds/$$(basename $$folder).gds; echo "== $$gds"; \
	    $(UBRIK) harden $$gds || status=1; done; \
	echo "== build/harden/tap_row.gds"; \
	$(PYTHON) tests/cases/harden/rows.py tests/cases/harden/tap_row.toml build/harden/tap_row.gds \
	    --gds-dir build/gds && $(UBRIK) harden build/harden/tap_row.gds --scope block || status=1; \
	exit $$status

check: test signoff access kitlvs harden

clean:
	rm -rf build
