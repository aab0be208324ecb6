# ----------------------------------------------------------------------------
# Makefile -- Islark build, benches and tests
# ----------------------------------------------------------------------------

VENV     := build/venv
PYTHON   := $(VENV)/bin/python
CONFIG   := signoff/islark.toml
RECORDED := runs/recorded.toml
CORNER   ?= tt
CONFIGS  := signoff/vco_core.toml $(filter-out signoff/vco_core.toml %.limits.toml,$(wildcard signoff/*.toml))
BENCHES  := gm_noise gm_op dc ramp supply startup idd model
LOGIC    := rtl reset
RUNS     := saff overdrive lock

export PATH := $(abspath $(VENV))/bin:$(PATH)

.DEFAULT_GOAL := dc
.PHONY: setup test pytest signoff signoff-configs record-dc clean flow $(BENCHES) $(LOGIC) $(RUNS)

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

pytest: setup layout
	$(PYTHON) -m pytest -q tests

# Both configurations run whole, side by side, and every ngspice job of their
# bench commands, in the fault copies too, queues at one gate (islark.gate)
# with as many slots as cores. The gate samples the machine's ngspice
# processes through the run and prints their count and CPU. Each run's log is
# printed once it ends, the core's first; only each run's last line decides.
# signoff counts one of its cores (-j, by default the machine's) for each
# bench command while that command's jobs wait at the gate, so at its default
# most of the whole-circuit configuration's 28 bench runs would start only as
# others end, behind the queue. That configuration is given a count for each
# run, and the gate, not signoff's count, bounds the simulators. The core's
# configuration has 7 bench runs and keeps its default.
GATE_LOG := build/gate/ngspice.txt
SHARE_DIR := build/gate/share
RUN_LOGS := build/signoff-logs
RUNS_AT_ONCE := 32

# Identical jobs of different benches (the dc and model benches' ring
# characterisations) run once in the run and are copied (islark.share).
signoff: setup layout
	rm -rf $(SHARE_DIR)
	ISLARK_SHARE=$(abspath $(SHARE_DIR)) \
	  $(PYTHON) -m islark.gate --log $(GATE_LOG) -- $(MAKE) --no-print-directory signoff-configs

signoff-configs:
	@mkdir -p $(RUN_LOGS); \
	set --; \
	for config in $(CONFIGS); do \
	  case $$config in signoff/vco_core.toml) cores="";; *) cores="-j $(RUNS_AT_ONCE)";; esac; \
	  env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
	    signoff run $$config $$cores > $(RUN_LOGS)/$$(basename $$config .toml).log 2>&1 & \
	  set -- "$$@" $$!; \
	done; \
	status=0; \
	for config in $(CONFIGS); do \
	  wait $$1 || status=1; \
	  shift; \
	  echo "signoff run $$config"; \
	  cat $(RUN_LOGS)/$$(basename $$config .toml).log; \
	done; \
	exit $$status

# The tests run beside the sign-off; their one ngspice job takes a slot of
# the gate like the benches' jobs. Either failing fails the command. The
# sign-off runs without the parallel make's flags, because the flow bench's
# make of OpenROAD-flow-scripts must run its steps one at a time.
test:
	$(MAKE) --no-print-directory -j2 pytest signoff

clean:
	rm -rf build
