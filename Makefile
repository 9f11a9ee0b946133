# Layouts, netlists, tests and sign-off of lapwing-cells

# The system interpreter, not a user's shim, so that the environment builds with an empty HOME
SYSTEM_PYTHON ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
KITS := sky130 ihp-sg13g2
CONFIGURATIONS := signoff/lapwing_sky130.toml signoff/lapwing_ihp.toml
SOURCES := $(shell find lapwing -name '*.py' -o -name '*.j2')

.PHONY: all venv layouts test rules signoff report pictures tau-extracted dnm-beyond column-slope periphery-sweep \
	column-decks report-periphery bench-sizing sizing sizing-short report-sizing clean

all: layouts

# virtual environment
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -e '.[test,report]'
	touch $@

# layouts and schematics
# A present environment is never rebuilt for its age, because signoff's fault runs copy the tree.
layouts: $(foreach kit,$(KITS),build/.built-$(kit))

build/.built-%: $(SOURCES) | $(VENV)/.installed
	$(PYTHON) -m lapwing.build $* build
	touch $@

test: layouts
	$(PYTHON) -m pytest -q tests

# our own SG13G2 rule checks, one report for each layout and check
rules: layouts
	@set -- build/gds/ihp-sg13g2/*.gds; \
	if [ ! -e "$$1" ]; then echo "rules: no layout matches build/gds/ihp-sg13g2/*.gds" >&2; exit 1; fi; \
	mkdir -p build/rules; rm -f build/rules/*.txt; status=0; \
	for layout in "$$@"; do \
	    for check in lu_b wide_metal; do \
	        $(PYTHON) rules/$$check.py "$$layout" "build/rules/$$(basename "$$layout" .gds).$$check.txt" || status=1; \
	    done; \
	done; \
	exit $$status

signoff: layouts
	status=0; for configuration in $(CONFIGURATIONS); do \
	    PATH="$(abspath $(VENV))/bin:$$PATH" signoff run $$configuration || status=1; \
	done; exit $$status

# stability reports, static and dynamic, of the last signoff, tau-extracted and dnm-beyond runs
report: | $(VENV)/.installed
	$(PYTHON) -m lapwing.views.stability sky130 build/signoff/lapwing_sky130 build/tau-extracted/sky130 \
	    build/dnm-beyond/sky130 doc
	$(PYTHON) -m lapwing.views.stability ihp-sg13g2 build/signoff/lapwing_ihp build/tau-extracted/ihp-sg13g2 \
	    build/dnm-beyond/ihp-sg13g2 doc

# DNM characterisation outside CI, from the models and extracted cells of the last signoff runs
tau-extracted: layouts
	for kit in $(KITS); do \
	    rm -rf build/tau-extracted/$$kit; \
	    PATH="$(abspath $(VENV))/bin:$$PATH" $(PYTHON) -m lapwing.sim.characterise tau-extracted $$kit \
	        --folder build/tau-extracted/$$kit || exit 1; \
	done

dnm-beyond: | $(VENV)/.installed
	for kit in $(KITS); do \
	    rm -rf build/dnm-beyond/$$kit; \
	    $(PYTHON) -m lapwing.sim.characterise beyond $$kit --folder build/dnm-beyond/$$kit || exit 1; \
	done

# second source of the column's split slope, from the models and extracted cells of the last signoff runs
column-slope: | $(VENV)/.installed
	for kit in $(KITS); do \
	    rm -rf build/column-slope/$$kit; \
	    $(PYTHON) -m lapwing.sim.column_slope $$kit --folder build/column-slope/$$kit || exit 1; \
	done

# periphery sizes against the column bench at the corners where each is tightest
periphery-sweep: | $(VENV)/.installed
	rm -rf build/periphery-sweep
	$(PYTHON) -m lapwing.sim.periphery_sweep sky130 ss_cold ss_hot fs_hot --folder build/periphery-sweep/sky130
	$(PYTHON) -m lapwing.sim.periphery_sweep ihp-sg13g2 ss_hot ss_cold sf_cold \
	    --folder build/periphery-sweep/ihp-sg13g2

# tables of doc/periphery.rst from the last signoff runs, periphery-sweep and column-slope
report-periphery: | $(VENV)/.installed
	$(PYTHON) -m lapwing.views.periphery --output doc/periphery

# the column bench's decks, typed out for each kit
column-decks: | $(VENV)/.installed
	$(PYTHON) benches/column_deck.py

# pictures of the analog primitives for doc/primitives.rst and of the column's cells for doc/periphery.rst
PRIMITIVES := lw_pair_n lw_xpair_n lw_mirror_p4 lw_mirror_n1
PERIPHERY := lw_bitcell lw_precharge lw_write_driver

pictures: layouts
	$(PYTHON) -m lapwing.views.pictures sky130 doc/primitives $(PRIMITIVES:%=build/gds/sky130/%.gds)
	$(PYTHON) -m lapwing.views.pictures ihp-sg13g2 doc/primitives $(PRIMITIVES:%=build/gds/ihp-sg13g2/%.gds)
	$(PYTHON) -m lapwing.views.pictures sky130 doc/periphery $(PERIPHERY:%=build/gds/sky130/%.gds)
	$(PYTHON) -m lapwing.views.pictures ihp-sg13g2 doc/periphery $(PERIPHERY:%=build/gds/ihp-sg13g2/%.gds)

# sizing study, regenerating lapwing/sizing/points_*.py; make -j2 sizing runs both kits at once
STUDY := --seed 1 --population 40 --generations 20
SHORT_STUDY := --seed 1 --population 4 --generations 2

sizing: $(foreach kit,$(KITS),sizing-$(kit))

sizing-%: | $(VENV)/.installed
	$(PYTHON) -m lapwing.sizing study $* $(STUDY) --folder build/sizing/$*

# the short form twice into build/sizing-short, failing unless both runs write the same modules
sizing-short: | $(VENV)/.installed
	rm -rf build/sizing-short
	for run in first second; do for kit in $(KITS); do \
	    $(PYTHON) -m lapwing.sizing study $$kit $(SHORT_STUDY) --folder build/sizing-short/$$kit \
	        --output build/sizing-short/$$run/$$kit.py || exit 1; \
	done; done
	diff -r build/sizing-short/first build/sizing-short/second

# sizing report from both sizing modules and the last signoff runs
report-sizing: | $(VENV)/.installed
	$(PYTHON) -m lapwing.views.sizing build/signoff doc

# batched sizing evaluator against one run per candidate, corner and bench; not run by CI
bench-sizing: | $(VENV)/.installed
	$(PYTHON) benchmarks/sizing_eval.py

clean:
	rm -rf build
