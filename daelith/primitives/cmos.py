"""CMOS blocks: transistors of any size in rows, each row in its own guard ring, joined in metal 3.

A block is an n-channel row in a p-tap ring under a p-channel row in an n-tap ring. Units of
different sizes stand side by side in a row, bottoms aligned. As in daelith.primitives.rows,
every source and drain column drops in metal 1 to its net's metal 2 strap under the row and every
unit's gate rises to its net's strap above the row, and the body's straps land on the ring.
Blocks stack upward. Every net with straps in more than one channel, and every port, gets a
vertical metal 3 track in a spine to the right of the rings; its straps run out to it in metal 2.
Tracks whose nets lie at different heights share a column. Pins of other drawings in the cell
(a capacitor array's straps) join the spine the same way: metal 2 pins run out to their track in
metal 2, metal 3 pins climb to metal 4 at their right end and cross over to it.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from daelith import tech
from daelith.magic import Rect, Tcl
from daelith.primitives.guard_ring import GuardRing
from daelith.primitives.mos import MosShape, MosUnit, ParameterError
from daelith.primitives.rows import (CHANNEL_GAP_NM, RING_GAP_NM, STRAP_NM, STRAP_OVERHANG_NM,
                                     STRAP_PITCH_NM, UNIT_GAP_MIN_NM, _draw_gate, _drop,
                                     _gate_connector_nm, _jumper, _rise, _via1)

RING_WIDTH_NM = 500
ROW_GAP_NM = 1000       # from a p-tap ring to the next n-tap ring, outside to outside
TRACK_PITCH_NM = 800    # metal 3 tracks: 0.38 wide at a via2, 0.42 apart (m3.2 asks 0.3)
TRACK_CLEAR_NM = 1200   # two nets share a track column only this far apart in y
SPINE_GAP_NM = 800      # from the rightmost ring to the first track
VIA3_TILE_NM = 320      # Magic's via3 tile (via3.1 cut 0.2 with its enclosure)
HOP_PAD_NM = 460        # metal 3 and metal 4 around a via3 (m3 and m4 enclosure 0.07 um)


@dataclass(frozen=True)
class Device:
    """One transistor drawn as one generator unit (nf fingers), with its terminals' nets."""

    name: str
    unit: MosUnit
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class RowSpec:
    """A row of devices of one polarity in one ring on `body`; `matched` devices keep 3 um from
    every N-well edge."""

    devices: tuple[Device, ...]
    body: str
    matched: bool = False


@dataclass
class DrawnRow:
    """A drawn row: its devices' boxes and diffusions, its straps by channel and net, its ring."""

    units: list[tuple[Device, Rect]] = field(default_factory=list)
    diffs: list[Rect] = field(default_factory=list)
    straps: dict[tuple[str, str], Rect] = field(default_factory=dict)
    ring: GuardRing | None = None


@dataclass
class DrawnCell:
    """What a cell drawing put where: its rows, every strap by net, the tracks, the outline."""

    rows: list[DrawnRow] = field(default_factory=list)
    straps: dict[str, list[Rect]] = field(default_factory=dict)
    tracks: dict[str, Rect] = field(default_factory=dict)
    outline: Rect | None = None


def _kind(device: Device) -> str:
    return str(tech.DEVICES[device.unit.device]["well"])


def _gap_before(shape: MosShape) -> int:
    """Space left of a unit's drawing: its bottom-gate connector, li1 space, some margin."""
    left = shape.bbox.x0
    if shape.bottom_pads:
        left = min(left, _gate_connector_nm(shape))
    return tech.snap_up(max(UNIT_GAP_MIN_NM, shape.bbox.x0 - left + tech.LI_SPACE_NM + 100))


def _channel(devices: tuple[Device, ...], where: str, body: str) -> list[str]:
    nets: list[str] = []
    for d in devices:
        for net in ((d.source, d.drain) if where == "below" else (d.gate,)):
            if net not in nets:
                nets.append(net)
    if where == "below" and body not in nets:
        nets.append(body)
    # the body strap lies farthest from the row, next to the ring
    return sorted(nets, key=lambda n: n == body)


