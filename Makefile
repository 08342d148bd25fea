# UBRIK cells: `make` rebuilds every listed cell into build/, `make check` tests and signs off.

PYTHON ?= python3
UBRIK := $(PYTHON) -m ubrik.cli
# ngspice runs at once in the characterisation, one thread each
JOBS ?= $(shell nproc)

.PHONY: all layout gds lef extract char lib verilog views check test signoff access clean

all: layout gds lef lib verilog

# The package and its test tools, once per build folder
build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	mkdir -p build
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

# Copy the generated views over the committed ones, after a change to the generator or a CDL
views: layout
	cp build/layout/*.tcl layout/
	$(MAKE) gds lef lib verilog
	cp build/lef/*.lef lef/
	mkdir -p lib verilog
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

test: build/.installed
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/ubrik.toml

# Via1 landings of every signal pin, on the technology LEF's tracks and on the platform's
access: build/.installed
	$(UBRIK) access lef/*.lef
	$(UBRIK) access lef/*.lef --tracks platform

check: test signoff access

clean:
	rm -rf build
