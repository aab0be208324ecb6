# ----------------------------------------------------------------------------
# Makefile -- Islark build, benches and tests
# ----------------------------------------------------------------------------

VENV     := build/venv
PYTHON   := $(VENV)/bin/python
CONFIG   := signoff/islark.toml
RECORDED := runs/recorded.toml
CORNER   ?= tt
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES  := gm_noise span ramp supply startup idd
RUNS     := saff overdrive lock

export PATH := $(abspath $(VENV))/bin:$(PATH)

.DEFAULT_GOAL := span
.PHONY: setup test pytest signoff record-span clean $(BENCHES) $(RUNS)

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet numpy scipy pytest

setup: $(PYTHON) cosim

include mk/cosim.mk

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

# span is the main job: the whole circuit converting, its codes, then its span
span: setup
	signoff sim $(CONFIG) span --corner $(CORNER)
	grep -h '^clock ' build/signoff/islark.sim.span/spec/span/$(CORNER)/command.log

$(filter-out span,$(BENCHES)): setup
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# recorded runs, outside sign-off
$(RUNS): setup
	signoff sim $(RECORDED) $@ --corner $(CORNER)

# The span equation test compares with this figure, so it is renewed from a
# fresh span run at tt whenever the circuit changes.
record-span: setup
	signoff sim $(CONFIG) span --corner tt
	{ echo "# span bench at tt, codes from its command.log; make record-span renews it"; \
	  grep -h "^codes = " build/signoff/islark.sim.span/spec/span/tt/command.log; } \
	  > tests/cases/span_bench_tt.txt
	grep -q '^codes = ' tests/cases/span_bench_tt.txt

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

pytest: setup
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole; only its last line decides.
signoff: setup
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: pytest signoff

clean:
	rm -rf build
