# Daelith primitives: report

The primitives signed off so far, their test layouts and what the sign-off measured of them.
Unless a line names another run, figures come from `signoff run signoff/primitives.toml -j 8`
of 2026-12-20 (signoff 1.6c, SIGNOFF PASS; build/signoff/primitives/
report.json and spec/values.csv of that run), on the tree of the commit that adds this text.
The DiffPair rows, the pairs' strap figures and their offsets come from a later run of the same
day, `signoff run signoff/primitives.toml -j 3` at commit f504715 (SIGNOFF PASS, four faults
caught), made after the pair's straps were redrawn.

## Test layouts

All twenty-four are cells of signoff/primitives.toml, built from tests/cases/primitives.toml by
`python -m daelith.build`; each passed the kit's DRC (KLayout deck and Magic's full rules), LVS
with pins and sizes, and extraction in that run. Area and wiring capacitance are signoff's figures.
The two CascodePair rows come from `signoff run signoff/primitives.toml -j 2` of 2026-12-20 at
commit af40844 (SIGNOFF PASS, 24 cells, five faults caught).

| cell | primitive | devices | area (um2) | wiring (fF) |
|---|---|---|---|---|
| diff_pair_n_w2_l0p5 | DiffPair | nfet_01v8, 2 units a side of 2 x 2/0.5 um, ABBA, 1 dummy an end | 162.5 | 20.8 |
| diff_pair_n_w1_l0p15_abab | DiffPair | nfet_01v8, 3 units a side of 4 x 1/0.15 um, ABAB, 1 dummy an end | 232.1 | 41.0 |
| diff_pair_p_w4_l1 | DiffPair | pfet_01v8, 4 units a side of 2 x 4/1 um, ABBA, 2 dummies an end | 581.6 | 140.3 |
| diff_pair_p_w1_l0p3 | DiffPair | pfet_01v8, 2 units a side of 1 x 1/0.3 um, ABBA, 1 dummy an end | 116.6 | 31.0 |
| cascode_mirror_n_1to1 | CascodeMirror | nfet_01v8, mirror 2 x 2/1, cascode 2 x 2/0.5 um, 2 reference units | 374.0 | 41.3 |
| cascode_mirror_n_1to4 | CascodeMirror | nfet_01v8, mirror 2 x 1/0.5, cascode 2 x 1/0.3 um, 1 reference unit | 275.4 | 34.1 |
| cascode_mirror_p_1to1 | CascodeMirror | pfet_01v8, mirror 2 x 3/1, cascode 2 x 3/0.5 um, 2 reference units | 477.5 | 111.0 |
| cascode_mirror_p_1to4 | CascodeMirror | pfet_01v8, mirror 1 x 1.5/0.5, cascode 1 x 1.5/0.5 um, 1 reference unit | 263.9 | 64.9 |
| cascode_pair_p_w3_l0p5 | CascodePair | pfet_01v8, sources 4 units a side of 2 x 3/0.5 um in 2 rows, cascodes 2 a side of 2 x 3/0.5 um in 2 rows | 927.4 | 216.3 |
| cascode_pair_n_w2_l1 | CascodePair | nfet_01v8, sources 2 units a side of 2 x 2/1 um in 2 rows, cascodes 4 a side of 1 x 2/0.5 um in 2 rows | 711.1 | 81.6 |
| guard_ring_p_8x6 | GuardRing | p-tap ring 0.5 um wide, inside 8 x 6 um, around nfet 2/0.5 | 67.1 | 1.6 |
| guard_ring_p_20x8 | GuardRing | p-tap ring 0.41 um wide, inside 20 x 8 um, around nfet 1/0.15 | 191.1 | 1.2 |
| guard_ring_n_8x8 | GuardRing | n-tap ring in an n-well, 0.5 um wide, inside 8 x 8 um, around pfet 2/0.5 | 87.6 | 14.8 |
| guard_ring_n_10x10 | GuardRing | n-tap ring in an n-well, 0.8 um wide, inside 10 x 10 um, around pfet 4/1 | 143.0 | 22.3 |
| pnp_array_1to8 | PnpArray | pnp_05v5_W3p40L3p40, 1:8 on 3 x 3, no dummies | 383.4 | 41.4 |
| pnp_array_1to8_dummies | PnpArray | pnp_05v5_W3p40L3p40, 1:8 on 3 x 3, a ring of 16 dummies | 1053.7 | 64.0 |
| res_array_w0p35_1to4 | ResArray | xhigh_po_0p35, A 1 and B 4 segments of 0.35 x 4 um, 1 dummy an end | 107.7 | 8.6 |
| res_array_w0p69_1to9 | ResArray | xhigh_po_0p69, A 2 and B 18 segments of 0.69 x 6 um, 1 dummy an end | 447.8 | 36.2 |
| res_array_w1p41_1to4 | ResArray | xhigh_po_1p41, A 2 and B 8 segments of 1.41 x 8 um, 2 dummies an end | 516.5 | 30.1 |
| mim_array_integrator_side | MimArray | cap_mim_m3_1, units 6.92 x 6.92 um (99.97 fF), CSA:CSB:CF:CDAC = 10:10:20:10, 10 columns, a ring of 34 dummies | 15418 | 883.2 |
| mim_array_1to4 | MimArray | cap_mim_m3_1, units 4 x 4 um (34.4 fF), CA:CB = 2:8, 5 columns, a ring of 18 dummies | 2862 | 112.1 |
| shielded_route_m2_straight | ShieldedRoute | metal 2, 40 um straight, 0.3 um wide, shields 0.4 um at 0.3 um, into an nfet gate 2/1 | 285.9 | 8.5 |
| shielded_route_m2_bent | ShieldedRoute | metal 2, three bends, 60 um, as above | 634.1 | 11.9 |
| shielded_route_m3_bent_plane | ShieldedRoute | metal 3, two bends, 52 um, 0.4 um wide, shields 0.5 um at 0.4 um, a metal 2 plane below | 645.8 | 15.4 |

