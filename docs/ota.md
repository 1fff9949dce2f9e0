# OTA (cell ota): schematic, loop bench, first figures

The integrator's fully differential folded-cascode OTA: n-channel input pair, p-channel sources
and cascodes, n-channel cascodes and sinks, the sinks' gates driven by the switched-capacitor
CMFB through VCMFB, and a bias network fed by a current into IBIAS.

| view | where | state |
|---|---|---|
| schematic | blocks/integrator/ota.sch (xschem, the kit's nfet_01v8 and pfet_01v8) | drawn with the sizing's sizes (docs/ota_sizing.md) |
| symbol | blocks/integrator/ota.sym | pins in the cell's port order |
| netlist | build/netlist/ota.spice, `make netlists` (xschem with top_is_subckt, junction areas kept) | read by `daelith.netlist.read_subckt` (tests/unit/test_ota_schematic.py) |
| loop bench | benches/integrator/loop.sch, deck build/benches/integrator/loop.spice | met on the schematic at tt, ss_hot, ff_cold |
| layout | (blocks/integrator/layout.py) | not built: layout = "" in signoff/integrator.toml |

## Pins

| signal | direction | domain | description |
|---|---|---|---|
| INP | in | analog, AVDD | non-inverting input (virtual ground of the P side), common mode 0.9 V |
| INN | in | analog, AVDD | inverting input, common mode 0.9 V |
| OUTP | out | analog, AVDD | output, in phase with INP; 0.5 to 1.3 V about 0.9 V |
| OUTN | out | analog, AVDD | output, in phase with INN |
| VCMFB | in | analog, AVDD | gates of the sinks M9 and M10, from the CMFB; about 0.69 to 0.72 V in operation |
| IBIAS | in | analog, AVDD | bias current into the pin, 20 uA (10 to 20 uA), sunk by the diode MB1 to AVSS |
| AVDD | supply | AVDD | 1.8 V |
| AVSS | ground | AVSS | 0 V; also the bulk of every n-channel device |

OUTP - OUTN = A (INP - INN): in the integrator, Cf goes from OUTP to INN and from OUTN to INP.

## Schematic

![ota schematic](pictures/ota.svg)

xschem 3.4.7 prints a PNG only with an X display (`--png` draws through X), and this machine has
none, so there is no PNG: the picture is the SVG that xschem writes headless,

    HOME=$(mktemp -d) xschem -q --no_x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc \
      --tcl 'set dark_colorscheme 0' --svg --plotfile docs/pictures/ota.svg \
      blocks/integrator/ota.sch

(make $HOME/.xschem first). Left: the pins and the bias network; right: the core, the P side's
input M1 driving FOLDN on the left, M2 and FOLDP mirrored on the right.

## Devices

The schematic takes the sizing's sizes: every device of daelith.sizing.ota's design is in
ota.sch with its nets, W (all fingers of one instance), L, nf and mult, and nothing else is
(tests/unit/test_ota_schematic.py, `test_schematic_holds_the_sizing_devices`). The one table of
sizes, with each device's role and operating point at each corner, is docs/ota_sizing.md
(`make sizing`). In brief: the input pair M1, M2 171.6/0.3 um in 22 fingers; the tail M0
36 x 4.15/0.5 um; the sources M3, M4 40 x 9.1/0.5 um; the p cascodes M5, M6 22 x 8.23/0.5 um;
the n cascodes M7, M8 22 x 3.38/0.5 um; the sinks M9, M10 82.92/0.5 um in 12 fingers; every
mirror counted in 10 uA units from 20 uA into IBIAS (MB1 to MB14). ota.sch was rewritten from
the sizing's device table with a one-off script when the sizing landed (the first pass had been
sized by hand); the drawing places each device with a labelled wire on each of its pins.

## The loop bench

benches/integrator/loop.sch, netlisted with plain `xschem -n` into an ngspice deck with one
title line and the sections include, options, parameters, sources, device under test, measures,
control. It instantiates `ota` by name and feeds it from {vdd}; signoff supplies the models,
temperature and cell and drops the deck's `.lib` and its copy of `ota`.

- XDUT, the OTA alone, open loop, ac from 10 Hz to 10 GHz. Its output common mode is held by an
  ideal CMFB (BCMD: VCMFB = vdd/2 (1 + tanh(1000 (Vocm - VCM)))), 20 uA into IBIAS.
