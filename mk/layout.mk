# ============================================================================
# layout.mk   Layout of the amplifier core and its picture
# ============================================================================

LAYOUT_BUILD := build/layout
KLAYOUT_PY   ?= $(or $(PYTHON_EXE),/opt/eda/bin/python)

.PHONY: layout layout-image signoff-core

# The GDS is never committed; signoff/core.toml reads it from build/. Magic's
# netlist of it (signoff extract, from a copy of core.toml without the
# extracted key, which names the file made here) has every gate finger as its
# own device; merge_fingers.py makes each transistor one multi-finger device,
# the netlist that both configurations simulate. A layout that does not match
# its schematic gets no merged netlist, and sign-off's LVS then fails on the
# GDS itself, as it must for the layout fault.
MERGED := $(LAYOUT_BUILD)/amp_core_merged.spice

layout:
	@mkdir -p $(LAYOUT_BUILD)
	@$(PYTHON) layout/amp_core.py $(LAYOUT_BUILD)/amp_core.gds
	@rm -f $(MERGED) build/extracted/amp_core.spice
	@sed '/^extracted /d' signoff/core.toml > $(LAYOUT_BUILD)/extract.toml
	@if signoff extract $(LAYOUT_BUILD)/extract.toml amp_core > $(LAYOUT_BUILD)/extract.log 2>&1; then \
	  $(PYTHON) tools/merge_fingers.py build/extracted/amp_core.spice $(MERGED); \
	else \
	  echo "layout: no merged netlist, the extraction failed: $$(tail -n 1 $(LAYOUT_BUILD)/extract.log)"; \
	fi

# picture for the datasheet, rendered by KLayout in batch mode
layout-image: layout
	@mkdir -p doc/img
	@$(KLAYOUT_PY) layout/render.py $(LAYOUT_BUILD)/amp_core.gds doc/img/amp_core_layout.png

# both sign-off configurations read the GDS, so every build draws it
build: layout

# sign-off of the drawn core: DRC, LVS, core_loop at the corners and its faults
signoff-core: layout
	@signoff run signoff/core.toml
