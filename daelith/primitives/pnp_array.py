"""PnpArray: the kit's vertical PNP as a 1:8 common-centroid array, for a bandgap's core.

A 3 x 3 grid of the kit's fixed device (pnp_05v5_W3p40L3p40: emitter 3.4 x 3.4 um, the n-well
base ring and the p-tap collector ring around it), each unit placed by the kit's generator at the
kit's own array pitch, so that neighbouring units share their collector rings. The single unit
(emitter E1) sits in the centre, the eight around it (emitter E8): both groups have their
centroid at the array's centre. With `dummy_ring`, a ring of 16 dummy units surrounds the grid,
so that the outer eight see the same neighbours as the centre one. Each dummy's emitter is tied
to its base, and its base is B: VEB = 0, so a dummy never conducts whatever B and C are; its
n-well sits at the active units' base potential, so the outer eight's neighbours are biased as
the centre one's are; and LVS matches the dummies as devices of their own (C B B), which the
schematic lists.

Wiring (the kit's cell has metal 1 on the emitter only; its base and collector rings are li1):
- B: mcons and metal 1 over every unit's base ring; metal 1 bridges join neighbouring base rings
  across the shared collector rings, which stay in li1 inside the array.
- C: the collector rings are one li1 mesh (the substrate); the outermost ring around the whole
  array gets mcons and a closed ring of metal 1. That ring is the array's guard ring: a closed
  p-tap ring with contacts and metal 1, on the collector, around every unit. A GuardRing drawn
  around it would be a second p-tap ring on the same net: more area, nothing more collected.
- E8: via1 on each outer unit's emitter, metal 2 pads joined by a metal 2 ring through the eight.
- E1: via1 and a metal 2 pad on the centre emitter, via2 and a metal 3 strip north to the edge.
Ports: E1 E8 B C.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

from daelith import tech
from daelith.magic import MagicError, Rect, Tcl
from daelith.netlist import subckt
from daelith.primitives.base import Primitive, check_kit
from daelith.primitives.fixed import FixedShape, FixedUnit
from daelith.primitives.mos import ParameterError

GRID = 3                # the grid drawn: the single unit in the centre, a ring of eight around it
BRIDGE_NM = 500         # metal 1 bridge between neighbouring base rings (m1.1 asks 0.14)
E8_RING_NM = 1000       # metal 2 ring through the eight outer emitters
E1_STRIP_NM = 1000      # metal 3 strip from the centre emitter to the array's north edge
VIA1_INSET_NM = 200     # via1 area inside an emitter's metal 1 pad (via.5a asks 0.085 of a cut)
VIA2_INSET_NM = 300     # via2 area inside the centre's metal 2 pad (via2.4a asks 0.085)
M3_INSET_NM = 250       # metal 3 pad over via2: 0.05 um past the via2 tile (m3.4)

RATIO_TOLERANCE_PCT = 1.0  # extracted E8 against 8 x E1, in device count and emitter area

_LI = ("locali", "viali", "pdiffc", "ndiffc", "nsubdiffcont", "psubdiffcont", "polycont")
_M1 = ("metal1", "viali", "via1")
_PTAP = ("psubdiff", "psubdiffcont")
_NTAP = ("nsubdiff", "nsubdiffcont")
_PDIFF = ("pdiff", "pdiffc")


def arrangement(grid: int, ratio: int, dummy_ring: bool) -> list[list[str]]:
    """The units' roles, rows bottom to top: 'E1' in the centre, 'E8' around, 'dummy' outside.

    Refused where the groups can't share the array's centre as centroid: an even grid has no
    centre unit, and any ratio but grid x grid - 1 leaves the grid unfilled or overfilled.
    """
    if grid % 2 == 0:
        raise ParameterError(f"grid = {grid} is even: no unit sits at the centre, so the single "
                             f"unit can't have the array's centre as centroid")
    if ratio != grid * grid - 1:
        raise ParameterError(f"ratio = {ratio} can't be drawn on a {grid} x {grid} grid: the "
                             f"single unit in the centre and the {grid * grid - 1} around it "
                             f"make 1:{grid * grid - 1}, and no other ratio keeps both groups "
                             f"centred")
    ring = 1 if dummy_ring else 0
    n = grid + 2 * ring
    mid = n // 2
    rows = []
    for j in range(n):
        row = []
        for i in range(n):
            if min(i, j) < ring or max(i, j) >= n - ring:
                row.append("dummy")
            elif (i, j) == (mid, mid):
                row.append("E1")
            else:
                row.append("E8")
        rows.append(row)
    return rows


def _bands(layers: dict[str, tuple[Rect, ...]], names: tuple[str, ...], along: str,
           at_nm: int) -> list[tuple[int, int]]:
    """The intervals where the named layers cross a line (x = at_nm or y = at_nm), merged.

    The line lies 1 nm off `at_nm`: shapes' edges lie on the 5 nm grid, so it never runs along
    an edge.
    """
    line = at_nm + 1
    spans = []
    for name in names:
        for r in layers.get(name, ()):
            if along == "x" and r.y0 < line < r.y1:
                spans.append((r.x0, r.x1))
            elif along == "y" and r.x0 < line < r.x1:
                spans.append((r.y0, r.y1))
    merged: list[tuple[int, int]] = []
    for lo, hi in sorted(spans):
        if merged and lo <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(hi, merged[-1][1]))
        else:
            merged.append((lo, hi))
    return merged


@dataclass(frozen=True)
class PnpShape:
    """What the array needs of the kit's PNP cell, in nm from the cell's lower left corner.

    Each band is (outer edge, inner edge) of a ring's left side, read along the cell's centre
    line, and the same of its bottom side; the cell is square and each ring symmetric, so the
    right and top sides are their mirror images.
    """

    size_nm: int
    pitch_nm: int
    collector_li: tuple[int, int]
    base_li: tuple[int, int]
    emitter_m1: tuple[int, int]
    emitter_diff: tuple[int, int]

    @staticmethod
    def read(shape: FixedShape) -> "PnpShape":
        """Read the rings and the emitter out of the kit's cell; fail on any other cell."""
        box = shape.bbox
        fault = f"the kit's cell {shape.cell}"
        if (box.x0, box.y0) != (0, 0) or box.width != box.height:
            raise MagicError(f"{fault} has box {box}, not a square from the origin")
        size = box.width
        cuts = {}
        for what, names, count in (("li", _LI, 5), ("m1", _M1, 1), ("ptap", _PTAP, 2),
                                   ("ntap", _NTAP, 2), ("pdiff", _PDIFF, 1)):
            along_x = _bands(shape.layers, names, "x", size // 2)
            along_y = _bands(shape.layers, names, "y", size // 2)
            if len(along_x) != count or along_x != along_y:
                raise MagicError(f"{fault}: its {what} crosses the centre lines as {along_x} "
                                 f"and {along_y}; expected {count} bands, the same both ways")
            for lo, hi in along_x:
                if (size - hi, size - lo) not in along_x:
                    raise MagicError(f"{fault}: its {what} is not symmetric about the centre")
            cuts[what] = along_x
        li = cuts["li"]
        pnp = PnpShape(size, shape.pitch_x_nm, li[0], li[1], cuts["m1"][0], cuts["pdiff"][0])
        tap_span = cuts["ptap"][1][1] - cuts["ptap"][0][0]
        if shape.pitch_x_nm != shape.pitch_y_nm or shape.pitch_x_nm != tap_span:
            raise MagicError(f"{fault}: the kit's pitch {shape.pitch_x_nm} x {shape.pitch_y_nm} "
                             f"nm does not make neighbouring collector rings ({tap_span} nm "
                             f"across) abut")
        least = tech.MCON_NM + 2 * tech.M1_ENC_MCON_ADJ_NM
        for name, (lo, hi) in (("collector", pnp.collector_li), ("base", pnp.base_li)):
            if hi - lo < least:
                raise MagicError(f"{fault}: its {name} ring's li1 is {hi - lo} nm wide, too "
                                 f"narrow for an mcon in metal 1 ({least} nm)")
        if not (li[2][0] <= pnp.emitter_m1[0] and pnp.emitter_m1[1] <= li[2][1]):
            raise MagicError(f"{fault}: its emitter's metal 1 lies outside the emitter's li1")
        return pnp


@dataclass
class PnpDrawn:
    """What a drawing put where: each unit's role and cell box, and the units' bounding box."""

    units: list[tuple[str, Rect]]
    array: Rect


def _ring_sides(outer: Rect, width_nm: int) -> list[Rect]:
    """The four sides of a closed ring of `width_nm` inside `outer`: bottom, top, left, right."""
    o, w = outer, width_nm
    return [Rect(o.x0, o.y0, o.x1, o.y0 + w), Rect(o.x0, o.y1 - w, o.x1, o.y1),
            Rect(o.x0, o.y0, o.x0 + w, o.y1), Rect(o.x1 - w, o.y0, o.x1, o.y1)]


def _tapped_ring(tcl: Tcl, outer: Rect, width_nm: int) -> list[Rect]:
    """Metal 1 over a ring of li1 and a line of mcons along its middle; returns the metal sides."""
    inset = (width_nm - tech.MCON_NM) // 2
    inset -= inset % tech.GRID_NM
    metal = _ring_sides(outer, width_nm)
    for side in _ring_sides(outer.grown(-inset), tech.MCON_NM):
        tcl.paint("viali", side)
    for side in metal:
        tcl.paint("metal1", side)
    return metal


@dataclass(frozen=True)
class PnpArray(Primitive):
    """A 1:8 array of the kit's vertical PNP; see the module's text for its drawing."""

    cell: str
    device: str = "pnp_05v5_W3p40L3p40"
    ratio: int = 8
    grid: int = GRID
    dummy_ring: bool = False
    kit: str = tech.KIT

    def __post_init__(self) -> None:
        check_kit(self.kit)
        if self.device not in tech.PNP_DEVICES:
            known = ", ".join(sorted(tech.PNP_DEVICES))
            raise ParameterError(f"device = {self.device!r} is not a PNP this array draws "
                                 f"(known: {known})")
        for name, value in (("grid", self.grid), ("ratio", self.ratio)):
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise ParameterError(f"{name} = {value!r} must be a whole number of at least 1")
        if not isinstance(self.dummy_ring, bool):
            raise ParameterError(f"dummy_ring = {self.dummy_ring!r} is not true or false")
        if self.grid % 2 and self.grid != GRID:
            raise ParameterError(f"grid = {self.grid} is not drawn: only a {GRID} x {GRID} grid, "
                                 f"a ring of {GRID * GRID - 1} around the centre unit")
        arrangement(self.grid, self.ratio, self.dummy_ring)   # refuses what can't be centred

    @property
    def unit(self) -> FixedUnit:
        return FixedUnit(str(tech.PNP_DEVICES[self.device]["kit_name"]))

    @property
    def ports(self) -> list[str]:
        return ["E1", f"E{self.ratio}", "B", "C"]

    @property
    def dummies(self) -> int:
        """Dummy units: a ring around a grid x grid array holds 4 grid + 4."""
        return 4 * self.grid + 4 if self.dummy_ring else 0

    def emitter_area_um2(self, units: int) -> float:
        """Emitter area of a group of `units` units, from the kit's device (3.4 x 3.4 um each)."""
        dev = tech.PNP_DEVICES[self.device]
        return units * int(dev["emitter_w_nm"]) * int(dev["emitter_l_nm"]) / 1e6

    def units(self) -> list[FixedUnit]:
        return [self.unit]

    def layout(self, tcl: Tcl, shapes: dict) -> PnpDrawn:
        pnp = PnpShape.read(shapes[self.unit])
        roles = arrangement(self.grid, self.ratio, self.dummy_ring)
        n, p, size = len(roles), pnp.pitch_nm, pnp.size_nm
        array = Rect(0, 0, (n - 1) * p + size, (n - 1) * p + size)
        units: list[tuple[str, Rect]] = []
        for j, row in enumerate(roles):
            for i, role in enumerate(row):
                box = Rect(i * p, j * p, i * p + size, j * p + size)
                tcl.fixed_device(f"q{i}_{j}_{role}", self.unit.kit_name, box)
                units.append((role, box))
        base, coll, em = pnp.base_li, pnp.collector_li, pnp.emitter_m1
        base_w = base[1] - base[0]
        half = size // 2
        # B: every base ring in metal 1, bridged to its neighbours across the collector rings
        tcl.comment("B: base rings and bridges in metal 1")
        base_sides = {}
        for role, box in units:
            outer = Rect(box.x0 + base[0], box.y0 + base[0], box.x1 - base[0], box.y1 - base[0])
            base_sides[(box.x0, box.y0)] = _tapped_ring(tcl, outer, base_w)
            if role == "dummy":   # the dummy's emitter tied to its base: one plate of metal 1
                tcl.paint("metal1", outer)
        bh = BRIDGE_NM // 2
        for j in range(n):
            for i in range(n):
                x, y = i * p, j * p
                if i + 1 < n:
                    tcl.paint("metal1", Rect(x + size - base[1], y + half - bh,
                                             x + p + base[1], y + half + bh))
                if j + 1 < n:
                    tcl.paint("metal1", Rect(x + half - bh, y + size - base[1],
                                             x + half + bh, y + p + base[1]))
        # C: the outermost collector ring, in metal 1 all round
        tcl.comment("C: the array's outer collector ring in metal 1")
        c_sides = _tapped_ring(tcl, array.grown(-coll[0]), coll[1] - coll[0])
        # emitters: via1 and a metal 2 pad on each active unit
        tcl.comment("emitters: via1 and metal 2 pads; E8 ring in metal 2; E1 up to metal 3")
        pads = {}
        for role, box in units:
            if role == "dummy":
                continue
            pad = Rect(box.x0 + em[0], box.y0 + em[0], box.x0 + em[1], box.y0 + em[1])
            tcl.paint("via1", pad.grown(-VIA1_INSET_NM))
            tcl.paint("metal2", pad)
            pads.setdefault(role, []).append(pad)
        mid = n // 2
        lo, hi = (mid - 1) * p + half, (mid + 1) * p + half   # centre lines of the outer eight
        w = E8_RING_NM // 2
        e8 = [Rect(lo - w, lo - w, hi + w, lo + w), Rect(lo - w, hi - w, hi + w, hi + w),
              Rect(lo - w, lo - w, lo + w, hi + w), Rect(hi - w, lo - w, hi + w, hi + w)]
        for band in e8:
            tcl.paint("metal2", band)
        (centre,) = pads["E1"]
        tcl.paint("via2", centre.grown(-VIA2_INSET_NM))
        tcl.paint("metal3", centre.grown(-M3_INSET_NM))
        xc = mid * p + half
        strip = Rect(xc - E1_STRIP_NM // 2, mid * p + half, xc + E1_STRIP_NM // 2, array.y1)
        tcl.paint("metal3", strip)
        # ports, in the schematic's order
        tcl.port("E1", "metal3", strip)
        tcl.port(f"E{self.ratio}", "metal2", e8[0])
        tcl.port("B", "metal1", base_sides[(mid * p, mid * p)][0])
        tcl.port("C", "metal1", c_sides[0])
        return PnpDrawn(units, array)

    def spice(self) -> str:
        model = str(tech.PNP_DEVICES[self.device]["kit_name"])
        group = f"E{self.ratio}"
        lines = [f"XE1 C B E1 {model} m=1"]
        lines += [f"X{group}_{k} C B {group} {model} m=1" for k in range(1, self.ratio + 1)]
        lines += [f"XDUM{k} C B B {model} m=1" for k in range(1, self.dummies + 1)]
        about = (f"vertical PNP array 1:{self.ratio}, {self.device}, {self.grid} x {self.grid} "
                 f"with the single unit in the centre"
                 + (f", a ring of {self.dummies} dummies (emitter on base)" if self.dummies
                    else ""))
        return subckt(self.cell, self.ports, lines, about, "daelith.primitives.pnp_array")


_EMITTER = re.compile(r"_W(\d+)p(\d+)L(\d+)p(\d+)$")


def model_emitter_area_um2(model: str) -> float:
    """The emitter area that a fixed PNP's model name gives: ..._W3p40L3p40 is 3.4 x 3.4 um.

    Magic names an extracted PNP so only when its drawn emitter measures within 0.01 um2 of that
    (the kit's extraction rules), and prints no area of its own.
    """
    match = _EMITTER.search(model)
    if "pnp" not in model or match is None:
        raise ValueError(f"{model!r} is not a PNP whose name gives its emitter's size")
    w_nm, l_nm = (int(whole) * 1000 + int((frac + "00")[:3])
                  for whole, frac in (match.group(1, 2), match.group(3, 4)))
    return w_nm * l_nm / 1e6


def emitter_groups(devices: list[tuple[str, list[str], str]]) -> dict[str, tuple[int, float]]:
    """Extracted PNPs (name, [collector, base, emitter], model) grouped by emitter net:
    the count of devices and their emitter area in um2."""
    groups: dict[str, tuple[int, float]] = {}
    for name, nodes, model in devices:
        if len(nodes) != 3:
            raise ValueError(f"device {name} has nodes {nodes}, not collector, base and emitter")
        count, area = groups.get(nodes[2], (0, 0.0))
        groups[nodes[2]] = (count + 1, area + model_emitter_area_um2(model))
    return groups


def check_emitter_ratio(groups: dict[str, tuple[int, float]], single: str, multiple: str,
                        ratio: int, tolerance_pct: float = RATIO_TOLERANCE_PCT
                        ) -> tuple[float, float]:
    """Hold group `multiple` to `ratio` times group `single` in device count and in emitter
    area; return both errors in %, and raise ValueError past the tolerance or with a group
    missing."""
    for net in (single, multiple):
        if net not in groups:
            raise ValueError(f"no PNP has its emitter on {net} (emitters on: "
                             f"{', '.join(sorted(groups)) or 'none'})")
    errors = []
    for k, what in ((0, "device count"), (1, "emitter area")):
        want = ratio * groups[single][k]
        err_pct = 100.0 * (groups[multiple][k] - want) / want
        if abs(err_pct) > tolerance_pct:
            raise ValueError(f"{multiple}'s {what} {groups[multiple][k]:g} is {err_pct:+.2f}% "
                             f"from {ratio} x {single}'s {groups[single][k]:g} (tolerance "
                             f"{tolerance_pct:g}%)")
        errors.append(err_pct)
    return errors[0], errors[1]
