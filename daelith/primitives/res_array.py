"""ResArray: two xhigh_po resistors A and B (B = ratio x A) of unit segments in one row.

A has `segments` segments and B `ratio * segments`, all of one width and length, each drawn by
the kit's generator. They stand side by side in a palindrome order with A's segments spread
evenly through it, so both resistors have the row's centre as centroid; `dummies_a_side` dummy
segments stand at each end. Each resistor runs in series through its segments, left to right;
its links alternate between a channel above the row and one below it (B starts below, A above,
so that the ports split between the channels). In a channel every end drops a li1 stub, as
wide as the segment, straight out to its own net's metal 1 track; a track joins only the ends
of one net, so a link between segments that are not neighbours crosses the other stubs in li1
and nothing on metal 1. The ends of each resistor go to metal 1 tracks that span the whole row
(the ports A1 A2 B1 B2). The dummies' heads are tied in li1 to a p-tap guard ring on SUB, so
that each dummy has both ends and its body on SUB: LVS drops them as shorted.
Ports: A1 A2 B1 B2 SUB. Link nets are labelled A_link1, B_link1, ... in the top cell.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from daelith import tech
from daelith.magic import Rect, Tcl
from daelith.netlist import subckt
from daelith.primitives.base import Primitive, check_kit, count, length_nm
from daelith.primitives.guard_ring import GuardRing
from daelith.primitives.mos import ParameterError
from daelith.primitives.res import ResShape, ResUnit

SEGMENTS_MAX = 100       # the project's bound on segments in one row, dummies left out
TRACK_NM = 290           # metal 1 track: a 0.17 um mcon with 0.06 um above and below (m1.5)
TRACK_PITCH_NM = 460     # track to track: 0.17 um of metal 1 space (m1.2 asks 0.14)
TRACK_END_NM = 60        # a track runs 0.06 um past the mcon area of its outer stubs (m1.5)
CHANNEL_GAP_NM = 300     # head end to the first track (the generator's metal 1 ends 0.03 inside)
STUB_INTO_HEAD_NM = 100  # a stub overlaps its head's li1 by this much
DUMMY_BAR_NM = 300       # li1 bar that ties the dummies' heads to the ring, past the head ends
RING_GAP_NM = 600        # contents to the ring's inner edge (the kit asks 0.48 um poly to tap)
RING_WIDTH_NM = 500


def sequence(a_segments: int, b_segments: int) -> list[str]:
    """A palindrome of 'A' and 'B' with A's segments spread evenly through each half.

    Both resistors then have the row's centre as centroid; with both counts odd no order can.
    """
    if a_segments % 2 and b_segments % 2:
        raise ParameterError(f"segments = {a_segments} and ratio = {b_segments // a_segments} "
                             f"give {a_segments} A and {b_segments} B segments, both odd: no "
                             f"order gives both the row's centre as centroid")
    half = (a_segments + b_segments) // 2
    a_half = a_segments // 2
    left = ["B"] * half
    for i in range(a_half):
        left[(2 * i + 1) * half // (2 * a_half)] = "A"
    middle = ["A"] if a_segments % 2 else (["B"] if b_segments % 2 else [])
    return left + middle + left[::-1]


@dataclass(frozen=True)
class Segment:
    """One segment in the row: its role (A, B or dummy), the nets at its ends, its place in
    its resistor's chain (1 first; 0 for a dummy)."""

    role: str
    bottom: str
    top: str
    index: int = 0


@dataclass
class ResDrawn:
    """What the drawing put where: segment boxes, li1 stubs and metal 1 tracks by net, ring."""

    units: list[tuple[Segment, Rect]] = field(default_factory=list)
    stubs: dict[str, list[Rect]] = field(default_factory=dict)
    tracks: dict[str, list[Rect]] = field(default_factory=dict)
    ring: GuardRing | None = None


def chain(name: str, k: int) -> list[tuple[str, str]]:
    """The nets at the ends of each of a resistor's k segments in series, first to last:
    name1, name_link1, ..., name2."""
    nodes = [f"{name}1"] + [f"{name}_link{j}" for j in range(1, k)] + [f"{name}2"]
    return [(nodes[j], nodes[j + 1]) for j in range(k)]


