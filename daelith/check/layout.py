"""The project's layout check: KLayout Python on a cell's GDS, against the cell's intent file.

    python -m daelith.check.layout signoff/primitives.toml --intent tests/cases/intent
    python -m daelith.check.layout --gds build/gds/CELL.gds --intent CELL.toml

The first form checks every cell of the configuration's [library] (its GDS where the
configuration's `layout` pattern puts it), each against DIR/<cell>.toml; the second checks one
GDS against one intent file. Each item prints one line, `PASS cell: item: ...` or
`FAIL cell: item: ...`, with its place in um; the exit status is 1 if any item fails. A cell
with no intent file, a missing GDS, an intent file that is missing, not TOML or holds a key or
value the check does not know, a net the intent names that no label of the GDS carries, a
missing tool and a crash each fail: nothing that could not be checked passes.

The GDS is read on its own (daelith.check.gds): devices by their recognition layers, nets traced
through the kit's layer stack and named by the top cell's labels. The check never reads the
generators' code or data.

Items, for each table of the intent (the limits are the specification's and fixed here):

- guard ring ([[matched]], [[guarded]]): one closed ring of tap (65/44) on the `ring` net around
  the group and its dummies, each device inside a hole of that one tap shape. A matched group's
  dummies are every other device of its kind that its `off` nets hold off (the dummy item's
  test, in any row or column) and that reaches into the ring's outer bounds or stands next
  beyond an end of one of the group's rows. Rings inside an array therefore cannot stand in
  for the outer one. With a gap in a PNP array's outer
  collector ring, every unit still sits in its own closed ring, but the dummy behind the gap
  lies outside. Dummies beyond the ring's bounds belong to other groups: in a block, each
  group's own ring holds its own dummies. A [[guarded]] group has no dummies.
- dummies ([[matched]]): the group's devices fall into rows (devices whose outlines overlap in
  y); in each row the device next beyond the group's first and last devices is a dummy: a
  device of the row outside the group whose control terminals all sit on `off` nets (mos: the
  gate; mim: both plates; pnp: emitter and base; res: both ends).
- N-well ([[matched]]): each device's shapes at least 3 um from every N-well (64/20) edge, or all
  of the group's distances equal within 5 nm.
- centroid ([[centroid]]): each set's area-weighted centroid within 5 nm of the centre of the
  bounding box of all the sets' shapes.
- shield ([[shield]]): along the `net`'s wires on `layer`, the nearest metal of that layer on
  both sides is `by`'s, within `spacing_um`, over at least 95% of the wires' length.
- supplies ([supplies]): each named supply has taps; AVDD and DVDD are not one net, nor AVSS and
  DVSS (where the intent names both); every DVSS tap lies wholly inside the substrate marker
  (81/53) and no AVSS tap overlaps it (design review R2). The substrate itself is not traced:
  whether the taps share it is what the marker items answer.

Intent file (TOML), one a cell (tests/cases/intent/<cell>.toml for the primitives' test
layouts). Only the keys below are allowed, each where it stands; it holds no limit. It names at
least one item, and every net it names must be labelled in the GDS's top cell. An example
gathered from several cells:

    cell = "diff_pair_n_w2_l0p5"          # the GDS cell it describes

    [devices]                             # named device sets: a kind, and the nets that each
    A = { kind = "mos", gate = "GA", sd = ["S", "DA"] }   # device's terminals touch there
    B = { kind = "mos", gate = "GB", sd = ["S", "DB"] }
    M = { kind = "mos", gate = "G", sd = ["S", "D"] }
    CSA = { kind = "mim", top = "CSA_T", bottom = "CSA_B" }
    E1 = { kind = "pnp", emitter = "E1", base = "B", collector = "C" }
    RA = { kind = "res", ends = "A*" }
    # kinds and terminals: mos (gate, sd), mim (top, bottom), pnp (emitter, base, collector),
    # res (ends); a name may hold * and ? ("A*"). A device belongs to a set when, for each
    # terminal the set names, it touches every net named (for a pattern: some net matching).
    # A device that belongs to two sets, or a set that holds no device, fails.

    [[matched]]                           # a matched group: ring, dummies and N-well items
    name = "pair"
    devices = ["A", "B"]                  # its device sets, all of one kind
    ring = "B"                            # the net of its guard ring's taps
    off = ["B"]                           # nets that hold a dummy off

    [[guarded]]                           # devices with a guard ring only (not matched: no
    name = "M"                            # dummy or N-well item)
    devices = ["M"]
    ring = "B"

    [[centroid]]                          # sets that share one centroid (two or more)
    devices = ["A", "B"]

    [[shield]]                            # a shielded net
    net = "SIG"
    by = "VSS"                            # the shield's net
    layer = "met2"                        # li1, met1 ... met5: the layer of the wires checked
    spacing_um = 0.5                      # the widest gap from wire to shield, edge to edge

    [supplies]                            # the cell's net of each supply it has (any of four)
    AVDD = "AVDD"
    AVSS = "AVSS"
    DVDD = "DVDD"
    DVSS = "DVSS"
"""
from __future__ import annotations

