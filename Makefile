# saddle-shift cells, views and the CI gate

PYTHON ?= python3
VENV := .venv
SS := PYTHONPATH=$(CURDIR)/src $(VENV)/bin/python -m saddle_shift.cli
FAMILIES := lh12 lh33
CONFIGS := $(foreach family,$(FAMILIES),signoff/$(family).toml)
CELL ?=

.PHONY: preflight setup cells rebuild check rules-check template-check gds schematics extract views lib lef-update lib-update kit-extract test venv

venv: $(VENV)/stamp

# quiet, because setup promises a single line even on the run that makes the venv
$(VENV)/stamp: pyproject.toml
	@$(PYTHON) -m venv $(VENV)
	@$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	@touch $@

# PDK_ROOT comes from the caller only. The kit, the tools and HOME are checked with the system
# Python before the venv is built, so a missing part stops the run within a second.
preflight:
	@PYTHONPATH=$(CURDIR)/src $(PYTHON) -m saddle_shift.kit

setup: preflight
	@$(MAKE) --no-print-directory venv
	@$(SS) setup

rules-check: venv
	$(SS) rules check

gds: venv
	$(SS) gds $(CELL)

# CELL names a slice here, and a stack array is refused before gds rewrites build/
template-check: venv
	@$(SS) cells --slices $(CELL) > /dev/null
	@$(MAKE) --no-print-directory gds
	$(SS) check template $(CELL)

schematics: venv
	$(SS) schematic $(CELL)

views: gds
	$(SS) lef $(CELL)

# committed abstracts follow the rebuilt ones only on request
lef-update: views
	cp build/lef/*.lef lef/

# with CELL, only the configuration that lists it extracts
extract: gds schematics
	for config in $(CONFIGS); do \
		if [ -z "$(CELL)" ] || grep -q '"$(CELL)"' $$config; then signoff extract $$config $(CELL) || exit 1; fi; \
	done

# characterisation of the extracted netlists, then Liberty per family and corner and the Verilog models;
# with CELL, only that slice is characterised, and its family's Liberty takes the other cells' last results.
# A stack array is refused before extract rewrites build/
lib: venv
	@$(SS) cells --slices $(CELL) > /dev/null
	@$(MAKE) --no-print-directory extract
	$(SS) characterise $(CELL)
	$(SS) liberty
	$(SS) verilog $(CELL)

# only the family libraries are committed, not the Liberty of single cells that saddle-shift build writes
lib-update: lib
	cp $(foreach family,$(FAMILIES),build/lib/$(family)_*.lib) lib/
	cp build/verilog/*.v verilog/

# the kit's own level shifter, extracted for comparison with ours (saddle-shift characterise sg13g2_LevelUp)
kit-extract: venv
	signoff extract signoff/kit_levelup.toml sg13g2_LevelUp

# every view of every cell and stack array (saddle-shift build), then Liberty per family and corner
# and the Verilog models from the family's typical Liberty, which the signoff configurations use
rebuild: venv
	$(SS) build
	$(SS) liberty
	$(SS) verilog

# the build runs in a second make, so that setup has passed before it starts
cells: setup
	@$(MAKE) --no-print-directory rebuild

# one pytest worker a core, each with its own run folders and HOME
PYTEST := $(VENV)/bin/python -m pytest -q -n auto --dist loadgroup

test: venv
	$(PYTEST)

# pending is printed even when a step after setup failed; a failed rebuild skips the checks
# of the views, which would otherwise judge those of an earlier build
check: setup
	@status=0; \
	$(PYTEST) || status=1; \
	if $(MAKE) --no-print-directory rebuild; then \
		$(SS) check template || status=1; \
		for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	else \
		status=1; \
		echo "make check: the rebuild failed, so neither the template check nor signoff ran" >&2; \
	fi; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status
