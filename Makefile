# -----------------------------------------------------------------------------
# Makefile      build every layout and netlist, run the tests
# -----------------------------------------------------------------------------

PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
BUILD  := build

OTA_VIEWS        := $(BUILD)/netlist/ota.spice $(BUILD)/gds/ota.gds
TRIMCAP_VIEWS    := $(BUILD)/netlist/trimcap.spice $(BUILD)/gds/trimcap.gds
INTEGRATOR_VIEWS := $(BUILD)/netlist/integrator.spice $(BUILD)/gds/integrator.gds
BIAS_VIEWS       := $(BUILD)/netlist/bias.spice $(BUILD)/gds/bias.gds
TRIM_SCRIPT      := $(BUILD)/trim/table.ctl

.PHONY: all gallery ota trimcap integrator bias startup trim-script trim-table rc-check coefficients phase-study test clean missing-guard-ring doc characterise wiring agreement size size-check

all: gallery ota trimcap integrator bias trim-script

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
# RC integrator
# -----------------------------------------------------------------------------
integrator: $(INTEGRATOR_VIEWS)

$(BUILD)/netlist/integrator.spice: blocks/integrator/integrator.spice blocks/integrator/sizes.toml pohl/render.py
	$(PYTHON) -m pohl.render blocks/integrator/integrator.spice blocks/integrator/sizes.toml $@

$(BUILD)/gds/integrator.gds: blocks/integrator/layout.py blocks/integrator/sizes.toml \
		blocks/ota/layout.py blocks/ota/sizes.toml blocks/trimcap/layout.py blocks/trimcap/sizes.toml \
		$(wildcard pohl/*.py)
	$(PYTHON) blocks/integrator/layout.py blocks/integrator/sizes.toml $@

# -----------------------------------------------------------------------------
# Bias reference
# -----------------------------------------------------------------------------
bias: $(BIAS_VIEWS)

$(BUILD)/netlist/bias.spice: blocks/bias/bias.spice blocks/bias/sizes.toml pohl/render.py
	$(PYTHON) -m pohl.render blocks/bias/bias.spice blocks/bias/sizes.toml $@

$(BUILD)/gds/bias.gds: blocks/bias/layout.py blocks/bias/sizes.toml $(wildcard pohl/*.py)
	$(PYTHON) blocks/bias/layout.py blocks/bias/sizes.toml $@

# Start-up waveform of the extracted block at cold, for its datasheet
$(BUILD)/extracted/bias.spice: $(BIAS_VIEWS)
	signoff extract signoff/integrator.toml bias

startup: $(BUILD)/extracted/bias.spice
	$(PYTHON) doc/startup.py

# -----------------------------------------------------------------------------
# Trim-code table
# -----------------------------------------------------------------------------
# The committed table is read by the trim and ladder benches as an ngspice
# script. make trim-table writes a new table from the ladder of the extracted
# integrator at typical, after the integrator has changed.
trim-script: $(TRIM_SCRIPT)

$(TRIM_SCRIPT): blocks/integrator/trim_table.csv blocks/integrator/trim_table.py
	$(PYTHON) blocks/integrator/trim_table.py script $< $@

# The ladder is judged against the old table, so its verdict is ignored here;
# the generator fails on a printout without the eight rungs.
trim-table: all
	-signoff sim signoff/integrator.toml ladder --corner typical
	$(PYTHON) blocks/integrator/trim_table.py table \
	    $(BUILD)/signoff/integrator.sim.ladder/spec/ladder/typical/run.log blocks/integrator/trim_table.csv
	$(PYTHON) blocks/integrator/trim_table.py fault blocks/integrator/trim_table.csv tests/faults/wrong_trim_table.patch

# RC at code 3 of the extracted integrator against R times C of its elements
$(BUILD)/extracted/integrator.spice: $(INTEGRATOR_VIEWS) $(OTA_VIEWS) $(TRIMCAP_VIEWS)
	signoff extract signoff/integrator.toml integrator

rc-check: $(BUILD)/extracted/integrator.spice $(TRIM_SCRIPT)
	signoff sim signoff/integrator.toml trim --corner typical
	$(PYTHON) blocks/integrator/rc_check.py $< $(BUILD)/signoff/integrator.sim.trim/spec/trim/typical/run.log

# Loop coefficients of the trimmed integrator at every corner, from the last
# sign-off run, for the behavioural loop
coefficients:
	$(PYTHON) blocks/integrator/coefficients.py $(BUILD)/signoff/integrator blocks/integrator/coefficients.csv

# Excess phase of the extracted integrator with its strings, loads and
# output wiring taken out one at a time
$(BUILD)/extracted/gallery_resistor_string_input.spice: $(BUILD)/gds/gallery_resistor_string_input.gds
	signoff extract signoff/integrator.toml gallery_resistor_string_input

phase-study: $(BUILD)/extracted/integrator.spice $(BUILD)/extracted/gallery_resistor_string_input.spice \
		$(BUILD)/extracted/bias.spice
	$(PYTHON) doc/phase_study.py

# -----------------------------------------------------------------------------
# Tests and housekeeping
# -----------------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) size-check agreement rc-check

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
