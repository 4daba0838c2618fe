# saddle-shift cells, views and the CI gate

PYTHON ?= python3
VENV := .venv
SS := PYTHONPATH=$(CURDIR)/src $(VENV)/bin/python -m saddle_shift.cli
CONFIGS := signoff/lh12.toml signoff/lh33.toml
CELL ?=
STAGES := gds schematics views extract

.PHONY: setup cells check rules-check template-check gds schematics extract views lef-update test venv

venv: $(VENV)/stamp

$(VENV)/stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# PDK_ROOT comes from the caller only, and setup stops on a missing kit or tool
setup: venv
	@$(SS) setup

rules-check: venv
	$(SS) rules check

gds: venv
	$(SS) gds $(CELL)

# CELL names a slice here; stack arrays are not slices
template-check: gds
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

# the stages run in a second make, so that setup has passed before the first of them
cells: setup
	@$(MAKE) --no-print-directory $(STAGES)

test: venv
	$(VENV)/bin/python -m pytest -q

# pending is printed even when a step after setup failed
check: setup
	@status=0; \
	$(VENV)/bin/python -m pytest -q || status=1; \
	$(MAKE) --no-print-directory $(STAGES) || status=1; \
	$(SS) check template || status=1; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status
