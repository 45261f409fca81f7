# -----------------------------------------------------------------------------
# Makefile      build every layout and netlist, run the tests
# -----------------------------------------------------------------------------

PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
BUILD  := build

OTA_VIEWS := $(BUILD)/netlist/ota.spice $(BUILD)/gds/ota.gds

.PHONY: all gallery ota test clean missing-guard-ring doc characterise

all: gallery ota

# -----------------------------------------------------------------------------
# Primitive gallery
# -----------------------------------------------------------------------------
gallery:
	$(PYTHON) -m pohl.gallery build

# -----------------------------------------------------------------------------
# OTA
# -----------------------------------------------------------------------------
ota: $(OTA_VIEWS)

$(BUILD)/netlist/ota.spice: blocks/ota/ota.spice blocks/ota/sizes.toml pohl/render.py
	$(PYTHON) -m pohl.render blocks/ota/ota.spice blocks/ota/sizes.toml $@

$(BUILD)/gds/ota.gds: blocks/ota/layout.py blocks/ota/sizes.toml $(wildcard pohl/*.py)
	$(PYTHON) blocks/ota/layout.py blocks/ota/sizes.toml $@

# -----------------------------------------------------------------------------
# Tests and housekeeping
# -----------------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)

# -----------------------------------------------------------------------------
# Planted faults, run by signoff in a copy of the project
# -----------------------------------------------------------------------------
missing-guard-ring:
	$(PYTHON) tests/faults/missing_guard_ring.py $(BUILD)/gds/ota.gds

# -----------------------------------------------------------------------------
# Datasheet tables and layout picture, from the last sign-off run
# -----------------------------------------------------------------------------
doc:
	$(PYTHON) doc/figures.py

# gm/Id and fT of the lv devices, for the characterisation report
characterise:
	$(PYTHON) doc/characterise.py
