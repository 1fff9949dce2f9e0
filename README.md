# Daelith

A library of SKY130 analog layout primitives in Python, proved on two blocks built from them for
a wideband delta-sigma ADC front end beside a noisy digital baseband: the double-sampled
switched-capacitor integrator with a capacitor-reset feedback DAC, and its bandgap. Python writes
Magic Tcl that calls the kit's own device generators; Magic writes the GDS; each primitive writes
its own schematic from its parameters, apart from the drawing code.

## Set-up and the two commands

    make         # build every layout and netlist from source, then sign off
    make test    # the tests, the layout check, the sign-offs, the schematic checks, the pending list

Both make a venv in .venv with the pinned Python packages (pyproject.toml) on first use. CI runs
`bash .ci/run`, which checks the tools and calls `make test`; it passes with an empty HOME.

Tools the project needs (on PATH, not installed by the project): Magic, Netgen, KLayout, ngspice,
xschem, Python 3.11 or newer, GNU make, the sky130A kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off. `signoff run signoff/primitives.toml` runs DRC (the kit's KLayout deck and
Magic's full rules), LVS (Magic and Netgen, pins and sizes), extraction and the benches on the
extracted netlists. Its last line is the verdict: only **SIGNOFF PASS** is signed off.

## Status

| part | schematic | layout | DRC | LVS | extracted simulation |
|---|---|---|---|---|---|
| DiffPair (4 test layouts) | from parameters | Python to Magic | pass | pass | offset sigma, 30 samples: met |
| CascodeMirror (4 test layouts) | from parameters | Python to Magic | pass | pass | 1:4 ratio, 3 corners: met |
| CascodePair (2 test layouts) | from parameters | Python to Magic | pass | pass | (no bench; the OTA's folded branches) |
| GuardRing (4 test layouts) | from parameters | Python to Magic | pass | pass | (no bench) |
| MimArray (4 test layouts) | from parameters | Python to Magic | pass | pass | group ratios from the extracted netlist (no bench) |
| PnpArray (2 test layouts) | from parameters | Python to Magic, the kit's fixed cell | pass | pass | E8/E1 from the extracted netlist (no bench) |
| ResArray (3 test layouts) | from parameters | Python to Magic | pass | pass | R_B/R_A from the extracted netlist (no bench) |
| ShieldedRoute (3 test layouts) | from parameters | Python to Magic | pass | pass | (no bench) |
| ota (integrator's OTA) | xschem, sizes from daelith.sizing.ota | blocks/integrator/ota_layout.py, sizes read from the netlist; 13185 um2 | pass | pass | loop bench on the extracted netlist (docs/ota.md): 63.79 dB at ss 125 C (row >= 55 dB), 74.8 to 75.3 deg; FOLDN/FOLDP and OUTP/OUTN wiring within 0.42%; one layout fault caught in the sign-off |
| integrator | xschem, drawn by blocks/integrator/draw.py | cells below the top and the capacitor array drawn by blocks/integrator/layout.py (docs/integrator_layout.md); the top not built | cells pass | cells pass | every binding row met on the schematic at three corners; the drawn cells, extracted under the schematic top, fail settling_error and cm_error. On the schematic (docs/integrator.md, run at 8f2ace1): settling 0.0693% at ss 125 C (row <= 0.1%), 1.182 mA, supply rejection 61.1 dB (59.4 dB worst of 30 samples), residue 0.0135% worst of 30 samples, common mode 14.7 mV worst of 30 samples, clock guard 0.384 ns; the reset at -40 and 125 C met (0.036% at ss and -40 C), the DAC's memory missed at ss and -40 C (0.242% against 0.2%); two faults caught on these benches and the quarter-width reset fault caught only at -40 C; in-band noise 106 to 126 uV with seed 1 (stretch row <= 100 uV), 31 to 108 uV over ten tt draws of an earlier deck, about 100 uV by hand estimate |
| bandgap | not built | | | | |
| modulator model (numpy) | daelith/model | | | | docs/model.md: the reset DAC folds no noise; the 2-level hand figures met with the quantizer's gain K; 5 listed misses (the gain-1 figures) |

From the clean-clone run of `bash .ci/run` of 2026-12-21 at commit 0ceb447 (signoff 1.6c):
`signoff run signoff/primitives.toml` SIGNOFF PASS, 26 cells, its five layout faults caught;
`signoff run signoff/integrator.toml` SIGNOFF OPEN. In that run drc, lvs and pex pass on the OTA
and the ten cells below the integrator's top, ota_dc_gain is met on the extracted OTA at all
three corners (63.79 dB worst, at ss_hot), the integrator's schematic meets every binding row
while the rows wait for its layout, and three faults (ota_tail_half, reset_switch_quarter_cold,
ota_pair_unit_moved) are caught. reset_switch_quarter, the same patch against reset_residue at
the three corners, is not caught and stays pending. The project's layout check (`make
check-layout`, daelith/check/layout.py) passes 185 items on the 26 test layouts, 43 on the OTA and
92 on the ten cells.
What is not built or not met is in signoff/pending, which CI prints. Details: docs/primitives.md,
docs/ota.md, docs/ota_sizing.md, docs/integrator.md, docs/integrator_layout.md and
docs/measures.md;
the design review, each finding with its failing case, severity, fix and the test that covers
it: doc/design_review.rst.

Cost: `bash .ci/run` on a clean clone took 1257 s (21.0 minutes) on this 8-core machine with no
other job running (run of 2026-12-21 at commit 55e5062, signoff 1.6c). The integrator's spec check
took 1019 s of it and its four faults 97 s. The run at commit 0ceb447 took 2563 s. On that day the
tone deck at tt took 259 s of CPU on the reset of commit 372eabb and 290 s on the present one,
against the 130.6 s measured on 2026-12-20 (docs/integrator.md, section Tolerances and cost), so
the machine ran ngspice at about half that speed, and the present reset costs the tone deck about
12% more. The tests, the layout check and the schematic runs at tt run beside the sign-off. The
settle, residue, cmfb and noise benches run with the solver settings of docs/integrator.md,
section Simulation cost. The schematic's settle run took 25 to 29 s of CPU a simulated
microsecond there, against the 25 s that design review R9 allows the extracted integrator.

## Where things are

    daelith/               the package: tech.py (kit numbers with rule names), magic.py (Tcl
                           writer and runner), netlist.py, build.py, primitives/, check/ (the
                           layout check), views/
    tests/cases/           primitives.toml (the test layouts), bad/ (refused inputs), intent/
                           (each test layout's intent), layout/ (the layout check's cases)
    tests/unit/            pytest without built layouts
    tests/extracted/       pytest on `signoff extract` netlists of the built layouts
    tests/checks/          pytest of the layout check on its cases
    tests/faults/          deliberate test bugs, planted by signoff in a copy
    tests/crosscheck/      the integrator's schematic runs read a second way (make crosscheck)
    benches/primitives/    the primitives' matching benches (ngspice decks)
    signoff/               primitives.toml, the locked limits, pending
    doc/                   design_review.rst (the design review table)
    docs/                  primitives.md, misses.md, pictures/

    blocks/integrator/     ota.sch and ota.sym (xschem); ota_layout.py (the OTA's layout,
                           make ota-layout) and ota.intent.toml; integrator.sch and its subcells,
                           written by draw.py; layout.py (the cells below the top and the
                           capacitor array, make integrator-layouts), intent/ (their intent),
                           plates.py (MiM plate parasitics from an extracted netlist)
    benches/integrator/    loop.sch, settle.sch, residue.sch, dacstep.sch, cmfb.sch, tone.sch,
                           noise.sch (xschem), netlisted to the decks signoff runs; smoke.py,
                           switch_ron.py, vb_replica.py and tone_fft.py, the integrator's own
                           checks
    daelith/sizing/        gmid.py (gm/ID tables from ngspice, data/gmid), ota.py (the sizing)
    daelith/measure/       post scripts of the settle, residue, dacstep, cmfb, tone and noise
                           benches (docs/measures.md)

Other commands: `make ota-layout` (the OTA's layout, build/gds/ota.gds), `make
integrator-layouts` (the integrator's cells below the top), `make check-layout-primitives` and
`make check-layout-integrator` (the two halves of the layout check), `make gmid` (the gm/ID
tables, committed), `make sizing` (docs/ota_sizing.md),
`make sim` (the ngspice tests, part of `make test`), `make netlists` (xschem netlists),
`make model` (the modulator study: docs/model.md and its plots), `make integrator-schematics`
(the integrator's schematics from draw.py), `make smoke` and `make switch-ron` (the integrator's
smoke transient, its switches' on-resistance and its VB replica: docs/integrator.md).

Built files go to build/ and are never committed.

## Primitives

| primitive | parameters | ports |
|---|---|---|
| DiffPair | device, w_um, l_um, nf (fingers a unit), units_a_side, dummies_a_side (>= 1), pattern ABBA or ABAB | DA DB GA GB S B |
| CascodeMirror | device, w_um, l_um, nf, ratio (1:N), ref_units, cascode_w_um, cascode_l_um, dummies_a_side | IN OUT VC S B |
| CascodePair | device, w_um, l_um, nf, units_a_side, rows (even), cascode_w_um, cascode_l_um, cascode_nf, cascode_units_a_side, cascode_rows (even), dummies_a_side | DA DB XA XB G VC S B |
| GuardRing | kind (ptap, ntap), the box inside it, width | its net |
| MimArray | unit_w_um, unit_l_um (2 to 30), groups {NAME: units}, columns | NAME_T NAME_B for each group, DUM, SUB |
| PnpArray | device (pnp_05v5_W3p40L3p40), ratio (8), grid (3), dummy_ring | E1 E8 B C |
| ResArray | width_um (0.35, 0.69, 1.41), unit_l_um, segments (of A), ratio, dummies_a_side | A1 A2 B1 B2 SUB |
| ShieldedRoute | layer (metal1 to 4), points, width, spacing, shield width, plane_below | (test cell) SIG SH |

Every parameter is checked when the primitive is made: a width under the kit's least, a length
under 0.15 um, zero fingers, an odd count where ABBA needs even, no dummy, an unknown device, a
ratio of 0, an empty box, a MiM unit outside 2 to 30 um, group counts that can't share a
centroid, a PNP ratio other than 1:8 on 3 x 3, a resistor width xhigh_po lacks, zero segments,
or a kit other than sky130A is refused with the parameter and its value named, and the build
leaves no file of that cell behind (tests/unit/test_parameters.py, tests/cases/bad/).
