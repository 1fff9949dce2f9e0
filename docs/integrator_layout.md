# Integrator layout: the cells below the top

The integrator's layout is assembled from the cells that have their own schematic (the switches,
the logic, the clock generator and the CMFB) and from one capacitor array that holds Cs_a, Cs_b,
Cf and Cdac of both sides. This guide covers those cells. The top, which places them around the
OTA, is not built yet: it waits for the OTA's layout.

You build the cells with

    make integrator-layouts      # also part of make layouts

which runs blocks/integrator/layout.py. Each cell is drawn from its xschem netlist in
build/netlist (`make netlists`), so every size comes from the schematic by instance name and none
is typed twice. The GDS goes to build/gds/CELL.gds and the Magic cells to build/mag/CELL/. The
schematic that LVS compares against stays xschem's netlist, except for the capacitor array,
whose schematic is the MimArray's own (build/netlist/caparray.spice).

## How a cell is drawn

The transistor cells use daelith.primitives.cmos. A block is an n-channel row in a p-tap ring
under a p-channel row in an n-tap ring, and a cell is one or more blocks stacked upward. Every
transistor of the netlist, its m copies folded into fingers, is one call of the kit's generator.
Units of different sizes stand side by side with their bottoms aligned. As in the primitives'
rows, sources and drains drop in metal 1 to metal 2 straps under the row, and gates rise to
straps above it. The body's straps land on the ring.

Nets are joined on a spine to the right of the rings. Every net with straps in more than one
channel, and every port, has a vertical metal 3 track there, and its straps run out to it in
metal 2. Nets at different heights share a track column. Every port is labelled on its track, so
the level above can reach each pin at the cell's right edge. Every inner net is labelled too
(XB1D_N1 is net N1 of instance XB1D), so extracted netlists keep the names.

## Cells

