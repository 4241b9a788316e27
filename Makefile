# ------------------------------------------------------------------------------
# Makefile   north-chop benches, tests and sign-off
# ------------------------------------------------------------------------------

CONFIG  := signoff/northchop.toml
SIGNOFF := signoff
PYTHON  := python3
BUILD   := build

.PHONY: typ corners test deps unit headroom signoff pending

# ==============================================================================
# Design runs
# ==============================================================================

typ:
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt --out $(BUILD)/typ

corners:
	$(SIGNOFF) sim $(CONFIG) conversion offset --out $(BUILD)/corners

# ==============================================================================
# Tests
# ==============================================================================

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt

unit: deps
	$(PYTHON) -m pytest -q tests

headroom:
	$(SIGNOFF) sim $(CONFIG) headroom --schematic --corner tt,ss_cold,ff_hot --at temp=-20,85 --out $(BUILD)/headroom
	$(PYTHON) scripts/check_headroom.py $(BUILD)/headroom/spec/values.csv signoff/pending

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@grep -vE '^\s*(#|$$)' signoff/pending

test: unit headroom
	@status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status
