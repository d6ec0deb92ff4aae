PYTHON ?= python3
VENV := .venv
# The tool runs from src/ so that a patched copy of the project runs its own code.
TOOL := PYTHONPATH=src $(VENV)/bin/python -m vantage_notch
SIGNOFF ?= signoff
# ngspice processes at a time; empty leaves the tool's default, every processor it may use
JOBS ?=
JOBS_OPTION := $(if $(JOBS),--jobs $(JOBS))

.PHONY: all venv tables netlists schematics layout signoff test clean

all: tables netlists layout signoff

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

tables: venv
	$(TOOL) tables $(JOBS_OPTION)

netlists: venv
	$(TOOL) size specs/notch1m.toml $(JOBS_OPTION)
	$(TOOL) netlists

# the schematics from the committed sizes, without sizing again
schematics: venv
	$(TOOL) netlists

layout: venv
	$(TOOL) layout

signoff: netlists layout
	$(SIGNOFF) run signoff/notch1m.toml

# each phase of the test run prints its time on a line of its own
define timed
	@started=$$(date +%s); $(2); status=$$?; \
	echo "time: $(1) took $$(( $$(date +%s) - started )) s"; exit $$status
endef

test: venv
	$(call timed,make tables,$(MAKE) --no-print-directory tables)
	$(call timed,make netlists,$(MAKE) --no-print-directory netlists)
	$(call timed,make layout,$(MAKE) --no-print-directory layout)
	$(call timed,pytest,PYTHONPATH=src $(VENV)/bin/python -m pytest -q)
	$(call timed,signoff run,$(SIGNOFF) run signoff/notch1m.toml)

clean:
	rm -rf build
