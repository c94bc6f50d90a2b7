# Erva: make builds every view into build/, make check runs the tests and the sign-off
SHELL := /bin/bash
PYTHON_EXE ?= /opt/eda/bin/python
VENV := build/venv
PY := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)
export PDK_ROOT ?= /opt/pdk

CELLS := INV_X1 NAND2_X1 TAP_VNW FILL
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/erva_site.lef
SOURCES := $(wildcard erva/*.py erva/pcells/*.py) template.toml

.PHONY: all gds lef sweep docs update check setup clean
.SECONDEXPANSION:

all: gds lef sweep

setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	bash .ci/install
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

gds: $(GDS)

build/gds/%.gds: cells/$$*/$$*.py cells/$$*/$$*.spice $(SOURCES) | $(VENV)/.done
	$(PY) $< $@

lef: $(LEF)

SWEEP := build/sweep/PCELL_SWEEP.gds build/sweep/PCELL_SWEEP.spice build/sweep/PCELL_SWEEP_dc.sp

sweep: $(SWEEP)

$(SWEEP) &: $(SOURCES) | $(VENV)/.done
	$(PY) -m erva.pcells.sweep --gds build/sweep/PCELL_SWEEP.gds --spice build/sweep/PCELL_SWEEP.spice --bench build/sweep/PCELL_SWEEP_dc.sp

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.spice scripts/lef.tcl erva/lef.py | $(VENV)/.done
	$(PY) -m erva.lef $* --out $@

build/lef/erva_site.lef: template.toml erva/lef.py | $(VENV)/.done
	$(PY) -m erva.lef --site $@

docs: doc/template.md

doc/template.md: template.toml erva/template.py erva/templatedoc.py | $(VENV)/.done
	$(PY) -m erva.templatedoc $@

# committed views and generated docs, from a fresh build
update: all docs
	cp $(LEF) lef/

check: all
	bash .ci/stage docs $(PY) -m erva.templatedoc doc/template.md --check
	bash .ci/stage pytest $(PY) -m pytest -q
	bash .ci/stage signoff-cells signoff run signoff/erva.toml
	bash .ci/stage signoff-pcells signoff run signoff/pcells.toml

clean:
	rm -rf build
