# -----------------------------------------------------------------------------
# cosim.mk -- datapath library for ngspice d_cosim
# -----------------------------------------------------------------------------

COSIM_MAKEFILE    := $(lastword $(MAKEFILE_LIST))
COSIM_ROOT        := $(abspath $(dir $(COSIM_MAKEFILE))..)

# -----------------------------------------------------------------------------
# Tools
# -----------------------------------------------------------------------------

VERILATOR_DIR     ?= /usr/local/bin
VERILATOR_VERSION ?= 5.046
NGSPICE           ?= ngspice
VLNGGEN           ?= /usr/local/share/ngspice/scripts/vlnggen
COSIM_JOBS        ?= 2

# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

COSIM_DIR         := $(COSIM_ROOT)/build/cosim
COSIM_TOP         := islark_dp_cosim
COSIM_SOURCES     := $(COSIM_ROOT)/rtl/islark_dp_cosim.sv $(COSIM_ROOT)/rtl/islark_dp.sv \
                     $(COSIM_ROOT)/rtl/islark_sinc3.sv
ISLARK_DP_COSIM   := $(COSIM_DIR)/$(COSIM_TOP).so
COSIM_SMOKE_DECK  := $(COSIM_ROOT)/tests/cases/dp_cosim_smoke.sp
COSIM_SMOKE_DIR   := $(COSIM_DIR)/smoke

export ISLARK_DP_COSIM

# -----------------------------------------------------------------------------
# Targets
# -----------------------------------------------------------------------------

.PHONY: cosim cosim-smoke

cosim: $(ISLARK_DP_COSIM)

# vlnggen names its output after the first argument ending in .v and leaves
# the name empty for .sv, so the wrapper is linked in under a .v name. It
# exits with status 0 after a failed build, so the library is checked for.
# Registers start at zero, because an input that starts low gives Verilator
# no edge for the asynchronous clears.
$(ISLARK_DP_COSIM): $(COSIM_SOURCES) $(COSIM_MAKEFILE)
	rm -rf $@ $(COSIM_DIR)/$(COSIM_TOP)_obj_dir $(COSIM_DIR)/$(COSIM_TOP).v
	mkdir -p $(COSIM_DIR)
	PATH=$(VERILATOR_DIR):$$PATH verilator --version | grep -q '^Verilator $(VERILATOR_VERSION) ' \
	  || { echo "cosim.mk: Verilator $(VERILATOR_VERSION) is not in $(VERILATOR_DIR)" >&2; exit 1; }
	test -f $(VLNGGEN) || { echo "cosim.mk: $(VLNGGEN) is missing" >&2; exit 1; }
	ln -s $(COSIM_ROOT)/rtl/$(COSIM_TOP).sv $(COSIM_DIR)/$(COSIM_TOP).v
	cd $(COSIM_DIR) && PATH=$(VERILATOR_DIR):$$PATH TMPDIR=/tmp \
	  $(NGSPICE) $(VLNGGEN) -- -j $(COSIM_JOBS) --x-assign 0 --x-initial 0 --top-module $(COSIM_TOP) \
	  $(COSIM_TOP).v $(COSIM_ROOT)/rtl/islark_dp.sv $(COSIM_ROOT)/rtl/islark_sinc3.sv < /dev/null
	test -f $@ || { echo "cosim.mk: vlnggen did not build $@" >&2; exit 1; }

# The deck names the library through $ROOT, which signoff fills in for its
# benches, so the same substitution is made here.
cosim-smoke: $(ISLARK_DP_COSIM)
	rm -rf $(COSIM_SMOKE_DIR)
	mkdir -p $(COSIM_SMOKE_DIR)
	sed 's|\$$ROOT\b|$(COSIM_ROOT)|g' $(COSIM_SMOKE_DECK) > $(COSIM_SMOKE_DIR)/dp_cosim_smoke.sp
	cd $(COSIM_SMOKE_DIR) && bash -c 'time $(NGSPICE) -b dp_cosim_smoke.sp' < /dev/null
