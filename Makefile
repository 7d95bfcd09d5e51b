# wharf-null build

PYTHON ?= .venv/bin/python
BASE_PYTHON ?= python3
SIZES := targets/comparator_1v2.sizes.toml
CONFIG := signoff/offset_comparator.toml
LAYOUT_SOURCES := $(wildcard wharf/layout/*.py)

.PHONY: all venv netlists layouts signoff test clean

all: signoff

# Set up the virtual environment
venv: .venv/.installed

.venv/.installed: pyproject.toml
	$(BASE_PYTHON) -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e ".[test]"
	touch $@

# Write the netlists; signoff compares them with the committed cells/
netlists: build/cells/amplifier_pair.spice

build/cells/amplifier_pair.spice: $(SIZES) wharf/netlist.py wharf/templates/amplifier_pair.spice.j2 | venv
	$(PYTHON) -m wharf.cli netlist $(SIZES) build/cells

# Draw the layouts
layouts: build/gds/amplifier_pair.gds

build/gds/amplifier_pair.gds: $(SIZES) $(LAYOUT_SOURCES) | venv
	$(PYTHON) -m wharf.layout $(SIZES) build/gds

signoff: netlists layouts
	signoff run $(CONFIG)

test: venv
	$(PYTHON) -m pytest -v

clean:
	rm -rf build
