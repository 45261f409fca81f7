# -----------------------------------------------------------------------------
# Makefile      build every layout and netlist, run the tests
# -----------------------------------------------------------------------------

PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
BUILD  := build

OTA_VIEWS     := $(BUILD)/netlist/ota.spice $(BUILD)/gds/ota.gds
TRIMCAP_VIEWS := $(BUILD)/netlist/trimcap.spice $(BUILD)/gds/trimcap.gds

.PHONY: all gallery ota trimcap test clean missing-guard-ring doc characterise wiring agreement size size-check

all: gallery ota trimcap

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
# Trim capacitor array
# -----------------------------------------------------------------------------
trimcap: $(TRIMCAP_VIEWS)

$(BUILD)/netlist/trimcap.spice: blocks/trimcap/trimcap.spice blocks/trimcap/sizes.toml pohl/render.py
	$(PYTHON) -m pohl.render blocks/trimcap/trimcap.spice blocks/trimcap/sizes.toml $@

$(BUILD)/gds/trimcap.gds: blocks/trimcap/layout.py blocks/trimcap/sizes.toml $(wildcard pohl/*.py)
	$(PYTHON) blocks/trimcap/layout.py blocks/trimcap/sizes.toml $@

# -----------------------------------------------------------------------------
# Tests and housekeeping
# -----------------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) size-check agreement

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

# -----------------------------------------------------------------------------
# Sizing on the extracted wiring
# -----------------------------------------------------------------------------
# wiring.csv is regenerated from the extraction of the OTA as built; the
# sizing is trusted only while agreement passes.
$(BUILD)/extracted/ota.spice: $(OTA_VIEWS)
	signoff extract signoff/integrator.toml ota

wiring: $(BUILD)/extracted/ota.spice
	$(PYTHON) -m sizing.wiring $< ota blocks/ota/wiring.csv

agreement: $(BUILD)/extracted/ota.spice
	$(PYTHON) -m sizing.agreement --corner slow

size:
	$(PYTHON) -m sizing.search --evaluations 900 --popsize 3 --workers 2 --seed 3 --name ota --write

# a few evaluations at one corner, for CI
size-check:
	$(PYTHON) -m sizing.search --evaluations 24 --popsize 1 --workers 2 --corners slow --name check