import argparse
import sys
import tomllib
import traceback
from dataclasses import dataclass
from fnmatch import fnmatchcase
from fractions import Fraction
from pathlib import Path

try:
    import klayout.db as db
except ImportError:          # reported as a failure by main()
    db = None

from daelith.check.intent import CONTROL, Intent, IntentError, read_intent

CENTROID_LIMIT_NM = 5        # each group's centroid within 5 nm of the array's centre
NWELL_DISTANCE_NM = 3000     # matched devices at least 3 um from an N-well edge ...
NWELL_EQUAL_NM = 5           # ... or all of a group at distances equal within 5 nm
SHIELD_COVER_PCT = 95        # shield metal on both sides along at least 95% of the length


class CheckError(RuntimeError):
    """The intent and the GDS can't be matched up (a device in two sets, a set with none)."""


@dataclass(frozen=True)
class Item:
    """One line of the check: pass or fail, what was checked, and what was found where."""

    ok: bool
    name: str
    text: str

    def line(self, cell: str) -> str:
        return f"{'PASS' if self.ok else 'FAIL'} {cell}: {self.name}: {self.text}"


def _nm(t, value_nm: int | float) -> Fraction:
    """A length in nm as database units of the traced GDS."""
    dbu_nm = Fraction(round(t.dbu * 1e6), 1000)
    return Fraction(value_nm) / dbu_nm


# --- devices of the intent's sets -------------------------------------------------------------

def select(t, intent: Intent) -> dict[str, list]:
    """The devices of each set; a device in two sets or a set of none is a CheckError."""
    out: dict[str, list] = {name: [] for name in intent.devices}
    for dev in t.devices:
        hits = []
        for s in intent.devices.values():
            if s.kind != dev.kind:
                continue
            if all(dev.terms.get(role, frozenset()) & t.clusters(n)
                   for role, nets in s.nets.items() for n in nets):
                hits.append(s.name)
        if len(hits) > 1:
            raise CheckError(f"the {dev.kind} at {dev.place_um(t.dbu)} matches the sets "
                             f"{', '.join(hits)}: each device may belong to one")
        if hits:
            out[hits[0]].append(dev)
    for name, devs in out.items():
        if not devs:
            s = intent.devices[name]
            nets = "; ".join(f"{r} {', '.join(v)}" for r, v in s.nets.items())
            raise CheckError(f"the device set {name} ({s.kind}: {nets}) matches no device "
                             f"in the GDS")
    return out


def _group_box(devs: list) -> "db.Box":
    box = db.Box()
    for d in devs:
        box += d.outline
    return box


# --- guard ring --------------------------------------------------------------------------------

def _held_off(dev, off_ids: set[int]) -> bool:
    """Every control terminal of the device on an off net (a dummy's wiring)."""
    nets = [dev.terms.get(role, frozenset()) for role in CONTROL[dev.kind]]
    return all(v and v <= off_ids for v in nets)


def group_dummies(t, devs: list, off: tuple[str, ...]) -> list:
    """Every other device of the group's kind in the cell that the off nets hold off."""
    if not off:
        return []
    mine = {id(d) for d in devs}
    off_ids = set().union(*(t.clusters(n) for n in off))
    return [d for d in t.devices if d.kind == devs[0].kind and id(d) not in mine
            and _held_off(d, off_ids)]


