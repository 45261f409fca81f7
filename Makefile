# -----------------------------------------------------------------------------
# Makefile      build every layout and netlist, run the tests
# -----------------------------------------------------------------------------

# Python: PYTHON where it is given, else the active virtual environment,
# else the project's own environment build/venv, which make builds from
# BASE_PYTHON (PYTHON_EXE where it is set, else python3) when it is missing.
VENV        := build/venv
BASE_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
ifneq ($(VIRTUAL_ENV),)
PYTHON      ?= $(VIRTUAL_ENV)/bin/python
endif
PYTHON      ?= $(VENV)/bin/python
ENVIRONMENT := $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/bin/python,)
BUILD       := build
GALLERY     := $(BUILD)/gallery.stamp
SOURCES     := $(wildcard pohl/*.py)

ifeq ($(MAKELEVEL),0)
$(info make: Python is $(PYTHON)$(if $(ENVIRONMENT), (the project's environment, made from $(BASE_PYTHON) where missing)))
endif

# A recipe that fails leaves no target that a later make would trust.
.DELETE_ON_ERROR:

OTA_VIEWS        := $(BUILD)/netlist/ota.spice $(BUILD)/gds/ota.gds
TRIMCAP_VIEWS    := $(BUILD)/netlist/trimcap.spice $(BUILD)/gds/trimcap.gds
INTEGRATOR_VIEWS := $(BUILD)/netlist/integrator.spice $(BUILD)/gds/integrator.gds
BIAS_VIEWS       := $(BUILD)/netlist/bias.spice $(BUILD)/gds/bias.gds
QUAD_VIEWS       := $(BUILD)/netlist/integrator_quad.spice $(BUILD)/gds/integrator_quad.gds
TRIM_SCRIPT      := $(BUILD)/trim/table.ctl

.PHONY: all gallery ota trimcap integrator bias integrator_quad matching missing-dummy kit-lvs startup trim-script trim-table rc-check coefficients phase-study loop-study loop-design chain-probe test clean missing-guard-ring doc characterise wiring agreement size size-check

all: gallery ota trimcap integrator bias integrator_quad trim-script

# -----------------------------------------------------------------------------
# Python environment
# -----------------------------------------------------------------------------
$(VENV)/bin/python:
	$(BASE_PYTHON) -c 'import sys, pohl.environment; sys.exit(pohl.environment.main())'
	$(BASE_PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install -q -e '.[test]'

# -----------------------------------------------------------------------------
# Primitive gallery
# -----------------------------------------------------------------------------
gallery: $(GALLERY)

$(GALLERY): $(SOURCES) blocks/ota/layout.py blocks/ota/sizes.toml blocks/trimcap/sizes.toml \
		blocks/bias/layout.py blocks/bias/sizes.toml | $(ENVIRONMENT)
	$(PYTHON) -m pohl.gallery build --block blocks/ota/layout.py blocks/ota/sizes.toml \
	    --block blocks/bias/layout.py blocks/bias/sizes.toml
	touch $@

# -----------------------------------------------------------------------------
# OTA
# -----------------------------------------------------------------------------
ota: $(OTA_VIEWS)

$(BUILD)/netlist/ota.spice: blocks/ota/ota.spice blocks/ota/sizes.toml $(SOURCES) | $(ENVIRONMENT)
	$(PYTHON) -m pohl.render blocks/ota/ota.spice blocks/ota/sizes.toml $@

$(BUILD)/gds/ota.gds: blocks/ota/layout.py blocks/ota/sizes.toml $(SOURCES) | $(ENVIRONMENT)
	$(PYTHON) blocks/ota/layout.py blocks/ota/sizes.toml $@

# -----------------------------------------------------------------------------
# Trim capacitor array
# -----------------------------------------------------------------------------
trimcap: $(TRIMCAP_VIEWS)

$(BUILD)/netlist/trimcap.spice: blocks/trimcap/trimcap.spice blocks/trimcap/sizes.toml $(SOURCES) | $(ENVIRONMENT)
	$(PYTHON) -m pohl.render blocks/trimcap/trimcap.spice blocks/trimcap/sizes.toml $@

$(BUILD)/gds/trimcap.gds: blocks/trimcap/layout.py blocks/trimcap/sizes.toml $(SOURCES) | $(ENVIRONMENT)
	$(PYTHON) blocks/trimcap/layout.py blocks/trimcap/sizes.toml $@

# -----------------------------------------------------------------------------
# RC integrator
# -----------------------------------------------------------------------------
integrator: $(INTEGRATOR_VIEWS)

$(BUILD)/netlist/integrator.spice: blocks/integrator/integrator.spice blocks/integrator/sizes.toml $(SOURCES) | $(ENVIRONMENT)
	$(PYTHON) -m pohl.render blocks/integrator/integrator.spice blocks/integrator/sizes.toml $@

$(BUILD)/gds/integrator.gds: blocks/integrator/layout.py blocks/integrator/sizes.toml \
		blocks/ota/layout.py blocks/ota/sizes.toml blocks/trimcap/layout.py blocks/trimcap/sizes.toml \
		$(SOURCES) | $(ENVIRONMENT)
	$(PYTHON) blocks/integrator/layout.py blocks/integrator/sizes.toml $@

# -----------------------------------------------------------------------------
# Bias reference
# -----------------------------------------------------------------------------
bias: $(BIAS_VIEWS)

$(BUILD)/netlist/bias.spice: blocks/bias/bias.spice blocks/bias/sizes.toml $(SOURCES) | $(ENVIRONMENT)
	$(PYTHON) -m pohl.render blocks/bias/bias.spice blocks/bias/sizes.toml $@

$(BUILD)/gds/bias.gds: blocks/bias/layout.py blocks/bias/sizes.toml $(SOURCES) | $(ENVIRONMENT)
	$(PYTHON) blocks/bias/layout.py blocks/bias/sizes.toml $@

# -----------------------------------------------------------------------------
# Four integrators and their bias
# -----------------------------------------------------------------------------
integrator_quad: $(QUAD_VIEWS)

$(BUILD)/netlist/integrator_quad.spice: blocks/integrator_quad/integrator_quad.spice \
		blocks/integrator_quad/sizes.toml $(SOURCES) | $(ENVIRONMENT)
	$(PYTHON) -m pohl.render blocks/integrator_quad/integrator_quad.spice blocks/integrator_quad/sizes.toml $@

$(BUILD)/gds/integrator_quad.gds: blocks/integrator_quad/layout.py blocks/integrator_quad/sizes.toml \
		$(BUILD)/gds/integrator.gds $(BUILD)/gds/bias.gds $(SOURCES) | $(ENVIRONMENT)
	$(PYTHON) blocks/integrator_quad/layout.py blocks/integrator_quad/sizes.toml $@

# The kit's own KLayout LVS deck on the four-integrator cell, outside CI
KIT_LVS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py

kit-lvs: $(QUAD_VIEWS) | $(ENVIRONMENT)
	$(PYTHON) -m pohl.cdl integrator_quad $(BUILD)/netlist $(BUILD)/kit_lvs/integrator_quad.cdl
	$(BASE_PYTHON) $(KIT_LVS) --layout=$(BUILD)/gds/integrator_quad.gds \
	    --netlist=$(BUILD)/kit_lvs/integrator_quad.cdl --topcell=integrator_quad \
	    --run_dir=$(BUILD)/kit_lvs/run --run_mode=deep

# Start-up waveform of the extracted block at cold, for its datasheet
$(BUILD)/extracted/bias.spice: $(BIAS_VIEWS)
	signoff extract signoff/integrator.toml bias

startup: $(BUILD)/extracted/bias.spice | $(ENVIRONMENT)
	$(PYTHON) doc/startup.py

# -----------------------------------------------------------------------------
# Trim-code table
# -----------------------------------------------------------------------------
# The committed table is read by the trim and ladder benches as an ngspice
# script. make trim-table writes a new table from the ladder of the extracted
# integrator at typical, after the integrator has changed.
trim-script: $(TRIM_SCRIPT)

$(TRIM_SCRIPT): blocks/integrator/trim_table.csv blocks/integrator/trim_table.py | $(ENVIRONMENT)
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

rc-check: $(BUILD)/extracted/integrator.spice $(TRIM_SCRIPT) | $(ENVIRONMENT)
	signoff sim signoff/integrator.toml trim --corner typical
	$(PYTHON) blocks/integrator/rc_check.py $< $(BUILD)/signoff/integrator.sim.trim/spec/trim/typical/run.log

# Loop coefficients of the trimmed integrator at every corner, from the last
# sign-off run, for the behavioural loop
coefficients: | $(ENVIRONMENT)
	$(PYTHON) blocks/integrator/coefficients.py $(BUILD)/signoff/integrator blocks/integrator/coefficients.csv

# Excess phase of the extracted integrator with its strings, loads and
# output wiring taken out one at a time
$(BUILD)/extracted/gallery_resistor_string_input.spice: $(BUILD)/gds/gallery_resistor_string_input.gds
	signoff extract signoff/integrator.toml gallery_resistor_string_input

phase-study: $(BUILD)/extracted/integrator.spice $(BUILD)/extracted/gallery_resistor_string_input.spice \
		$(BUILD)/extracted/bias.spice | $(ENVIRONMENT)
	$(PYTHON) doc/phase_study.py

# -----------------------------------------------------------------------------
# Tests and housekeeping
# -----------------------------------------------------------------------------
test: all | $(ENVIRONMENT)
	$(PYTHON) -m pytest -q tests
	$(MAKE) matching size-check agreement rc-check

# Dummies and guard rings of every built cell. It does not depend on all, so
# that the missing_dummy fault's damaged GDS is judged, not rebuilt.
matching: | $(ENVIRONMENT)
	$(PYTHON) -m pohl.matching --every ota trimcap integrator bias integrator_quad

clean:
	rm -rf $(BUILD)

# -----------------------------------------------------------------------------
# Planted faults, run by signoff in a copy of the project
# -----------------------------------------------------------------------------
missing-guard-ring: | $(ENVIRONMENT)
	$(PYTHON) tests/faults/missing_guard_ring.py $(BUILD)/gds/ota.gds

missing-dummy: | $(ENVIRONMENT)
	$(PYTHON) tests/faults/missing_dummy.py $(BUILD)/gds/ota.gds

# -----------------------------------------------------------------------------
# Datasheet tables and layout picture, from the last sign-off run
# -----------------------------------------------------------------------------
doc: | $(ENVIRONMENT)
	$(PYTHON) doc/figures.py
	$(PYTHON) doc/shared_code.py

# The loop study reads the loop bench of the last sign-off run; the NTF
# and the loop's rates are generated once and committed.
loop-study: | $(ENVIRONMENT)
	$(PYTHON) doc/loop_study.py

$(BUILD)/extracted/integrator_quad.spice: $(QUAD_VIEWS)
	signoff extract signoff/integrator.toml integrator_quad

chain-probe: $(BUILD)/extracted/integrator_quad.spice | $(ENVIRONMENT)
	$(PYTHON) doc/chain_probe.py

loop-design: | $(ENVIRONMENT)
	$(PYTHON) -m loop.ntf
	$(PYTHON) -m loop.design

# gm/Id and fT of the lv devices, for the characterisation report
characterise: | $(ENVIRONMENT)
	$(PYTHON) doc/characterise.py

# -----------------------------------------------------------------------------
# Sizing on the extracted wiring
# -----------------------------------------------------------------------------
# wiring.csv is regenerated from the extraction of the OTA as built; the
# sizing is trusted only while agreement passes.
$(BUILD)/extracted/ota.spice: $(OTA_VIEWS)
	signoff extract signoff/integrator.toml ota

wiring: $(BUILD)/extracted/ota.spice | $(ENVIRONMENT)
	$(PYTHON) -m sizing.wiring $< ota blocks/ota/wiring.csv

agreement: $(BUILD)/extracted/ota.spice | $(ENVIRONMENT)
	$(PYTHON) -m sizing.agreement --corner slow

size: | $(ENVIRONMENT)
	$(PYTHON) -m sizing.search --evaluations 756 --popsize 3 --workers 2 --seed 5 \
	    --corners slow,fast,hot,cold,heavy --name ota-1 --write

# a short search of three variables at one corner, for CI, with a verdict
size-check: | $(ENVIRONMENT)
	$(PYTHON) -m sizing.search --evaluations 24 --popsize 2 --workers 2 --corners slow --name check \
	    --variables input_pair.w,mirror.w,bias.units.tail --verdict
