"""ShieldedRoute: a signal wire along a Manhattan path, with shield wires beside it.

The signal runs along the path's points on one metal; a shield wire runs on each side on the
same metal at `spacing` from it, and both shields are tied to the shield net at both ends by a
crossbar on the metal below (under the signal's end). With `plane_below`, the metal below is a
plane under signal and shields from one end to the other, tied to both shields every few um.

ShieldedRouteCell is the test cell: a route from a port to the gate of one nfet (a MOS capacitor,
source, drain and body on the shield net) inside a p-tap ring; the route's far end lands on the
ring, which is the shield net. Ports: SIG, SH.
"""
from __future__ import annotations

from dataclasses import dataclass

from daelith import tech
from daelith.magic import Rect, Tcl
from daelith.netlist import mos_line, subckt
from daelith.primitives.base import check_kit, length_nm
from daelith.primitives.kitcell import Kit
from daelith.primitives.mos import MosUnit, ParameterError
from daelith.primitives.rows import Place, Row, draw_rows

# per routing metal: the metal below, the via between them, its least tile, least width, space
METALS = {
    "metal1": ("locali", "viali", 170, 140, 140),
    "metal2": ("metal1", "via1", 260, 140, 140),
    "metal3": ("metal2", "via2", 280, 300, 300),
    "metal4": ("metal3", "via3", 320, 300, 300),
}
TIE_PITCH_NM = 5000   # shields to the plane below, this often


def _unit(dx: int, dy: int) -> tuple[int, int]:
    return ((dx > 0) - (dx < 0), (dy > 0) - (dy < 0))


