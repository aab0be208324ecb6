# -----------------------------------------------------------------------------
# layout.mk -- drawn core, built by its klayout.db script
# -----------------------------------------------------------------------------

LAYOUT_GDS       := build/layout/vco_core.gds
LAYOUT_SCRIPT    := layout/vco_core.py
LAYOUT_PNG       := doc/vco_core_layout.png
LAYOUT_PICTURE   := layout/vco_core_png.py
LAYOUT_CONFIG    := signoff/vco_core.toml
LAYOUT_EXTRACTED := build/extracted/vco_core.spice

.PHONY: layout layout-png coupling

# The GDS is removed first, so a failed script never leaves an old one behind.
layout:
	@test -n "$(PYTHON_EXE)" || { echo "layout.mk: PYTHON_EXE is not set" >&2; exit 1; }
	rm -f $(LAYOUT_GDS)
	mkdir -p $(dir $(LAYOUT_GDS))
	$(PYTHON_EXE) $(LAYOUT_SCRIPT) $(LAYOUT_GDS)
	@test -s $(LAYOUT_GDS) || { echo "layout.mk: $(LAYOUT_GDS) was not written" >&2; exit 1; }

layout-png: layout
	rm -f $(LAYOUT_PNG)
	$(PYTHON_EXE) $(LAYOUT_PICTURE) $(LAYOUT_GDS) $(LAYOUT_PNG)
	@test -s $(LAYOUT_PNG) || { echo "layout.mk: $(LAYOUT_PNG) was not written" >&2; exit 1; }

coupling: layout
	rm -f $(LAYOUT_EXTRACTED)
	signoff extract $(LAYOUT_CONFIG) vco_core
	python3 -m islark.coupling $(LAYOUT_EXTRACTED)
