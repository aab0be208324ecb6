# ----------------------------------------------------------------------------
# Makefile -- Islark build, benches and tests
# ----------------------------------------------------------------------------

VENV     := build/venv
PYTHON   := $(VENV)/bin/python
CONFIG   := signoff/islark.toml
RECORDED := runs/recorded.toml
CORNER   ?= tt
CONFIGS  := signoff/vco_core.toml $(filter-out signoff/vco_core.toml %.limits.toml,$(wildcard signoff/*.toml))
BENCHES  := gm_noise dc ramp supply startup idd model
LOGIC    := rtl reset
RUNS     := saff overdrive lock

export PATH := $(abspath $(VENV))/bin:$(PATH)

.DEFAULT_GOAL := dc
.PHONY: setup test pytest signoff record-dc clean flow $(BENCHES) $(LOGIC) $(RUNS)

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet numpy scipy pytest

setup: $(PYTHON) cosim

include mk/cosim.mk
include mk/layout.mk
include mk/runs.mk

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

# dc is the main job: the whole circuit converting at five levels, its codes,
# its span and the model's agreement at one corner.
dc: setup layout
	signoff sim $(CONFIG) dc --corner $(CORNER)
	grep -h '^clock \|^level ' build/signoff/islark.sim.dc/spec/dc/$(CORNER)/command.log

$(filter-out dc,$(BENCHES)): setup layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# datapath benches on the model in Icarus, no transistor corner
$(LOGIC): setup
	signoff sim $(CONFIG) $@ --corner tt

# The flow bench has no corners of its own and is run once.
flow: setup
	signoff sim $(CONFIG) flow --corner tt

# recorded runs, outside sign-off
$(RUNS): setup
	signoff sim $(RECORDED) $@ --corner $(CORNER)

# The span equation test compares with this figure, so it is renewed from a
# fresh dc run at tt whenever the circuit changes.
record-dc: setup layout
	signoff sim $(CONFIG) dc --corner tt
	{ echo "# dc bench at tt, span from its command.log; make record-dc renews it"; \
	  grep -h "^span_codes = " build/signoff/islark.sim.dc/spec/dc/tt/command.log; } \
	  > tests/cases/dc_bench_tt.txt
	grep -q '^span_codes = ' tests/cases/dc_bench_tt.txt

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

pytest: setup
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole, one after another, so that each run's
# ngspice jobs have the cores to themselves and no time-out is met under
# another configuration's load. The short core configuration goes first.
# Only each run's last line decides.
signoff: setup layout
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

test: pytest signoff

clean:
	rm -rf build
