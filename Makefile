# Daelith: every build and run.
#   make        build every layout and netlist from source, then sign off
#   make test   the tests, the layout check and the schematic runs beside the same sign-off, then
#               the schematic checks and the pending list
#   make gmid   gm/ID tables (data/gmid, committed); make sizing  the OTA (docs/ota_sizing.md)
#   make sim    the ngspice tests (tests/sim), also part of make test
#   make model  the modulator study: docs/model.md and its plots
#   make mc300  300 mismatch samples of the integrator's residue, cmfb and tone benches
#   make smoke  the integrator's smoke transient; make switch-ron  its switches and VB replica
#   make tone-fft  the fit of make schematic's tone run at tt against an FFT (also in make test)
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
	crosscheck mc300 pending lock clean gmid sizing model integrator-schematics smoke switch-ron \
	tone-fft ota-layout integrator-layouts check-layout-primitives check-layout-integrator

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

# the OTA's layout, its sizes read from the schematic's netlist by instance name
OTA_GDS := $(BUILD)/gds/ota.gds
$(OTA_GDS): $(VENV)/stamp $(BUILD)/netlist/ota.spice blocks/integrator/ota_layout.py $(DAELITH)
	$(PY) blocks/integrator/ota_layout.py --netlist $(BUILD)/netlist/ota.spice --out $(BUILD)

ota-layout: $(OTA_GDS)

# xschem with the kit's rc and the project's root on the symbol path (benches name
# blocks/B/C.sym); HOME may be empty once $HOME/.xschem exists; undo in memory, so that runs side
# by side keep apart. xschem exits 0 with a symbol missing, so the netlist is searched for it.
XSCHEM := xschem -n -s -q --no_x --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_TCL := append XSCHEM_LIBRARY_PATH :$(CURDIR); set undo_type memory
INTEGRATOR_CELLS := ota integrator clkgen clkbuf cmfb tgate tgate_mid tgate_cm inv nand2 nor2
# every bench of the integrator; tone_dvdd has no drawing of its own (below). make schematic runs
# the loop, settle and residue benches again at tt into their own folders, for the crosscheck's
# hand estimates; signoff run already holds every bench's schematic to its rows at every corner
# while the integrator has no layout, so the longer tone, cmfb and noise runs are not repeated
INTEGRATOR_BENCHES := loop settle residue dacstep cmfb tone tone_dvdd noise
SCHEMATIC_BENCHES := loop settle residue
DRAWN_BENCHES := $(filter-out tone_dvdd,$(INTEGRATOR_BENCHES))
CELL_NETLISTS := $(INTEGRATOR_CELLS:%=$(BUILD)/netlist/%.spice)
BENCH_DECKS := $(DRAWN_BENCHES:%=$(BUILD)/benches/integrator/%.spice)
TONE_DVDD_DECK := $(BUILD)/benches/integrator/tone_dvdd.spice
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

# The DVDD tone's deck is tone.spice with its one switch turned, tone_on_dvdd=1: a bench entry of
# its own, so that the 30 samples of supply_rejection_mc run the AVDD tone alone (design review
# R20), and written from the same drawing, so that the two benches can't drift apart
$(TONE_DVDD_DECK): $(BUILD)/benches/integrator/tone.spice
	@test "$$(grep -cx '\.param tone_on_dvdd=0' $<)" = 1 || \
	  { echo "$<: no single line .param tone_on_dvdd=0 to turn" >&2; exit 1; }
	sed 's/^\.param tone_on_dvdd=0$$/.param tone_on_dvdd=1/' $< > $@

netlists: $(CELL_NETLISTS) $(BENCH_DECKS) $(TONE_DVDD_DECK)

# the integrator's cells below the top and its capacitor array, each drawn from its netlist by
# blocks/integrator/layout.py into build/gds and build/mag (xschem's netlists stay the schematics)
INTEGRATOR_LAYOUTS := tgate tgate_mid tgate_cm inv nand2 nor2 clkbuf clkgen cmfb caparray
$(BUILD)/integrator-cells.stamp: $(VENV)/stamp blocks/integrator/layout.py $(DAELITH) \
		$(CELL_NETLISTS)
	$(PY) blocks/integrator/layout.py --out $(BUILD)
	touch $@

integrator-layouts: $(BUILD)/integrator-cells.stamp

# the primitives' sign-off, then the integrator's (the OTA and the cells below the top have their
# layouts; the integrator keeps layout = "")
signoff: layouts netlists ota-layout integrator-layouts
	signoff run signoff/primitives.toml -j $(JOBS)
	signoff run signoff/integrator.toml -j $(JOBS)

