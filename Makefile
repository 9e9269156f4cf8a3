PYTHON ?= python3.11
VENV := .venv
TOOL := $(VENV)/bin/sial-integrator
TESTED := $(VENV)/.test
export PIP_DISABLE_PIP_VERSION_CHECK := 1
CELLS := gm_cell gm_cell_10_20 bias
# drawn at schematic level only, until their layouts exist
SCHEMATICS := gm_net gm_trim boot_switch integrator clocks multiplier
BENCHES := integrator_ac integrator_hold multiplier_band multiplier_grid multiplier_startup
SOURCES := $(wildcard sial_integrator/*.py sial_integrator/*.toml sial_integrator/templates/*.j2)
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/cells/%.spice) $(SCHEMATICS:%=build/cells/%.spice)
BENCH_DECKS := $(BENCHES:%=build/benches/%.sp)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

.PHONY: all layouts netlists extracted signoff test equations characterise first-cut lock references clean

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

build/benches/%.sp: $(SOURCES) | $(TOOL)
	$(TOOL) bench $* --folder build/benches

build/gds/%.gds: $(SOURCES) | $(TOOL)
	$(TOOL) layout $* --folder build/gds

# signoff's extraction, the netlist that its checks simulate
build/extracted/%.spice: build/gds/%.gds cells/%.spice
	signoff extract signoff/correlator.toml $*

netlists: $(NETLISTS) $(BENCH_DECKS)

extracted: $(EXTRACTED)

layouts: $(GDS)

signoff: layouts netlists
	signoff run signoff/correlator.toml

test: $(TESTED) $(EXTRACTED)
	$(VENV)/bin/pytest

equations: $(TOOL)
	$(TOOL) equations --sweep tests/fixtures/inverter_sweep.txt

# outside CI: these rewrite committed files under doc/ and sial_integrator/
characterise: $(TOOL) $(EXTRACTED)
	$(TOOL) characterise gm_cell

first-cut: $(TOOL)
	$(TOOL) first-cut

# the locked specification and the reference documents, copied from the shared folder
lock:
	rsync -rl --exclude pending ../shared/lock/ .

references:
	rsync -rl ../shared/references/ sial_integrator/references/
	cp ../shared/studies/inverter_sweep.txt tests/fixtures/inverter_sweep.txt

clean:
	rm -rf build
