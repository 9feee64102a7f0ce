# ---------------------------------------------------------------------------
# Makefile    namsa build, layout and test targets
# ---------------------------------------------------------------------------
SHELL  := /bin/bash
PYTHON ?= python3
DESIGN := designs/ldo/design.yaml

.PHONY: all setup ldo netlist size resize primitives window tables figures test signoff clean \
        study study-update study-mismatch

all: ldo primitives

# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------
setup: build/.setup
build/.setup: pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install --quiet -e ".[test,plot]"
	touch $@

# ---------------------------------------------------------------------------
# LDO netlist and layout
# ---------------------------------------------------------------------------
# the committed netlist is renewed by `make netlist`; `make ldo` writes a
# fresh copy to build/ that signoff holds equal to it
netlist: build/.setup
	$(PYTHON) -m namsa.netlist $(DESIGN) cells/ldo.spice

ldo: build/.setup build/cells/ldo.spice build/gds/ldo.gds
build/cells/ldo.spice: $(DESIGN) namsa/netlist.py
	$(PYTHON) -m namsa.netlist $(DESIGN) $@
build/gds/ldo.gds: $(DESIGN) namsa/netlist.py $(wildcard namsa/layout/*.py)
	$(PYTHON) -m namsa.layout.ldo $(DESIGN) $@

# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------
# `namsa size` exits 3 when no candidate meets every row and still writes the
# best one, so 3 is a finished run here, while 4, a search stopped at its
# candidate bound, fails; `make resize` sizes again into build/
# and fails unless the result equals the committed design and netlist
SPEC := specs/ldo.yaml

size: build/.setup
	status=0; $(PYTHON) -m namsa.cli size $(SPEC) || status=$$?; \
	test $$status -eq 0 -o $$status -eq 3

resize: build/.setup
	status=0; $(PYTHON) -m namsa.cli size $(SPEC) --design build/size/design.yaml \
	    --cell build/size/ldo.spice || status=$$?; \
	test $$status -eq 0 -o $$status -eq 3
	diff build/size/design.yaml $(DESIGN)
	tail -n +2 build/size/ldo.spice | diff - <(tail -n +2 cells/ldo.spice)

# ---------------------------------------------------------------------------
# Prediction study
# ---------------------------------------------------------------------------
# `make study` sizes the cases of tests/cases/study again, runs the benches
# on each netlist and fails unless signoff/pending lists exactly the misses
# and doc/study.rst equals the report of the run; `make study-update` writes
# both.  `make study-mismatch` renews the committed 40-sample runs from the
# netlists that `make study` leaves in build/study.
STUDY_CASES := $(basename $(notdir $(wildcard tests/cases/study/*.yaml)))

study: build/.setup
	$(PYTHON) -m namsa.cli study

study-update: build/.setup
	$(PYTHON) -m namsa.cli study --update

study-mismatch: build/.setup
	for case in $(STUDY_CASES); do \
	    $(PYTHON) -m namsa.mismatch run --samples 40 --seed 1 \
	        --spec tests/cases/study/$$case.yaml --cell build/study/$$case/ldo.spice \
	        --out tests/cases/study/$$case.mismatch.csv --build build/mismatch/$$case || exit 1; \
	done
	$(PYTHON) -m namsa.mismatch run --samples 40 --seed 1 --spec specs/ldo.yaml \
	    --cell cells/ldo.spice --out tests/cases/study/ldo.mismatch.csv --build build/mismatch/ldo

# ---------------------------------------------------------------------------
# Primitive test cells
# ---------------------------------------------------------------------------
primitives: build/.setup
	$(PYTHON) -m namsa.layout.testcells build/gds

# ---------------------------------------------------------------------------
# Characterisation tables and their figures
# ---------------------------------------------------------------------------
# every flavour of namsa/char/grid.py, nfet_g5v0d10v5 included, at 5 corners
tables: build/.setup
	$(PYTHON) -m namsa.cli tables

figures: build/.setup
	$(PYTHON) -m namsa.cli tables --corners tt --temps 27
	$(PYTHON) -m namsa.char.plots --tables build/tables --out doc/figures

# ---------------------------------------------------------------------------
# Window probe of the hand-sized LDO
# ---------------------------------------------------------------------------
window: build/.setup
	$(PYTHON) -m namsa.window

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test: build/.setup
	$(PYTHON) -m pytest -q tests

signoff: ldo primitives
	signoff run signoff/primitives.toml
	signoff run signoff/ldo.toml

clean:
	rm -rf build