@dataclass(frozen=True)
class ShieldedRoute:
    """A shielded wire; see the module's text. Points in nm, axis-parallel segments only."""

    layer: str
    points: tuple[tuple[int, int], ...]
    width_nm: int
    spacing_nm: int
    shield_width_nm: int
    plane_below: bool = False

    def __post_init__(self) -> None:
        if self.layer not in METALS:
            raise ParameterError(f"layer = {self.layer!r} is not a routing metal "
                                 f"(known: {', '.join(METALS)})")
        _, _, tile, w_min, s_min = METALS[self.layer]
        if self.width_nm < w_min:
            raise ParameterError(f"width_um = {self.width_nm / 1000:g} is under the least "
                                 f"{w_min / 1000:g} um of {self.layer}")
        if self.spacing_nm < s_min:
            raise ParameterError(f"spacing_um = {self.spacing_nm / 1000:g} is under the least "
                                 f"{s_min / 1000:g} um of {self.layer}")
        if self.shield_width_nm < tile:
            raise ParameterError(f"shield_width_um = {self.shield_width_nm / 1000:g} is under "
                                 f"{tile / 1000:g} um, the via tile that ties a shield down")
        if len(self.points) < 2:
            raise ParameterError(f"points = {self.points} needs two points or more")
        for (x0, y0), (x1, y1) in zip(self.points, self.points[1:]):
            if x0 != x1 and y0 != y1:
                raise ParameterError(f"points: the segment ({x0 / 1000:g}, {y0 / 1000:g}) to "
                                     f"({x1 / 1000:g}, {y1 / 1000:g}) um is not axis-parallel")
            if abs(x1 - x0) + abs(y1 - y0) < 2 * (self.offset_nm + self.shield_width_nm):
                raise ParameterError(f"points: the segment ({x0 / 1000:g}, {y0 / 1000:g}) to "
                                     f"({x1 / 1000:g}, {y1 / 1000:g}) um is too short for its "
                                     f"shields' corners")
        for a, b, c in zip(self.points, self.points[1:], self.points[2:]):
            d1 = _unit(b[0] - a[0], b[1] - a[1])
            d2 = _unit(c[0] - b[0], c[1] - b[1])
            if d1 == (-d2[0], -d2[1]):
                raise ParameterError(f"points: the path turns back on itself at "
                                     f"({b[0] / 1000:g}, {b[1] / 1000:g}) um")

    @property
    def offset_nm(self) -> int:
        """From the signal's centre line to a shield's centre line."""
        return self.width_nm // 2 + self.spacing_nm + self.shield_width_nm // 2

    def offset_path(self, side: int) -> list[tuple[int, int]]:
        """The centre line of the shield on the left (side = 1) or right (side = -1)."""
        d = side * self.offset_nm
        pts = self.points
        normals = []
        for a, b in zip(pts, pts[1:]):
            ux, uy = _unit(b[0] - a[0], b[1] - a[1])
            normals.append((-uy, ux))
        out = [(pts[0][0] + d * normals[0][0], pts[0][1] + d * normals[0][1])]
        for k in range(1, len(pts) - 1):
            n0, n1 = normals[k - 1], normals[k]
            nx, ny = (n0 if n0 == n1 else (n0[0] + n1[0], n0[1] + n1[1]))
            out.append((pts[k][0] + d * nx, pts[k][1] + d * ny))
        out.append((pts[-1][0] + d * normals[-1][0], pts[-1][1] + d * normals[-1][1]))
        return out

    @staticmethod
    def _wire(tcl: Tcl, layer: str, path: list[tuple[int, int]], width: int) -> list[Rect]:
        half = width // 2
        rects = []
        for (x0, y0), (x1, y1) in zip(path, path[1:]):
            r = Rect(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half,
                     max(y0, y1) + half)
            tcl.paint(layer, r)
            rects.append(r)
        return rects

    def layout(self, tcl: Tcl) -> dict[str, list[Rect]]:
        """Draw signal, shields, ties and plane; return the rectangles by what they are."""
        below, via, tile, _, _ = METALS[self.layer]
        signal = self._wire(tcl, self.layer, list(self.points), self.width_nm)
        left, right = self.offset_path(1), self.offset_path(-1)
        shields = (self._wire(tcl, self.layer, left, self.shield_width_nm)
                   + self._wire(tcl, self.layer, right, self.shield_width_nm))
        ties = []
        half = self.shield_width_nm // 2
        vias = []
        for end in (0, -1):
            a, b = left[end], right[end]
            bar = Rect(min(a[0], b[0]) - half, min(a[1], b[1]) - half,
                       max(a[0], b[0]) + half, max(a[1], b[1]) + half)
            tcl.paint(below, bar)
            ties.append(bar)
            vias += [a, b]
        if self.plane_below:
            plane = []
            reach = self.offset_nm + half
            last = len(self.points) - 2
            for i, ((x0, y0), (x1, y1)) in enumerate(zip(self.points, self.points[1:])):
                # across the path: as far as the shields' outer edges; along it: to the
                # shields' ends at the route's two ends, to the outer corner at a bend
                ux, uy = _unit(x1 - x0, y1 - y0)
                back = reach if i > 0 else half
                on = reach if i < last else half
                xa, ya = x0 - ux * back, y0 - uy * back
                xb, yb = x1 + ux * on, y1 + uy * on
                across_x = 0 if ux else reach
                across_y = 0 if uy else reach
                r = Rect(min(xa, xb) - across_x, min(ya, yb) - across_y,
                         max(xa, xb) + across_x, max(ya, yb) + across_y)
                tcl.paint(below, r)
                plane.append(r)
            ties += plane
            for path in (left, right):
                for (x0, y0), (x1, y1) in zip(path, path[1:]):
                    length = abs(x1 - x0) + abs(y1 - y0)
                    steps = max(1, length // TIE_PITCH_NM)
                    for k in range(1, steps):
                        x = x0 + (x1 - x0) * k // steps
                        y = y0 + (y1 - y0) * k // steps
                        vias.append((x - x % tech.GRID_NM, y - y % tech.GRID_NM))
        th = tile // 2
        for x, y in vias:
            tcl.paint(via, Rect(x - th, y - th, x + th, y + th))
            if via == "viali":   # metal 1 over an mcon: 0.06 um on two sides (m1.5)
                tcl.paint("metal1", Rect(x - th - 60, y - th - 30, x + th + 60, y + th + 30))
        return {"signal": signal, "shields": shields, "ties": ties}


@dataclass(frozen=True)
class ShieldedRouteCell:
    """The route's test cell; see the module's text."""

    cell: str
    layer: str = "metal2"
    points_um: tuple = ((0.0, 0.0), (40.0, 0.0))
    width_um: float = 0.3
    spacing_um: float = 0.3
    shield_width_um: float = 0.4
    plane_below: bool = False
    load_w_um: float = 2.0
    load_l_um: float = 1.0
    kit: str = tech.KIT

    def __post_init__(self) -> None:
        check_kit(self.kit)
        self.route_at(0, 0)
        self.unit

    @property
    def unit(self) -> MosUnit:
        return MosUnit("nfet_01v8", length_nm("load_w_um", self.load_w_um),
                       length_nm("load_l_um", self.load_l_um), 1)

    def route_at(self, x_nm: int, y_nm: int) -> ShieldedRoute:
        """The route moved so that its last point is (x, y); it must arrive from the left."""
        try:
            pts = [(length_nm("points_um", p[0]), length_nm("points_um", p[1]))
                   for p in self.points_um]
        except (TypeError, IndexError) as exc:
            raise ParameterError(f"points_um = {self.points_um!r} is not a list of [x, y]") from exc
        if len(pts) < 2 or pts[-1][1] != pts[-2][1] or pts[-1][0] <= pts[-2][0]:
            raise ParameterError(f"points_um = {self.points_um!r}: the last segment must run "
                                 f"left to right into the load")
        dx, dy = x_nm - pts[-1][0], y_nm - pts[-1][1]
        return ShieldedRoute(self.layer, tuple((x + dx, y + dy) for x, y in pts),
                             length_nm("width_um", self.width_um),
                             length_nm("spacing_um", self.spacing_um),
                             length_nm("shield_width_um", self.shield_width_um), self.plane_below)

    @property
    def ports(self) -> list[str]:
        return ["SIG", "SH"]

    def units(self) -> list[MosUnit]:
        return [self.unit]

    def layout(self, tcl: Tcl, kit: Kit) -> dict:
        drawn = draw_rows(tcl, [Row(self.unit, [Place("load", "SH", "SH", "SIG")])], kit, "SH",
                          "ptap", [])
        ring = drawn.ring
        assert ring is not None
        gate = drawn.straps["SIG"][0]
        left_side = ring.metal_sides()[2]
        x_end = (left_side.x0 + left_side.x1) // 2
        y_end = (gate.y0 + gate.y1) // 2
        y_end -= y_end % tech.GRID_NM
        route = self.route_at(x_end, y_end)
        wires = route.layout(tcl)
        below, via, tile, _, _ = METALS[self.layer]
        half_w = route.width_nm // 2
        # the signal goes on past the ring to the gate's strap
        x_via = gate.x0 + 300            # well inside the strap's end (via2.4a)
        x_in = x_via + 300
        tcl.paint(self.layer, Rect(x_end, y_end - half_w, x_in, y_end + half_w))
        down = {"metal3": [("via2", 280)], "metal4": [("via3", 320), ("metal3", 400),
                                                      ("via2", 280)]}
        if self.layer in down:
            for layer, size in down[self.layer]:
                h = size // 2
                tcl.paint(layer, Rect(x_via - h, y_end - h, x_via + h, y_end + h))
        # the shields go on beside the signal into the ring: along the tail to the via on
        # metal 3 and 4, and along the gate's strap itself on metal 2, so that the signal's wires
        # on the route's metal are shielded up to the gate
        x_stop = (gate.x1 if self.layer == "metal2" else x_in) + 100
        hs = route.shield_width_nm // 2
        for side in (1, -1):
            yc = y_end + side * route.offset_nm
            tcl.paint(self.layer, Rect(x_end, yc - hs, x_stop, yc + hs))
        # the far tie lands on the ring's metal 1
        far = wires["ties"][1]
        if below != "metal1":
            stack = {"metal2": [("via1", 260)], "metal3": [("via2", 280), ("metal2", 400),
                                                           ("via1", 260)]}[below]
            xc = x_end
            half_s = route.shield_width_nm // 2
            for layer, size in stack:
                for yc in (far.y0 + half_s, far.y1 - half_s):
                    h = size // 2
                    tcl.paint(layer, Rect(xc - h, yc - h, xc + h, yc + h))
        start = route.points[0]
        tcl.port("SIG", self.layer, Rect(start[0] - half_w, start[1] - half_w,
                                          start[0] + half_w, start[1] + half_w))
        tcl.port("SH", "metal1", ring.metal_sides()[0])
        return {"route": route, **wires}

    def spice(self) -> str:
        line = mos_line("XLOAD", "SH", "SIG", "SH", "SH", "sky130_fd_pr__nfet_01v8",
                        self.load_w_um, self.load_l_um, 1)
        about = (f"shielded route on {self.layer}, {self.width_um:g} um wide, shields "
                 f"{self.shield_width_um:g} um at {self.spacing_um:g} um"
                 f"{', plane below' if self.plane_below else ''}, into an nfet gate "
                 f"{self.load_w_um:g}/{self.load_l_um:g} um")
        return subckt(self.cell, self.ports, [line], about, "daelith.primitives.shielded_route")
