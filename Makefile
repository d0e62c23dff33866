# ------------------------------------------------------------------------------
# Makefile    Build, benches and tests of bottomplate_cyclic_adc
# ------------------------------------------------------------------------------

SHELL      := /bin/bash
PYTHON     ?= python3
CONFIG     := signoff/adc.toml
export PDK ?= ihp-sg13g2
export PYTHONPATH := $(CURDIR)/python

.PHONY: all setup build gmid main test unit logic signoff sim-% crossings mismatch cpu-times plots clean

all: build

include mk/logic.mk
include mk/layout.mk

# Python packages the project imports
setup:
	@$(PYTHON) -m pip install -q --root-user-action=ignore -r requirements.txt

# build from source
build: setup gmid cosim-build synth

gmid:
	@$(PYTHON) tools/gmid.py gmid

# whole converter at typical: eight DC inputs, codes, errors and power
# signoff prints a bench's output only at its end, so the converter runs'
# progress lines are followed from the bench's log meanwhile.
MAIN_LOG := build/signoff/adc.sim.power_up/spec/power_up/tt/command.log
main: build
	@echo "main: whole converter at tt, about 15 minutes"
	@signoff sim $(CONFIG) power_up --corner tt > build/main.log 2>&1 & sim=$$!; \
	tail --pid=$$sim -F -q $(MAIN_LOG) 2>/dev/null | grep --line-buffered '^converter:' & \
	wait $$sim; status=$$?; sleep 1; cat build/main.log; exit $$status

# what CI runs
test: build unit logic signoff

unit:
	@$(PYTHON) -m pytest -q tests/unit

logic: rtl-sim reset-test cosim-smoke

# Both configurations run side by side, and the target fails if either does.
# The core's report follows the converter's.
signoff:
	@mkdir -p build
	@signoff run signoff/core.toml > build/signoff_core.log 2>&1 & core=$$!; \
	status=0; signoff run $(CONFIG) || status=1; \
	wait $$core || status=1; cat build/signoff_core.log; exit $$status

# one bench at one corner while designing: make sim-loop CORNER=ss_cold
CORNER ?= tt
sim-%:
	@signoff sim $(CONFIG) $* --corner $(CORNER)

# shortest block benches at the corner crossings, outside CI
crossings:
	@$(PYTHON) tools/crossings.py

# residue gain error on the six mismatch samples a corner, outside CI: each
# sample re-trims on the macro fixture (design notes, section 3)
mismatch:
	@RESIDUE_SAMPLES=run signoff sim $(CONFIG) residue --samples 6 --out build/mismatch

# CPU time of each bench in the last whole run
cpu-times:
	@$(PYTHON) tools/cpu_times.py build/signoff/adc

# datasheet curves from the last whole run
plots:
	@$(PYTHON) tools/plots.py build/signoff/adc/spec doc/img

clean:
	rm -rf build
