# ----------------------------------------------------------------------------
# Makefile -- Islark build, benches and tests
# ----------------------------------------------------------------------------

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/islark.toml
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := gm_noise span ramp supply startup idd saff

export PATH := $(abspath $(VENV))/bin:$(PATH)

.DEFAULT_GOAL := span
.PHONY: setup span test pytest signoff lock $(BENCHES) clean

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet numpy scipy pytest

setup: $(PYTHON) cosim

include mk/cosim.mk

# ----------------------------------------------------------------------------
# Main job and benches
# ----------------------------------------------------------------------------

# the whole circuit converting at tt, printing its codes and span
span: setup
	signoff sim $(CONFIG) span --corner $(CORNER)

$(filter-out span,$(BENCHES)): setup
	signoff sim $(CONFIG) $@ --corner $(CORNER)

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

lock:
	signoff lock

clean:
	rm -rf build
