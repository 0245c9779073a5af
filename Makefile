# ----------------------------------------------------------------------------
# Makefile : build, sign-off and tests of the Gribo library
# ----------------------------------------------------------------------------

PYTHON  ?= python3
VENV    := .venv
VPYTHON := $(VENV)/bin/python
GRIBO   := $(VENV)/bin/gribo
SIGNOFF ?= signoff
CONFIGS := signoff/primitives.toml

export PDK_ROOT ?= /opt/pdk
export PDK      ?= sky130A
export OMP_NUM_THREADS := 1

.PHONY: all setup netlists layouts signoff probe unit built test pending clean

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

layouts: setup
	$(GRIBO) layout --sizes layout/sizes.toml --build build

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

signoff: all
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# off-table sizes of every primitive, drawn and checked but not simulated
probe: setup
	$(GRIBO) netlist --sizes tests/cases/probe_sizes.toml --out build/probe/netlist
	$(GRIBO) layout --sizes tests/cases/probe_sizes.toml --build build/probe
	$(SIGNOFF) run tests/cases/probe.toml --only drc,lvs,pex

unit: setup
	$(VPYTHON) -m pytest -q -m "not build" tests

built: all
	$(VPYTHON) -m pytest -q -m build tests

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: unit built probe
	$(MAKE) signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
