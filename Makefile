# Erva: make builds every view into build/, make check runs the tests and the sign-off
SHELL := /bin/bash
PYTHON_EXE ?= /opt/eda/bin/python
PYTHON ?= python3.11
VENV := build/venv
PY := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)
export PDK_ROOT ?= /opt/pdk

CELLS := INV_X1 NAND2_X1 BUF_X2 DFF_PG TAP_VNW FILL
LOGIC := INV_X1 NAND2_X1 BUF_X2
SEQUENTIAL := DFF_PG
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/erva_site.lef
SOURCES := $(wildcard erva/*.py erva/pcells/*.py) template.toml
CI_CORNERS := typ_0p40V_25C slow_0p36V_m40C typ_1p20V_25C
MORE_CORNERS := slow_1p08V_125C fast_0p44V_125C fast_1p32V_m40C
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS := $(CI_CORNERS:%=build/lib/erva_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
CHAR_SOURCES := $(wildcard erva/char/*.py) corners.toml $(foreach cell,$(CELLS),cells/$(cell)/$(cell).toml lef/$(cell).lef)

.PHONY: all gds lef sweep extract lib verilog corners corners-leakage corners-skew docs update check setup clean block block-place study
.SECONDEXPANSION:
# a target whose recipe failed, a gate among them, is never left behind to pass the next run
.DELETE_ON_ERROR:

all: gds lef sweep lib verilog block

setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	bash .ci/install
	@version=$$($(PYTHON) -c 'import sys; print("%d.%d" % sys.version_info[:2])' 2>/dev/null); \
		[ "$$version" = 3.11 ] || { echo "setup: Erva needs Python 3.11, and $(PYTHON) is $${version:-not found}; run make PYTHON=/path/to/python3.11"; exit 1; }
	$(PYTHON) -m venv $(VENV)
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

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.spice cells/$$*/$$*.toml scripts/lef.tcl erva/lef.py | $(VENV)/.done
	$(PY) -m erva.lef $* --out $@

build/lef/erva_site.lef: template.toml erva/lef.py | $(VENV)/.done
	$(PY) -m erva.lef --site $@

extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.spice
	signoff extract signoff/erva.toml $*

KIT_EXTRACTED := build/extracted/sg13g2_inv_1.spice build/extracted/sg13g2_nand2_1.spice build/extracted/sg13g2_buf_2.spice \
	build/extracted/sg13g2_dfrbpq_1.spice

build/extracted/sg13g2_%.spice: signoff/kit.toml
	signoff extract signoff/kit.toml sg13g2_$*

lib: $(LIBS)

build/lib/erva_%.lib: $(EXTRACTED) $(CHAR_SOURCES) | $(VENV)/.done
	bash .ci/stage char-$* $(PY) -m erva.char --corner $* --out $@ $(CELLS)

corners: $(MORE_CORNERS:%=build/lib/erva_%.lib) corners-leakage corners-skew

# Vmin of every logic cell and flip-flop, and the flip-flops' retention, at the skewed corners of corners.toml
SKEW_CORNERS := sf_0p36V_m40C fs_0p36V_m40C sf_0p36V_125C fs_0p36V_125C
corners-skew: $(SKEW_CORNERS:%=build/corners/%.log)

build/corners/%.log: $(EXTRACTED) corners.toml erva/vmin.py erva/retention.py | $(VENV)/.done
	mkdir -p $(@D)
	{ for cell in $(LOGIC) $(SEQUENTIAL); do $(PY) -m erva vmin --cell $$cell --corner $* --work build/corners/$*/vmin_$$cell || exit 1; done; \
	  for cell in $(SEQUENTIAL); do $(PY) -m erva retention --cell $$cell --corner $* --work build/corners/$*/retention_$$cell || exit 1; done; } > $@.part
	mv $@.part $@
	grep -h "^vmin: \|^retention: .* worst case\|^retention_\|^clock_hz" $@

verilog: $(VERILOG)

build/verilog/%.v: build/lib/erva_typ_0p40V_25C.lib cells/$$*/$$*.toml erva/verilog.py | $(VENV)/.done
	$(PY) -m erva.verilog $* --liberty build/lib/erva_typ_0p40V_25C.lib

CELL_DOCS := $(LOGIC:%=doc/cells/%.md) doc/cells/DFF_PG.md

# the routed block, synthesised from RTL by ORFS on our platform
BLOCK := wake4
BLOCK_WORK := build/block
BLOCK_RESULTS := $(BLOCK_WORK)/results/erva/$(BLOCK)/base
BLOCK_LOGS := $(BLOCK_WORK)/logs/erva/$(BLOCK)/base
ORFS = $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/$(BLOCK)/config.mk \
	WORK_HOME=$(CURDIR)/$(BLOCK_WORK) ERVA_ROOT=$(CURDIR) NUM_CORES=$(shell nproc)
BLOCK_INPUTS := $(GDS) $(CELLS:%=lef/%.lef) lef/erva_site.lef $(CI_CORNERS:%=lib/erva_%.lib) \
	$(wildcard platform/erva/*) $(wildcard block/$(BLOCK)/*)
BLOCK_DENSITY = $(shell $(ORFS) --no-print-directory print-PLACE_DENSITY | sed -n 's/^PLACE_DENSITY: //p')

block: $(BLOCK_WORK)/gates.ok

block-place: $(BLOCK_WORK)/placed.def

$(BLOCK_WORK)/placed.def: $(BLOCK_INPUTS)
	bash .ci/stage block-place $(ORFS) place
	grep -q -- "-density $(BLOCK_DENSITY) " $(BLOCK_LOGS)/3_3_place_gp.log || \
		{ echo "block: global placement did not run at the design's PLACE_DENSITY $(BLOCK_DENSITY)"; exit 1; }
	echo "read_db $(BLOCK_RESULTS)/3_place.odb; write_def $@" > $(BLOCK_WORK)/write_def.tcl
	openroad -no_init -exit $(BLOCK_WORK)/write_def.tcl
	bash .ci/stage block-placed-check $(PY) -m erva blockcheck --stage placed --def $@

$(BLOCK_RESULTS)/6_final.gds: $(BLOCK_WORK)/placed.def
	bash .ci/stage block-route $(ORFS)

# the routed block's checks: slack at every Liberty corner gated at the slow one, with the mismatch derates of
# the block's own worst path there (python -m erva derate), and antennas
DERATE_CORNER := slow_0p36V_m40C
BLOCK_DERATE := block/$(BLOCK)/derate.tcl
$(BLOCK_WORK)/gates.ok: $(BLOCK_RESULTS)/6_final.gds erva/blocksta.py signoff/pending $(BLOCK_DERATE) platform/erva/sta.tcl
	bash .ci/stage block-routed-check $(PY) -m erva blockcheck --stage routed --def $(BLOCK_RESULTS)/6_final.def
	for corner in $(CI_CORNERS); do \
		derate=$$( [ $$corner = $(DERATE_CORNER) ] && echo $(BLOCK_DERATE) ); \
		CORNER=$$corner RESULTS=$(BLOCK_RESULTS) ERVA_ROOT=$(CURDIR) DESIGN_NAME=$(BLOCK) DERATE=$$derate \
			sta -no_init -exit platform/erva/sta.tcl > $(BLOCK_WORK)/sta_$$corner.log || exit 1; \
	done
	grep -h "^derates\|^worst hold path" $(CI_CORNERS:%=$(BLOCK_WORK)/sta_%.log)
	ODB=$(BLOCK_RESULTS)/6_final.odb REPORT=$(BLOCK_WORK)/antennas.rpt \
		openroad -no_init -exit platform/erva/antenna.tcl > $(BLOCK_WORK)/antennas.log
	$(PY) -m erva blocksta --gate slow_0p36V_m40C --antennas $(BLOCK_WORK)/antennas.log --design $(BLOCK) --pending signoff/pending \
		$(foreach corner,$(CI_CORNERS),--sta $(corner)=$(BLOCK_WORK)/sta_$(corner).log)
	touch $@

docs: doc/template.md $(CELL_DOCS) doc/leakage.md doc/compare.md

# the tables exit 1 on a miss, which signoff's spec rows gate with the pending list; 2 is a tool error
LEAKAGE_TABLES = $(PY) -m erva leakage --tables --netlists build/extracted --cells $(filter-out $(SEQUENTIAL),$(CELLS)) --work build/leakage

doc/leakage.md: $(EXTRACTED) corners.toml erva/leakage.py | $(VENV)/.done
	$(LEAKAGE_TABLES) --out $@; test $$? -ne 2

doc/compare.md: $(EXTRACTED) $(KIT_EXTRACTED) $(CI_CORNERS:%=lib/erva_%.lib) doc/compare.json corners.toml erva/leakage.py erva/compare.py erva/datasheet.py | $(VENV)/.done
	$(PY) -m erva compare --cells $(LOGIC) DFF_PG --out $@

corners-leakage: $(EXTRACTED) | $(VENV)/.done
	$(LEAKAGE_TABLES) --fast; test $$? -ne 2

doc/cells/figures.json: $(EXTRACTED) corners.toml erva/leakage.py erva/vmin.py erva/cellfigures.py | $(VENV)/.done
	$(PY) -m erva.cellfigures $(LOGIC) --out $@

doc/cells/%.md doc/cells/%.png: $(CI_CORNERS:%=lib/erva_%.lib) lef/$$*.lef cells/$$*/$$*.toml build/gds/$$*.gds erva/datasheet.py doc/cells/figures.json doc/compare.json | $(VENV)/.done
	$(PY) -m erva.datasheet $* --out doc/cells

# the kit cells characterised as ours at the CI corners, their Vmin, and sg13g2_dfrbpq_1 in standby, outside check
# (about 12 core-minutes), for doc/compare.json
.PHONY: compare
KIT_CELLS := sg13g2_inv_1 sg13g2_nand2_1 sg13g2_buf_2
KIT_LIBS := $(CI_CORNERS:%=build/compare/lib/kit_%.lib)

compare: $(KIT_LIBS) build/extracted/DFF_PG.spice build/extracted/sg13g2_dfrbpq_1.spice | $(VENV)/.done
	$(PY) -m erva compare --cells $(LOGIC) --kit-libs build/compare/lib --kit-figures doc/compare.json
	$(PY) -m erva compare --cells DFF_PG --energy --kit-figures doc/compare.json
	$(PY) -m erva compare --cells $(LOGIC) --vmin --kit-figures doc/compare.json --work build/compare
	$(PY) -m erva compare --cells DFF_PG --standby --kit-figures doc/compare.json --work build/compare
	$(MAKE) doc/compare.md $(CELL_DOCS)

build/compare/lib/kit_%.lib: $(EXTRACTED) $(KIT_EXTRACTED) $(CHAR_SOURCES) signoff/kit.toml | $(VENV)/.done
	$(PY) -m erva.char --corner $* --out $@ --work build/compare/char/$* --workers 3 INV_X1 $(KIT_CELLS)

doc/template.md: template.toml erva/template.py erva/templatedoc.py | $(VENV)/.done
	$(PY) -m erva.templatedoc $@

# committed views and generated docs, from a fresh build
update: all
	cp $(LEF) lef/
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/
	$(MAKE) docs

check: all $(KIT_EXTRACTED)
	bash .ci/stage docs $(PY) -m erva.templatedoc doc/template.md --check
	bash .ci/stage platform $(PY) -m erva.platform platform/erva --check
	bash .ci/stage docs-cells $(PY) -m erva.datasheet $(LOGIC) DFF_PG --out doc/cells --check
	bash .ci/stage pytest $(PY) -m pytest -q
	bash .ci/stage leakage $(PY) -m erva leakage --liberty $(CI_CORNERS:%=lib/erva_%.lib) --netlists build/extracted --work build/leakage --checked-elsewhere $(SEQUENTIAL)
	bash .ci/stage leakage-tables bash -c '$(LEAKAGE_TABLES); test $$? -ne 2'
	bash .ci/stage compare $(PY) -m erva compare --cells INV_X1 NAND2_X1 --work build/compare
	bash .ci/stage signoff-cells signoff run signoff/erva.toml
	bash .ci/stage signoff-pcells signoff run signoff/pcells.toml

# DFF_PG's Vmin, retention, setup and hold under mismatch, 30 samples each, outside check: about an hour of cores
.PHONY: mismatch
mismatch: $(EXTRACTED) | $(VENV)/.done
	signoff run signoff/erva_mismatch.toml --only spec

# the sizing study, a documentation run outside check: about 5 minutes on 8 cores
study: | $(VENV)/.done
	$(PY) -m pip install --quiet -e '.[study]'
	$(PY) -m erva.study.sizing --work build/study --out doc/study
	$(PY) -m erva.study.dff_pg --work build/study_dff --out doc/study

clean:
	rm -rf build