def ring_item(t, label: str, devs: list, net: str, off: tuple[str, ...] = ()) -> Item:
    """One closed tap ring on `net` around the group and its dummies, each inside a hole of
    that one tap shape."""
    name = f"guard ring {label}"
    ids = t.clusters(net)
    taps = (t.net_shapes(ids, "ptap") + t.net_shapes(ids, "ntap")).merged()
    dummies = group_dummies(t, devs, off)
    held = [(d, "") for d in devs] + [(d, "dummy ") for d in dummies]
    where = t.box(_group_box(devs + dummies))
    count = f"{len(devs)} devices" + (f" and {len(dummies)} dummies" if dummies else "")
    if taps.is_empty():
        return Item(False, name, f"no tap on {net}; the group's {count} lie in {where}")
    ends = {id(d) for d in row_ends(t, devs)} if dummies else set()
    partial = None
    for poly in taps.each():
        if poly.holes() == 0:
            continue
        hull = db.Region(db.Polygon(list(poly.each_point_hull())))
        ring = db.Region(poly)
        bounds = poly.bbox()
        held = [(d, "") for d in devs] + [(d, "dummy ") for d in dummies
                                          if d.outline.overlaps(bounds) or id(d) in ends]
        outside = [(d, what) for d, what in held if not (db.Region(d.outline) - hull).is_empty()
                   or not (db.Region(d.outline) & ring).is_empty()]
        if not outside:
            inside = len(held) - len(devs)
            return Item(True, name, f"closed tap ring on {net}, {t.box(poly.bbox())}, around "
                                    f"{len(devs)} devices"
                                    + (f" and {inside} dummies" if inside else ""))
        out = {id(d) for d, _ in outside}
        if partial is None and any(id(d) not in out for d in devs):
            partial = (poly, outside[0])
    if partial is not None:
        poly, (dev, what) = partial
        return Item(False, name, f"the {what}{dev.kind} at {dev.place_um(t.dbu)} lies outside "
                                 f"the closed tap ring on {net} at {t.box(poly.bbox())}")
    return Item(False, name, f"the taps on {net} ({taps.count()} shape(s) within "
                             f"{t.box(taps.bbox())}) close no ring around the group's "
                             f"{count} in {where}")


# --- dummies -----------------------------------------------------------------------------------

def _rows(devs: list) -> list[tuple[int, int]]:
    """Bands in y of devices whose outlines overlap in y, bottom to top."""
    bands: list[list[int]] = []
    for d in sorted(devs, key=lambda d: d.outline.bottom):
        if bands and d.outline.bottom < bands[-1][1]:
            bands[-1][1] = max(bands[-1][1], d.outline.top)
        else:
            bands.append([d.outline.bottom, d.outline.top])
    return [(a, b) for a, b in bands]


def _group_rows(t, devs: list):
    """Each of the group's rows: its band in y, every device of the kind in it left to right,
    and the places of the group's own among them."""
    kind = devs[0].kind
    mine = {id(d) for d in devs}
    for y0, y1 in _rows(devs):
        row = sorted((d for d in t.devices if d.kind == kind
                      and d.outline.bottom < y1 and d.outline.top > y0),
                     key=lambda d: (d.outline.center().x, d.outline.center().y))
        yield y0, y1, row, [i for i, d in enumerate(row) if id(d) in mine]


def row_ends(t, devs: list) -> list:
    """The devices next beyond the group's first and last in each of its rows."""
    out = []
    for _, _, row, at in _group_rows(t, devs):
        out += [row[j] for j in (at[0] - 1, at[-1] + 1) if 0 <= j < len(row)]
    return out


