# Daelith: every build and run.
#   make        build every layout and netlist from source, then sign off
#   make test   the tests, the layout check, then the same sign-off, the schematic checks, then the
#               pending list
#   make gmid   gm/ID tables (data/gmid, committed); make sizing  the OTA (docs/ota_sizing.md)
#   make sim    the ngspice tests (tests/sim), also part of make test
#   make model  the modulator study: docs/model.md and its plots
#   make smoke  the integrator's smoke transient; make switch-ron  its switches and VB replica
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
                  -not -path 'daelith/model/*' -not -path 'daelith/sizing/*' \
                  -not -path 'daelith/measure/*')

.PHONY: all layouts netlists signoff schematic test unit sim extracted checks check-layout \
	crosscheck pending lock clean gmid sizing model integrator-schematics smoke switch-ron

all: signoff pending

# a venv with the pinned packages; HOME may be empty, so pip keeps no cache
$(VENV)/stamp: pyproject.toml
	$(PYTHON_SYS) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir --disable-pip-version-check -e '.[test,analysis]'
	touch $@

# every test layout of the primitives: Tcl, GDS, .mag and schematic under build/
$(BUILD)/primitives.stamp: $(VENV)/stamp $(CASES) $(DAELITH) $(wildcard tests/cases/xschem/*.sch)
	$(PY) -m daelith.build $(CASES) --out $(BUILD)
	touch $@

layouts: $(BUILD)/primitives.stamp

# xschem with the kit's rc and the project's root on the symbol path (benches name
# blocks/B/C.sym); HOME may be empty once $HOME/.xschem exists; undo in memory, so that runs side
# by side keep apart. xschem exits 0 with a symbol missing, so the netlist is searched for it.
XSCHEM := xschem -n -s -q --no_x --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_TCL := append XSCHEM_LIBRARY_PATH :$(CURDIR); set undo_type memory
INTEGRATOR_CELLS := ota integrator clkgen clkbuf cmfb tgate tgate_cm inv nand2 nor2
INTEGRATOR_BENCHES := loop settle residue
# the noise bench is netlisted for signoff but left out of `make schematic`: its 2 us transient
# with trnoise takes about 16 minutes of ngspice a corner (docs/integrator.md, Noise), and
# `make signoff` already runs it once at each corner
INTEGRATOR_DECKS := $(INTEGRATOR_BENCHES) noise
CELL_NETLISTS := $(INTEGRATOR_CELLS:%=$(BUILD)/netlist/%.spice)
BENCH_DECKS := $(INTEGRATOR_DECKS:%=$(BUILD)/benches/integrator/%.spice)
INTEGRATOR_VIEWS := $(foreach c,$(INTEGRATOR_CELLS),$(addprefix blocks/integrator/$(c),.sch .sym))

# cells with top_is_subckt: a real .subckt CELL (plain -n comments it out: design review R3) in the
# devices' normal format, junction areas kept (lvs_netlist drops ad, as, pd, ps: design review R14)
$(CELL_NETLISTS): $(BUILD)/netlist/%.spice: blocks/integrator/%.sch blocks/integrator/%.sym
	@mkdir -p $(@D) "$$HOME/.xschem"
	$(XSCHEM) -o $(@D) --tcl '$(XSCHEM_TCL); set top_is_subckt 1' $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $* in it" >&2; exit 1; }
	@if grep -q 'IS MISSING' $@; then echo "$@: a symbol is missing" >&2; exit 1; fi

# the integrator's netlist holds its subcells too
$(BUILD)/netlist/integrator.spice: $(INTEGRATOR_VIEWS)

# benches with plain -n: ngspice decks that signoff runs. Strip every .subckt from a deck:
# signoff supplies the cells from build/netlist but drops only the library cells' own copies, and
# a second definition of a subcell (inv, tgate) makes ngspice take its m=N as a parameter.
$(BENCH_DECKS): $(BUILD)/benches/integrator/%.spice: benches/integrator/%.sch $(INTEGRATOR_VIEWS)
	@mkdir -p $(@D) "$$HOME/.xschem"
	$(XSCHEM) -o $(@D) --tcl '$(XSCHEM_TCL)' $<
	@if grep -q 'IS MISSING' $@; then echo "$@: a symbol is missing" >&2; exit 1; fi
	@awk '/^\.subckt /{skip = 1} !skip {print} /^\.ends/{skip = 0}' $@ > $@.cells && mv $@.cells $@

netlists: $(CELL_NETLISTS) $(BENCH_DECKS)

# the primitives' sign-off, then the integrator's (its cells have layout = "" until layout.py lands)
signoff: layouts netlists
	signoff run signoff/primitives.toml -j $(JOBS)
	signoff run signoff/integrator.toml -j $(JOBS)

# each bench whose rows are met, on the schematic at every corner; exits 1 on a miss. Each --out
# is its own folder, since signoff empties it first (design review R4)
schematic: netlists
	for bench in $(INTEGRATOR_BENCHES); do \
	  signoff sim signoff/integrator.toml $$bench --schematic --samples 0 \
	    --out $(BUILD)/signoff/integrator-schematic/$$bench -j $(JOBS); \
	done

# the schematic runs' tt figures read a second way from their waveforms, against hand estimates
crosscheck: schematic
	$(PY) -m pytest -q tests/crosscheck -p no:cacheprovider

unit: $(VENV)/stamp
	$(PY) -m pytest -q

# ngspice tests (tests/sim): the benches' measures on stand-ins whose figures are known by hand,
# and the sized OTA and the gm/ID tables against ngspice; one ngspice thread a run
sim: $(VENV)/stamp
	OMP_NUM_THREADS=1 $(PY) -m pytest -q tests/sim -p no:cacheprovider

# tests on `signoff extract` netlists of the built layouts
extracted: layouts
	$(PY) -m pytest -q tests/extracted

# tests of the layout check on its cases (tests/cases/layout; their GDS go to build/cases)
checks: layouts
	$(PY) -m pytest -q tests/checks

# the project's layout check on every [library] cell, each against its intent file
check-layout: layouts
	$(PY) -m daelith.check.layout signoff/primitives.toml --intent tests/cases/intent

test: unit sim extracted checks check-layout signoff schematic crosscheck pending

# gm/ID tables from ngspice sweeps (one thread a run, two runs at a time); committed, so not in
# `make test`
gmid: $(VENV)/stamp
	$(PY) -m daelith.sizing.gmid --out data/gmid --jobs 2

# the folded-cascode OTA sized to the settling budget, from the committed tables
sizing: $(VENV)/stamp
	$(PY) -m daelith.sizing.ota --doc docs/ota_sizing.md --spice build/sizing/ota.spice

# the modulator study (daelith/model): docs/model.md and its PSD plots in docs/model/
model: $(VENV)/stamp
	$(PY) -m daelith.model.study --out docs

# the integrator's schematics and symbols from their generator (committed; the unit tests check
# that the generator writes them byte for byte)
integrator-schematics:
	$(PYTHON_SYS) blocks/integrator/draw.py

# the integrator's smoke transient at the three corners, one ngspice thread each, two at a time
# (about 90 s a corner for 300 ns; not part of make test); the switches' on-resistance and the VB
# replica against the sinks' gate voltage
smoke: $(VENV)/stamp
	printf '%s\n' tt ss_hot ff_cold | OMP_NUM_THREADS=1 xargs -P 2 -I{} \
	  $(PY) benches/integrator/smoke.py --corner {} --out $(BUILD)/smoke

switch-ron: $(VENV)/stamp
	$(PY) benches/integrator/switch_ron.py --out $(BUILD)/switch_ron
	$(PY) benches/integrator/vb_replica.py --out $(BUILD)/vb_replica

pending:
	@echo "--- signoff/pending: figures not met and items not built"
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending || echo "(empty)"

lock:
	signoff lock

clean:
	rm -rf $(BUILD)
