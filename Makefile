# nameplate-sizer: `make` builds the default block as far as it exists, `make check` signs it off.

PYTHON ?= python3
SIGNOFF ?= signoff
export PYTHONPATH := $(CURDIR)/src$(if $(PYTHONPATH),:$(PYTHONPATH))

BUILD := build
DEPS := $(BUILD)/.deps
SOURCES := $(shell find src -name '*.py') pyproject.toml

.PHONY: all gds test signoff check clean

all: gds

# Python packages, once per machine and again after pyproject.toml changes
$(DEPS): pyproject.toml
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -e '.[test]'
	touch $@

gds: $(BUILD)/gds/adaptive_ota_pair.gds

$(BUILD)/gds/adaptive_ota_pair.gds: $(DEPS) $(SOURCES)
	$(PYTHON) -m nameplate_sizer.cli gds --out $(BUILD)/gds

test: $(DEPS)
	$(PYTHON) -m pytest -q tests

signoff: gds
	$(SIGNOFF) run signoff/adaptive_ota.toml

check: test signoff

clean:
	rm -rf $(BUILD)