"n x w/l" is n fingers of w by l in one call of the kit's generator (a unit).

Every test layout's schematic comes from its primitive's own code, except guard_ring_p_8x6: its
schematic is drawn in xschem (tests/cases/xschem/guard_ring_p_8x6.sch) and netlisted as a cell
with top_is_subckt, as the blocks are, so that its device keeps ad, as, pd and ps. LVS of that cell
in `signoff run signoff/primitives.toml` passes with those properties (1 device and 4 ports
match, run of 2026-12-20), which shows that the kit's netgen setup leaves the junction areas out of
the comparison (design review R14). tests/unit/test_xschem_cell.py holds the drawing to the
primitive's own device.

![diff_pair_n_w2_l0p5](pictures/diff_pair_n_w2_l0p5.png)

diff_pair_n_w2_l0p5: dummies at both ends and A B B A between them. Above the row the gate
straps GA and GB lie between two body straps, and below it the drain straps DA and DB lie between
two source straps, with the body strap at the bottom. The body straps land on the p-tap ring at
both sides.

![cascode_mirror_n_1to4](pictures/cascode_mirror_n_1to4.png)

cascode_mirror_n_1to4: the mirror row below, the cascode row above, the reference unit in the
middle of each row; metal 3 jumpers at the sides join XREF, XOUT and IN between channels.

Pictures: `klayout -zz -r daelith/views/picture.py -rd gds=build/gds/CELL.gds -rd png=...`.

## How a primitive is drawn

Each transistor unit is drawn by the kit's generator (sky130::sky130_fd_pr__*fet_01v8 through
magic::gencell, no guard ring of its own, gate contacts on li1). The layout code does not compute
the generator's shapes: it asks Magic to draw each unit once and reads the columns and gate
contacts from the cell Magic wrote (daelith.primitives.mos.probe). Each source and drain column
drops in metal 1 to its net's metal 2 strap under the row; each unit's gate contacts are joined
in li1 (bottom ones too, where the generator staggers short gates) and rise to a strap above.
Straps span the whole row. Nets with straps in two channels are joined by metal 3 jumpers beside
the rows, and the body strap lands on the ring.

## The pair's straps

The drains of DiffPair are the integrator's folding nodes, so both sides must see the same
wiring. The row drawing can be given twin nets, which it draws side by side between two straps of
a shield net, and DiffPair names its drains (shielded by S) and its gates (shielded by the body).
The straps, nearest the row first, are:

| channel | straps |
|---|---|
| under the row | S, DA, DB, S, B |
| above the row | B, GA, GB, B |