| cell | supplies | contents | size (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|---|
| tgate | AVDD, AVSS | nfet 2 x 3/0.15, pfet 2 x 6/0.15, a dummy at each end of both rows | 15.25 x 24.61 | 375.3 | 46.1 |
| tgate_mid | NW, AVSS | tgate's devices and dummies, the p-channel row's ring and dummies on NW | 15.25 x 24.61 | 375.3 | 46.1 |
| tgate_cm | AVDD, AVSS | nfet 1/0.15, pfet 2/0.15, dummies as in tgate | 13.69 x 18.11 | 247.9 | 29.6 |
| inv | DVDD, DVSS | nfet 1/0.15, pfet 2/0.15 | 7.49 x 15.06 | 112.8 | 11.1 |
| nand2 | DVDD, DVSS | two nfets 3/0.15 in series, two pfets 4/0.15 | 9.78 x 20.71 | 202.5 | 23.8 |
| nor2 | DVDD, DVSS | two nfets 1/0.15, two pairs of pfets 3/0.15 in series | 12.76 x 18.26 | 233.0 | 31.2 |
| clkbuf | DVDD, DVSS | the inverter chains of m = 2, 4, 14 and 8, 28, the always-on pass gate | 44.42 x 30.16 | 1339.7 | 338.8 |
| clkgen | DVDD, DVSS | 156 units (870 fingers) in ten blocks, a DVSS ring and the substrate marker around them | 57.80 x 329.85 | 19065 | 3536 |
| cmfb | AVDD, AVSS | 16 tgate_cm in one matched block, 10 MiM units of 4.85 um in a mirror-image row | 132.23 x 88.78 | 11739 | 828.3 |
| caparray | (SUB, DUM, SH) | 100 MiM units of 6.92 um in a 10 x 10 common-centroid core, 44 dummies, shielded top straps | 155.21 x 280.11 | 43476 | 3830 |

Area and wiring are signoff's figures (CELL.area_um2, CELL.wiring_fF) from the run listed under
Checks below. Sizes are the GDS's bounding boxes.

## Switches

tgate, tgate_mid and tgate_cm are matched devices. Each row has a gated-off dummy at both ends
(all four terminals on the row's supply, which LVS drops as a shorted device), and every channel stands at
least 3 um from every N-well edge: the p-channel row's n-tap ring is moved out, and the p-channel
block is lifted until its well is 3 um clear of the n-channel devices. This is what makes the
switch cells larger than the logic cells.

tgate_mid is tgate with the p-channel row's n-well, its ring and its dummies on a port of their
own, NW, which the top ties to VCM. The well is a separate net from AVDD, so the top must keep
tgate_mid's well apart from every AVDD well by the kit's well spacing.

The top places m copies of tgate or tgate_mid for an instance of m units: tgate with 3 at the
inputs and 4 on the other integrating and DAC paths, tgate_mid with 4 where Cs meets VCM and the
virtual ground, and for the reset 2 from each plate to VCM and two halves of 6 between the
plates. It can place them mirrored about the block's axis, since each cell is one drawing, and
the reset switches of both plates of each Cdac are then the same cells drawn the same way.

## Clock island

clkgen holds the latches, the two inverters of D, the eight gates and the seven buffers, each
buffer in one block with the gate that drives it. Around the ten blocks runs a p-tap ring on
DVSS, tied to the DVSS track, and the substrate marker (Magic's isosub, GDS 81/53) covers the
whole cell 0.5 um past that ring. Every DVSS tap of the clock logic is therefore inside the
marker, and the top must put no AVSS tap inside it (design review R2). inv, nand2, nor2 and
clkbuf carry the marker over their own outline too, so that each passes the same supply item
alone. Keep parasitics = "c" for clkgen and for the integrator, as signoff asks with 81/53.

## CMFB

The sixteen tgate_cm switches stand in one row a polarity, the P side's switches first and their
N twins after them in the reverse order, so that the row is a mirror image about its middle.
The capacitors (CHP and CHN of 3 units, C1P, C2P, C1N and C2N of 1) can't share a centroid, so
they are a MimArray with a pattern: one row, CHP C1P CHP C2P CHP, then its mirror image with the
N twins, inside a ring of dummy units. The array sits below the switches. Its straps join the
switches' spine: metal 2 straps run out in metal 2, and the metal 3 top-plate straps climb to
metal 4 just past the array's core to cross the array's own metal 3 jumpers. The dummies and
the array's ring are tied to AVSS.

## Capacitor array

caparray holds both sides' capacitors in one MimArray, so that the two sides match each other as
well as within a side. Its groups are named by the capacitors' instances without the X (CFP,
CFN, CSPA, CSPB, CDACP, CSNA, CSNB, CDACN), each with a top net G_T and a bottom net G_B. Every
group's centroid lies at the array's centre (0.0 nm in the layout check). Every top-plate strap
runs between two shield straps on SH (metal 3, 0.34 um wide, 0.3 um away), and metal 4 shields
stand between the top nets' jumpers. The top must tie SH, DUM and SUB to AVSS.

Plate parasitics were read by blocks/integrator/plates.py from `signoff extract` of both arrays
(2026-12-20, commit dee959a). "Ground" is the ring, the dummies and, in caparray, the shield;
"all" is every net but the group's own other plate.

| array | group | top to ground (fF) | bottom to ground (fF) | top, all (fF) | bottom, all (fF) |
|---|---|---|---|---|---|
| mim_array_integrator_side (no shield) | CSA | 22.5 | 43.0 | 78.2 | 96.0 |
| | CSB | 10.7 | 28.0 | 93.5 | 106.5 |
| | CF | 17.3 | 50.3 | 104.1 | 135.5 |
| | CDAC | 19.9 | 55.9 | 76.1 | 107.2 |
| caparray (shielded) | CSPA | 230.1 | 40.7 | 257.1 | 178.9 |
| | CSPB | 233.2 | 40.8 | 260.0 | 179.7 |
| | CDACP | 236.2 | 40.9 | 263.1 | 180.7 |
| | CFP | 230.0 | 98.1 | 267.7 | 204.9 |
| | CSNA | 239.4 | 41.2 | 266.3 | 181.5 |
| | CSNB | 242.8 | 41.5 | 269.8 | 183.1 |
| | CDACN | 234.9 | 94.7 | 262.1 | 184.3 |
| | CFN | 245.1 | 69.7 | 281.8 | 221.9 |

Without shields the top plate carries the smaller parasitic, both to ground and in all. With the
shields, the top plate carries 195 to 225 fF to SH alone, and the bottom plate is the smaller in
every group. The shields take the largest coupling between two groups' top plates from 39.65 fF
(CDAC_T to CF_T, unshielded) to 6.98 fF (CFN_T to CFP_T). The schematic faces the top plates to
the virtual grounds, so with this array the plate with the larger parasitic faces them. Design
review R23 names the two ways out. This must be settled before the top is assembled.

To repeat the figures:

    signoff extract signoff/integrator.toml caparray
    python blocks/integrator/plates.py build/extracted/caparray.spice --cell caparray --ground SUB DUM SH

## MimArray additions

Two parameters were added to MimArray for these cells, each with its own test layout in
tests/cases/primitives.toml, its intent file and a place in signoff/primitives.toml.

| parameter | what it does | test layout | area (um2) | wiring (fF) |
|---|---|---|---|---|
| pattern | the core's rows as group names, where counts can't share a centroid | mim_array_cmfb_mirror | 6625.7 | 251.3 |
| shield_net | shield straps around every top-plate strap, and a port for them before SUB | mim_array_shielded | 4183.0 | 235.3 |

Arrays without either parameter draw the same Tcl as before (compared byte for byte on
mim_array_integrator_side and mim_array_1to4).

## Checks

Every figure and result below is from 2026-12-20 at commit dee959a, with signoff 1.6c.

| command | result |
|---|---|
| `signoff run signoff/integrator.toml --only drc,lvs,pex -j 2` | drc, lvs and pex pass on all nine cells (each a [[cell]] of that file); ota and integrator are noted as not laid out |
| `signoff run signoff/primitives.toml --only drc,lvs,pex -j 2` | drc, lvs and pex pass on all 24 test layouts |
| `make check-layout` | 158 items on the 24 test layouts and 84 on the nine integrator cells, all pass |
| `make unit` | 863 passed, 5 expected failures (the listed misses); the same at commit a078692, which changes only comments |
| `make checks` | 84 passed |
| `make extracted` | 13 passed |

tgate_mid came at commit 0a8dedc. In `signoff run signoff/integrator.toml -j 8` of 2026-12-21 at
commit 8f2ace1 drc, lvs and pex pass on it, on the other nine cells and on the OTA, and
`make check-layout-integrator` passes its 8 items.

The cells sit in signoff/integrator.toml as [[cell]] entries, since signoff takes per-cell
layouts there and the specification's rows name only the ota and the integrator. The integrator
keeps the library's layout = "" until its top lands. The clean-clone runs of `bash .ci/run` at
commits 8414668 and 60c9a95 passed drc, lvs and pex on all nine cells in the whole `signoff run
signoff/integrator.toml`. With the extracted ota, tgate, tgate_mid, cmfb and clkgen under the
schematic top, the integrator fails settling_error, cm_error, cm_error_mc and clock_guard. The
extracted clock generator is much slower than its schematic, the CMFB's wiring shifts the output
common mode, and tgate_mid's wiring from A to B lies across each Cdac in the plate-to-plate reset,
which raises the DAC's step and slows the integrating phase.

## Not built yet

- The integrator's top: the OTA, the switches, the CMFB, the clock island, the capacitor array,
  the shielded routes for both virtual grounds and every clock and RST line, and the labels of
  the probed nets.
- The plate orientation of design review R23.
- clkgen is a single column, 330 um tall. The top may want it folded into two columns.
