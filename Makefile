# Layouts, netlists, tests and sign-off of lapwing-cells

# The system interpreter, not a user's shim, so that the environment builds with an empty HOME
SYSTEM_PYTHON ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
KITS := sky130
CONFIGURATIONS := $(foreach kit,$(KITS),signoff/lapwing_$(kit).toml)
SOURCES := $(shell find lapwing -name '*.py' -o -name '*.j2')

.PHONY: all venv layouts test signoff report clean

all: layouts

# virtual environment
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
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

signoff: layouts
	status=0; for configuration in $(CONFIGURATIONS); do \
	    PATH="$(abspath $(VENV))/bin:$$PATH" signoff run $$configuration || status=1; \
	done; exit $$status

# static stability report of the last signoff run
report: | $(VENV)/.installed
	$(PYTHON) -m lapwing.views.stability sky130 build/signoff/lapwing_sky130 doc

clean:
	rm -rf build
