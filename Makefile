# Daelith: every build and run.
#   make        build every layout and netlist from source, then sign off
#   make test   the tests, the layout check, then the same sign-off, then the pending list
#   make model  the modulator study: docs/model.md and its plots
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

PYTHON_SYS ?= python3
# the package is imported from this tree, also in the copies that signoff's faults build
export PYTHONPATH := $(CURDIR)
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)
BUILD := build
CASES := tests/cases/primitives.toml
DAELITH := $(shell find daelith -name '*.py' -not -path 'daelith/check/*' \
                  -not -path 'daelith/model/*')

.PHONY: all layouts signoff test unit extracted checks check-layout model pending lock clean

all: signoff pending

# a venv with the pinned packages; HOME may be empty, so pip keeps no cache
$(VENV)/stamp: pyproject.toml
	$(PYTHON_SYS) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir --disable-pip-version-check -e '.[test,analysis]'
	touch $@

# every test layout of the primitives: Tcl, GDS, .mag and schematic under build/
$(BUILD)/primitives.stamp: $(VENV)/stamp $(CASES) $(DAELITH)
	$(PY) -m daelith.build $(CASES) --out $(BUILD)
	touch $@

layouts: $(BUILD)/primitives.stamp

signoff: layouts
	signoff run signoff/primitives.toml -j $(JOBS)

unit: $(VENV)/stamp
	$(PY) -m pytest -q

# tests on `signoff extract` netlists of the built layouts
extracted: layouts
	$(PY) -m pytest -q tests/extracted

# tests of the layout check on its cases (tests/cases/layout; their GDS go to build/cases)
checks: layouts
	$(PY) -m pytest -q tests/checks

# the project's layout check on every [library] cell, each against its intent file
check-layout: layouts
	$(PY) -m daelith.check.layout signoff/primitives.toml --intent tests/cases/intent

test: unit extracted checks check-layout signoff pending

# the modulator study (daelith/model): docs/model.md and its PSD plots in docs/model/
model: $(VENV)/stamp
	$(PY) -m daelith.model.study --out docs

pending:
	@echo "--- signoff/pending: figures not met and items not built"
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending || echo "(empty)"

lock:
	signoff lock

clean:
	rm -rf $(BUILD)
