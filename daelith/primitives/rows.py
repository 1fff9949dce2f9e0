"""Rows of generator-drawn MOS units with their metal straps, inside one guard ring.

A row is a line of units of one size. Every source and drain column runs down in metal 1 to a
metal 2 strap of its net in the channel under the row; every unit's gate contacts are joined in
li1 and rise in metal 1 to a metal 2 strap of its gate net in the channel above the row. A net
whose straps lie in more than one channel is joined by a metal 3 jumper beside the rows. The body
net's straps land on the guard ring. Twin nets (a pair's two drains, its two gates) lie side by
side between two straps of a shield net, and every drop or riser of either twin runs as far as
the farther twin, so that both see the same wiring. DiffPair, CascodeMirror and CascodePair are
built from this.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from daelith import tech
from daelith.magic import Rect, Tcl
from daelith.primitives.guard_ring import GuardRing
from daelith.primitives.mos import MosShape, MosUnit, ParameterError

STRAP_NM = 330          # metal 2 strap height: a via1 tile (0.26) and 0.035 um each side (m2.5)
STRAP_PITCH_NM = 550    # strap to strap: 0.22 um of metal 2 space (m2.2 asks 0.14)
STRAP_OVERHANG_NM = 100 # straps run past the outermost units (m2.5 at the last via1)
JUMPER_PITCH_NM = 800   # metal 3 jumpers: 0.38 wide at a via2, 0.42 apart (m3.2 asks 0.3)
CHANNEL_GAP_NM = 200    # from a unit's drawing to the nearest strap
RING_GAP_NM = 600       # from the contents to the guard ring's inner edge
UNIT_GAP_MIN_NM = 400   # between units' drawings, at least (difftap.3, poly.2 and li.3 inside)


@dataclass(frozen=True)
class Place:
    """One unit in a row: its role (A, B, ref, out, dummy...) and the nets of its terminals."""

    role: str
    source: str
    drain: str
    gate: str


@dataclass(frozen=True)
class Twins:
    """Two nets drawn side by side between two straps of `shield`, first nearest the row."""

    first: str
    second: str
    shield: str


@dataclass
class Row:
    """Units of one size, left to right."""

    unit: MosUnit
    places: list[Place]


@dataclass
class Drawn:
    """What a drawing put where: unit boxes by role, strap rectangles by net, the metal 1 drops
    and risers by net, the ring, and each unit's diffusion."""

    units: list[tuple[Place, Rect]] = field(default_factory=list)
    straps: dict[str, list[Rect]] = field(default_factory=dict)
    drops: list[tuple[str, Rect]] = field(default_factory=list)
    ring: GuardRing | None = None
    diffs: list[Rect] = field(default_factory=list)

    def moved(self, dx_nm: int, dy_nm: int) -> "Drawn":
        """The same drawing `dx`, `dy` nm away (for a part placed in a block)."""
        ring = None
        if self.ring is not None:
            ring = GuardRing(self.ring.kind, self.ring.inside.moved(dx_nm, dy_nm),
                             self.ring.width_nm, self.ring.net)
        return Drawn([(p, r.moved(dx_nm, dy_nm)) for p, r in self.units],
                     {n: [r.moved(dx_nm, dy_nm) for r in rs] for n, rs in self.straps.items()},
                     [(n, r.moved(dx_nm, dy_nm)) for n, r in self.drops], ring,
                     [r.moved(dx_nm, dy_nm) for r in self.diffs])


def _gate_connector_nm(shape: MosShape) -> int:
    """x of the left edge of the li1 bar that joins bottom gate contacts to top ones."""
    return shape.column_li[0].x0 - tech.LI_SPACE_NM - tech.LI_WIDTH_NM


def unit_pitch_nm(shape: MosShape) -> int:
    """Distance between the left edges of neighbouring units' drawings."""
    left = shape.bbox.x0
    if shape.bottom_pads:
        left = min(left, _gate_connector_nm(shape))
    gap = max(UNIT_GAP_MIN_NM, shape.bbox.x0 - left + tech.LI_SPACE_NM + 100)
    return tech.snap_up(shape.bbox.width + gap)


