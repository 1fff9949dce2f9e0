# OTA (cell ota): schematic, layout, loop bench

The integrator's fully differential folded-cascode OTA: n-channel input pair, p-channel sources
and cascodes, n-channel cascodes and sinks, the sinks' gates driven by the switched-capacitor
CMFB through VCMFB, and a bias network fed by a current into IBIAS.

| view | where | state |
|---|---|---|
| schematic | blocks/integrator/ota.sch (xschem, the kit's nfet_01v8 and pfet_01v8) | drawn with the sizing's sizes (docs/ota_sizing.md) |
| symbol | blocks/integrator/ota.sym | pins in the cell's port order |
| netlist | build/netlist/ota.spice, `make netlists` (xschem with top_is_subckt, junction areas kept) | read by `daelith.netlist.read_subckt` (tests/unit/test_ota_schematic.py) |
| loop bench | benches/integrator/loop.sch, deck build/benches/integrator/loop.spice | met on the schematic and on the extracted layout at tt, ss_hot, ff_cold |
| layout | blocks/integrator/ota_layout.py, `make ota-layout` (build/gds/ota.gds) | DRC, LVS and extraction pass (the cell ota of signoff/integrator.toml); layout check passes (blocks/integrator/ota.intent.toml) |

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

## Layout

![ota layout](pictures/ota.png)

From the bottom: the n rows, the tail and IBIAS mirror, the input pair, and the p rows in their
N-well. Picture: `klayout -zz -r daelith/views/picture.py -rd gds=build/gds/ota.gds -rd
png=docs/pictures/ota.png -rd size=460x1000`.

The layout is drawn by blocks/integrator/ota_layout.py (`make ota-layout`, build/gds/ota.gds),
78.54 by 167.88 um, 13185 um2 (signoff's figure ota.area_um2). It passes DRC (the kit's KLayout
deck and Magic's full rules), LVS with pins and sizes, and extraction (`signoff run
signoff/integrator.toml --only drc,lvs,pex -j 2` of 2026-12-20 at commit 3a0cf46, SIGNOFF
PARTIAL with those three checks passed). The script reads W, L, nf and m of
every device from build/netlist/ota.spice by instance name and types no size: a unit is the
kit's generator called with W/nf, L and nf, and a device is placed as its m units. M1, M2, M9
and M10 have m = 1 and are each cut into two units of nf/2 fingers. A schematic that the
placement can't take is refused with the device named, for example a pair whose sides differ,
a bias device in a matched row that is not a unit of the row's device, or an M0 whose units
don't fill its rows (tests/unit/test_ota_layout.py).

Four groups, each in its own guard ring, are stacked on the cell's vertical axis and centred on
it. From the bottom:

| group | ring | rows, bottom to top | placement |
|---|---|---|---|
| n rows | p-tap, AVSS | MB14; two sink rows; two n-cascode rows | MB14 alone between dummies; M9 and M10 as two units a side of 6 x 6.91/0.5 um, A B over B A; M7 and M8 as 22 units a side of 3.38/0.5 um, ABAB over BABA, MB13 at the left end of the first row |
| tail | p-tap, AVSS | IBIAS mirror; two tail rows | MB2, MB1 (2 units), MB5 of 4.005/1 um; M0 as 36 units of 4.15/0.5 um, 18 a row, with MB10 in the middle of the first |
| input pair | p-tap, AVSS | one row | a DiffPair: M1 and M2 as two units a side of 11 x 7.8/0.3 um, ABBA |
| p rows | n-tap, AVDD, one N-well | two p-cascode rows; four p-source rows; MB6 | M5 and M6 as 22 units a side of 2 x 4.115/0.5 um, ABAB over BABA, MB4 and MB7 at the ends of the first row, MB9 and MB12 of the second; M3 and M4 as 40 units a side of 2 x 4.55/0.5 um, 10 a side a row, MB3 and MB8 at the ends of the first row and MB11 at the left end of the third; MB6 alone |

"n x w/l" is n fingers of w by l um in one call of the kit's generator. The matched rows are
CascodePair's (docs/primitives.md): in each pair of rows the first runs ABAB... and the second
BABA..., so both sides share the centroid of their rows, and each row mirrored about the axis
is the other side's. A bias device that is a unit of a row's device stands at that row's end,
inside the dummies. Where a row has fewer bias devices than the others, a dummy takes their
place, so that every core is centred on the axis. The bias devices sit in the first and third
source rows only, because the second and fourth rows must have channels of one height for their
centres to lie symmetric in y, which the common centroid of M3 and M4 needs. Every row has a
dummy at each end with gate, source and drain on its ring's net. A tap strip (tap, contacts and
li1) runs across every group between every two rows, joined to both sides of the ring, since
the kit's latch-up rules (LU.2, LU.3) allow no device more than 15 um from a tap.

FOLDN and FOLDP, OUTN and OUTP, and SN and SP are drawn as twins: side by side between two
straps of the ring's net in every channel that holds both, every drop running as far as the
farther twin, their metal 3 jumpers at mirrored places beside the rows (the N side's on the
left). Between the groups, metal 3 risers at mirrored places join the twins, and each twin's
risers have the same total length (tests/unit/test_ota_layout.py):

| net | route |
|---|---|
| FOLDN, FOLDP | x = -4 and +4 um, from the pair's drain straps up to the p-cascode row's straps |
| OUTN, OUTP | x = -24.44 and +24.44 um, from the p-cascode row's straps down past the pair and the tail, across on metal 4 above the n rows, and down at -15 and +15 um into them |
| TAIL | x = 0, from the pair's source strap down to the tail rows |
| VBP, VCP | x = -8 and +8 um, from the IBIAS mirror's drains up to the p-cascode row's straps |
| VBN, VCN | x = -11 and +11 um, from the p-cascode row's straps down to the tail rows (VBN) and the n-cascode rows (VCN) |

The three n-channel rings are tied by metal 1 bars across the gaps between them.

The two halves are mirror images of each other except in three places. The input pair keeps
the DiffPair's ABBA in one row, which mirrored maps each side onto itself; its drains and gates
are twins instead (docs/primitives.md, The pair's straps). The bias lines take mirrored tracks
but are different nets on the two sides, and IBIAS leaves on the left only. The bias devices at
the rows' ends are not paired.

| port | layer | place |
|---|---|---|
| INP, INN | metal 4 | left and right edges, level with the pair's gate straps |
| OUTP, OUTN | metal 3 | the lower ends of the output risers, above the n rows |
| VCMFB | metal 3 | bottom edge, on the axis |
| IBIAS | metal 4 | left edge, level with the IBIAS mirror |
| AVDD | metal 1 | top side of the p rows' ring |
| AVSS | metal 1 | bottom side of the n rows' ring |

blocks/integrator/ota.intent.toml states the layout's intent for the layout check: seven matched
groups (the input pair, the p sources, the p cascodes, the n cascodes, the sinks, the tail with
MB10, the IBIAS mirror), each with its ring and its dummies, MB6 and MB14 each in a ring, the
common centroid of each of the five pairs, and both supplies' taps. `make check-layout` passes
all 43 items. The matched p-channel devices stand at least 7.56 um from the N-well's edge, and
the input pair 5.94 um. Each centroid lies 0.0 nm from its centre (limit 5 nm).

The planted fault ota_pair_unit_moved (tests/faults/ota_pair_unit_moved.patch, a [[fault]] of
signoff/integrator.toml with build `make ota-layout` and command `make check-layout`) draws the
pair's second unit, a unit of M2, 100 nm right of its place. The check then says `FAIL ota:
centroid M2` (50.0 nm from the centre), and every other item passes.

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

The OTA now has its layout, and the row ota_dc_gain is held to the extracted netlist: its
figures are in the section Extracted against schematic.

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

## Extracted against schematic

The loop bench on the extracted OTA (`signoff sim signoff/integrator.toml loop --samples 0 -j 2
--out build/signoff/ota-loop-extracted`) and on the schematic (the same with `--schematic`, into
build/signoff/ota-loop-schematic), both of 2026-12-20 at commit 3a0cf46 (signoff 1.6c). The
extracted netlist is `signoff extract`'s, with Magic's wiring capacitance (parasitics "c").

| figure | schematic, tt | extracted, tt | extracted, ss 125 C | extracted, ff -40 C |
|---|---|---|---|---|
| ota_gain_db (row ota_dc_gain, >= 55 dB) | 64.89 | 64.75 | 63.79 | 64.18 |
| loop_ugf_mhz | 140.3 | 126.0 | 104.5 | 142.5 |
| phase_margin_deg (stretch row loop_phase_margin, >= 60 deg) | 77.5 | 74.8 | 75.3 | 75.1 |

On the schematic the same run gives 63.89 and 64.37 dB, 116.3 and 158.4 MHz, 78.1 and 77.6 deg
at ss 125 C and ff -40 C. After extraction the loop's unity-gain frequency falls by 10% at every
corner and the margin by 2.5 to 2.8 deg; the gain moves by 0.1 to 0.2 dB. The wiring loads the
folding nodes, whose capacitance sets the OTA's second pole:

| net | extracted wiring (fF) | largest parts (fF) |
|---|---|---|
| FOLDN | 279.78 | AVDD 120.5, FOLDP 67.8, TAIL 31.5, OUTN 24.3, VBP 16.1 |
| FOLDP | 279.80 | AVDD 120.5, FOLDN 67.8, TAIL 32.5, OUTP 24.3, VBP 17.6 |
| OUTP | 140.48 | OUTN 29.3, AVDD 25.2, FOLDP 24.3, AVSS 23.2, SP 11.5 |
| OUTN | 139.89 | OUTP 29.3, AVDD 25.2, FOLDN 24.3, AVSS 23.2, SN 11.5 |

Each figure is the sum of every capacitor on the net in build/extracted/ota.spice
(daelith.extracted). FOLDN and FOLDP differ by 0.01%, OUTP and OUTN by 0.42%, against 5%
(tests/extracted/test_ota_extracted.py, `make extracted`, run of 2026-12-20 at commit 3a0cf46).
Note that the twins' straps lie side by side, so 67.8 fF join FOLDN to FOLDP and 29.3 fF OUTP to
OUTN: for a differential signal such a capacitance counts twice.

## Open, skipped, not met

- The integrator's schematic is drawn (docs/integrator.md), but no bench of signoff instantiates
  it yet, so signoff notes it as a cell that no bench measured.
- The OTA's row ota_dc_gain is met after extraction at all three corners, so it has left the
  pending list. The integrator's benches still simulate the OTA's schematic, since the
  integrator has no layout yet: settling_error with the extracted OTA, whose loop is 10% slower,
  is not known yet.
- `signoff run signoff/integrator.toml --only faults` was not run for the fault
  ota_pair_unit_moved: its clean run simulates the whole specification first (about 25 minutes on
  eight cores). The fault was planted by hand instead, in a copy of the tree of commit 3a0cf46
  (`git apply`, `make ota-layout`, `make check-layout`), where it printed the line above, and the
  same copy without it passed all 43 items.
- Pending by item: settling_error, supply_current,
  supply_rejection, supply_rejection_mc, reset_residue, reset_residue_mc, cm_error, cm_error_mc,
  clock_guard (their benches and the integrator are not built). The project row clock_guard is
  now written in signoff/integrator.toml, so that the locked pending row names a failing item.
- No LEF, Verilog-A model or datasheet of the OTA yet.
