"""MimArray: a common-centroid grid of MiM unit capacitors with a ring of dummy units.

Each unit is the kit's sky130_fd_pr__cap_mim_m3_1 (bottom plate metal 3, top plate reached by
metal 4). Groups of units share a top net (G_T) and a bottom net (G_B). The core grid is filled
in pairs of cells that mirror each other through the array's centre, so every group's centroid
is the centre; a group of odd count takes the centre cell, which exists only in a grid of odd
rows and columns. A ring of dummy units surrounds the core, each with its plates joined in
metal 4 and tied to DUM; a p-tap guard ring (SUB) surrounds the whole. Where counts can't share
a centroid (the CMFB's 3 + 1 + 1 units a side), `pattern` gives the core's rows instead, and the
array is only as symmetric as that pattern.

Routing: channels between rows alternate. In a "top" channel the units above and below send a
metal 4 tab from their top plate across the whole channel, with a via3 onto their group's metal
3 strap; in a "bottom" channel they send a metal 3 tab from their bottom plate across it, with a
via2 onto their group's metal 2 strap. Every tab of a kind has the same length, so every unit of
a group is wired alike. Straps of one net in several channels are joined by jumpers beside the
array: metal 4 on the left for top nets, metal 3 on the right for bottom nets.

With `shield_net`, every top net's strap lies between two shield straps on metal 3 (0.3 um wide,
0.3 um away), the shield straps run left to a metal 3 jumper of their own, and a metal 4 shield
stands between each two top nets' jumpers, tied by a via3 to every shield strap it crosses. The
top plates' straps of different groups then never face each other.
"""
from __future__ import annotations

from dataclasses import dataclass, field
import os
import re
from fractions import Fraction
from pathlib import Path

from daelith import tech
from daelith.magic import Rect, Tcl
from daelith.netlist import subckt
from daelith.primitives.base import check_kit, length_nm
from daelith.primitives.guard_ring import GuardRing
from daelith.primitives.kitcell import Kit, Layers, bbox, merged
from daelith.primitives.mos import ParameterError

KIT_DEVICE = "sky130_fd_pr__cap_mim_m3_1"
UNIT_MIN_NM = 2000     # the kit generator's wmin and lmin for cap_mim_m3_1
UNIT_MAX_NM = 30000    # its wmax and lmax

TAB_NM = 800           # tab width
TAB_OFFSET_NM = 1600   # tabs from the lower and upper row sit this far either side of capm's centre
STRAP_NM = 500
STRAP_PITCH_NM = 1000
CAPM_TO_M3_NM = 1340   # capm.11: a MiM's capm to metal 3 that is not its own plate
PLATE_PAST_CAPM_NM = 200  # the generator's plate runs this far past capm, above and below
# from a unit's drawing to the nearest strap: metal 3 straps and tab ends keep capm.11
CHANNEL_MARGIN_NM = CAPM_TO_M3_NM - PLATE_PAST_CAPM_NM + 200
TAB_END_NM = CAPM_TO_M3_NM - PLATE_PAST_CAPM_NM + 60   # a metal 3 tab stops this short of the far row
GAP_X_NM = CAPM_TO_M3_NM - PLATE_PAST_CAPM_NM + 100    # between units: a plate and the next capm
JUMPER_PITCH_NM = 1500
SHIELD_NM = 340        # a shield strap or wire: wide enough for a via3 tile and its metal 4
SHIELD_GAP_NM = 300    # a shield to its neighbours: m3.2 least space
SHIELDED_PITCH_NM = TAB_NM + SHIELD_NM + 2 * 400   # top jumpers with a metal 4 shield between
RING_GAP_NM = 1000
VIA3_TILE_NM = 320     # Magic's least via3 tile (via3.1 cut 0.2 with its enclosure)
VIA2_TILE_NM = 280     # Magic's least via2 tile


@dataclass(frozen=True)
class UnitShape:
    """The generator's unit, in nm about its own origin."""

    bbox: Rect
    capm: Rect
    top_m4: Rect       # metal 4 over the top plate's contact
    bottom_m4: Rect    # metal 4 strip on the bottom plate's via3
    plate_m3: Rect     # the bottom plate


def unit_shape(layers: Layers) -> UnitShape:
    capm = merged(layers["mimcap"])
    contact = merged(layers["mimcapcontact"])
    m4 = layers["metal4"]
    top = merged([r for r in m4 if r.overlaps(contact)])
    bottom = merged([r for r in m4 if not r.overlaps(contact)])
    return UnitShape(bbox(layers), capm, top, bottom, merged(layers["metal3"]))


