# wharf-null build

PYTHON ?= .venv/bin/python
BASE_PYTHON ?= python3
SIZES := targets/comparator_1v2.sizes.toml
CONFIG := signoff/offset_comparator.toml
CELLS := $(shell grep -v '^\#' wharf/cells/register.txt)
SOURCES := $(wildcard wharf/*.py wharf/cells/*.py wharf/layout/*.py wharf/devices/*.py) wharf/cells/register.txt

# Run at most 4 ngspice processes at once, and no more than there are cores
JOBS ?= $(shell cores=$$(nproc); [ $$cores -gt 4 ] && cores=4; echo $$cores)

# Worker counts of the table build benchmark, which compares them and so ignores JOBS
BENCHMARK_JOBS ?= 2 8

.PHONY: all venv tables netlists layouts check-layout wiring signoff test benchmark characterise clean distclean

all: signoff

# Set up the virtual environment
venv: .venv/.installed

.venv/.installed: pyproject.toml
	$(BASE_PYTHON) -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e ".[test]"
	touch $@

# Build the device tables that are missing or stale; each is one ngspice run of half a minute to a minute
tables: venv
	$(PYTHON) -m wharf tables --jobs $(JOBS)

# Write the netlists; signoff compares them with the committed cells/
netlists: $(CELLS:%=build/cells/%.spice)

build/cells/%.spice: $(SIZES) $(SOURCES) | venv
	$(PYTHON) -m wharf netlist $(SIZES) build/cells --cell $*

# Draw the layouts
layouts: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: $(SIZES) $(SOURCES) | venv
	$(PYTHON) -m wharf layout $(SIZES) build/gds --cell $*

# Check every drawn cell for mirror symmetry, guard rings, end dummies and crossings of input and output
check-layout: layouts
	@status=0; for cell in $(CELLS); do \
		$(PYTHON) -m wharf check-layout build/gds/$$cell.gds $$cell || status=1; \
	done; exit $$status

# Extract the drawn cell and write its wiring table, which wharf amplifier adds to the devices
wiring: layouts
	signoff extract $(CONFIG) amplifier_pair
	$(PYTHON) -m wharf.wiring build/extracted/amplifier_pair.spice amplifier_pair cells/amplifier_pair.wiring.toml

# Build the tables first, because the offset_formula fault runs the phase comparison, which reads them
signoff: tables netlists layouts
	signoff run $(CONFIG) -j $(JOBS)

# Write the shared-header study netlist that the solver comparison simulates
build/study/shared_header/amplifier_pair.spice: study/amplifier/shared_header.sizes.toml $(SOURCES) | venv
	$(PYTHON) -m wharf netlist study/amplifier/shared_header.sizes.toml build/study/shared_header

# The tests simulate the built netlists, extract the built layouts and read the tables
test: venv tables netlists layouts build/study/shared_header/amplifier_pair.spice
	JOBS='$(JOBS)' $(PYTHON) -m pytest -v -s

# Time the solver against signoff sim, and the table build from nothing on each count of BENCHMARK_JOBS
benchmark: tables netlists
	$(PYTHON) study/engine/speed.py
	$(PYTHON) study/engine/table_build.py --jobs $(BENCHMARK_JOBS)

# Run the studies that sign-off leaves out; each takes minutes
characterise: netlists layouts
	signoff sim study/amplifier/crossings.toml amplifier --schematic -j $(JOBS) --out build/study/crossings
	signoff sim $(CONFIG) amplifier --schematic --corner ss_m40_1v1 --samples 40 -j $(JOBS) --out build/study/halves_mismatch
	signoff sim study/clock/delay_chain.toml delay_chain --schematic -j $(JOBS) --out build/study/delay_chain
	$(PYTHON) study/amplifier/bench_seconds.py

# Keep the device tables, which take minutes to rebuild
clean:
	[ ! -d build ] || find build -mindepth 1 -maxdepth 1 ! -name devices -exec rm -rf {} +

distclean:
	rm -rf build