def dummy_items(t, label: str, devs: list, off: tuple[str, ...]) -> list[Item]:
    """A dummy next beyond each end of each of the group's rows."""
    kind = devs[0].kind
    off_ids = set().union(*(t.clusters(n) for n in off))
    control = CONTROL[kind]
    items = []
    for k, (y0, y1, row, at) in enumerate(_group_rows(t, devs)):
        name = f"dummies {label} row {k + 1} (y {t.um(y0):.3f}..{t.um(y1):.3f} um)"
        found, faults = [], []
        for side, j, end in (("left", at[0] - 1, row[at[0]]), ("right", at[-1] + 1, row[at[-1]])):
            if not 0 <= j < len(row):
                faults.append(f"no device {side} of the {side}most matched {kind} at "
                              f"{end.place_um(t.dbu)}")
                continue
            d = row[j]
            if _held_off(d, off_ids):
                found.append(f"{side} dummy at {d.place_um(t.dbu)}")
            else:
                nets = {r: d.terms.get(r, frozenset()) for r in control}
                on = "; ".join(f"{r} on {t.names_of(v)}" for r, v in nets.items())
                faults.append(f"the {kind} {side} of the matched ones, at {d.place_um(t.dbu)}, "
                              f"is not held off ({on}; off nets: {', '.join(off)})")
        if faults:
            items.append(Item(False, name, "; ".join(faults)))
        else:
            items.append(Item(True, name, f"{', '.join(found)}; {len(at)} matched between"))
    return items


# --- centroid ----------------------------------------------------------------------------------

def _moments(poly) -> tuple[Fraction, Fraction, Fraction]:
    """Area and first moments (x, y) of a polygon with holes, exact."""
    def contour(points) -> tuple[Fraction, Fraction, Fraction]:
        pts = list(points)
        a = mx = my = 0
        for i, p in enumerate(pts):
            q = pts[(i + 1) % len(pts)]
            cross = p.x * q.y - q.x * p.y
            a += cross
            mx += (p.x + q.x) * cross
            my += (p.y + q.y) * cross
        sign = 1 if a >= 0 else -1
        return Fraction(sign * a, 2), Fraction(sign * mx, 6), Fraction(sign * my, 6)
    area, mx, my = contour(poly.each_point_hull())
    for h in range(poly.holes()):
        ha, hx, hy = contour(poly.each_point_hole(h))
        area, mx, my = area - ha, mx - hx, my - hy
    return area, mx, my


def centroid_items(t, sets: tuple[str, ...], chosen: dict[str, list]) -> list[Item]:
    """Each set's centroid against the centre of the bounding box of all the sets' shapes."""
    box = db.Box()
    for s in sets:
        for d in chosen[s]:
            for p in d.shapes:
                box += p.bbox()
    cx, cy = Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2)
    limit = _nm(t, CENTROID_LIMIT_NM)
    items = []
    for s in sets:
        area = mx = my = Fraction(0)
        for d in chosen[s]:
            for p in d.shapes:
                a, x, y = _moments(p)
                area, mx, my = area + a, mx + x, my + y
        gx, gy = mx / area, my / area
        off2 = (gx - cx) ** 2 + (gy - cy) ** 2
        off_nm = float(off2) ** 0.5 * t.dbu * 1000
        text = (f"{s} ({len(chosen[s])} devices) at ({float(gx) * t.dbu:.4f}, "
                f"{float(gy) * t.dbu:.4f}) um, {off_nm:.1f} nm from the centre "
                f"({float(cx) * t.dbu:.4f}, {float(cy) * t.dbu:.4f}) um of {', '.join(sets)} "
                f"(limit {CENTROID_LIMIT_NM} nm)")
        items.append(Item(off2 <= limit ** 2, f"centroid {s}", text))
    return items


# --- N-well distance ---------------------------------------------------------------------------

def _point_seg2(p, a, b) -> Fraction:
    abx, aby = b.x - a.x, b.y - a.y
    apx, apy = p.x - a.x, p.y - a.y
    length2 = abx * abx + aby * aby
    dot = apx * abx + apy * aby
    if length2 == 0 or dot <= 0:
        return Fraction(apx * apx + apy * apy)
    if dot >= length2:
        return Fraction((p.x - b.x) ** 2 + (p.y - b.y) ** 2)
    return Fraction(apx * apx + apy * apy) - Fraction(dot * dot, length2)


def _cross(o, a, b) -> int:
    return (a.x - o.x) * (b.y - o.y) - (a.y - o.y) * (b.x - o.x)