def draw_row(tcl: Tcl, spec: RowSpec, shapes: dict, x0: int, y0: int, tag: str,
             min_inner_width_nm: int = 0) -> DrawnRow:
    """Draw one row with its straps and ring; (x0, y0) is the ring's outer lower left corner."""
    if not spec.devices:
        raise ParameterError(f"row {tag} holds no device")
    kinds = {_kind(d) for d in spec.devices}
    if len(kinds) != 1:
        raise ParameterError(f"row {tag} mixes n- and p-channel devices")
    ring_kind = "ptap" if kinds == {"p"} else "ntap"
    row = DrawnRow()
    below = _channel(spec.devices, "below", spec.body)
    above = _channel(spec.devices, "above", spec.body)
    reach = 0
    if ring_kind == "ntap" and spec.matched:
        # the well ends 0.18 um past the ring: keep every matched channel 3 um inside it
        reach = (tech.MATCHED_TO_NWELL_EDGE_NM + tech.GRID_NM - tech.NWELL_ENC_NTAP_NM
                 - RING_WIDTH_NM)

    # place units left to right, bottoms aligned
    inner_x0 = x0 + RING_WIDTH_NM
    inner_y0 = y0 + RING_WIDTH_NM
    y_strap0 = inner_y0 + max(RING_GAP_NM, reach - len(below) * STRAP_PITCH_NM - CHANNEL_GAP_NM)
    y_row0 = y_strap0 + len(below) * STRAP_PITCH_NM + CHANNEL_GAP_NM
    x = inner_x0 + max(RING_GAP_NM, reach)
    taps_below: list[tuple[str, int, int, int]] = []
    taps_above: list[tuple[str, int, int, int]] = []
    for i, device in enumerate(spec.devices):
        shape = shapes[device.unit]
        if i:
            x += _gap_before(shape)
        ox, oy = x - shape.bbox.x0, y_row0 - shape.bbox.y0
        box = shape.bbox.moved(ox, oy)
        row.units.append((device, box))
        row.diffs.append(shape.diff.moved(ox, oy))
        tcl.gencell(f"{tag}_{i}_{device.name}", device.unit.kit_name,
                    device.unit.gencell_params(), box)
        for c, col in enumerate(shape.columns):
            net = device.source if c % 2 == 0 else device.drain
            col = col.moved(ox, oy)
            taps_below.append((net, col.x0, col.x1, col.y0))
        _draw_gate(tcl, shape, ox, oy, device.gate, taps_above)
        x = box.x1
    content = row.units[0][1]
    for _, box in row.units[1:]:
        content = content.union(box)

    # draw straps under the row downward, above it upward
    y_above = content.y1 + CHANNEL_GAP_NM
    for k, net in enumerate(below):
        top = y_strap0 + (len(below) - k) * STRAP_PITCH_NM - (STRAP_PITCH_NM - STRAP_NM)
        row.straps[("below", net)] = Rect(content.x0 - STRAP_OVERHANG_NM, top - STRAP_NM,
                                          content.x1 + STRAP_OVERHANG_NM, top)
    for k, net in enumerate(above):
        bottom = y_above + k * STRAP_PITCH_NM
        row.straps[("above", net)] = Rect(content.x0 - STRAP_OVERHANG_NM, bottom,
                                          content.x1 + STRAP_OVERHANG_NM, bottom + STRAP_NM)
    for net, xa, xb, yb in taps_below:
        strap = row.straps[("below", net)]
        _drop(tcl, xa, xb, [strap], strap, yb)
    for net, xa, xb, yb in taps_above:
        strap = row.straps[("above", net)]
        _rise(tcl, xa, xb, yb, [strap], strap)

    # close the ring around units and straps
    inner_y1 = y_above + len(above) * STRAP_PITCH_NM + max(RING_GAP_NM, reach)
    inner_x1 = max(content.x1 + max(RING_GAP_NM, reach), inner_x0 + min_inner_width_nm)
    inner = Rect(inner_x0, inner_y0, inner_x1, inner_y1)
    row.ring = GuardRing(ring_kind, inner, RING_WIDTH_NM, spec.body)
    row.ring.layout(tcl)
    ring_left, ring_right = row.ring.metal_sides()[2:4]
    for (where, net), rect in list(row.straps.items()):
        if net == spec.body:
            rect = Rect(row.ring.outside.x0, rect.y0, row.ring.outside.x1, rect.y1)
            row.straps[(where, net)] = rect
            for side in (ring_left, ring_right):
                _via1(tcl, (side.x0 + side.x1) // 2 - ((side.x0 + side.x1) // 2) % tech.GRID_NM,
                      rect)
    return row


