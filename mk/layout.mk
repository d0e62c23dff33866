# ============================================================================
# layout.mk   Layout of the amplifier core and its picture
# ============================================================================

LAYOUT_BUILD := build/layout
KLAYOUT_PY   ?= $(or $(PYTHON_EXE),/opt/eda/bin/python)

.PHONY: layout layout-image signoff-core

# the GDS is never committed; signoff/core.toml reads it from build/
layout:
	@mkdir -p $(LAYOUT_BUILD)
	@$(PYTHON) layout/amp_core.py $(LAYOUT_BUILD)/amp_core.gds

# picture for the datasheet, rendered by KLayout in batch mode
layout-image: layout
	@mkdir -p doc/img
	@$(KLAYOUT_PY) layout/render.py $(LAYOUT_BUILD)/amp_core.gds doc/img/amp_core_layout.png

# both sign-off configurations read the GDS, so every build draws it
build: layout

# sign-off of the drawn core: DRC, LVS, core_loop at the corners and its faults
signoff-core: layout
	@signoff run signoff/core.toml
