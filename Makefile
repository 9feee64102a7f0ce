# ---------------------------------------------------------------------------
# Makefile    namsa build, layout and test targets
# ---------------------------------------------------------------------------
PYTHON ?= python3
DESIGN := designs/ldo/design.yaml

.PHONY: all setup ldo netlist primitives window tables figures test signoff clean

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
# Primitive test cells
# ---------------------------------------------------------------------------
primitives: build/.setup
	$(PYTHON) -m namsa.layout.testcells build/gds

# ---------------------------------------------------------------------------
# Characterisation tables and their figures
# ---------------------------------------------------------------------------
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