Each drain strap then has the other drain on one side and a source strap on the other, both
0.22 um away, and each gate strap has the other gate and a body strap. Every source drop runs down
to the second source strap with a via1 on both, which joins them. The drops of both drains run
down as far as DB's strap and the risers of both gates up as far as GB's, so that every drop of
either side crosses the same straps and has the same length (tests/unit/test_pair_straps.py).
The two extra straps make every pair 1.1 um taller. CascodeMirror, the GuardRing test cells and
ShieldedRoute name no twins and are drawn exactly as before.

The wiring capacitance of each side to S and to B, from `signoff extract` of 2026-12-20 at commit
7bf985c (before, straps S, DA, DB, B under the row and GA, GB, B above it) and at commit 52cbe07
(after):

| cell | between | A side before (fF) | B side before (fF) | A side after (fF) | B side after (fF) | difference after |
|---|---|---|---|---|---|---|
| diff_pair_n_w2_l0p5 | drain and S | 2.370 | 1.059 | 2.928 | 2.928 | 0.0% |
| diff_pair_n_w2_l0p5 | drain and B | 0.555 | 1.924 | 0.494 | 0.501 | 1.4% |
| diff_pair_n_w2_l0p5 | gate and S | 0.585 | 0.347 | 0.348 | 0.346 | 0.6% |
| diff_pair_n_w2_l0p5 | gate and B | 1.240 | 2.416 | 2.702 | 2.604 | 3.6% |
| diff_pair_p_w4_l1 | drain and S | 6.572 | 2.361 | 7.582 | 7.583 | 0.0% |
| diff_pair_p_w4_l1 | drain and B | 1.743 | 6.136 | 1.678 | 1.704 | 1.5% |
| diff_pair_p_w4_l1 | gate and S | 2.461 | 1.984 | 1.988 | 1.984 | 0.2% |
| diff_pair_p_w4_l1 | gate and B | 3.916 | 7.658 | 8.247 | 8.211 | 0.4% |

The A side is DA or GA, the B side DB or GB, and the difference is taken over the larger of the
two. tests/extracted/test_diff_pair_extracted.py holds each pair of figures within 20% on both
cells. Note that in the p pair B is the n-well, so the substrate's coupling is not counted in B.

Magic writes the GDS creation date as asked (`gds datestamp 0`) but takes the modification date
from the clock, so two builds differ in those bytes; the build sets them to 1970-01-01, and the
same parameters then give byte-identical Tcl and GDS (tests/unit/test_build.py).

## The cascode pair

CascodePair draws two matched current sources, each with its cascode, as the folded branches of
the integrator's OTA are built: sides A and B each have their source units and their cascode
units, the sources in an even number of rows and the cascodes in as many rows above them. In
each pair of rows the first runs ABAB... and the second BABA..., so both sides share the
centroid of their rows, and each row mirrored about its middle is the other side's
(tests/unit/test_cascode_pair.py). The nets between source and cascode (XA, XB) and the drains
(DA, DB) are twins between body straps, as the pair's drains are. Rows of unequal length or
unit size are drawn centred, each at its own pitch, so that one axis runs through every row, the
twins' jumpers face each other across it and the ring is symmetric about it. A tap strip (tap,
contacts and li1, no metal 1, so that the drops can cross it) runs between every two rows from
one side of the ring to the other: in a wide block the kit's latch-up rules (LU.2, LU.3) allow
no device more than 15 um from a tap, and the OTA's first layout failed them 259 times without
the strips. The OTA (docs/ota.md) builds its p rows and n rows from CascodePair's rows, with its
bias devices added at the rows' ends.

## The PNP array

PnpArray places the kit's vertical PNP (pnp_05v5_W3p40L3p40) with the kit's generator, one unit
a call (`nx 1 ny 1`), which places the kit's cell sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 from its
mag library: a 3.4 x 3.4 um emitter with metal 1, an n-tap base ring and a p-tap collector ring,
both in li1 only. The units sit at the kit's own array pitch, 6.44 um, where neighbouring
collector rings abut. E1 is the centre unit, E8 the eight around it; both centroids are the
array's centre (tests/unit/test_pnp_array.py, exact in nm). The layout code reads the rings and
the emitter from the kit's cell (daelith.primitives.fixed.probe_fixed: placed once, flattened,
read back) and refuses a cell that is not the square of rings it expects.