# each bench whose rows are met, on the schematic at tt and its supply variants, the benches side
# by side; exits 1 on a miss. Each --out is its own folder, since signoff empties it first (design
# review R4), and each bench's lines are printed together when all are done
SCHEMATIC_RUNS := $(BUILD)/signoff/integrator-schematic
schematic: netlists
	@mkdir -p $(SCHEMATIC_RUNS)
	status=0; pids=(); \
	for bench in $(SCHEMATIC_BENCHES); do \
	  signoff sim signoff/integrator.toml $$bench --schematic --samples 0 --corner tt \
	    --out $(SCHEMATIC_RUNS)/$$bench -j $(JOBS) > $(SCHEMATIC_RUNS)/$$bench.out 2>&1 & \
	  pids+=($$!); \
	done; \
	for pid in "$${pids[@]}"; do wait $$pid || status=1; done; \
	for bench in $(SCHEMATIC_BENCHES); do cat $(SCHEMATIC_RUNS)/$$bench.out; done; \
	exit $$status

# the schematic runs' tt figures read a second way from their waveforms, against hand estimates
CROSSCHECK := $(PY) -m pytest -q tests/crosscheck -p no:cacheprovider
crosscheck: schematic
	$(CROSSCHECK)

# the second computation of supply_rejection at tt: an FFT of the difference's change a reading
# in the sign-off's tt runs of both tones against the post script's fit, within 2 dB; it reads
# those runs and runs none
TONE_RUNS := $(BUILD)/signoff/integrator/spec
TONE_FFT := $(PY) benches/integrator/tone_fft.py $(TONE_RUNS)/tone/tt && \
	$(PY) benches/integrator/tone_fft.py --supply dvdd $(TONE_RUNS)/tone_dvdd/tt
tone-fft: signoff
	$(TONE_FFT)

unit: $(VENV)/stamp
	$(PY) -m pytest -q

# ngspice tests (tests/sim): the benches' measures on stand-ins whose figures are known by hand,
# and the sized OTA and the gm/ID tables against ngspice; one ngspice thread a run
sim: $(VENV)/stamp
	OMP_NUM_THREADS=1 $(PY) -m pytest -q tests/sim -p no:cacheprovider

# tests on `signoff extract` netlists of the built layouts
extracted: layouts ota-layout
	$(PY) -m pytest -q tests/extracted

# tests of the layout check on its cases (tests/cases/layout; their GDS go to build/cases)
checks: layouts
	$(PY) -m pytest -q tests/checks

# the project's layout check, each cell against its intent file: the primitives' test layouts,
# then the OTA and the integrator's cells below the top
check-layout: check-layout-primitives check-layout-integrator

check-layout-primitives: layouts
	$(PY) -m daelith.check.layout signoff/primitives.toml --intent tests/cases/intent

check-layout-integrator: ota-layout integrator-layouts
	status=0; \
	$(PY) -m daelith.check.layout --gds $(OTA_GDS) --intent blocks/integrator/ota.intent.toml \
	  || status=1; \
	for cell in $(INTEGRATOR_LAYOUTS); do \
	  $(PY) -m daelith.check.layout --gds $(BUILD)/gds/$$cell.gds \
	    --intent blocks/integrator/intent/$$cell.toml || status=1; \
	done; exit $$status

# The sign-off runs in the background beside the quicker tests (about one core) and the schematic
# runs at tt; its output is printed when both are done. The crosscheck and the FFT read the runs
# of both, and the pending list is printed last, also after a failure.
test: $(VENV)/stamp layouts netlists ota-layout integrator-layouts
	@mkdir -p $(BUILD)
	status=0; \
	$(MAKE) --no-print-directory signoff > $(BUILD)/signoff.out 2>&1 & signoff_pid=$$!; \
	$(MAKE) --no-print-directory unit sim extracted checks check-layout schematic || status=1; \
	wait $$signoff_pid || status=1; \
	cat $(BUILD)/signoff.out; \
	if [ $$status = 0 ]; then $(CROSSCHECK) && $(TONE_FFT) || status=1; fi; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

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

# 300 mismatch samples at tt of each mismatch row's bench, each into its own folder (design review
# R4), then docs/integrator_mc.md; hours of simulation, so not part of make test. A sample past
# its limit makes signoff sim exit 1; the report still follows, and a run that left no figures
# fails it
MC300_BENCHES ?= residue=reset_residue_mc cmfb=cm_error_mc tone=supply_rejection_mc
MC300_RUNS := $(BUILD)/signoff/integrator-mc300
MC300_ABOUT := of $(shell date -u +%Y-%m-%d) at commit $(shell git rev-parse --short HEAD), \
  $(shell signoff --version 2>&1 | head -1)
mc300: netlists
	for pair in $(MC300_BENCHES); do \
	  signoff sim signoff/integrator.toml $${pair%%=*} --samples 300 --corner tt \
	    --out $(MC300_RUNS)/$${pair%%=*} -j $(JOBS) \
	  || echo "mc300: $${pair%%=*} exited 1: a row missed, or a run failed (the report tells which)"; \
	done
	$(PY) -m daelith.views.mc_report --runs $(MC300_RUNS) --samples 300 --out docs/integrator_mc.md \
	  --about "$(MC300_ABOUT)" \
	  $(addprefix --bench ,$(MC300_BENCHES))

pending:
	@echo "--- signoff/pending: figures not met and items not built"
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending || echo "(empty)"

lock:
	signoff lock

clean:
	rm -rf $(BUILD)
