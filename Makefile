# Skordel: `make` builds the library, `make test` runs the tests and sign-off.

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)
export OMP_NUM_THREADS := 1

CELLS := skordel_dicelatch_1 skordel_tap_1 skordel_fill_1
CONFIGS := signoff/skordel.toml

LAYOUT_SOURCES := $(wildcard skordel/*.py skordel/layout/*.py)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/skordel_site.lef

TIMED = /usr/bin/time -f "step $@: %e s wall, %U s user, %S s system"

.PHONY: all venv gds lef extract views test pytest signoff clean
.DELETE_ON_ERROR:

all: lef extract

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# layouts
gds: $(GDS)
build/gds/%.gds: skordel/cells/%.py $(LAYOUT_SOURCES) $(VENV)/.done
	$(TIMED) $(PY) -m skordel.cells $* $@

# abstracts
lef: $(LEF)
build/lef/skordel_site.lef: skordel/views/lef.py skordel/template.py $(VENV)/.done
	$(PY) -m skordel.views.lef --site $@
.SECONDEXPANSION:
build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.v skordel/views/lef.py $(VENV)/.done
	$(PY) -m skordel.views.lef --cell $* --gds $< --verilog cells/$*/$*.v --out $@

# extracted netlists, as sign-off simulates them
extract: build/extracted/.done
build/extracted/.done: $(GDS) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice) $(CONFIGS)
	$(TIMED) signoff extract signoff/skordel.toml $(CELLS)
	touch $@

# committed views from the build
views: lef
	cp build/lef/*.lef lef/

# Every configuration is run whole, cells first; the first failure stops the test.
test: pytest signoff

pytest: $(VENV)/.done
	$(TIMED) $(PY) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  /usr/bin/time -f "step signoff $$config: %e s wall, %U s user, %S s system" signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