- B: mcons and metal 1 over every base ring, and metal 1 bridges between neighbours across the
  shared collector rings, which stay in li1 inside the array.
- C: the outermost collector ring gets mcons and a closed ring of metal 1. It is the array's guard
  ring (a closed p-tap ring with contacts and metal 1 around every unit); a GuardRing outside it
  would be a second p-tap ring on the same net, so none is drawn.
- E8: via1 and a metal 2 pad on each outer emitter, joined by a metal 2 ring; E1: via1, a metal 2
  pad, via2 and a metal 3 strip to the north edge.
- Dummies (pnp_array_1to8_dummies): emitter tied to base with a metal 1 plate, base on B. They
  never conduct (VEB = 0) whatever B and C are, their n-wells sit at the active bases' potential,
  and LVS matches them as 16 devices C B B, which the schematic lists.

LVS (signoff's netgen) sees one device on E1 and eight in parallel on E8 (and 16 on B). The
extracted E8 group against 8 x E1 (tests/extracted/test_pnp_array_extracted.py): 8 units and
92.48 um2 against 1 unit and 11.56 um2 in both test layouts, 0.00% off in count and area. Magic's
netlist gives these fixed devices no area of their own: the area is read from the model name,
which Magic gives only to an emitter drawn within 0.01 um2 of 11.56 um2.

Magic's `writeall force` writes every cell back where it was read from, and the kit's cell is
read from $PDK_ROOT: Tcl.fixed_device makes it read-only first (Magic then prints "Could not
write file" for it), and a test checks that a build leaves the kit's file as it was.

## Matching

The kit's mismatch models give each transistor a threshold shift of sigma = vth0_slope /
sqrt(W L): 3.356 mV um for nfet_01v8 and 5.856 mV um for pfet_01v8 (the kit's mismatch corner
files). For a pair of n fingers a side, each W by L, the offset's threshold-only estimate is
sqrt(2) vth0_slope / sqrt(n W L) (daelith.primitives.matching).

| pair | fingers a side | estimate (mV) | simulated sigma, 30 samples, tt (mV) | row limit (mV) |
|---|---|---|---|---|
| diff_pair_n_w2_l0p5 | 4 of 2/0.5 um | 2.37 | 3.46 | 4.7 |
| diff_pair_p_w4_l1 | 8 of 4/1 um | 1.46 | 1.76 | 2.9 |

The rows (pair_n_offset_sigma, pair_p_offset_sigma) hold the simulated sigma to twice the
estimate: a layout that broke the pair's matching (a unit left unconnected, the sides unequal)
would land far above it. The p pair lands 1.20 times above its estimate. The n pair lands 1.46
times above: at 10 uA a side it runs in moderate inversion, where the kit's other mismatch terms
(voff, 0.007 V um, and mobility) add to the threshold term, which the estimate leaves out. With 30
samples the sigma itself is known to about 13% (one standard error).

Before the pair's straps were redrawn the two sigmas were 3.49 and 1.47 mV. The devices and their
sizes did not change, but the extracted netlist lists them in another order, and the p pair's
move of 20% is about 1.5 times the sampling error.

The bench finds the offset with an ideal high-gain loop that drives the two gates apart until
both drains sit at the same voltage over ideal 20 kohm loads (benches/primitives/pair_n.sp,
pair_p.sp). The extracted netlists have capacitance only, so with no mismatch the offset is zero.

## Mirror ratio

| mirror | tt | ss 125 C | ff -40 C | limit |
|---|---|---|---|---|
| cascode_mirror_n_1to4: \|I(OUT)/(4 I(IN)) - 1\| (%) | 0.059 | 0.071 | 0.055 | 1 |
| cascode_mirror_p_1to4: \|I(OUT)/(4 I(IN)) - 1\| (%) | 0.305 | 0.399 | 0.200 | 1 |

10 uA into IN, OUT held at VDD/2, the cascode gate 0.35 V from IN (an ideal source that follows
IN, so the mirror keeps about 0.35 V across it at each corner). While the bench was designed
(`signoff sim` runs of 2026-12-20), the cascode gate first sat at a fixed voltage, and the p
mirror's error at ff -40 C was 42.7% with VC = 0.9 V, 4.3% with 0.6 V and 1.02% with 0.4 V
(0.15 um cascodes), and 2.8% with 0.4 V once its cascodes were 0.5 um long: a fixed bias does
not follow the pfet's threshold across corners, and leaves the mirror in triode at one of them.

## Resistor arrays

ResArray draws two resistors, A of `segments` unit segments and B of `ratio * segments`, in one
row. Each segment is one call of the kit's generator (sky130::sky130_fd_pr__res_xhigh_po_WpWW,
`guard 0`); its body and heads are read from the cell the generator draws
(daelith.primitives.res). The order is a palindrome with A's segments spread evenly through
each half (2 A in 20 stand at places 5 and 14, counted from 0, not together in the middle), so
both centroids are the row's centre to the nm; with both counts odd no order can, and the
parameters are refused. A dummy segment stands at each end (`dummies_a_side`), with both heads
tied in li1 to the p-tap ring and its body over the same substrate: every terminal on SUB, so
LVS drops the dummies as shorted devices (the schematic lists them too, XRDUM).

Each resistor runs in series left to right, its links alternating between the channel above
the row and the one below (B starts below, A above). Every head drops a li1 stub as wide as the
segment straight out to its own net's metal 1 track; a track joins the ends of one net only,
so a link that jumps over the other resistor's segments crosses their stubs in li1 and nothing
on metal 1. Links that do not overlap share a track level. The ends A1 A2 B1 B2 are metal 1
tracks across the whole row, so the level above can land a via anywhere on them; SUB is the
ring. The link nets are labelled in the top cell (A_link1, B_link1, ...), and the extracted
netlist keeps them. Widths: 0.35, 0.69 and 1.41 um, the kit widths that the
specification's conditions name, each in a test layout; 2.85 and 5.73 exist in the kit but are refused until the
project uses them. Lengths from the kit's least, 0.5 um, in steps of 0.01 um (the generator
centres the body on its origin).

