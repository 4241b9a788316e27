# ------------------------------------------------------------------------------
# Makefile   north-chop benches, tests and sign-off
# ------------------------------------------------------------------------------

CONFIG  := signoff/northchop.toml
CONFIGS := $(CONFIG) signoff/ota.toml signoff/chop_load.toml
DRAWN   := ota chop_load
SIGNOFF := signoff
PYTHON  := python3
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
BUILD   := build
# one simulation a core; on 8 cores six at once left a whole run at 35 minutes
JOBS    := $(shell nproc)

CORNER  := ss_cold

.PHONY: typ corners crossings duty drive-modes layout pex cal rtl spectrum datasheet test deps unit headroom signoff pending

# ==============================================================================
# Design runs
# ==============================================================================

typ:
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt --out $(BUILD)/typ

corners:
	$(SIGNOFF) sim $(CONFIG) conversion offset --out $(BUILD)/corners

# block benches at the crossed process, supply and temperature ends, on the
# schematics, the drive and conversion benches on the extracted core, and VDDC
# apart from VDD at ss, -20 C, outside CI; start-up runs last because it is
# the longest
crossings: pex
	@status=0; \
	$(SIGNOFF) sim benches/crossings.toml headroom ota_loop cm_loops comparator --schematic -j $(JOBS) --out $(BUILD)/crossings/blocks || status=1; \
	$(SIGNOFF) sim benches/crossings.toml drive conversion -j $(JOBS) --out $(BUILD)/crossings/conversion || status=1; \
	$(SIGNOFF) sim benches/vddc_split.toml drive conversion -j $(JOBS) --out $(BUILD)/crossings/vddc_split || status=1; \
	$(SIGNOFF) sim benches/crossings.toml startup --schematic -j $(JOBS) --out $(BUILD)/crossings/startup || status=1; \
	exit $$status

# chop attenuation against the chopper pins' duty error in both modes, at tt
duty:
	$(SIGNOFF) sim $(CONFIG) chop_duty --corner tt --out $(BUILD)/duty

# the chopper after the drive supply ramp and after a step from divider to pin
# mode at each divider state, both corners at once
drive-modes:
	$(SIGNOFF) sim $(CONFIG) drive_modes --corner tt,ss_cold -j 2 --out $(BUILD)/drive_modes

# ==============================================================================
# Model and logic
# ==============================================================================

# the whole start-up calibration on the model, with the corner's own block runs
cal:
	$(SIGNOFF) sim $(CONFIG) cal --corner $(CORNER) --out $(BUILD)/cal/$(CORNER)

rtl:
	$(SIGNOFF) sim $(CONFIG) sar_rtl sar_flow --out $(BUILD)/rtl

spectrum:
	$(SIGNOFF) sim $(CONFIG) spectrum --corner tt --out $(BUILD)/spectrum
	@cp $(BUILD)/spectrum/spec/spectrum/tt/spectrum.png $(BUILD)/spectrum.png
	@echo "spectrum plot: $(BUILD)/spectrum.png"

# from the last signoff runs in build/signoff
datasheet:
	$(PYTHON) scripts/datasheet.py

# ==============================================================================
# Drawn core
# ==============================================================================

layout:
	@for cell in $(DRAWN); do $(LAYOUT_PYTHON) layout/$$cell.py || exit 1; done

# Magic's netlist holds one device a finger; the channel benches simulate the
# merged one, which signoff checks against the schematic and Magic's capacitance.
# Extraction clears the configuration's merged path, which may be stale.
pex: layout
	@mkdir -p $(BUILD)/merged
	@for cell in $(DRAWN); do \
	    $(SIGNOFF) run signoff/$$cell.toml --only drc,lvs --out $(BUILD)/pex/$$cell || exit 1; \
	    rm -f $(BUILD)/merged/$$cell.spice; \
	    $(SIGNOFF) extract -D merged= signoff/$$cell.toml $$cell || exit 1; \
	    $(PYTHON) scripts/merge_fingers.py $(BUILD)/extracted/$$cell.spice $(BUILD)/merged/$$cell.spice || exit 1; \
	done
	@echo "extracted netlists: $(foreach cell,$(DRAWN),$(BUILD)/merged/$(cell).spice)"

# ==============================================================================
# Tests
# ==============================================================================

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt

unit: deps
	$(PYTHON) -m pytest -q tests

headroom:
	$(SIGNOFF) sim $(CONFIG) headroom --schematic --corner tt,ss_cold,ff_hot --at temp=-20,85 -j $(JOBS) --out $(BUILD)/headroom
	$(PYTHON) scripts/check_headroom.py $(BUILD)/headroom/spec/values.csv signoff/pending

signoff: pex
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config -j $(JOBS) || status=1; done; exit $$status

pending:
	@echo "== signoff/pending"
	@grep -vE '^\s*(#|$$)' signoff/pending

test: unit headroom
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status
