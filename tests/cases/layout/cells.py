"""Cells the layout check's cases need that no primitive draws yet, drawn with the Tcl writer.

    shielded_wire   a met2 signal SIG, 20 um long, with a VSS wire 0.5 um away on each side,
                    the two shield wires tied by metal 1 bars beyond both ends, each bar
                    labelled VSS: the shield is tied to VSS at both ends, as a shielded route is,
                    so a cut leaves each piece on VSS unless it is cut off at both ends
    supplies        p-taps on AVSS (two) and DVSS (two), n-taps in their own n-wells on AVDD
                    and DVDD, and the substrate marker (isosub, 81/53) around the DVSS taps
    two_pairs       two DiffPairs side by side, each in its own p-tap ring on B, the left one's
                    nets labelled DAL, DBL, GAL, GBL, SL and the right one's DAR ... SR: every
                    dummy of both is held off by B, and each ring must hold only its own

Lengths in nm. Magic writes the GDS (daelith.magic.render); the edits of the cases are made
on it afterwards by edit_gds.py.
"""
from __future__ import annotations

import tempfile
from pathlib import Path

from daelith.magic import Moved, Rect, Tcl, render
from daelith.primitives import DiffPair
from daelith.primitives.mos import probe

WIRE_NM = 300         # met2 width of signal and shields
GAP_NM = 500          # signal to shield, each side
LENGTH_NM = 20000     # the signal wire's length
TAIL_NM = 1500        # shields run past the signal's ends to their tie bars
VIA1_NM = 260         # Magic's via1 tile


def shielded_wire() -> Tcl:
    """SIG on met2 from x 0 to 20 um, y 0 to 0.3 um; VSS wires above and below at 0.5 um."""
    tcl = Tcl("shielded_wire")
    sig = Rect(0, 0, LENGTH_NM, WIRE_NM)
    above = Rect(-TAIL_NM, WIRE_NM + GAP_NM, LENGTH_NM + TAIL_NM, 2 * WIRE_NM + GAP_NM)
    below = Rect(-TAIL_NM, -GAP_NM - WIRE_NM, LENGTH_NM + TAIL_NM, -GAP_NM)
    for r in (sig, above, below):
        tcl.paint("metal2", r)
    for x0 in (-TAIL_NM, LENGTH_NM + TAIL_NM - 500):
        tcl.paint("metal1", Rect(x0, below.y0, x0 + 500, above.y1))
        for shield in (above, below):
            yc = (shield.y0 + shield.y1) // 2
            xc = x0 + 250
            tcl.paint("via1", Rect(xc - VIA1_NM // 2, yc - VIA1_NM // 2,
                                   xc + VIA1_NM // 2, yc + VIA1_NM // 2))
    tcl.label("SIG", "metal2", sig)
    for x0 in (-TAIL_NM, LENGTH_NM + TAIL_NM - 500):
        tcl.label("VSS", "metal1", Rect(x0, below.y0, x0 + 500, above.y1))
    return tcl


def _tap(tcl: Tcl, kind: str, x0: int, y0: int) -> Rect:
    """A 1 um square tap with one contact, li1, mcon and metal 1; returns its metal 1."""
    box = Rect(x0, y0, x0 + 1000, y0 + 1000)
    cut = Rect(x0 + 415, y0 + 415, x0 + 585, y0 + 585)
    if kind == "n":
        tcl.paint("nwell", box.grown(500))
    tcl.paint("psubdiff" if kind == "p" else "nsubdiff", box)
    tcl.paint("psubdiffcont" if kind == "p" else "nsubdiffcont", cut)
    tcl.paint("locali", box)
    tcl.paint("viali", cut)
    tcl.paint("metal1", box)
    return box


def supplies() -> Tcl:
    """AVSS p-taps at x 0 and 10 um (y 0), DVSS p-taps at x 3 and 7 um (y 4) inside the marker
    x 2..9, y 3..6 um; AVDD and DVDD n-taps at x 0 and 10 um (y 8), each in its own n-well."""
    tcl = Tcl("supplies")
    tcl.paint("isosub", Rect(2000, 3000, 9000, 6000))
    for x in (0, 10000):
        _tap(tcl, "p", x, 0)
    tcl.paint("metal1", Rect(0, 0, 11000, 1000))
    for x in (3000, 7000):
        _tap(tcl, "p", x, 4000)
    tcl.paint("metal1", Rect(3000, 4000, 8000, 5000))
    avdd = _tap(tcl, "n", 0, 8000)
    dvdd = _tap(tcl, "n", 10000, 8000)
    tcl.label("AVSS", "metal1", Rect(0, 0, 1000, 1000))
    tcl.label("DVSS", "metal1", Rect(3000, 4000, 4000, 5000))
    tcl.label("AVDD", "metal1", avdd)
    tcl.label("DVDD", "metal1", dvdd)
    return tcl


PAIR_SPACING_NM = 30000   # left edge to left edge of the two pairs


def two_pairs(probe_dir: Path) -> Tcl:
    """Two DiffPairs of 2 units a side (1/0.15 um, nf 2), the right one 30 um right of the left."""
    tcl = Tcl("two_pairs")
    pair = DiffPair("pair", w_um=1, l_um=0.15, nf=2, units_a_side=2)
    shapes = probe(pair.units(), probe_dir)
    for side, dx in (("L", 0), ("R", PAIR_SPACING_NM)):
        part = Moved(tcl, dx, 0, f"{side.lower()}_")
        pair.layout(part, shapes)
        for net, (layer, rect) in part.asked.items():
            tcl.label("B" if net == "B" else f"{net}{side}", layer, rect)
    return tcl


CELLS = {"shielded_wire": shielded_wire, "supplies": supplies, "two_pairs": two_pairs}


def build(name: str, out: Path) -> Path:
    """Draw one of the cells with Magic into out/NAME.gds."""
    make = CELLS[name]
    tcl = make(out / "probe") if name == "two_pairs" else make()
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=f".{name}-", dir=out) as tmp:
        _, gds = render(tcl, Path(tmp))
        final = out / f"{name}.gds"
        gds.replace(final)
    return final