- The loop of the integrating phase, broken at the OTA's inputs: VIP and VIN put +-0.5 V ac on
  INP and INN about VCM. Cf = 2 pF from OUTN to FBP and from OUTP to FBN; Cs = 1 pF and
  Cdac = 1 pF from each feedback node to VCM; 0.5 pF load on each output. XREP, a second OTA
  biased alike (its own IBIAS source and ideal CMFB, 0.5 pF on its outputs), has its inputs on
  FBP and FBN, so the feedback nodes carry the OTA's own input capacitance. 1 Tohm from each
  feedback node to VCM sets their DC only.
- Loop gain T = (V(FBN) - V(FBP)) / (V(INP) - V(INN)), positive at low frequency.

Prints:

| figure | what |
|---|---|
| ota_gain_db | 20 log10 \|(OUTP - OUTN) / (INP - INN)\| at 10 Hz (the row ota_dc_gain) |
| loop_ugf_mhz | the frequency where \|T\| falls through 1 |
| phase_margin_deg | 180 deg plus the continuous phase of T there (the stretch row loop_phase_margin) |

Its measures are tested on a behavioural OTA whose figures are known in closed form
(tests/sim/test_loop_bench.py, `make sim`); a loop that never reaches 0 dB prints no
loop_ugf_mhz and no phase_margin_deg, so signoff fails the run.

## Figures of the sign-off

From `signoff run signoff/integrator.toml -j 4` of 2026-12-20 on the tree of the commit that
adds this text (signoff 1.6c): **SIGNOFF OPEN**, every open item on signoff/pending;
build/signoff/integrator/spec/values.csv of that run. Unity-gain frequencies from `signoff sim
signoff/integrator.toml loop --schematic --samples 0 --out build/signoff/integrator-schematic/loop`
of the same tree. All on the schematic: no cell has a layout yet.

| row | limit | tt 27 C | ss 125 C, res and cap high | ff -40 C, res and cap low | state |
|---|---|---|---|---|---|
| ota_dc_gain (loop.ota_gain_db) | >= 55 dB | 64.74 dB | 63.80 dB | 64.16 dB | ota_dc_gain/schematic met; the row itself open (no layout) |
| loop_phase_margin (stretch) | >= 60 deg | 78.7 deg | 79.4 deg | 78.6 deg | met on the schematic |
| loop_ugf_mhz (no row) | | 144.2 MHz | 120.1 MHz | 162.1 MHz | |

### With junction areas

Cells are now netlisted with xschem's top_is_subckt, which keeps each device's ad, as, pd and ps
(lvs_netlist dropped them, so the schematic had no junction capacitance: design review R14). The
loop bench on the schematic before and after, from `signoff sim signoff/integrator.toml loop
--schematic --samples 0` of 2026-12-20 on commit b095d25 (before, netlisted with lvs_netlist) and on
the commit that adds this text (after):

| figure | tt before | tt after | ss 125 C before | ss 125 C after | ff -40 C before | ff -40 C after |
|---|---|---|---|---|---|---|
| ota_gain_db (dB) | 64.74 | 64.89 | 63.80 | 63.89 | 64.16 | 64.37 |
| loop_ugf_mhz | 144.2 | 140.3 | 120.1 | 116.3 | 162.1 | 158.4 |
| phase_margin_deg | 78.7 | 77.5 | 79.4 | 78.1 | 78.6 | 77.6 |

The junctions load the folding nodes and the outputs, so the loop's unity-gain frequency falls by
about 3% and the margin by about 1.2 deg; the gain moves by 0.1 to 0.2 dB. The table above keeps
the figures of the run it names.

The sizing predicted 64.5, 63.9 and 64.1 dB of gain (outputs at 0.9 V) and 81 to 82 deg of
margin; its own ngspice comparison is in docs/ota_sizing.md. The bench's capacitors are ideal,
so the corners' cap = "high" and "low" do not reach them; the MiM array comes with the
integrator. The virtual grounds' wiring capacitance (Cp of design review R11) is not in the
schematic bench.

Cost on this machine: `make netlists` 0.23 s; `signoff run signoff/integrator.toml -j 4` 2.3 s;
the schematic run of the loop bench about 3 s.

## Open, skipped, not met

- The integrator's schematic is drawn (docs/integrator.md), but no bench of signoff instantiates
  it yet, so signoff notes it as a cell that no bench measured.
- Pending by item: integrator:spec:ota_dc_gain (no layout), and settling_error, supply_current,
  supply_rejection, supply_rejection_mc, reset_residue, reset_residue_mc, cm_error, cm_error_mc,
  clock_guard (their benches and the integrator are not built). The project row clock_guard is
  now written in signoff/integrator.toml, so that the locked pending row names a failing item.
- No layout, LEF, Verilog-A model or datasheet of the OTA yet.
