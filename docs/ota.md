# OTA (cell ota): schematic, loop bench, first figures

The integrator's fully differential folded-cascode OTA: n-channel input pair, p-channel sources
and cascodes, n-channel cascodes and sinks, the sinks' gates driven by the switched-capacitor
CMFB through VCMFB, and a bias network fed by a current into IBIAS.

| view | where | state |
|---|---|---|
| schematic | blocks/integrator/ota.sch (xschem, the kit's nfet_01v8 and pfet_01v8) | drawn; sizes a first pass by hand (below) |
| symbol | blocks/integrator/ota.sym | pins in the cell's port order |
| netlist | build/netlist/ota.spice, `make netlists` (xschem with lvs_netlist) | read by `daelith.netlist.read_subckt` (tests/unit/test_ota_schematic.py) |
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

The one table of sizes. In the schematic each device carries W (total, all fingers, um), L (um)
and nf as attributes of the instance named here (xschem writes Mn as XMn in the netlist); to
change a size, change those three lines of that instance in ota.sch, or its properties in xschem.
Pairs are sized alike (a test holds them so). Currents are from a hand .op at tt (below).

| instance | device | W (um) | L (um) | nf | finger (um) | role | current at tt |
|---|---|---|---|---|---|---|---|
| M1, M2 | nfet_01v8 | 80 | 0.35 | 8 | 10 | input pair | 178 uA each |
| M0 | nfet_01v8 | 200 | 0.5 | 20 | 10 | tail, gate VBN | 355 uA |
| M3, M4 | pfet_01v8 | 240 | 1 | 24 | 10 | top sources, gate VBP | 358 uA each |
| M5, M6 | pfet_01v8 | 120 | 0.5 | 12 | 10 | p cascodes, gate VCP | 181 uA each |
| M7, M8 | nfet_01v8 | 60 | 0.5 | 6 | 10 | n cascodes, gate VCN | 181 uA each |
| M9, M10 | nfet_01v8 | 80 | 1 | 8 | 10 | sinks, gate VCMFB | 181 uA each |
| MB1 | nfet_01v8 | 4 | 1 | 1 | 4 | diode for IBIAS (20 uA) | 20 uA |
| MB2, MB6 | nfet_01v8 | 2 | 1 | 1 | 2 | 10 uA sinks from IBIAS (VBP, VCP branches) | 10 uA each |
| MB3, MB8, MB11 | pfet_01v8 | 6 | 1 | 1 | 6 | p mirror of M3 (gate VBP) | 10 uA each |
| MB4, MB9, MB12 | pfet_01v8 | 6 | 0.5 | 1 | 6 | their cascodes (gate VCP) | 10 uA each |
| MB5 | pfet_01v8 | 2.8 | 2 | 1 | 2.8 | long diode: VCP | 10 uA |
| MB7 | nfet_01v8 | 5 | 0.5 | 1 | 5 | diode: VBN, the tail's reference (1:40) | 10 uA |
| MB10 | nfet_01v8 | 0.42 | 1 | 1 | 0.42 | long diode: VCN | 10 uA |

Bias network: MB2 sinks 10 uA from MB3 through its cascode MB4, a low-voltage cascoded
diode: MB3 sits at nearly the VSD of M3, and VBP sets M3 and M4 (40 times MB3's width) at
358 uA. MB8 and MB9 (and MB11 with MB12) copy that 10 uA into the diodes MB7 (VBN) and MB10
(VCN); MB6 sinks 10 uA from the long diode MB5 (VCP). VCP and VCN set how much of the supply
the sources and sinks keep: FOLDN 1.53 V (M3 at 0.27 V) and SN 0.26 V at tt. The sizing
(daelith/sizing/ota.py) may change this network; its nets VBN, VBP, VCP, VCN stay.

### The hand calculation behind these sizes

A first pass, to be replaced by the sizing's, checked by ngspice .op and ac at the three corners:
- current: about 0.8 mA; 0.4 mA into the tail (0.2 mA a side), 0.2 mA in each output branch, so
  M3 and M4 carry 0.4 mA each. The tail comes out at 355 uA: M0 sits at VDS 0.19 V against
  MB7's 0.68 V, and loses 11% to channel-length modulation.
- input pair: the virtual grounds sit at 0.9 V, so the pair's VGS decides the tail's headroom.
  At 2 to 2.5 uA/um and L = 0.35 um its VGS is about 0.72 V (with VSB 0.15 V) and gm/ID near 16:
  TAIL at 0.17 to 0.21 V over the corners, and gm1 2.7 mS at ss 125 C, above the 1.65 mS that
  design review R11 asks for. Input capacitance: Cgg of M1 131 to 141 fF.
- sources and sinks at L = 1 um, where gm/gds holds up at VDS near 0.3 V (design review R10);
  cascodes at L = 0.5 um; all fingers 10 um.
- gain: gm1 (gm5 ro5 (ro3 || ro1) || gm7 ro7 ro9), 66.7 dB at ss 125 C in ngspice.
- settling, by hand at ss 125 C: beta = 2 / (2 + 1 + 1 + 0.15) = 0.48, CL,eff near 1.75 pF,
  tau = CL,eff / (beta gm1) = 1.4 ns (the bench's 120 MHz loop); slewing at 355 uA / 1.75 pF
  from 0.59 V down to 1 / (beta gm/ID) = 0.14 V a side takes about 2.2 ns, linear settling to
  0.4 mV (0.1% of 0.4 V a side) ln(0.14 / 0.0004) tau = 8.2 ns: about 12 ns with the 1.5 ns of
  buffers and switches, against 20 ns. An estimate only; the settle bench will judge it.

### Operating point (hand ngspice, not a sign-off figure)

`.op` of build/netlist/ota.spice with 20 uA into IBIAS, inputs at 0.9 V and the loop bench's
ideal CMFB, models from $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice:

| corner | supply current (AVDD and IBIAS) | tail | gm1 | TAIL | FOLDN | SN | VCMFB | OUTP range with gain >= 55 dB |
|---|---|---|---|---|---|---|---|---|
| tt 27 C | 0.794 mA | 355 uA | 3.23 mS | 0.185 V | 1.529 V | 0.265 V | 0.709 V | 0.44 to 1.36 V |
| ss 125 C | 0.799 mA | 357 uA | 2.66 mS | 0.213 V | 1.478 V | 0.338 V | 0.687 V | 0.52 to 1.28 V |
| ff -40 C | 0.793 mA | 354 uA | 3.73 mS | 0.165 V | 1.568 V | 0.208 V | 0.725 V | 0.38 to 1.42 V |

The last column is from a DC sweep of the differential input: where d(OUTP - OUTN)/d(INP - INN)
stays at 55 dB or more. At ss 125 C the stack keeps a little less than 0.5 to 1.3 V.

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

From `signoff run signoff/integrator.toml -j 2` of 2026-12-20 at commit d6a2ae2 (signoff 1.6c):
**SIGNOFF OPEN**, every open item on signoff/pending; build/signoff/integrator/report.json and
spec/values.csv of that run. Unity-gain frequencies from `signoff sim signoff/integrator.toml
loop --schematic --samples 0 --out build/signoff/integrator-schematic/loop` of the same tree.
All on the schematic: no cell has a layout yet.

| row | limit | tt 27 C | ss 125 C, res and cap high | ff -40 C, res and cap low | state |
|---|---|---|---|---|---|
| ota_dc_gain (loop.ota_gain_db) | >= 55 dB | 68.14 dB | 66.72 dB | 68.12 dB | ota_dc_gain/schematic met; the row itself open (no layout) |
| loop_phase_margin (stretch) | >= 60 deg | 79.8 deg | 80.7 deg | 79.3 deg | met on the schematic |
| loop_ugf_mhz (no row) | | 144.9 MHz | 119.8 MHz | 166.5 MHz | |

The bench's capacitors are ideal, so the corners' cap = "high" and "low" do not reach them; the
MiM array comes with the integrator. The virtual grounds' wiring capacitance (Cp of design review
R11) is not in the schematic bench.

Cost on this machine: `make netlists` 0.23 s; `signoff run signoff/integrator.toml -j 2` 3.2 s;
the schematic run of the loop bench 3.2 s.

## Open, skipped, not met

- Sizes are a first pass by hand; the sizing (daelith/sizing/ota.py, gm/ID tables) replaces them.
- The integrator's schematic is not drawn: signoff/integrator.toml lists the cell integrator with
  layout = "" and schematic build/netlist/integrator.spice, which does not exist yet. signoff
  accepts that while no bench instantiates it ("cells that no bench measured: integrator").
- Pending by item: integrator:spec:ota_dc_gain (no layout), and settling_error, supply_current,
  supply_rejection, supply_rejection_mc, reset_residue, reset_residue_mc, cm_error, cm_error_mc,
  clock_guard (their benches and the integrator are not built). The project row clock_guard is
  now written in signoff/integrator.toml, so that the locked pending row names a failing item.
- No layout, LEF, Verilog-A model or datasheet of the OTA yet.
