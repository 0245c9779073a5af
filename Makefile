# ----------------------------------------------------------------------------
# Makefile : build, sign-off and tests of the Gribo library
# ----------------------------------------------------------------------------

PYTHON  ?= python3
VENV    := .venv
VPYTHON := $(VENV)/bin/python
GRIBO   := $(VENV)/bin/gribo
SIGNOFF ?= signoff
CONFIGS := signoff/primitives.toml signoff/ota.toml

export PDK_ROOT ?= /opt/pdk
export PDK      ?= sky130A
export OMP_NUM_THREADS := 1

.PHONY: all setup netlists layouts gmid size check signoff probe unit built test pending clean

all: netlists layouts

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

$(VENV)/ready: pyproject.toml
	$(PYTHON) -c 'import sys; assert sys.version_info >= (3, 11), sys.version'
	$(PYTHON) -m venv $(VENV)
	$(VPYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

setup: $(VENV)/ready

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

netlists: setup
	$(GRIBO) netlist --sizes layout/sizes.toml --out build/netlist
	$(GRIBO) netlist --block xschem/ota/gribo_ota.sch --out build/netlist

layouts: setup
	$(GRIBO) layout --sizes layout/sizes.toml --build build

# gm/ID tables of the four core devices, one ngspice run per device, corner
# and temperature, and their second routes. nproc counts OMP_NUM_THREADS, so
# the cores are counted without it.
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

gmid: setup
	$(GRIBO) gmid --out build/gmid -j $(JOBS)
	$(GRIBO) gmid-check --tables build/gmid --run build/gmid/check

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

# The checker runs on this tree's sources, because in a copy of the project
# the editable install in .venv still points at the original tree.
CHECKPY := $(if $(wildcard $(VPYTHON)),$(VPYTHON),$(PYTHON))
CHECKED ?= build
SIZES   ?= layout/sizes.toml

# matched-group centroids and rings of every cell of the size table
check:
	@PYTHONPATH=src $(CHECKPY) -m gribo.checkall --sizes $(SIZES) --build $(CHECKED)

signoff: all
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# off-table sizes of every primitive, drawn and checked but not simulated
probe: setup
	$(GRIBO) netlist --sizes tests/cases/probe_sizes.toml --out build/probe/netlist
	$(GRIBO) layout --sizes tests/cases/probe_sizes.toml --build build/probe
	$(MAKE) --no-print-directory check CHECKED=build/probe SIZES=tests/cases/probe_sizes.toml
	$(SIGNOFF) run tests/cases/probe.toml --only drc,lvs,pex

unit: setup
	$(VPYTHON) -m pytest -q -m "not build" tests

# OTA sizing from the tables; the committed sizes file must be its output
size: setup
	@mkdir -p build/size
	$(GRIBO) size ota --tables build/gmid --out build/size/ota.sizes.toml --json build/size/ota.json \
	    > build/size/ota.txt || { cat build/size/ota.txt; exit 1; }
	@cmp design/ota.sizes.toml build/size/ota.sizes.toml || \
	    { echo "design/ota.sizes.toml is not the output of gribo size ota"; exit 1; }

built: all gmid size
	$(VPYTHON) -m pytest -q -m build tests

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: unit built check probe
	$(MAKE) signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
