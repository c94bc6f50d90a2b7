# Erva: make builds every view into build/, make check runs the tests and the sign-off
SHELL := /bin/bash
PYTHON_EXE ?= /opt/eda/bin/python
VENV := build/venv
PY := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)
export PDK_ROOT ?= /opt/pdk

CELLS := INV_X1 NAND2_X1 TAP_VNW FILL
LOGIC := INV_X1 NAND2_X1
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/erva_site.lef
SOURCES := $(wildcard erva/*.py erva/pcells/*.py) template.toml
CI_CORNERS := typ_0p40V_25C slow_0p36V_m40C typ_1p20V_25C
MORE_CORNERS := slow_1p08V_125C fast_0p44V_125C fast_1p32V_m40C
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS := $(CI_CORNERS:%=build/lib/erva_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
CHAR_SOURCES := $(wildcard erva/char/*.py) corners.toml $(foreach cell,$(CELLS),cells/$(cell)/$(cell).toml lef/$(cell).lef)

.PHONY: all gds lef sweep extract lib verilog corners docs update check setup clean
.SECONDEXPANSION:

all: gds lef sweep lib verilog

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

extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.spice
	signoff extract signoff/erva.toml $*

lib: $(LIBS)

build/lib/erva_%.lib: $(EXTRACTED) $(CHAR_SOURCES) | $(VENV)/.done
	bash .ci/stage char-$* $(PY) -m erva.char --corner $* --out $@ $(CELLS)

corners: $(MORE_CORNERS:%=build/lib/erva_%.lib)

verilog: $(VERILOG)

build/verilog/%.v: build/lib/erva_typ_0p40V_25C.lib cells/$$*/$$*.toml erva/verilog.py | $(VENV)/.done
	$(PY) -m erva.verilog $* --liberty build/lib/erva_typ_0p40V_25C.lib

CELL_DOCS := $(LOGIC:%=doc/cells/%.md)

docs: doc/template.md $(CELL_DOCS)

doc/cells/%.md doc/cells/%.png: $(CI_CORNERS:%=lib/erva_%.lib) lef/$$*.lef cells/$$*/$$*.toml build/gds/$$*.gds erva/datasheet.py | $(VENV)/.done
	$(PY) -m erva.datasheet $* --out doc/cells

doc/template.md: template.toml erva/template.py erva/templatedoc.py | $(VENV)/.done
	$(PY) -m erva.templatedoc $@

# committed views and generated docs, from a fresh build
update: all docs
	cp $(LEF) lef/
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/

check: all
	bash .ci/stage docs $(PY) -m erva.templatedoc doc/template.md --check
	bash .ci/stage docs-cells $(PY) -m erva.datasheet $(LOGIC) --out doc/cells --check
	bash .ci/stage pytest $(PY) -m pytest -q
	bash .ci/stage leakage $(PY) -m erva leakage --liberty $(CI_CORNERS:%=lib/erva_%.lib) --netlists build/extracted --work build/leakage
	bash .ci/stage signoff-cells signoff run signoff/erva.toml
	bash .ci/stage signoff-pcells signoff run signoff/pcells.toml

clean:
	rm -rf build
