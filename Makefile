# Skordel: `make` builds the library, `make test` runs the tests and sign-off.

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)
export OMP_NUM_THREADS := 1

CELLS := skordel_dicelatch_1 skordel_dicelatchiso_1 skordel_dicelatch2_1 skordel_dff_1 skordel_diceff_1 skordel_tap_1 skordel_fill_1
CONFIGS := signoff/skordel.toml
# cells that the characteriser does not cover yet; each has rows in signoff/pending
UNTIMED := skordel_dff_1 skordel_diceff_1
TIMED_CELLS := $(filter-out $(UNTIMED),$(CELLS))

LAYOUT_SOURCES := $(wildcard skordel/*.py skordel/layout/*.py)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/skordel_site.lef

LIBERTY := build/lib/skordel_typ_1p20V_25C.lib build/lib/skordel_slow_1p08V_125C.lib
MODELS := $(foreach cell,$(TIMED_CELLS),cells/$(cell)/$(cell).v)

TIMED = /usr/bin/time -f "step $@: %e s wall, %U s user, %S s system"

.PHONY: all venv gds lef extract liberty views sampler pinaccess pins test pytest signoff study comparison clean
.DELETE_ON_ERROR:

all: lef extract sampler liberty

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

# extracted netlists, as sign-off simulates them, and the kit latch that the delay bench compares with
extract: build/extracted/.done
build/extracted/.done: $(GDS) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice) $(CONFIGS)
	$(TIMED) signoff extract signoff/skordel.toml $(CELLS) sg13g2_dlhq_1
	touch $@

# Liberty of each corner from our own ngspice runs on the extracted netlists; the two corners share the cores
liberty: $(LIBERTY)
build/lib/skordel_typ_1p20V_25C.lib: build/extracted/.done $(wildcard skordel/characterise/*.py)
	mkdir -p build/lib
	$(TIMED) $(PY) -m skordel.characterise --corner tt --out $@ $(TIMED_CELLS)
build/lib/skordel_slow_1p08V_125C.lib: build/extracted/.done $(wildcard skordel/characterise/*.py)
	mkdir -p build/lib
	$(TIMED) $(PY) -m skordel.characterise --corner ss --out $@ $(TIMED_CELLS)

# routed block of every row cell
sampler: build/sampler/6_final.gds
build/platform/platform.tcl: flow/platform.py skordel/template.py $(wildcard lef/*.lef) $(VENV)/.done
	$(PY) -m flow.platform --out build/platform --lef lef
build/sampler/6_final.odb: flow/sampler/run.tcl flow/sampler/sampler.v build/platform/platform.tcl
	mkdir -p build/sampler
	$(TIMED) openroad -no_init -exit -log build/sampler/run.log flow/sampler/run.tcl >/dev/null || { tail -20 build/sampler/run.log; exit 1; }
	grep '^sampler:' build/sampler/run.log
build/sampler/6_final.gds: build/sampler/6_final.odb flow/merge_gds.py $(GDS)
	$(PY) -m flow.merge_gds build/sampler/6_final.def $@

# access points of the router, by cell and pin; phony so that a report with misses is kept
pinaccess: build/sampler/6_final.odb $(VENV)/.done
	$(TIMED) $(PY) -m skordel.pinaccess build/sampler/access_points.txt --odb build/sampler/6_final.odb --out reports/pin_access.txt

# committed views from the build; the specify blocks of the timed cells' models follow the typical Liberty
views: lef liberty
	cp build/lef/*.lef lef/
	cp $(LIBERTY) lib/
	$(PY) -m skordel.views.specify --liberty lib/skordel_typ_1p20V_25C.lib $(MODELS)

# Every configuration is run whole, cells first; the first failure stops the test.
test: pytest pins signoff

# pin access must have no miss that signoff/pending does not list
pins: all
	$(TIMED) $(PY) -m skordel.pinaccess build/sampler/access_points.txt --odb build/sampler/6_final.odb \
	  --out build/sampler/pin_access.txt --pending signoff/pending

# the tests read the extracted netlists
pytest: all
	$(TIMED) $(PY) -m pytest -q tests

# upset study, written to doc/seu_study.rst; not part of CI
study: all
	$(TIMED) $(PY) -m skordel.seu.study

signoff: all
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  /usr/bin/time -f "step signoff $$config: %e s wall, %U s user, %S s system" signoff run $$config || exit 1; \
	done

# our latches beside the kit's, from the committed Liberty, written to doc/kit_comparison.rst
comparison: $(VENV)/.done
	$(PY) -m skordel.characterise.compare --out doc/kit_comparison.rst

clean:
	rm -rf build