def _seg_seg2(a, b, c, d) -> Fraction:
    """Squared distance between segments ab and cd (0 where they meet)."""
    d1, d2, d3, d4 = _cross(c, d, a), _cross(c, d, b), _cross(a, b, c), _cross(a, b, d)
    if ((d1 > 0) != (d2 > 0) and d1 != 0 and d2 != 0
            and (d3 > 0) != (d4 > 0) and d3 != 0 and d4 != 0):
        return Fraction(0)
    return min(_point_seg2(a, c, d), _point_seg2(b, c, d), _point_seg2(c, a, b),
               _point_seg2(d, a, b))


def _box_gap2(a, b) -> int:
    dx = max(0, a.left - b.right, b.left - a.right)
    dy = max(0, a.bottom - b.top, b.bottom - a.top)
    return dx * dx + dy * dy


def nwell_distance2(t, dev, edges: list) -> tuple[Fraction | None, object]:
    """Squared distance from a device's shapes to the nearest N-well edge, and that edge."""
    best, where = None, None
    for poly in dev.shapes:
        pbox = poly.bbox()
        for e in edges:
            if best is not None and _box_gap2(pbox, e.bbox()) >= best:
                continue
            if poly.inside(e.p1):
                d2 = Fraction(0)
            else:
                d2 = min(_seg_seg2(pe.p1, pe.p2, e.p1, e.p2) for pe in poly.each_edge())
            if best is None or d2 < best:
                best, where = d2, e
    return best, where


def nwell_item(t, label: str, devs: list) -> Item:
    """At least 3 um from every N-well edge, or all at one distance within 5 nm."""
    name = f"N-well {label}"
    edges = list(t.flat["nwell"].edges().each())
    if not edges:
        return Item(True, name, f"no N-well in the cell: all {len(devs)} devices are clear of "
                                f"any N-well edge")
    found = []
    for d in sorted(devs, key=lambda d: (d.outline.center().x, d.outline.center().y)):
        d2, edge = nwell_distance2(t, d, edges)
        found.append((float(d2) ** 0.5, d2, d, edge))
    least = min(found, key=lambda f: f[1])
    most = max(found, key=lambda f: f[1])
    limit2 = _nm(t, NWELL_DISTANCE_NM) ** 2
    spread = most[0] - least[0]

    def say(f) -> str:
        e = f[3]
        return (f"{t.um(f[0]):.3f} um from the {f[2].kind} at {f[2].place_um(t.dbu)} to the "
                f"N-well edge {t.at(e.p1)}-{t.at(e.p2)}")
    if least[1] >= limit2:
        return Item(True, name, f"all {len(devs)} devices at least 3 um from an N-well edge; "
                                f"least {say(least)}")
    if spread <= float(_nm(t, NWELL_EQUAL_NM)):
        return Item(True, name, f"under 3 um but equal within {NWELL_EQUAL_NM} nm across "
                                f"{len(devs)} devices: least {say(least)}, spread "
                                f"{t.um(spread) * 1000:.1f} nm")
    return Item(False, name, f"least {say(least)}, under 3 um, and the distances differ by "
                             f"{t.um(spread) * 1000:.1f} nm (over {NWELL_EQUAL_NM} nm): greatest "
                             f"{say(most)}")


# --- shields -----------------------------------------------------------------------------------

def _boxes(region) -> list:
    out = []
    for poly in region.each():
        for piece in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            out.append(piece.bbox())
    return out


def _merge(spans: list[tuple[int, int]]) -> list[tuple[int, int]]:
    out: list[tuple[int, int]] = []
    for lo, hi in sorted(spans):
        if out and lo <= out[-1][1]:
            out[-1] = (out[-1][0], max(out[-1][1], hi))
        else:
            out.append((lo, hi))
    return out


