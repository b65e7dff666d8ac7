# cesprim build and test

PYTHON ?= python3
VENV ?= .venv
PY := $(VENV)/bin/python
STAGE := tools/stage

# The package is read from this tree, so a patched copy builds its own code.
export PYTHONPATH := $(CURDIR)

.PHONY: all primitives schematic netlist config test pytest signoff pending lock bench clean

all: primitives

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

primitives: $(VENV)/installed
	$(PY) -m cesprim.cli build primitives --out build/primitives

# Type the schematics from the committed sizing, then netlist them with xschem
schematic: $(VENV)/installed
	$(PY) -m cesprim.cli schematic

netlist: $(VENV)/installed
	$(PY) -m cesprim.cli netlist

config: $(VENV)/installed
	$(PY) -m cesprim.cli config

test: $(VENV)/installed
	@$(STAGE) build $(MAKE) --no-print-directory primitives
	@$(STAGE) schematic $(PY) -m cesprim.cli schematic --check
	@$(STAGE) netlist $(PY) -m cesprim.cli netlist --check
	@$(STAGE) pytest $(PY) -m pytest -q
	@$(STAGE) ring-net $(PY) -m cesprim.cli check ring-net build/primitives/ring_*.gds
	@$(STAGE) implants $(PY) -m cesprim.cli check implants build/primitives/nfet5_*.gds build/primitives/pfet5_*.gds \
		build/primitives/pair_*.gds build/primitives/quad_*.gds build/primitives/mirror_*.gds \
		build/primitives/ring_*.gds build/primitives/res_*.gds
	@$(STAGE) centroid $(PY) -m cesprim.cli check centroid build/primitives/pair_*.gds build/primitives/quad_*.gds \
		build/primitives/res_*.gds
	@$(STAGE) rings $(PY) -m cesprim.cli check rings build/primitives/nfet5_*.gds build/primitives/pfet5_*.gds \
		build/primitives/pair_*.gds build/primitives/quad_*.gds build/primitives/mirror_*.gds
	@$(STAGE) dummies $(PY) -m cesprim.cli check dummies build/primitives/pair_*.gds build/primitives/quad_*.gds \
		build/primitives/mirror_*.gds build/primitives/res_*.gds
	@$(STAGE) pins $(PY) -m cesprim.cli check pins build/primitives/*.gds
	@$(STAGE) cuts $(PY) -m cesprim.cli check cuts build/primitives/*.gds
	@status=0; \
	$(STAGE) signoff-primitives signoff run signoff/primitives.toml || status=1; \
	$(STAGE) signoff-mixer signoff run signoff/gilbert_mixer.toml || status=1; \
	$(STAGE) mixer-prediction $(PY) -m cesprim.cli size mixer --against build/signoff/gilbert_mixer/spec/values.csv || status=1; \
	$(STAGE) tempco $(PY) -m cesprim.cli check tempco build/xschem/gilbert_mixer.spice || status=1; \
	$(STAGE) pending cat signoff/pending; \
	exit $$status

# Run both configurations even when the first fails. The mixer's reads the
# netlist of its schematic, so netlist it first.
signoff: primitives
	@status=0; \
	signoff run signoff/primitives.toml || status=1; \
	{ $(PY) -m cesprim.cli netlist && signoff run signoff/gilbert_mixer.toml; } || status=1; \
	exit $$status

pending:
	@cat signoff/pending

# Time cesprim against Magic's device generator; a benchmark, never run in CI
bench: $(VENV)/installed
	$(PY) tools/bench_magic

# Copy the locked specification; never run in CI.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
