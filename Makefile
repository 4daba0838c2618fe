# saddle-shift cells, views and the CI gate

PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
VENV := .venv
SS := PYTHONPATH=$(CURDIR)/src $(VENV)/bin/python -m saddle_shift.cli
CONFIGS := signoff/lh33.toml
CELL ?=

.PHONY: cells check rules-check gds schematics extract views lef-update test venv

venv: $(VENV)/stamp

$(VENV)/stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

rules-check: venv
	$(SS) rules check

gds: venv
	$(SS) gds $(CELL)

schematics: venv
	$(SS) schematic $(CELL)

views: gds
	$(SS) lef $(CELL)

# committed abstracts follow the rebuilt ones only on request
lef-update: views
	cp build/lef/*.lef lef/

extract: gds schematics
	for config in $(CONFIGS); do signoff extract $$config $(CELL) || exit 1; done

cells: gds schematics views extract

test: venv
	$(VENV)/bin/python -m pytest -q

# pending is printed even when a step before it failed
check: venv
	@status=0; \
	$(VENV)/bin/python -m pytest -q || status=1; \
	$(MAKE) --no-print-directory cells || status=1; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status
