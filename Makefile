# nameplate-sizer: `make` builds the default block as far as it exists, `make check` signs it off.

PYTHON ?= python3
# the layout check runs on KLayout's Python module, which the EDA tools' own Python carries
PYTHON_EXE ?= $(PYTHON)
SIGNOFF ?= signoff
export PYTHONPATH := $(CURDIR)/src$(if $(PYTHONPATH),:$(PYTHONPATH))

BUILD := build
DEPS := $(BUILD)/.deps
SOURCES := $(shell find src -name '*.py') pyproject.toml

TABLES := $(BUILD)/tables/.done
PELGROM := $(BUILD)/pelgrom/.done
PREDICTIONS := $(BUILD)/adaptive_ota/predictions.txt
DESIGNS := $(wildcard blocks/adaptive_ota/designs/*.yaml)
SIZING := $(BUILD)/adaptive_ota/feasibility.json
NETLIST := blocks/adaptive_ota/adaptive_ota.spice
BENCHES := $(wildcard benches/adaptive_ota/*.spice)

.PHONY: all gds tables pelgrom predict size sized netlist check-layout subtractor-check subtractor-doc kit-law plots test unit signoff check clean

all: gds tables pelgrom predict size netlist

# Python packages, once per machine and again after pyproject.toml changes
$(DEPS): pyproject.toml
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -e '.[test]'
	touch $@

GDS := $(BUILD)/gds/adaptive_ota_pair.gds $(BUILD)/gds/primitive_samples.gds

gds: $(GDS)

$(GDS) &: $(DEPS) $(SOURCES) blocks/adaptive_ota/sized.yaml
	$(PYTHON) -m nameplate_sizer.cli gds --out $(BUILD)/gds

# common centroid, dummies and closed tap rings of every drawn cell, read from its GDS
check-layout: $(GDS)
	$(PYTHON_EXE) -m nameplate_sizer.cli check-layout $(GDS) --out $(BUILD)

tables: $(TABLES)

$(TABLES): $(DEPS) src/nameplate_sizer/tables.py src/nameplate_sizer/decks.py src/nameplate_sizer/templates/table_sweep.spice.j2
	$(PYTHON) -m nameplate_sizer.cli tables --out $(BUILD)/tables --work $(BUILD)/runs/tables
	touch $@

pelgrom: $(PELGROM)

$(PELGROM): $(DEPS) src/nameplate_sizer/pelgrom.py src/nameplate_sizer/decks.py src/nameplate_sizer/templates/mismatch.spice.j2
	$(PYTHON) -m nameplate_sizer.cli pelgrom --out $(BUILD)/pelgrom --work $(BUILD)/runs/pelgrom
	touch $@

predict: $(PREDICTIONS)

# every binding row at every corner point for the starting designs and the study circuit
$(PREDICTIONS): $(TABLES) $(PELGROM) $(SOURCES) $(DESIGNS) blocks/adaptive_ota/spec.yaml
	mkdir -p $(dir $@)
	$(PYTHON) -m nameplate_sizer.cli predict --json $(BUILD)/adaptive_ota/predictions.json > $@.part
	mv $@.part $@
	cat $@

size: $(SIZING)

# both pair polarities sized, drawn and confirmed by simulation on their schematics; the report, the
# chosen design, both drawn designs and the sizing page go to build/adaptive_ota
$(SIZING): $(TABLES) $(PELGROM) $(SOURCES) $(DESIGNS) blocks/adaptive_ota/spec.yaml $(BENCHES)
	mkdir -p $(dir $@)
	$(PYTHON) -m nameplate_sizer.cli size blocks/adaptive_ota/spec.yaml --out $(BUILD)/adaptive_ota --confirm

# the committed copies of the chosen design and the sizing page; a flow test holds them to the build
sized: $(SIZING)
	cp $(BUILD)/adaptive_ota/sized.yaml blocks/adaptive_ota/sized.yaml
	cp $(BUILD)/adaptive_ota/adaptive_ota_sizing.md doc/adaptive_ota_sizing.md

netlist: $(NETLIST)

# the block's subcircuit, rendered from the committed sized design; a flow test holds that design to the build
$(NETLIST): blocks/adaptive_ota/sized.yaml src/nameplate_sizer/netlist.py src/nameplate_sizer/templates/adaptive_ota.spice.j2 $(DEPS)
	$(PYTHON) -m nameplate_sizer.cli netlist blocks/adaptive_ota/sized.yaml --out $@

# DC sweeps of the drawn block against the subtractor law at tt and three temperatures;
# RECORD=doc/runs also keeps the sweeps that doc/subtractor.md and its plot show
subtractor-check: $(TABLES) $(PELGROM) $(NETLIST)
	$(PYTHON) -m nameplate_sizer.cli subtractor-check $(if $(RECORD),--record $(RECORD))

# idd at every corner point and the UGF at -40 C under the kit's xhrpoly law, with the drawn pair
# as Magic extracts it in place of the schematic's pair and tail
kit-law: $(GDS) $(NETLIST)
	$(SIGNOFF) extract signoff/adaptive_ota.toml adaptive_ota_pair
	$(PYTHON) -m nameplate_sizer.cli kit-law --pair $(BUILD)/extracted/adaptive_ota_pair.spice

# the committed derivation in doc/subtractor.md; a unit test compares it with the code
subtractor-doc: $(DEPS)
	$(PYTHON) -m nameplate_sizer.cli subtractor --doc

# the committed plots in doc/plots; not part of check
plots: $(TABLES)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -e '.[test,plot]'
	$(PYTHON) -m nameplate_sizer.cli plots --tables $(BUILD)/tables --out doc/plots

# unit tests only, in seconds
unit: $(DEPS)
	$(PYTHON) -m pytest -q tests --ignore=tests/flow

# unit tests and the flow tests, which read the tables, the fit and the drawn pair and run ngspice
test: $(DEPS) $(TABLES) $(PELGROM) $(PREDICTIONS) $(SIZING) $(GDS)
	$(PYTHON) -m pytest -q tests

signoff: gds $(NETLIST)
	$(SIGNOFF) run signoff/adaptive_ota.toml

# the DC-sweep check of the subtractor law runs in the flow tests, one case for each temperature
check: test check-layout signoff

clean:
	rm -rf $(BUILD)