def _side_cover(box, horizontal: bool, sign: int, reach: int, owners: dict) -> list:
    """Spans along one long side of a wire piece where the nearest metal outward, within
    `reach`, is the shield (or the wire itself, touching)."""
    if horizontal:
        lo, hi = box.left, box.right
        line = box.top if sign > 0 else box.bottom
        strip = (db.Box(lo, line, hi, line + reach + 1) if sign > 0
                 else db.Box(lo, line - reach - 1, hi, line))
    else:
        lo, hi = box.bottom, box.top
        line = box.right if sign > 0 else box.left
        strip = (db.Box(line, lo, line + reach + 1, hi) if sign > 0
                 else db.Box(line - reach - 1, lo, line, hi))
    hits = []   # (along lo, along hi, gap, owner)
    for owner, region in owners.items():
        for b in _boxes(region & db.Region(strip)):
            if horizontal:
                a0, a1 = max(lo, b.left), min(hi, b.right)
                gap = b.bottom - line if sign > 0 else line - b.top
            else:
                a0, a1 = max(lo, b.bottom), min(hi, b.top)
                gap = b.left - line if sign > 0 else line - b.right
            if a1 > a0:
                hits.append((a0, a1, max(gap, 0), owner))
    cuts = sorted({lo, hi} | {h[0] for h in hits} | {h[1] for h in hits})
    covered = []
    for u, v in zip(cuts, cuts[1:]):
        over = [h for h in hits if h[0] <= u and h[1] >= v]
        if not over:
            continue
        gap, _, owner = min((h[2], 0 if h[3] == "shield" else 1, h[3]) for h in over)
        if owner == "shield" or (owner == "self" and gap == 0):
            covered.append((u, v))
    return _merge(covered)


def _intersect(a: list, b: list) -> list:
    out, i, j = [], 0, 0
    while i < len(a) and j < len(b):
        lo, hi = max(a[i][0], b[j][0]), min(a[i][1], b[j][1])
        if hi > lo:
            out.append((lo, hi))
        if a[i][1] < b[j][1]:
            i += 1
        else:
            j += 1
    return out


def shield_item(t, s) -> Item:
    """The shield net's metal on both sides of the net's wires along 95% of their length."""
    name = f"shield {s.net}"
    sig = t.net_shapes(t.clusters(s.net), s.layer)
    shield = t.net_shapes(t.clusters(s.by), s.layer)
    if sig.is_empty():
        return Item(False, name, f"{s.net} has no wire on {s.layer}")
    flat_layer = "met3c" if s.layer == "met3" else s.layer
    other = (t.flat[flat_layer] - sig - shield).merged()
    reach = int(round(float(_nm(t, s.spacing_um * 1000))))
    total = covered = 0
    worst = None     # (length, lo, hi, horizontal, across, sides bare)
    for poly in sig.each():
        for piece in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                return Item(False, name, f"a wire of {s.net} at {t.box(piece.bbox())} is not "
                                         f"Manhattan; the check reads only Manhattan wires")
            box = piece.bbox()
            horizontal = box.width() >= box.height()
            owners = {"self": sig - db.Region(box), "shield": shield, "other": other}
            sides = {("above" if horizontal else "right"): _side_cover(box, horizontal, 1, reach,
                                                                       owners),
                     ("below" if horizontal else "left"): _side_cover(box, horizontal, -1,
                                                                      reach, owners)}
            both = _intersect(*sides.values())
            lo, hi = (box.left, box.right) if horizontal else (box.bottom, box.top)
            total += hi - lo
            covered += sum(b - a for a, b in both)
            edges = [lo] + [v for span in both for v in span] + [hi]
            for a, b in zip(edges[::2], edges[1::2]):
                if b > a and (worst is None or b - a > worst[0]):
                    across = box.center().y if horizontal else box.center().x
                    mid = Fraction(a + b, 2)
                    bare = [side for side, spans in sides.items()
                            if not any(u <= mid <= v for u, v in spans)]
                    worst = (b - a, a, b, horizontal, across, " or ".join(bare))
    pct = 100.0 * covered / total
    text = (f"{pct:.1f}% of {t.um(total):.3f} um of {s.net} on {s.layer} has {s.by}'s metal on "
            f"both sides within {s.spacing_um:g} um (limit {SHIELD_COVER_PCT}%)")
    if worst is not None:
        length, a, b, horizontal, across, bare = worst
        axis, other_axis = ("x", "y") if horizontal else ("y", "x")
        text += (f"; longest stretch without: {t.um(length):.3f} um, {axis} {t.um(a):.3f}.."
                 f"{t.um(b):.3f} um at {other_axis} {t.um(across):.3f} um, none {bare}")
    return Item(covered * 100 >= SHIELD_COVER_PCT * total, name, text)


