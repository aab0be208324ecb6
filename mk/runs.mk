# -----------------------------------------------------------------------------
# runs.mk -- recorded runs outside sign-off: crossings, mismatch, offset, gain
# -----------------------------------------------------------------------------

.PHONY: crossings mismatch

CROSSINGS        := runs/crossings.toml
CROSSING_CORNERS := ss_high_supply,ff_low_supply,ss_passives_low,ff_passives_high
CROSSING_BENCHES := startup gm_noise saff dc
MISMATCH_OUT     := build/signoff/mismatch
SPAN_TOLERANCE   := 2
MISMATCH_DEV_MAX := 2.5

# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------

# Each block's shortest bench once at every crossing, three runs at a time.
# The dc bench here is the +250 mV level alone, one ngspice job.
crossings: setup layout
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j 3 \
	  --out build/signoff/crossings

# -----------------------------------------------------------------------------
# Mismatch
# -----------------------------------------------------------------------------

# With samples, signoff sim runs the dc bench nominal and then on its two
# fixed-seed samples, one after the other, each as its level jobs side by
# side. The span of every sample must lie within SPAN_TOLERANCE % of the
# nominal span and its largest departure at or under MISMATCH_DEV_MAX codes.
# The bound was set on the two full-scale levels, and the dc bench now holds
# five. signoff sim's status also judges rows that the samples do not bear
# on, so it is ignored and the figures of all three logs are required.
mismatch: setup layout
	-signoff sim $(CONFIG) dc --corner tt --samples 2 -j 1 --out $(MISMATCH_OUT)
	@awk -v tolerance=$(SPAN_TOLERANCE) -v dev_max=$(MISMATCH_DEV_MAX) ' \
	  FNR == 1 { run++; name[run] = FILENAME } \
	  /^span_codes = /    { span[run] = $$3 } \
	  /^max_dev_codes = / { dev[run] = $$3 } \
	  END { \
	    if (run != 3) { print "mismatch: expected 3 command logs, found " run; exit 1 } \
	    for (k = 1; k <= 3; k++) if (!(k in span) || !(k in dev)) { \
	      print "mismatch: no span_codes or max_dev_codes in " name[k]; exit 1 } \
	    printf "nominal   span_codes = %s max_dev_codes = %s\n", span[1], dev[1]; \
	    failed = 0; \
	    for (k = 2; k <= 3; k++) { \
	      shift = 100 * (span[k] / span[1] - 1); \
	      printf "sample %d  span_codes = %s max_dev_codes = %s span_shift_pct = %.3f\n", k - 1, span[k], dev[k], shift; \
	      if (shift > tolerance || shift < -tolerance || dev[k] > dev_max) failed = 1 } \
	    if (failed) { print "mismatch: a sample misses its bound"; exit 1 } }' \
	  $(MISMATCH_OUT)/spec/dc/tt/command.log \
	  $(MISMATCH_OUT)/spec/dc/tt_sample_1/command.log \
	  $(MISMATCH_OUT)/spec/dc/tt_sample_2/command.log

# -----------------------------------------------------------------------------
# Offset
# -----------------------------------------------------------------------------

# The supply bench's zero-input level alone, at tt, on 20 fixed-seed samples
# of the extracted core, eight at a time.
OFFSET     := runs/offset.toml
OFFSET_OUT := build/signoff/offset

.PHONY: offset
offset: setup layout
	signoff sim $(OFFSET) offset --corner tt --samples 20 -j 8 --out $(OFFSET_OUT)

# -----------------------------------------------------------------------------
# Datasheet curves
# -----------------------------------------------------------------------------

# The curves are drawn from a whole sign-off run of signoff/islark.toml,
# whose folder RUN names.
RUN ?= build/signoff/islark

.PHONY: plots
plots: $(PYTHON)
	$(PYTHON) -m pip install --no-cache-dir --quiet matplotlib
	$(PYTHON) doc/plots.py $(RUN)

# -----------------------------------------------------------------------------
# Gain against supply
# -----------------------------------------------------------------------------

GAIN     := runs/gain.toml
GAIN_OUT := build/signoff/gain

.PHONY: gain
gain: setup layout
	signoff sim $(GAIN) gain --corner tt,ss_cold,ff_hot -j 3 --out $(GAIN_OUT)

# -----------------------------------------------------------------------------
# Phase steps
# -----------------------------------------------------------------------------

# The sign-off steps bench alone at every corner: both rings' 14 taps at
# -250 mV and +250 mV, and the SAFF event spacing that they give.
STEPS     := $(CONFIG)
STEPS_OUT := build/signoff/steps

.PHONY: steps
steps: setup layout
	signoff sim $(STEPS) steps --corner tt,ss_cold,ff_hot -j 3 --out $(STEPS_OUT)