![res_array_w0p69_1to9](pictures/res_array_w0p69_1to9.png)

res_array_w0p69_1to9: 22 segments, the two A segments at the seventh and sixteenth places (the
dummies counted); A1 and A2 on the tracks above the row, B1 and B2 below, the links between them.

| cell | R_A (kohm) | R_B (kohm) | R_B / R_A | segment ratio | error (%) |
|---|---|---|---|---|---|
| res_array_w0p35_1to4 | 22.857 | 91.429 | 4.00000 | 4 | 0.0000 |
| res_array_w0p69_1to9 | 34.783 | 313.043 | 9.00000 | 9 | 0.0000 |
| res_array_w1p41_1to4 | 22.695 | 90.780 | 4.00000 | 4 | 0.0000 |

These are the bodies alone (rs L / W, rs = 2000 ohm/sq read from the kit's nominal resistor
parameters), summed along each resistor from its first port to its second through the devices
of `signoff extract` (tests/extracted/test_res_array_extracted.py, within 1%): they show that
the extracted chains hold the segment counts and sizes, not how well the ratio holds on
silicon. The heads and the kit's width correction scale A and B alike. What does not scale is
the li1 of the stubs (12.8 ohm/sq in the kit's Magic technology): counting the squares of the
drawn stubs, from each head to its track's middle, gives 0.04 to 0.41 kohm a resistor, which
moves R_B / R_A by -0.04 to -0.07% (an estimate; the mcons are left out). The sign-off extracts
capacitance only (parasitics "c"), so no run here measures it yet.

## MiM arrays

MimArray places the kit's cap_mim_m3_1 (bottom plate metal 3, top plate reached from metal 4)
with the kit's generator, one unit a call. The core grid is filled in pairs of cells that mirror
each other through its centre, handed out in row order to the group furthest behind its share,
so every group's centroid is the centre to the nm and each group spreads over the array; a group
of odd count takes the centre cell, which only a grid of odd rows and columns has, and counts
that can't all meet the centre are refused (tests/unit/test_mim_array.py). A ring of dummy
units surrounds the core: each joins its plates in metal 4 and ties to DUM. A p-tap ring (SUB)
closes the array.

Routing alternates between two kinds of channel under and over the rows. In a "top" channel
every unit above and below sends a metal 4 tab from its top plate across the whole channel, with
a via3 onto its group's metal 3 strap; in a "bottom" channel a metal 3 tab from its bottom plate
crosses it, with a via2 onto its group's metal 2 strap. Every tab of a kind has the same length,
so every unit of a group is wired alike. Straps of one net in several channels join through
jumpers beside the array: metal 4 on the left for top nets, metal 3 on the right for bottom
nets. Units stand 1.34 um apart from any metal 3 that is not their own plate (capm.11), and
both kinds of channel have one height, so that rows keep one pitch: with channels of two
heights the rows' y centroids missed the centre by 200 nm, which the test in nm caught.

The unit: the kit's model gives 2 fF/um2 over (w + 0.15)(l + 0.15) um2, so 6.92 um squares are
99.97 fF (daelith.primitives.mim_array.unit_capacitance_ff, reading the kit's nominal
parameters). From `signoff extract` of mim_array_integrator_side (tests/extracted/
test_mim_array_extracted.py):

| group | units | devices (fF) | wiring between its plates (fF) | total / units (fF) |
|---|---|---|---|---|
| CSA | 10 | 999.7 | 50.7 | 105.04 |
| CSB | 10 | 999.7 | 49.2 | 104.89 |
| CF | 20 | 1999.4 | 99.9 | 104.96 |
| CDAC | 10 | 999.7 | 51.4 | 105.11 |

The groups' ratios follow their unit counts within 0.2%; the wiring between a unit's own plates
(its metal 4 tab over the plate's edge, the straps beside the plates) adds about 5 fF a unit.
Wiring between the groups' top nets, through straps that run side by side over the array, is
37 to 40 fF a pair (CDAC_T to CF_T 39.5 fF): the integrator's layout will have to shield or
order those straps, since the plan shields the virtual grounds. The array is large: 15418 um2 a
side, and the eight channels between and around its seven rows take 57 of its 108 um of height
(channel height: 1.34 um clear of each capm on both sides, and five strap slots).

Two parameters were added for the integrator's cells. `pattern` gives the core's rows as group
names where counts can't share a centroid (the CMFB's 3 + 1 + 1 units a side), and `shield_net`
draws a shield strap on each side of every top-plate strap and a metal 4 shield between the top
nets' jumpers. Their test layouts, mim_array_cmfb_mirror and mim_array_shielded, pass drc, lvs
and pex (`signoff run signoff/primitives.toml --only drc,lvs,pex -j 2`, 2026-12-20, commit
dee959a, all 24 test layouts) and the layout check (158 items on 24 test layouts, the shield
items at 100%). Their figures are in docs/integrator_layout.md.

## Shielded routes

ShieldedRoute draws a signal wire along Manhattan points on metal 1 to 4 and a shield wire on
each side of it on the same metal, at one offset from its centre line (the corners of the outer
and inner shields meet), tied to the shield net at both ends by a crossbar on the metal below,
under the signal's end. With `plane_below` the metal below is a plane under signal and shields
over the whole route, tied to both shields every 5 um. The test cell runs the route from its port
SIG to the gate of an nfet inside a p-tap ring on the shield net SH (the nfet is a MOS capacitor
on SH, the load a clock or reset line drives); the route's far tie lands on the ring, and the
shields go on beside the signal into the ring, along the gate's own strap on metal 2, so the
signal's metal is shielded up to the gate. Without that, the layout check found 93.4 to 95.0% of
SIG's length shielded, the gate strap and the tail into the ring bare; with it, 97.0 to 100%
(the rest is the outer corners of the bends). The three test layouts pass drc, lvs and pex.

## The layout check

daelith/check/layout.py reads a cell's GDS with KLayout and its intent file
(tests/cases/intent/CELL.toml, the format in the module's text): it finds devices by their
recognition layers, traces nets through the kit's layer stack, names them by the top cell's
labels, and never reads the generators. It prints one line an item: one closed tap ring on the
group's net around each matched or guarded group and its dummies; a gated-off dummy at both
ends of each matched row; the N-well distance (3 um, or equal within 5 nm); each centroid set
within 5 nm of the centre; shields on both sides along 95% of a shielded net; supplies kept
apart, and DVSS taps inside the substrate marker (81/53), no AVSS tap in it.
`make check-layout` runs it on every cell of signoff/primitives.toml, and on the OTA against
blocks/integrator/ota.intent.toml: 167 items pass on the 24 test layouts and 43 on the OTA
(2026-12-20, commit 3a0cf46). Its cases (tests/cases/layout, 78 of them, built from the test
layouts with one edit or a few: a unit moved 40, 50 and 60 nm, an outer unit moved outward just
inside and past the limit, an N-well box 3.000 and 2.990 um away, a shield cut to 95 and 94%
coverage, each in both orders where the check picks a worst, guard rings cut, and the missing
and garbled inputs) run in `make checks`.

A unit moved onto a neighbour merges with it, and the devices item fails instead of the
centroid, so the centroid cases also move an outer unit outward, clear of every neighbour. The
box of the sets' shapes then widens by the move d and its centre moves d/2, which leaves the
other sets d/2 off and the unit's own set d/2 - d/n (n units). In pnp_array_1to8 an E8 unit
moved 10 nm leaves E1 5.0 nm off (a pass), and moved 14 nm leaves E1 7.0 nm and E8 5.2 nm off.
In pnp_array_1to8_dummies the E8 unit stands 10 nm from the dummy beside it, so the two are
moved together. In mim_array_1to4 a CB unit moved 12 nm leaves CA 6.0 nm and CB 4.5 nm off.

A matched group's dummies, for the guard-ring item, are the other devices of its kind that the
group's off nets hold off, in any row or column, within the outer bounds of the tap ring that
is judged, and the devices next beyond the ends of the group's rows. The ring must close
around them too, because the rings inside an array would otherwise stand in for the outer one.
A dummy beyond the ring's bounds belongs to another group: in a block where several groups
share an off net, each in its own ring (the OTA's AVSS), each ring holds its own dummies
(tests/cases/layout, the cell two_pairs: the old rule failed both rings of it). In
pnp_array_1to8_dummies each unit sits in its own collector ring, so a 1 um gap through every
layer of the outer ring (tap, psdm, licon, li1, mcon, metal 1) left every E1 and E8 unit in a
closed ring and passed (design review R17). The gap now leaves the dummy behind it outside the
ring, and the item fails on the left side, the top side and a corner alike. A gap 5 nm short of
the ring's inner edge leaves the ring closed and passes, since the item reads closure and DRC
reads width. In pnp_array_1to8, which has no dummies, any gap in the outer ring opens an E8
unit's ring.

What the check found in the primitives: the p-channel pairs and mirrors had the n-tap ring's
well 0.18 um past the ring, so matched devices stood under 3 um from the N-well edge at unequal
distances; the rings of rows of p-channel devices now stand out far enough that the well ends
3 um or more from every matched device (3.08 to 3.99 um). pnp_array_1to8, the variant without
dummies that "Primitives 2" asks for beside the one with a dummy ring, has no dummy at its rows'
ends by design: its intent holds it to its ring and centroid only ([[guarded]]); a matched PNP
array in a block is the dummy-ring variant, which is held to every item.

Five faults, each a patch in tests/faults/ that signoff plants in a copy, rebuilds
(`make layouts`) and checks (`make check-layout`), are caught in the sign-off run: a diff pair's
left dummies left out, every guard ring broken by a 1 um gap, each route's left shield cut for
its first fifth, a MiM array's corner unit swapped with another group's, and a PNP array's
centre unit placed 5 nm right and 5 nm up of its wiring. That last one fails only the E1
centroid of both PNP arrays (7.1 nm), since the unit's marker stays at least 5 nm clear of
every neighbour's.

What the check leaves out (each said in its code): dummies along rows only, not columns; the
shield item reads Manhattan wires only; the substrate is not traced (the marker items answer
whether AVSS and DVSS taps share it); a cascode mirror's mirror row has no centroid item, since
its XREF and XOUT nets carry no label; the intent states no device count, so a unit that loses
its connection drops out of its set (the centroid item then catches it in a MiM array); a
dummy that lies wholly beyond a ring's bounds and at no end of the group's rows is not held to
that ring.

## Not yet

The pending list (signoff/pending) holds no primitive row now. Nothing of the above was waived. The arrays have no simulation
bench of their own yet: their ratios are compared on the extracted netlists only.
