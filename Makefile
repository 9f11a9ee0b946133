# Layouts, netlists, tests and sign-off of lapwing-cells

PYTHON ?= python3
KITS := sky130
SOURCES := $(shell find lapwing -name '*.py' -o -name '*.j2')

.PHONY: all layouts test signoff clean

all: layouts

layouts: $(foreach kit,$(KITS),build/$(kit)/.built)

build/%/.built: $(SOURCES)
	$(PYTHON) -m lapwing.build $* build/$*
	touch $@

test: layouts
	$(PYTHON) -m pytest -q tests

signoff: layouts
	signoff run signoff/lapwing_sky130.toml

clean:
	rm -rf build