def _channel_nets(places: list[Place], body: str, where: str,
                  twins: tuple[Twins, ...] = ()) -> list[str]:
    """The channel's straps, nearest the row first; a net may have two."""
    nets: list[str] = []
    for p in places:
        for net in ((p.source, p.drain) if where == "below" else (p.gate,)):
            if net not in nets:
                nets.append(net)

    # twins first, each pair between two shield straps
    front: list[str] = []
    for twin in twins:
        if twin.first in nets and twin.second in nets:
            front += [twin.shield, twin.first, twin.second, twin.shield]
    rest = [net for net in nets if net not in front]

    # the body strap lies farthest from the row, next to the ring
    return front + sorted(rest, key=lambda n: n == body)


def _twin_of(twins: tuple[Twins, ...], net: str) -> str | None:
    for twin in twins:
        if net == twin.first:
            return twin.second
        if net == twin.second:
            return twin.first
    return None


def _row_span_nm(row: Row, shape: MosShape, pitch_nm: int) -> int:
    return (len(row.places) - 1) * pitch_nm + shape.bbox.width


def draw_rows(tcl: Tcl, rows: list[Row], shapes: dict[MosUnit, MosShape], body: str,
              ring_kind: str, ports: list[str], ring_width_nm: int = 500,
              ring_box_nm: tuple[int, int] | None = None, twins: tuple[Twins, ...] = (),
              centred: bool = False, taps: bool = False) -> Drawn:
    """Draw rows bottom to top with their channels, jumpers and a guard ring on `body`.

    `ports` names the nets to label, in order; each is labelled on its first strap (the body on
    the ring's bottom side). `ring_box_nm`, if given, is the ring's inner width and height: the
    contents sit in its middle, and a box too small for them is refused. `twins` names the pairs
    of nets to draw side for side alike in every channel that holds both. With `centred`, each
    row keeps its own pitch and all are centred on one axis (rows of unequal length or size),
    the ring is symmetric about it, and each twin pair's jumpers stand at mirrored places, the
    first net's on the left.
    With `taps`, a tap strip on the body runs between every two rows from one side of the ring
    to the other, so that no device stands far from a tap (the kit's latch-up rules, LU.2 and
    LU.3, allow 15 um).
    """
    drawn = Drawn()
    taps_below: list[tuple[str, int, int, int]] = []   # net, column x0, x1, column bottom y
    taps_above: list[tuple[str, int, int, int]] = []   # net, riser x0, x1, riser bottom y
    channel_y: list[tuple[str, list[str], int]] = []   # channel, nets, top y of its first strap
    y = 0
    boundaries: list[int] = []   # y between a row's gate channel and the next row's channel
    content = None
    pitch = max(unit_pitch_nm(shapes[row.unit]) for row in rows)
    widest = max(shapes[row.unit].bbox.width for row in rows)
    longest = max(_row_span_nm(row, shapes[row.unit], unit_pitch_nm(shapes[row.unit]))
                  for row in rows)
    for r, row in enumerate(rows):
        shape = shapes[row.unit]
        if centred:
            row_pitch = unit_pitch_nm(shape)
            centring = (longest - _row_span_nm(row, shape, row_pitch)) // 2
        else:
            row_pitch = pitch
            centring = (widest - shape.bbox.width) // 2
        centring -= centring % tech.GRID_NM
        below = _channel_nets(row.places, body, "below", twins)
        above = _channel_nets(row.places, body, "above", twins)
        # channel under the row: straps downward from y
        channel_y.append((f"row{r}_below", below, y))
        y_row0 = y + len(below) * STRAP_PITCH_NM + CHANNEL_GAP_NM   # the units' bbox bottom
        for i, place in enumerate(row.places):
            x_ll = i * row_pitch + centring
            ox, oy = x_ll - shape.bbox.x0, y_row0 - shape.bbox.y0
            box = shape.bbox.moved(ox, oy)
            drawn.units.append((place, box))
            drawn.diffs.append(shape.diff.moved(ox, oy))
            content = box if content is None else content.union(box)
            inst = f"x{r}_{i}_{place.role}"
            tcl.gencell(inst, row.unit.kit_name, row.unit.gencell_params(), box)
            for c, col in enumerate(shape.columns):
                net = place.source if c % 2 == 0 else place.drain
                col = col.moved(ox, oy)
                taps_below.append((net, col.x0, col.x1, col.y0))
            _draw_gate(tcl, shape, ox, oy, place.gate, taps_above)
        y = y_row0 + shape.bbox.height + CHANNEL_GAP_NM
        channel_y.append((f"row{r}_above", above, y))
        y += len(above) * STRAP_PITCH_NM
        boundaries.append(y)
    assert content is not None
    # straps: channel "below" stacks downward under its row, "above" stacks upward
    strap_of: dict[tuple[str, str], list[Rect]] = {}
    for name, nets, y0 in channel_y:
        for k, net in enumerate(nets):
            if name.endswith("below"):
                top = y0 + (len(nets) - k) * STRAP_PITCH_NM - (STRAP_PITCH_NM - STRAP_NM)
                rect = Rect(content.x0 - STRAP_OVERHANG_NM, top - STRAP_NM,
                            content.x1 + STRAP_OVERHANG_NM, top)
            else:
                bottom = y0 + k * STRAP_PITCH_NM
                rect = Rect(content.x0 - STRAP_OVERHANG_NM, bottom,
                            content.x1 + STRAP_OVERHANG_NM, bottom + STRAP_NM)
            strap_of.setdefault((name, net), []).append(rect)

    # metal 1 from each column down to its straps, or from each gate riser up to its straps
    row_channels = [(channel_y[2 * r][0], channel_y[2 * r + 1][0]) for r in range(len(rows))]
    tap_row = _tap_rows(drawn, rows)
    for net, x0, x1, yb in taps_below:
        channel = row_channels[tap_row(x0, yb)][0]
        own, reach = _reach(strap_of, channel, net, twins)
        drop = _drop(tcl, x0, x1, own, min(reach, key=lambda r: r.y0), yb)
        drawn.drops.append((net, drop))
    for net, x0, x1, yb in taps_above:
        channel = row_channels[tap_row(x0, yb)][1]
        own, reach = _reach(strap_of, channel, net, twins)
        rise = _rise(tcl, x0, x1, yb, own, max(reach, key=lambda r: r.y1))
        drawn.drops.append((net, rise))

    # jumpers for nets with straps in several channels (the body joins through the ring)
    multi: dict[str, list[Rect]] = {}
    channels_of: dict[str, set[str]] = {}
    for (name, net), rects in strap_of.items():
        if net != body:
            multi.setdefault(net, []).extend(rects)
            channels_of.setdefault(net, set()).add(name)
    jumpers = [(net, rects) for net, rects in multi.items() if len(channels_of[net]) > 1]
    # twins first, a pair at a time, so that each pair's jumpers face each other across the rows
    jumping = {net for net, _ in jumpers}
    paired = [n for t in twins if t.first in jumping and t.second in jumping
              for n in (t.first, t.second)]
    jumpers.sort(key=lambda j: paired.index(j[0]) if j[0] in paired else len(paired))
    x_right = content.x1 + RING_GAP_NM
    x_left = content.x0 - RING_GAP_NM
    extent = {}
    first_side = -1 if centred else 1   # centred: a twin pair's first net on the left
    for j, (net, rects) in enumerate(jumpers):
        side, k = (first_side, j // 2) if j % 2 == 0 else (-first_side, j // 2)
        xc = (x_right + k * JUMPER_PITCH_NM + JUMPER_PITCH_NM // 2 if side > 0
              else x_left - k * JUMPER_PITCH_NM - JUMPER_PITCH_NM // 2)
        _jumper(tcl, xc, rects)
        extent[net] = xc + side * (tech.VIA2_TILE_NM // 2 + tech.VIA2_M2_ADJ_EXTRA_NM)
    n_right = (len(jumpers) + 1) // 2
    n_left = n_right if centred else len(jumpers) // 2
    inner = Rect(x_left - n_left * JUMPER_PITCH_NM, channel_y[0][2] - RING_GAP_NM,
                 x_right + n_right * JUMPER_PITCH_NM, y + RING_GAP_NM)
    if ring_box_nm is not None:
        inner = _fit_box(inner, *ring_box_nm)
    if ring_kind == "ntap":
        # the project's rule: matched devices 3 um or more from any N-well edge; the ring's
        # well ends 0.18 um past the ring, so the ring stands far enough out to give that
        matched = [d for (place, _), d in zip(drawn.units, drawn.diffs) if place.role != "dummy"]
        reach = matched[0]
        for d in matched[1:]:
            reach = reach.union(d)
        reach = reach.grown(tech.MATCHED_TO_NWELL_EDGE_NM + tech.GRID_NM
                            - tech.NWELL_ENC_NTAP_NM - ring_width_nm)
        if not (inner.x0 <= reach.x0 and inner.y0 <= reach.y0
                and reach.x1 <= inner.x1 and reach.y1 <= inner.y1):
            if ring_box_nm is not None:
                raise ParameterError(f"box = {ring_box_nm[0] / 1000:g} x "
                                     f"{ring_box_nm[1] / 1000:g} um leaves the device under 3 um "
                                     f"from the N-well edge")
            inner = inner.union(reach)
    ring = GuardRing(ring_kind, inner, ring_width_nm, body)
    drawn.ring = ring
    ring.layout(tcl)
    if taps:
        for yb in boundaries[:-1]:
            ring.strip(tcl, yb)
    ring_left, ring_right = ring.metal_sides()[2], ring.metal_sides()[3]
    # straps: span the row, reach out to their jumper, and the body's to both sides of the ring
    for (name, net), rects in strap_of.items():
        for rect in rects:
            x0, x1 = rect.x0, rect.x1
            if net in extent:
                x0, x1 = min(x0, extent[net]), max(x1, extent[net])
            if net == body:
                x0, x1 = ring.outside.x0, ring.outside.x1
            rect = Rect(x0, rect.y0, x1, rect.y1)
            tcl.paint("metal2", rect)
            drawn.straps.setdefault(net, []).append(rect)
            if net == body:
                for side in (ring_left, ring_right):
                    xc = (side.x0 + side.x1) // 2
                    _via1(tcl, xc, rect)
    for net in ports:
        if net == body:
            tcl.port(net, "metal1", ring.metal_sides()[0])
        else:
            if net not in drawn.straps:
                raise ValueError(f"port {net} has no strap")
            tcl.port(net, "metal2", drawn.straps[net][0])
    return drawn


def _reach(strap_of: dict[tuple[str, str], list[Rect]], channel: str, net: str,
           twins: tuple[Twins, ...]) -> tuple[list[Rect], list[Rect]]:
    """A net's own straps in a channel, and the straps its metal 1 must reach across."""
    own = strap_of[(channel, net)]
    twin = _twin_of(twins, net)
    if twin is None:
        return own, own
    return own, own + strap_of.get((channel, twin), [])


def _fit_box(needed: Rect, w_nm: int, h_nm: int) -> Rect:
    """A box of w by h centred on what it must hold; refused if it can't hold it."""
    if w_nm < needed.width or h_nm < needed.height:
        raise ParameterError(f"box = {w_nm / 1000:g} x {h_nm / 1000:g} um is too small: its "
                             f"contents need {needed.width / 1000:g} x {needed.height / 1000:g} um")
    dx = (w_nm - needed.width) // 2
    dy = (h_nm - needed.height) // 2
    dx -= dx % tech.GRID_NM
    dy -= dy % tech.GRID_NM
    return Rect(needed.x0 - dx, needed.y0 - dy, needed.x0 - dx + w_nm, needed.y0 - dy + h_nm)


def _tap_rows(drawn: Drawn, rows: list[Row]):
    """A function that tells which row a column or riser at (x, y) belongs to."""
    boxes = []
    k = 0
    for r, row in enumerate(rows):
        for _ in row.places:
            boxes.append((r, drawn.units[k][1]))
            k += 1

    def which(x: int, y: int) -> int:
        for r, box in boxes:
            if box.x0 <= x <= box.x1 and box.y0 <= y <= box.y1:
                return r
        raise ValueError(f"no unit holds the terminal at ({x}, {y}) nm")
    return which


def _draw_gate(tcl: Tcl, shape: MosShape, ox: int, oy: int, net: str,
               taps_above: list[tuple[str, int, int, int]]) -> None:
    """Join a unit's gate contacts in li1 and put an mcon where its riser starts."""
    top = shape.top_pads
    x0 = min(p.x0 for p in top)
    x1 = max(p.x1 for p in top)
    if shape.bottom_pads:
        conn = _gate_connector_nm(shape)
        x0 = min(x0, conn)
        bot = shape.bottom_pads
        bar = Rect(conn, bot[0].y0, max(p.x1 for p in bot), bot[0].y1)
        tcl.paint("locali", bar.moved(ox, oy))
        tcl.paint("locali", Rect(conn, bot[0].y0, conn + tech.LI_WIDTH_NM, top[0].y1).moved(ox, oy))
    strap = Rect(x0, top[0].y0, x1, top[0].y1).moved(ox, oy)
    tcl.paint("locali", strap)
    xc = (shape.diff.x0 + shape.diff.x1) // 2 + ox
    half = tech.MCON_NM // 2
    if not (strap.x0 <= xc - half and xc + half <= strap.x1):
        xc = (strap.x0 + strap.x1) // 2
    xc -= xc % tech.GRID_NM
    yc = (strap.y0 + strap.y1) // 2
    yc -= yc % tech.GRID_NM
    mcon = Rect(xc - half, yc - half, xc + half, yc + half)
    tcl.paint("viali", mcon)
    # metal 1 0.06 um past the mcon on both sides across (m1.5), 0.03 um below (m1.4)
    side = tech.M1_ENC_MCON_ADJ_NM
    taps_above.append((net, mcon.x0 - side, mcon.x1 + side, mcon.y0 - tech.M1_ENC_MCON_NM))


def _via1(tcl: Tcl, xc: int, strap: Rect) -> None:
    """A via1 tile centred on x in the middle of a metal 2 strap."""
    half = tech.VIA1_TILE_NM // 2
    yc = (strap.y0 + strap.y1) // 2
    tcl.paint("via1", Rect(xc - half, yc - half, xc + half, yc + half))


def _drop(tcl: Tcl, x0: int, x1: int, straps: list[Rect], farthest: Rect, y_top: int) -> Rect:
    """Metal 1 from a column's bottom down to the farthest strap, with a via1 on each of its
    own straps."""
    xc = (x0 + x1) // 2
    xc -= xc % tech.GRID_NM
    half = tech.VIA1_TILE_NM // 2
    yc = (farthest.y0 + farthest.y1) // 2
    y_low = yc - half - tech.VIA1_ENC_ADJ_EXTRA_NM
    # as wide as the via tile at least, so that the metal runs 0.03 um past it above and below
    wire = Rect(min(x0, xc - half), y_low, max(x1, xc + half), y_top)
    tcl.paint("metal1", wire)
    for strap in straps:
        _via1(tcl, xc, strap)
    return wire


def _rise(tcl: Tcl, x0: int, x1: int, y_bottom: int, straps: list[Rect],
          farthest: Rect) -> Rect:
    """Metal 1 from a gate's mcon up to the farthest strap, with a via1 on each of its own
    straps."""
    xc = (x0 + x1) // 2
    xc -= xc % tech.GRID_NM
    half = tech.VIA1_TILE_NM // 2
    yc = (farthest.y0 + farthest.y1) // 2
    y_high = yc + half + tech.VIA1_ENC_ADJ_EXTRA_NM
    wire = Rect(min(x0, xc - half), y_bottom, max(x1, xc + half), y_high)
    tcl.paint("metal1", wire)
    for strap in straps:
        _via1(tcl, xc, strap)
    return wire


def _jumper(tcl: Tcl, xc: int, straps: list[Rect]) -> None:
    """A metal 3 wire at x joining straps, with a via2 on each."""
    half = tech.VIA2_TILE_NM // 2
    tiles = []
    for s in straps:
        yc = (s.y0 + s.y1) // 2
        tiles.append(Rect(xc - half, yc - half, xc + half, yc + half))
        tcl.paint("via2", tiles[-1])
    lo = min(t.y0 for t in tiles) - 25
    hi = max(t.y1 for t in tiles) + 25
    tcl.paint("metal3", Rect(xc - half - tech.VIA2_M3_EXTRA_NM, lo,
                             xc + half + tech.VIA2_M3_EXTRA_NM, hi))