# --- supplies ----------------------------------------------------------------------------------

def _taps(t, net: str) -> list:
    ids = t.clusters(net)
    return list((t.net_shapes(ids, "ptap") + t.net_shapes(ids, "ntap")).merged().each())


def supply_items(t, supplies: dict[str, str]) -> list[Item]:
    """Taps of each supply, the two pairs kept apart, and the substrate marker (R2)."""
    items = []
    marker = t.flat["substrate"]
    taps = {role: _taps(t, net) for role, net in supplies.items()}
    for role, net in supplies.items():
        n = len(taps[role])
        items.append(Item(n > 0, f"supply {role} taps",
                          f"{n} tap shape(s) on {net}" + (f", first at "
                          f"{t.box(taps[role][0].bbox())}" if n else ": no tap on the net")))
    for a, b in (("AVDD", "DVDD"), ("AVSS", "DVSS")):
        if a in supplies and b in supplies:
            ids_a, ids_b = t.clusters(supplies[a]), t.clusters(supplies[b])
            joined = ids_a & ids_b
            if joined:
                la = next(x for x, cid in t.label_nets
                          if fnmatchcase(x.name, supplies[a]) and cid in joined)
                lb = next(x for x, cid in t.label_nets
                          if fnmatchcase(x.name, supplies[b]) and cid in joined)
                items.append(Item(False, f"supply {a}/{b} apart",
                                  f"{supplies[a]} and {supplies[b]} are one net: the label "
                                  f"{la.name} at {t.at(la.point)} and {lb.name} at "
                                  f"{t.at(lb.point)} are joined by shapes"))
            else:
                items.append(Item(True, f"supply {a}/{b} apart",
                                  f"{supplies[a]} and {supplies[b]} are separate nets"))
    if "DVSS" in supplies:
        bad = [p for p in taps["DVSS"] if not (db.Region(p) - marker).is_empty()]
        name = "substrate marker DVSS taps inside"
        if bad:
            items.append(Item(False, name, f"{len(bad)} of {len(taps['DVSS'])} tap shape(s) on "
                                           f"{supplies['DVSS']} not inside 81/53; first at "
                                           f"{t.box(bad[0].bbox())}"))
        else:
            items.append(Item(bool(taps["DVSS"]), name, f"all {len(taps['DVSS'])} tap shape(s) "
                              f"on {supplies['DVSS']} inside the substrate marker 81/53"))
    if "AVSS" in supplies:
        bad = [p for p in taps["AVSS"] if not (db.Region(p) & marker).is_empty()]
        name = "substrate marker AVSS taps outside"
        if bad:
            items.append(Item(False, name, f"{len(bad)} of {len(taps['AVSS'])} tap shape(s) on "
                                           f"{supplies['AVSS']} inside 81/53; first at "
                                           f"{t.box(bad[0].bbox())}"))
        else:
            items.append(Item(bool(taps["AVSS"]), name, f"none of {len(taps['AVSS'])} tap "
                              f"shape(s) on {supplies['AVSS']} in the substrate marker 81/53"
                              + ("" if not marker.is_empty() else " (the cell has none)")))
    return items


# --- one cell ----------------------------------------------------------------------------------