@dataclass(frozen=True)
class ResArray(Primitive):
    """A ratioed pair of xhigh_po resistors; see the module's text for its drawing."""

    cell: str
    width_um: float = 0.35
    unit_l_um: float = 4.0
    segments: int = 1
    ratio: int = 4
    dummies_a_side: int = 1
    kit: str = tech.KIT

    def __post_init__(self) -> None:
        check_kit(self.kit)
        self.unit  # checks the width and the length
        count("segments", self.segments, 1)
        count("ratio", self.ratio, 1)
        count("dummies_a_side", self.dummies_a_side, 1)
        total = self.segments * (1 + self.ratio)
        if total > SEGMENTS_MAX:
            raise ParameterError(f"segments = {self.segments} and ratio = {self.ratio} give "
                                 f"{total} segments, more than {SEGMENTS_MAX} in one row")
        sequence(self.segments, self.b_segments)

    @property
    def unit(self) -> ResUnit:
        return ResUnit(length_nm("width_um", self.width_um),
                       length_nm("unit_l_um", self.unit_l_um))

    @property
    def b_segments(self) -> int:
        return self.segments * self.ratio

    @property
    def ports(self) -> list[str]:
        return ["A1", "A2", "B1", "B2", "SUB"]

    def units(self) -> list[ResUnit]:
        return [self.unit]

    def row(self) -> list[Segment]:
        """The row, left to right: dummies, the palindrome, dummies. Each resistor runs in
        series through its segments from left to right, its links alternating between the
        channels; B starts below the row and A above it."""
        nets = {"A": chain("A", self.segments), "B": chain("B", self.b_segments)}
        seen = {"A": 0, "B": 0}
        core = []
        for role in sequence(self.segments, self.b_segments):
            seen[role] += 1
            first, second = nets[role][seen[role] - 1]
            # B's odd places start at the bottom, A's at the top: the ports split between
            # the two channels
            starts_below = (seen[role] % 2 == 1) == (role == "B")
            bottom, top = (first, second) if starts_below else (second, first)
            core.append(Segment(role, bottom, top, seen[role]))
        ends = [Segment("dummy", "SUB", "SUB")] * self.dummies_a_side
        return ends + core + ends

    def layout(self, tcl: Tcl, shapes: dict[ResUnit, ResShape]) -> ResDrawn:
        shape = shapes[self.unit]
        row = self.row()
        drawn = ResDrawn()
        pitch = tech.snap_up(shape.body.width + tech.XHIGH_PO_SPACE_NM)
        heads = {"bottom": shape.bottom, "top": shape.top}
        ox0, oy0 = -shape.bbox.x0, -shape.bbox.y0
        boxes = []
        tcl.comment(f"{len(row)} segments of {self.unit.kit_name}, pitch {pitch} nm")
        for i, seg in enumerate(row):
            box = shape.bbox.moved(ox0 + i * pitch, oy0)
            boxes.append(box)
            drawn.units.append((seg, box))
            tcl.gencell(f"r{i}_{seg.role}", self.unit.kit_name, self.unit.gencell_params(), box)

        def head(i: int, side: str) -> Rect:
            return heads[side].moved(ox0 + i * pitch, oy0)

        # the nets in each channel, with the places of the ends they join
        levels: dict[str, dict[str, int]] = {}
        for side in ("bottom", "top"):
            ends: dict[str, list[int]] = {}
            for i, seg in enumerate(row):
                net = getattr(seg, side)
                if seg.role != "dummy":
                    ends.setdefault(net, []).append(i)
            levels[side] = _levels(ends, set(self.ports))
        first = head(0, "bottom")
        last = head(len(row) - 1, "bottom")
        full = (first.x0 - TRACK_END_NM, last.x1 + TRACK_END_NM)
        content = boxes[0].union(boxes[-1])
        for side, sign in (("bottom", -1), ("top", 1)):
            edge = head(0, side).y0 if side == "bottom" else head(0, side).y1
            track_of: dict[str, Rect] = {}
            spans: dict[str, list[int]] = {}
            for i, seg in enumerate(row):
                if seg.role != "dummy":
                    spans.setdefault(getattr(seg, side), []).append(i)
            for net, level in levels[side].items():
                near = edge + sign * (CHANNEL_GAP_NM + level * TRACK_PITCH_NM)
                y0, y1 = sorted((near, near + sign * TRACK_NM))
                if net in self.ports:
                    x0, x1 = full
                else:
                    x0 = head(min(spans[net]), side).x0 - TRACK_END_NM
                    x1 = head(max(spans[net]), side).x1 + TRACK_END_NM
                track_of[net] = Rect(x0, y0, x1, y1)
            for i, seg in enumerate(row):
                if seg.role == "dummy":
                    continue
                net = getattr(seg, side)
                h, t = head(i, side), track_of[net]
                if side == "bottom":
                    stub = Rect(h.x0, t.y0, h.x1, h.y0 + STUB_INTO_HEAD_NM)
                else:
                    stub = Rect(h.x0, h.y1 - STUB_INTO_HEAD_NM, h.x1, t.y1)
                tcl.paint("locali", stub)
                yc = (t.y0 + t.y1) // 2
                tcl.paint("viali", Rect(h.x0, yc - tech.MCON_NM // 2, h.x1, yc + tech.MCON_NM // 2))
                drawn.stubs.setdefault(net, []).append(stub)
                content = content.union(stub)
            for net, t in track_of.items():
                tcl.paint("metal1", t)
                drawn.tracks.setdefault(net, []).append(t)
                content = content.union(t)
        ring = GuardRing("ptap", content.grown(RING_GAP_NM), RING_WIDTH_NM, "SUB")
        drawn.ring = ring
        ring.layout(tcl)
        # the dummies' heads tied in li1 to the ring's sides
        li_edge = ring.inside.x0 - tech.LI_WIDTH_NM
        for side in ("bottom", "top"):
            for lo, hi in ((0, self.dummies_a_side), (len(row) - self.dummies_a_side, len(row))):
                left, right = head(lo, side), head(hi - 1, side)
                if side == "bottom":
                    y0, y1 = left.y0 - DUMMY_BAR_NM, left.y0 + STUB_INTO_HEAD_NM
                else:
                    y0, y1 = left.y1 - STUB_INTO_HEAD_NM, left.y1 + DUMMY_BAR_NM
                if lo == 0:
                    bar = Rect(li_edge, y0, right.x1, y1)
                else:
                    bar = Rect(left.x0, y0, ring.inside.x1 + tech.LI_WIDTH_NM, y1)
                tcl.paint("locali", bar)
                drawn.stubs.setdefault("SUB", []).append(bar)
        for net in sorted(set(levels["bottom"]) | set(levels["top"])):
            if net not in self.ports:
                tcl.label(net, "metal1", drawn.tracks[net][0])
        for net in self.ports:
            if net == "SUB":
                tcl.port(net, "metal1", ring.metal_sides()[0])
            else:
                tcl.port(net, "metal1", drawn.tracks[net][0])
        return drawn

    def spice(self) -> str:
        """The schematic from the counts alone: each resistor a chain of unit segments, and the
        dummies with both ends and the body on SUB."""
        model = self.unit.kit_name
        size = f"L={self.unit_l_um:g} mult=1 m=1"
        lines = []
        for name, k in (("A", self.segments), ("B", self.b_segments)):
            for j, (n0, n1) in enumerate(chain(name, k), start=1):
                lines.append(f"XR{name}{j} {n0} {n1} SUB {model} {size}")
        for j in range(1, 2 * self.dummies_a_side + 1):
            lines.append(f"XRDUM{j} SUB SUB SUB {model} {size}")
        about = (f"resistor pair A : B = 1 : {self.ratio}, {model}, A of {self.segments} and "
                 f"B of {self.b_segments} segments of {self.width_um:g} x {self.unit_l_um:g} um "
                 f"in series, {self.dummies_a_side} dummies at each end")
        return subckt(self.cell, self.ports, lines, about, "daelith.primitives.res_array")


def _levels(ends: dict[str, list[int]], ports: set[str]) -> dict[str, int]:
    """Track levels in one channel, 0 nearest the row: links packed first (two links share a
    level when one ends left of where the other starts), then one level for each port."""
    out: dict[str, int] = {}
    last_end: list[int] = []
    links = sorted((n for n in ends if n not in ports), key=lambda n: (min(ends[n]), n))
    for net in links:
        lo, hi = min(ends[net]), max(ends[net])
        for level, end in enumerate(last_end):
            if end < lo:
                last_end[level] = hi
                out[net] = level
                break
        else:
            out[net] = len(last_end)
            last_end.append(hi)
    for k, net in enumerate(sorted(n for n in ends if n in ports)):
        out[net] = len(last_end) + k
    return out