def _pack_tracks(spans: dict[str, tuple[int, int]]) -> dict[str, int]:
    """Track column of each net: nets whose spans lie apart share a column (left edge first)."""
    columns: list[int] = []          # the top of the last span in each column
    out: dict[str, int] = {}
    for net, (lo, hi) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for k, top in enumerate(columns):
            if top + TRACK_CLEAR_NM <= lo:
                columns[k] = hi
                out[net] = k
                break
        else:
            out[net] = len(columns)
            columns.append(hi)
    return out


def _via3(tcl: Tcl, xc: int, yc: int) -> None:
    """A via3 with metal 3 and metal 4 pads around it."""
    half = HOP_PAD_NM // 2
    pad = Rect(xc - half, yc - half, xc + half, yc + half)
    tcl.paint("metal3", pad)
    tcl.paint("metal4", pad)
    cut = VIA3_TILE_NM // 2
    tcl.paint("via3", Rect(xc - cut, yc - cut, xc + cut, yc + cut))


def draw_cell(tcl: Tcl, blocks: list[tuple[RowSpec, RowSpec]], shapes: dict,
              ports: list[str], labels: tuple[str, ...] = (),
              pins: dict[str, list[tuple[str, Rect]]] | None = None,
              right_nm: int = 0) -> DrawnCell:
    """Draw blocks of an n-channel row under a p-channel row, stacked upward, and join every
    net's straps and `pins` (layer and rectangle, by net) on the spine, which stands right of
    `right_nm` too; label `ports` in order on their tracks, and `labels` too."""
    pins = pins or {}
    for net, found in pins.items():
        for layer, _ in found:
            if layer not in ("metal2", "metal3"):
                raise ParameterError(f"pin {net} on {layer}: only metal 2 and 3 pins can join")
    cell = DrawnCell()
    y = 0
    width = 0
    for b, (lower, upper) in enumerate(blocks):
        n_row = draw_row(tcl, lower, shapes, 0, y, f"b{b}n")
        y_p = n_row.ring.outside.y1 + ROW_GAP_NM
        if lower.matched:
            # the n-channel devices keep 3 um from the n-tap ring's well too
            top = max(d.y1 for d in n_row.diffs)
            y_p = max(y_p, top + tech.MATCHED_TO_NWELL_EDGE_NM + tech.GRID_NM
                      + tech.NWELL_ENC_NTAP_NM)
        p_row = draw_row(tcl, upper, shapes, 0, tech.snap_up(y_p), f"b{b}p",
                         n_row.ring.inside.width)
        cell.rows += [n_row, p_row]
        y = p_row.ring.well.y1 + ROW_GAP_NM
        width = max(width, n_row.ring.outside.x1, p_row.ring.outside.x1, right_nm)

    # give a track to every port and to every net with straps in several channels (the body's
    # straps in one ring are joined by that ring)
    by_net: dict[str, list[tuple[int, Rect]]] = {}
    for r, row in enumerate(cell.rows):
        for (_, net), rect in row.straps.items():
            by_net.setdefault(net, []).append((r, rect))
    pin_y = {net: [rect for _, rect in found] for net, found in pins.items()}
    missing = [p for p in ports if p not in by_net]
    if missing:
        raise ParameterError(f"port {missing[0]} reaches no device of the cell")
    spans = {}
    for net, found in by_net.items():
        rings = {r for r, _ in found}
        body_only = len(rings) == 1 and cell.rows[next(iter(rings))].ring.net == net
        ys = [rect for _, rect in found] + pin_y.get(net, [])
        if net in ports or net in pins or (len(found) > 1 and not body_only):
            spans[net] = (min(rect.y0 for rect in ys), max(rect.y1 for rect in ys))
    for net in set(pins) - set(by_net):
        raise ParameterError(f"pin {net} reaches no strap of the cell's rows")
    column = _pack_tracks(spans)
    x_spine = width + SPINE_GAP_NM
    for net, found in sorted(by_net.items()):
        xc = None
        if net in column:
            xc = x_spine + column[net] * TRACK_PITCH_NM + TRACK_PITCH_NM // 2
        for r, rect in found:
            if xc is not None:
                reach = xc + tech.VIA2_TILE_NM // 2 + tech.VIA2_M2_ADJ_EXTRA_NM
                rect = Rect(rect.x0, rect.y0, max(rect.x1, reach), rect.y1)
            tcl.paint("metal2", rect)
            cell.straps.setdefault(net, []).append(rect)
        landed = [rect for _, rect in found]
        for layer, rect in pins.get(net, []):
            yc = (rect.y0 + rect.y1) // 2
            yc -= yc % tech.GRID_NM
            if layer == "metal2":
                reach = xc + tech.VIA2_TILE_NM // 2 + tech.VIA2_M2_ADJ_EXTRA_NM
                rect = Rect(rect.x0, rect.y0, max(rect.x1, reach), rect.y1)
                tcl.paint("metal2", rect)
                landed.append(rect)
            else:
                # climb to metal 4 at the pin's right end and cross the metal 3 beside it
                tcl.paint("metal3", rect)
                x_up = rect.x1 - HOP_PAD_NM // 2
                x_up -= x_up % tech.GRID_NM
                _via3(tcl, x_up, yc)
                _via3(tcl, xc, yc)
                tcl.paint("metal4", Rect(x_up, yc - HOP_PAD_NM // 2, xc, yc + HOP_PAD_NM // 2))
        if xc is not None:
            _jumper(tcl, xc, landed)
            top = max(r.y1 for r in landed + pin_y.get(net, []))
            bottom = min(r.y0 for r in landed + pin_y.get(net, []))
            half = tech.VIA2_TILE_NM // 2 + tech.VIA2_M3_EXTRA_NM
            tcl.paint("metal3", Rect(xc - half, bottom, xc + half, top))
            if len(found) == 1:
                # one strap: the track is a via's pad, grown to metal 3's least area (m3.6)
                yc = (found[0][1].y0 + found[0][1].y1) // 2
                yc -= yc % tech.GRID_NM
                half = tech.VIA2_TILE_NM // 2 + tech.VIA2_M3_EXTRA_NM
                tcl.paint("metal3", Rect(xc - half, yc - 350, xc + half, yc + 350))
            half = tech.VIA2_TILE_NM // 2 + tech.VIA2_M3_EXTRA_NM
            cell.tracks[net] = Rect(xc - half, bottom, xc + half, top)
    for net in ports:
        tcl.port(net, "metal3", cell.tracks[net])
    for net in labels:
        if net in cell.tracks:
            tcl.label(net, "metal3", cell.tracks[net])
        else:
            tcl.label(net, "metal2", cell.straps[net][0])
    right = x_spine + (max(column.values()) + 1) * TRACK_PITCH_NM if column else width
    low = min([0] + [r.y0 for found in pins.values() for _, r in found])
    cell.outline = Rect(0, low, right, y - ROW_GAP_NM)
    return cell