def check(gds: Path, intent_path: Path, cell: str | None = None) -> tuple[str, list[Item]]:
    """Check one GDS against one intent file: (the cell's name, its items)."""
    from daelith.check.gds import GdsError, trace
    name = cell or intent_path.stem
    try:
        intent = read_intent(intent_path)
    except IntentError as exc:
        items = [Item(False, "intent", str(exc))]
        if not gds.is_file():
            items.append(Item(False, "gds", f"{gds}: the GDS is missing"))
        return name, items
    name = intent.cell
    if cell is not None and intent.cell != cell:
        return cell, [Item(False, "intent", f"{intent_path} is for cell {intent.cell!r}, "
                                            f"not {cell!r}")]
    try:
        t = trace(gds, intent.cell)
        missing = [n for n in intent.net_names() if not t.clusters(n)]
        if missing:
            have = ", ".join(sorted(t.nets)) or "none"
            return name, [Item(False, "nets", f"the intent names {n!r}, which no label of the "
                                              f"GDS carries (labelled nets: {have})")
                          for n in missing]
        chosen = select(t, intent)
        items: list[Item] = []
        for m in intent.matched:
            devs = [d for s in m.devices for d in chosen[s]]
            items.append(ring_item(t, m.name, devs, m.ring, m.off))
            items += dummy_items(t, m.name, devs, m.off)
            items.append(nwell_item(t, m.name, devs))
        for g in intent.guarded:
            items.append(ring_item(t, g.name, [d for s in g.devices for d in chosen[s]], g.ring))
        for c in intent.centroid:
            items += centroid_items(t, c.devices, chosen)
        for s in intent.shield:
            items.append(shield_item(t, s))
        if intent.supplies:
            items += supply_items(t, intent.supplies)
    except GdsError as exc:
        return name, [Item(False, "gds", str(exc))]
    except CheckError as exc:
        return name, [Item(False, "devices", str(exc))]
    except Exception as exc:   # a crash is a failure, never a pass
        last = traceback.format_exc().strip().splitlines()[-1]
        return name, [Item(False, "crash", f"{type(exc).__name__}: {exc} ({last})")]
    return name, items


def library(config: Path) -> tuple[list[str], str]:
    """The [library] cells of a sign-off configuration and its layout pattern."""
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise IntentError(f"{config}: can't read the configuration: {exc}") from exc
    lib = data.get("library")
    if not isinstance(lib, dict) or not isinstance(lib.get("cells"), list) or not lib["cells"]:
        raise IntentError(f"{config}: no [library] with a list of cells")
    layout = lib.get("layout")
    if not isinstance(layout, str) or "{cell}" not in layout:
        raise IntentError(f"{config}: [library] layout = {layout!r} has no {{cell}}")
    return [str(c) for c in lib["cells"]], layout


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("config", type=Path, nargs="?",
                        help="a sign-off configuration: check its [library] cells")
    parser.add_argument("--intent", type=Path, required=True,
                        help="with a configuration, the folder of <cell>.toml; else one file")
    parser.add_argument("--gds", type=Path, help="check this one GDS (no configuration)")
    parser.add_argument("--cell", action="append", default=[],
                        help="with a configuration, only these cells")
    args = parser.parse_args(argv)
    if db is None:
        print("FAIL layout check: the klayout Python module is missing (the venv pins "
              "klayout==0.30.12)")
        return 1
    if (args.config is None) == (args.gds is None):
        parser.error("give a configuration or --gds, not both or neither")
    results: list[tuple[str, list[Item]]] = []
    if args.gds is not None:
        results.append(check(args.gds, args.intent))
    else:
        try:
            cells, pattern = library(args.config)
        except IntentError as exc:
            print(f"FAIL layout check: {exc}")
            return 1
        unknown = sorted(set(args.cell) - set(cells))
        if unknown:
            print(f"FAIL layout check: {unknown[0]} is not a [library] cell of {args.config}")
            return 1
        for cell in cells:
            if args.cell and cell not in args.cell:
                continue
            intent = args.intent / f"{cell}.toml"
            gds = Path(pattern.format(cell=cell))
            if not intent.is_file():
                results.append((cell, [Item(False, "intent", f"the cell has no intent file "
                                                             f"({intent} is missing)")]))
                continue
            results.append(check(gds, intent, cell))
    n_pass = n_fail = 0
    for cell, items in results:
        for item in items:
            print(item.line(cell))
            n_pass += item.ok
            n_fail += not item.ok
    failed = sorted({cell for cell, items in results if any(not i.ok for i in items)})
    print(f"layout check: {len(results)} cell(s), {n_pass} pass, {n_fail} fail"
          + (f" (failing: {', '.join(failed)})" if failed else ""))
    return 1 if n_fail or not results else 0


if __name__ == "__main__":
    sys.exit(main())
