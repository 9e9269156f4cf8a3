PYTHON ?= python3.11
VENV := .venv
TOOL := $(VENV)/bin/sial-integrator
TESTED := $(VENV)/.test
export PIP_DISABLE_PIP_VERSION_CHECK := 1
CELLS := gm_cell
SOURCES := $(wildcard sial_integrator/*.py sial_integrator/*.toml)
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all layouts netlists signoff test equations lock references clean

all: signoff

$(TOOL): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --editable .
	touch $@

$(TESTED): $(TOOL)
	$(VENV)/bin/pip install --quiet --editable '.[test]'
	touch $@

build/cells/%.spice: $(SOURCES) | $(TOOL)
	$(TOOL) schematic $* --folder build/cells

build/gds/%.gds: $(SOURCES) | $(TOOL)
	$(TOOL) layout $* --folder build/gds

netlists: $(NETLISTS)

layouts: $(GDS)

signoff: layouts netlists
	signoff run signoff/correlator.toml

test: $(TESTED)
	$(VENV)/bin/pytest

equations: $(TOOL)
	$(TOOL) equations --sweep tests/fixtures/inverter_sweep.txt

# the locked specification and the reference documents, copied from the shared folder
lock:
	rsync -rl --exclude pending ../shared/lock/ .

references:
	rsync -rl ../shared/references/ sial_integrator/references/
	cp ../shared/studies/inverter_sweep.txt tests/fixtures/inverter_sweep.txt

clean:
	rm -rf build