def assign(rows: int, columns: int, groups: dict[str, int]) -> dict[tuple[int, int], str]:
    """Core cells (row, column) to groups, in pairs mirrored through the centre.

    Pairs are handed out in row order to the group furthest behind its share, so that each
    group spreads over the array. Refuses counts that can't all have the centre as centroid.
    """
    total = sum(groups.values())
    if total != rows * columns:
        raise ParameterError(f"groups = {groups} hold {total} units; the grid asked for "
                             f"({rows} rows of columns = {columns}) holds {rows * columns}")
    odd = [g for g, n in groups.items() if n % 2]
    centre = (rows // 2, columns // 2) if rows % 2 and columns % 2 else None
    if len(odd) > (1 if centre else 0):
        raise ParameterError(f"groups = {groups}: {', '.join(odd)} odd in a grid of "
                             f"{rows} x {columns}; only a grid of odd rows and columns has a "
                             f"centre cell, and only one group can take it")
    cells: dict[tuple[int, int], str] = {}
    left = dict(groups)
    if centre:
        cells[centre] = odd[0]
        left[odd[0]] -= 1
    pairs = []
    for r in range(rows):
        for c in range(columns):
            mate = (rows - 1 - r, columns - 1 - c)
            if (r, c) < mate:
                pairs.append(((r, c), mate))
    share = {g: Fraction(n, 2) for g, n in left.items()}
    given = {g: 0 for g in groups}
    for k, (a, b) in enumerate(pairs):
        # the group whose count given so far lags its share of the pairs handed out the most
        g = max((g for g in groups if given[g] < share[g]),
                key=lambda g: (share[g] * (k + 1) / len(pairs) - given[g], -list(groups).index(g)))
        given[g] += 1
        cells[a] = cells[b] = g
    return cells


@dataclass(frozen=True)
class MimArray:
    """A common-centroid MiM array; see the module's text for its drawing."""

    cell: str
    unit_w_um: float = 6.92
    unit_l_um: float = 6.92
    groups: dict = field(default_factory=lambda: {"CA": 2, "CB": 8})
    columns: int = 5
    dummy_net: str = "DUM"
    pattern: tuple = ()
    shield_net: str = ""
    kit: str = tech.KIT

    def __post_init__(self) -> None:
        check_kit(self.kit)
        for name, value in (("unit_w_um", self.unit_w_um), ("unit_l_um", self.unit_l_um)):
            v = length_nm(name, value)
            if not UNIT_MIN_NM <= v <= UNIT_MAX_NM:
                raise ParameterError(f"{name} = {value:g} is outside the kit's MiM range, "
                                     f"{UNIT_MIN_NM / 1000:g} to {UNIT_MAX_NM / 1000:g} um")
        if not isinstance(self.groups, dict) or not self.groups:
            raise ParameterError(f"groups = {self.groups!r} must name at least one group")
        for g, n in self.groups.items():
            if not (isinstance(g, str) and g.isidentifier() and g.upper() == g):
                raise ParameterError(f"groups: the name {g!r} is not an upper-case identifier")
            if not isinstance(n, int) or isinstance(n, bool) or n < 1:
                raise ParameterError(f"groups: {g} = {n!r} must be a count of at least 1")
        if self.shield_net and (not isinstance(self.shield_net, str)
                                or not self.shield_net.isidentifier()
                                or self.shield_net in {f"{g}_{p}" for g in self.groups
                                                       for p in "TB"} | {self.dummy_net, "SUB"}):
            raise ParameterError(f"shield_net = {self.shield_net!r} must be a net name of its own")
        if not isinstance(self.columns, int) or self.columns < 1:
            raise ParameterError(f"columns = {self.columns!r} must be at least 1")
        total = sum(self.groups.values())
        if total % self.columns:
            raise ParameterError(f"columns = {self.columns} does not divide the {total} units")
        self.core()

    def core(self) -> dict[tuple[int, int], str]:
        """Core cells (row, column) to groups: the pattern's, or assign()'s common centroid."""
        if not self.pattern:
            return assign(self.rows, self.columns, self.groups)
        if not isinstance(self.pattern, (list, tuple)) or not all(
                isinstance(line, str) for line in self.pattern):
            raise ParameterError(f"pattern = {self.pattern!r} must be a list of rows, each a "
                                 f"string of group names")
        rows = [line.split() for line in self.pattern]
        if len(rows) != self.rows or any(len(row) != self.columns for row in rows):
            raise ParameterError(f"pattern = {list(self.pattern)} must be {self.rows} rows of "
                                 f"columns = {self.columns} names")
        cells = {(r, c): name for r, row in enumerate(rows) for c, name in enumerate(row)}
        for g, n in self.groups.items():
            found = sum(1 for name in cells.values() if name == g)
            if found != n:
                raise ParameterError(f"pattern holds {found} units of {g}; groups asks {n}")
        unknown = sorted(set(cells.values()) - set(self.groups))
        if unknown:
            raise ParameterError(f"pattern names {unknown[0]!r}, which is not a group")
        return cells

    @property
    def rows(self) -> int:
        return sum(self.groups.values()) // self.columns

    @property
    def params(self) -> dict[str, object]:
        return {"w": f"{self.unit_w_um:g}", "l": f"{self.unit_l_um:g}", "nx": 1, "ny": 1}

    @property
    def ports(self) -> list[str]:
        shield = [self.shield_net] if self.shield_net else []
        return ([f"{g}_{p}" for g in self.groups for p in ("T", "B")] + [self.dummy_net]
                + shield + ["SUB"])

    def units(self) -> list:
        return []

    def grid(self) -> dict[tuple[int, int], str]:
        """Every cell of the full grid (dummy ring included) to its group or 'dummy'."""
        core = self.core()
        out = {}
        for r in range(self.rows + 2):
            for c in range(self.columns + 2):
                out[(r, c)] = core.get((r - 1, c - 1), "dummy")
        return out

    def layout(self, tcl: Tcl, kit: Kit) -> dict:
        """Draw the array; return the placed units {(row, col): (group, bbox)}."""
        u = unit_shape(kit.cell(KIT_DEVICE, self.params))
        grid = self.grid()
        n_rows, n_cols = self.rows + 2, self.columns + 2
        top_nets = [f"{g}_T" for g in self.groups]
        bottom_nets = [f"{g}_B" for g in self.groups] + [self.dummy_net]
        # one height for both kinds of channel: rows then sit at one pitch, and cells that mirror
        # each other through the centre do so in nm as well as in rows and columns
        slots = max(len(top_nets), len(bottom_nets))
        core_h = slots * STRAP_PITCH_NM - (STRAP_PITCH_NM - STRAP_NM)
        shield_y = [k * (STRAP_NM + SHIELD_NM + 2 * SHIELD_GAP_NM)
                    for k in range(len(top_nets) + 1)]
        if self.shield_net:
            core_h = max(core_h, shield_y[-1] + SHIELD_NM)
        top_h = bot_h = 2 * CHANNEL_MARGIN_NM + core_h
        jumper_pitch = SHIELDED_PITCH_NM if self.shield_net else JUMPER_PITCH_NM
        pitch_x = u.bbox.width + GAP_X_NM
        # channel c lies under row c; odd channels carry top nets, even ones bottom nets
        channel_y0 = []
        row_y0 = []
        y = 0
        for c in range(n_rows + 1):
            channel_y0.append(y)
            y += top_h if c % 2 else bot_h
            if c < n_rows:
                row_y0.append(y)
                y += u.bbox.height
        height = y
        width = n_cols * pitch_x - GAP_X_NM
        placed = {}
        straps: dict[str, list[Rect]] = {}

        def strap(channel: int, net: str) -> Rect:
            nets = top_nets if channel % 2 else bottom_nets
            k = nets.index(net)
            y0 = channel_y0[channel] + CHANNEL_MARGIN_NM + k * STRAP_PITCH_NM
            if self.shield_net and channel % 2:
                # between shield straps k and k + 1
                y0 = (channel_y0[channel] + CHANNEL_MARGIN_NM + shield_y[k] + SHIELD_NM
                      + SHIELD_GAP_NM)
            return Rect(0, y0, width, y0 + STRAP_NM)

        used: set[tuple[int, str]] = set()
        for (r, c), group in sorted(grid.items()):
            ox = c * pitch_x - u.bbox.x0
            oy = row_y0[r] - u.bbox.y0
            box = u.bbox.moved(ox, oy)
            placed[(r, c)] = (group, box)
            tcl.gencell(f"c{r}_{c}", KIT_DEVICE, self.params, box)
            capm_cx = (u.capm.x0 + u.capm.x1) // 2 + ox
            up, down = r + 1, r             # the channels above and below the row
            top_ch, bot_ch = (up, down) if r % 2 == 0 else (down, up)
            # a unit in the lower row of a channel taps left of centre, in the upper row right
            def tab_x(channel: int) -> int:
                return capm_cx - TAB_OFFSET_NM if channel == r + 1 else capm_cx + TAB_OFFSET_NM
            if group == "dummy":
                # join the dummy's top plate to its bottom plate in metal 4, then tie to DUM
                mid = (u.top_m4.y0 + u.top_m4.y1) // 2 + oy
                tcl.paint("metal4", Rect(u.top_m4.x1 - 200 + ox, mid - 500,
                                         u.bottom_m4.x0 + 200 + ox, mid + 500))
                nets = [(bot_ch, self.dummy_net, "bottom")]
            else:
                nets = [(top_ch, f"{group}_T", "top"), (bot_ch, f"{group}_B", "bottom")]
            for channel, net, kind in nets:
                xc = tab_x(channel)
                xc -= xc % tech.GRID_NM
                lo, hi = channel_y0[channel], channel_y0[channel] + (top_h if channel % 2 else bot_h)
                s = strap(channel, net)
                used.add((channel, net))
                if kind == "top":
                    plate = u.top_m4.moved(ox, oy)
                    ys = (plate.y1, hi - 200) if channel == r + 1 else (lo + 200, plate.y0)
                    tcl.paint("metal4", Rect(xc - TAB_NM // 2, ys[0], xc + TAB_NM // 2, ys[1]))
                    _via(tcl, "via3", xc, s, TAB_NM - 200, VIA3_TILE_NM)
                else:
                    plate = u.plate_m3.moved(ox, oy)
                    ys = ((plate.y1, hi - TAB_END_NM) if channel == r + 1
                          else (lo + TAB_END_NM, plate.y0))
                    tcl.paint("metal3", Rect(xc - TAB_NM // 2, ys[0], xc + TAB_NM // 2, ys[1]))
                    _via(tcl, "via2", xc, s, TAB_NM - 200, VIA2_TILE_NM)
        # straps, jumpers beside the array, ring
        for k, net in enumerate(top_nets):
            x = -RING_GAP_NM - k * jumper_pitch - TAB_NM // 2
            rects = [Rect(x - TAB_NM // 2 - 100, s.y0, s.x1, s.y1)
                     for s in (strap(ch, net) for ch, n in sorted(used) if n == net)]
            self._jumper(tcl, "metal4", "via3", "metal3", x, rects, VIA3_TILE_NM, straps, net)
        for k, net in enumerate(bottom_nets):
            x = width + RING_GAP_NM + k * JUMPER_PITCH_NM + TAB_NM // 2
            rects = [Rect(s.x0, s.y0, x + TAB_NM // 2 + 100, s.y1)
                     for s in (strap(ch, net) for ch, n in sorted(used) if n == net)]
            self._jumper(tcl, "metal3", "via2", "metal2", x, rects, VIA2_TILE_NM, straps, net)
        if self.shield_net:
            self._shield(tcl, straps, list(range(1, n_rows + 1, 2)), channel_y0, shield_y,
                         width, len(top_nets), jumper_pitch)
        extra = 1 if self.shield_net else 0
        x_left = -RING_GAP_NM - (len(top_nets) + extra) * jumper_pitch - RING_GAP_NM
        x_right = width + RING_GAP_NM + len(bottom_nets) * JUMPER_PITCH_NM + RING_GAP_NM
        ring = GuardRing("ptap", Rect(x_left, -RING_GAP_NM, x_right, height + RING_GAP_NM),
                         500, "SUB")
        ring.layout(tcl)
        for net in self.ports:
            if net == "SUB":
                tcl.port("SUB", "metal1", ring.metal_sides()[0])
            else:
                layer = "metal3" if net in top_nets or net == self.shield_net else "metal2"
                tcl.port(net, layer, straps[net][0])
        return placed

    def _shield(self, tcl: Tcl, straps: dict, channels: list[int], channel_y0: list[int],
                shield_y: list[int], width: int, n_top: int, pitch: int) -> None:
        """Shield straps around every top strap in each top channel, their metal 3 jumper left of
        the top nets' jumpers, and metal 4 shields between those jumpers."""
        x_jumper = -RING_GAP_NM - n_top * pitch - TAB_NM // 2
        rects = []
        for channel in channels:
            for y in shield_y:
                y0 = channel_y0[channel] + CHANNEL_MARGIN_NM + y
                rects.append(Rect(x_jumper - TAB_NM // 2, y0, width + 200, y0 + SHIELD_NM))
        for r in rects:
            tcl.paint("metal3", r)
        jumper = Rect(x_jumper - TAB_NM // 2, min(r.y0 for r in rects),
                      x_jumper + TAB_NM // 2, max(r.y1 for r in rects))
        tcl.paint("metal3", jumper)
        straps.setdefault(self.shield_net, []).append(jumper)
        half = VIA3_TILE_NM // 2
        for k in range(n_top - 1):
            xc = -RING_GAP_NM - k * pitch - TAB_NM // 2 - pitch // 2
            xc -= xc % tech.GRID_NM
            tcl.paint("metal4", Rect(xc - SHIELD_NM // 2, jumper.y0,
                                     xc + SHIELD_NM // 2, jumper.y1))
            for r in rects:
                yc = (r.y0 + r.y1) // 2
                yc -= yc % tech.GRID_NM
                # the via3 tile is wider than the metal 4 shield: pads as tall as the strap
                pad = Rect(xc - half - 40, r.y0, xc + half + 40, r.y1)
                tcl.paint("metal3", pad)
                tcl.paint("metal4", pad)
                tcl.paint("via3", Rect(xc - half, yc - half, xc + half, yc + half))

    @staticmethod
    def _jumper(tcl: Tcl, jumper_layer: str, via: str, strap_layer: str, x: int,
                rects: list[Rect], tile: int, straps: dict, net: str) -> None:
        for s in rects:
            tcl.paint(strap_layer, s)
            straps.setdefault(net, []).append(s)
            if len(rects) > 1:
                _via(tcl, via, x, s, TAB_NM - 200, tile)
        if len(rects) > 1:
            tcl.paint(jumper_layer, Rect(x - TAB_NM // 2, min(s.y0 for s in rects) - 100,
                                         x + TAB_NM // 2, max(s.y1 for s in rects) + 100))

    def spice(self) -> str:
        lines = []
        w, l = f"{self.unit_w_um:g}", f"{self.unit_l_um:g}"
        seen: dict[str, int] = {}
        for (r, c), group in sorted(self.grid().items()):
            seen[group] = seen.get(group, 0) + 1
            if group == "dummy":
                name, top, bottom = f"XCDUM{seen[group]}", self.dummy_net, self.dummy_net
            else:
                name, top, bottom = f"XC{group}{seen[group]}", f"{group}_T", f"{group}_B"
            lines.append(f"{name} {top} {bottom} {KIT_DEVICE} W={w} L={l} MF=1 m=1")
        counts = ", ".join(f"{g} {n}" for g, n in self.groups.items())
        kind = "patterned" if self.pattern else "common-centroid"
        about = (f"{kind} MiM array, units {w} x {l} um, groups {counts}, "
                 f"{self.columns} columns, a ring of dummy units on {self.dummy_net}")
        return subckt(self.cell, self.ports, lines, about, "daelith.primitives.mim_array")


def _via(tcl: Tcl, layer: str, xc: int, strap: Rect, w_nm: int, tile_nm: int) -> None:
    """A via tile centred on x in the middle of a strap."""
    yc = (strap.y0 + strap.y1) // 2
    yc -= yc % tech.GRID_NM
    half_w = max(w_nm, tile_nm) // 2
    half_h = tile_nm // 2
    tcl.paint(layer, Rect(xc - half_w, yc - half_h, xc + half_w, yc + half_h))


def kit_mim_constants() -> tuple[float, float]:
    """The kit's nominal MiM capacitance per area (fF/um2) and width bias dw (um), read from
    the kit's parameters_cap_nom.spice under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ParameterError("PDK_ROOT is not set: the kit's capacitor parameters can't be read")
    path = (Path(root) / tech.KIT / "libs.tech" / "combined" / "continuous"
            / "parameters_cap_nom.spice")
    if not path.is_file():
        raise ParameterError(f"the kit's capacitor parameters {path} are missing")
    text = path.read_text()
    values = []
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        m = re.search(rf"^\.param\s+{name}\s*=\s*\{{([0-9.eE+-]+)\s*\+", text, re.MULTILINE)
        if m is None:
            raise ParameterError(f"{path} gives no {name}")
        values.append(float(m.group(1)))
    ca_f_per_um2, dw_m = values
    return ca_f_per_um2 * 1e15, dw_m * 1e6


def unit_capacitance_ff(w_um: float, l_um: float) -> float:
    """A unit's nominal capacitance as the kit's model gives it: ca (w + dw)(l + dw)."""
    ca, dw = kit_mim_constants()
    return ca * (w_um + dw) * (l_um + dw)
