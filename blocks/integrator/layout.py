"""Integrator layout: the cells below the top and the capacitor array."""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from daelith import tech
from daelith.magic import MagicError, Rect, Tcl, cell_outputs, render_into
from daelith.netlist import NetlistError, read_subckt
from daelith.primitives.cmos import Device, DrawnCell, RowSpec, draw_cell
from daelith.primitives.guard_ring import GuardRing
from daelith.primitives.kitcell import Kit
from daelith.primitives.mim_array import MimArray
from daelith.primitives.mos import MosUnit, ParameterError, probe
from daelith.primitives.rows import _via1

NETLISTS = Path("build/netlist")
MODELS = {"sky130_fd_pr__nfet_01v8": "nfet_01v8", "sky130_fd_pr__pfet_01v8": "pfet_01v8"}
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
ISLAND_GAP_NM = 1500    # from the cell's outline to the island's ring
ISLAND_MARGIN_NM = 500  # the substrate marker past the island's ring


@dataclass(frozen=True)
class Leaf:
    """A transistor of a cell's netlist, flattened: its path, model, nets and its size."""

    path: str
    device: str
    drain: str
    gate: str
    source: str
    body: str
    w_um: float
    l_um: float
    nf: int
    m: int


def _number(text: str, where: str) -> float:
    try:
        return float(text)
    except ValueError as exc:
        raise NetlistError(f"{where}: {text!r} is not a number") from exc


def _multiplier(params: dict[str, str], where: str) -> int:
    m = _number(params.get("m", "1"), where) * _number(params.get("mult", "1"), where)
    if m != int(m) or m < 1:
        raise NetlistError(f"{where}: m = {m:g} is not a whole count")
    return int(m)


def flatten(path: Path, cell: str, m: int = 1, prefix: str = "",
            nets: dict[str, str] | None = None) -> list[Leaf]:
    """The transistors of `cell` in the netlist at `path`, subcells expanded; an inner net is
    named by its instance path (XB1D_N1). MiM capacitors are left out (capacitors())."""
    sub = read_subckt(path, cell)
    nets = nets if nets is not None else {p: p for p in sub.ports}

    def net(name: str) -> str:
        return nets.get(name, f"{prefix}{name}")

    leaves: list[Leaf] = []
    for inst in sub.instances:
        where = f"{path}: {cell} {inst.name}"
        count = m * _multiplier(inst.params, where)
        if inst.model in MODELS:
            if len(inst.nodes) != 4 or not {"w", "l"} <= set(inst.params):
                raise NetlistError(f"{where}: a transistor needs four nodes, W and L")
            nf = int(_number(inst.params.get("nf", "1"), where))
            leaves.append(Leaf(f"{prefix}{inst.name}", MODELS[inst.model],
                               *(net(n) for n in inst.nodes),
                               _number(inst.params["w"], where) / nf,
                               _number(inst.params["l"], where), nf, count))
        elif inst.model == MIM_MODEL:
            continue
        elif inst.name.lower().startswith("x"):
            inner = read_subckt(path, inst.model)
            if len(inner.ports) != len(inst.nodes):
                raise NetlistError(f"{where}: {len(inst.nodes)} nodes for {inst.model}'s "
                                   f"{len(inner.ports)} ports")
            mapping = {p: net(n) for p, n in zip(inner.ports, inst.nodes)}
            leaves += flatten(path, inst.model, count, f"{prefix}{inst.name}_", mapping)
        else:
            raise NetlistError(f"{where}: {inst.model} is no device this layout draws")
    return leaves


def capacitors(path: Path, cell: str) -> dict[str, tuple[str, str, float, float, int]]:
    """The MiM capacitors of `cell` by instance name: top net, bottom net, w, l (um), units."""
    out = {}
    for inst in read_subckt(path, cell).instances:
        if inst.model == MIM_MODEL:
            where = f"{path}: {cell} {inst.name}"
            units = int(_number(inst.params.get("mf", "1"), where))
            if _multiplier(inst.params, where) != units:
                raise NetlistError(f"{where}: MF and m differ")
            out[inst.name] = (inst.nodes[0], inst.nodes[1], _number(inst.params["w"], where),
                              _number(inst.params["l"], where), units)
    return out


def as_device(leaf: Leaf, name: str) -> Device:
    """A leaf drawn as one generator unit; its m parallel copies become fingers."""
    unit = MosUnit(leaf.device, tech.nm(leaf.w_um), tech.nm(leaf.l_um), leaf.nf * leaf.m)
    return Device(name, unit, leaf.drain, leaf.gate, leaf.source)


def _ident(path: str) -> str:
    return "".join(ch if ch.isalnum() else "_" for ch in path)


def rows_of(leaves: list[Leaf], n_body: str, p_body: str, matched: bool = False
            ) -> tuple[RowSpec, RowSpec]:
    """An n-channel row on n_body and a p-channel row on p_body, in the netlist's order;
    matched rows get a gated-off dummy at each end, all its terminals on the body."""
    rows = []
    for device, body in (("nfet_01v8", n_body), ("pfet_01v8", p_body)):
        mine = [leaf for leaf in leaves if leaf.device == device]
        if not mine:
            raise ParameterError(f"no {device} for a row on {body}")
        for leaf in mine:
            if leaf.body != body:
                raise ParameterError(f"{leaf.path}: body on {leaf.body}, the row's ring is "
                                     f"on {body}")
        devices = [as_device(leaf, _ident(leaf.path)) for leaf in mine]
        if matched:
            first, last = devices[0].unit, devices[-1].unit
            devices = ([Device("dummy", first, body, body, body)] + devices
                       + [Device("dummy", last, body, body, body)])
        rows.append(RowSpec(tuple(devices), body, matched))
    return rows[0], rows[1]


@dataclass(frozen=True)
class CellPlan:
    """How a cell is drawn: its supplies, whether its rows are matched, its blocks as groups
    of top-level instances (None: one block), and its substrate: "island" (a ring on the n
    rows' supply around the cell and the marker over both), "marker" (the marker alone) or ""."""

    n_body: str
    p_body: str
    matched: bool = False
    groups: tuple[tuple[str, ...], ...] | None = None
    substrate: str = ""


# the clock generator: the latches, then each buffer with the gate that drives it
CLKGEN_GROUPS = (
    ("XL1A", "XMCL1", "XL1B", "XL2A", "XMCL2", "XL2B"),
    ("XLRA", "XMCLR", "XLRB", "XLHA", "XMCLH", "XLHB"),
    ("XD1", "XD2", "XNX"),
    ("XN1D", "XB1D"), ("XN1E", "XB1E"), ("XN2D", "XB2D"), ("XN2E", "XB2E"),
    ("XNRS", "XBRS"), ("XNDH", "XBDH"), ("XNDL", "XBDL"),
)

PLANS = {
    "tgate": CellPlan("AVSS", "AVDD", matched=True),
    "tgate_mid": CellPlan("AVSS", "NW", matched=True),
    "tgate_cm": CellPlan("AVSS", "AVDD", matched=True),
    "inv": CellPlan("DVSS", "DVDD", substrate="marker"),
    "nand2": CellPlan("DVSS", "DVDD", substrate="marker"),
    "nor2": CellPlan("DVSS", "DVDD", substrate="marker"),
    "clkbuf": CellPlan("DVSS", "DVDD", substrate="marker"),
    "clkgen": CellPlan("DVSS", "DVDD", groups=CLKGEN_GROUPS, substrate="island"),
}
"""The cells drawn from transistors, by their schematic's name."""


def blocks_of(plan: CellPlan, leaves: list[Leaf]) -> list[tuple[RowSpec, RowSpec]]:
    """The cell's blocks: each group's transistors in one block, every transistor once."""
    if plan.groups is None:
        return [rows_of(leaves, plan.n_body, plan.p_body, plan.matched)]
    top = {leaf.path.split("_")[0] for leaf in leaves}
    named = [name for group in plan.groups for name in group]
    if sorted(named) != sorted(top) or len(set(named)) != len(named):
        raise ParameterError(f"the groups name {sorted(set(named) ^ top)} wrongly: every "
                             f"top-level instance must be in exactly one group")
    blocks = []
    for group in plan.groups:
        mine = [leaf for leaf in leaves if leaf.path.split("_")[0] in group]
        blocks.append(rows_of(mine, plan.n_body, plan.p_body, plan.matched))
    return blocks


def draw_island(tcl: Tcl, drawn: DrawnCell, net: str) -> GuardRing:
    """A p-tap ring on `net` around the whole cell, tied to the net's track, and the substrate
    marker (isosub, 81/53) over it all, so that every tap of the cell lies in one island."""
    outline = drawn.outline
    ring = GuardRing("ptap", outline.grown(ISLAND_GAP_NM), 500, net)
    ring.layout(tcl)
    strap = drawn.straps[net][0]
    side = ring.metal_sides()[3]
    tie = Rect(strap.x0, strap.y0, side.x1, strap.y1)
    tcl.paint("metal2", tie)
    xc = (side.x0 + side.x1) // 2
    _via1(tcl, xc - xc % tech.GRID_NM, tie)
    tcl.paint("isosub", ring.outside.grown(ISLAND_MARGIN_NM))
    return ring


class Shifted:
    """A cell's Tcl as a primitive drawn inside it sees it: rectangles land (dx, dy) away,
    instances take a prefix, and ports become pins for the cell to wire, unlabelled."""

    def __init__(self, tcl: Tcl | None, dx: int, dy: int, prefix: str) -> None:
        self.tcl, self.dx, self.dy, self.prefix = tcl, dx, dy, prefix
        self.pins: dict[str, tuple[str, Rect]] = {}
        self.extent: Rect | None = None

    def _grow(self, rect: Rect) -> Rect:
        moved = rect.moved(self.dx, self.dy)
        self.extent = moved if self.extent is None else self.extent.union(moved)
        return moved

    def comment(self, text: str) -> None:
        if self.tcl is not None:
            self.tcl.comment(text)

    def paint(self, layer: str, rect: Rect) -> None:
        moved = self._grow(rect)
        if self.tcl is not None:
            self.tcl.paint(layer, moved)

    def gencell(self, instance: str, kit_device: str, params: dict, bbox: Rect) -> None:
        moved = self._grow(bbox)
        if self.tcl is not None:
            self.tcl.gencell(f"{self.prefix}{instance}", kit_device, params, moved)

    def port(self, name: str, layer: str, rect: Rect) -> None:
        self.pins[name] = (layer, self._grow(rect))


def mirror_order(leaves: list[Leaf]) -> list[Leaf]:
    """Switches of the P side, then their N twins in the reverse order, so that the row is a
    mirror image about its middle (XS1P1 ... XS2P4, XS2N4 ... XS1N1)."""
    tops = list(dict.fromkeys(leaf.path.split("_")[0] for leaf in leaves))
    p_side = sorted(t for t in tops if t.replace("P", "N", 1) != t
                    and t.replace("P", "N", 1) in tops)
    twins = [t.replace("P", "N", 1) for t in p_side]
    if sorted(p_side + twins) != sorted(tops):
        raise ParameterError(f"switches {sorted(set(tops) - set(p_side) - set(twins))} have no "
                             f"twin on the other side")
    order = p_side + twins[::-1]
    return [leaf for top in order for leaf in leaves if leaf.path.split("_")[0] == top]


def mirror_pattern(caps: dict[str, tuple[str, str, float, float, int]]) -> tuple[dict, list]:
    """Groups and a one-row pattern for the CMFB's capacitors: each P capacitor's units with the
    single units between the largest group's, then their N twins mirrored."""
    groups = {name[1:]: units for name, (_, _, _, _, units) in caps.items()}
    p_side = [g for g in groups if g.endswith("P") and g[:-1] + "N" in groups]
    if sorted(p_side + [g[:-1] + "N" for g in p_side]) != sorted(groups):
        raise ParameterError(f"capacitors {sorted(groups)} do not pair into P and N twins")
    held = max(p_side, key=lambda g: (groups[g], g))
    rest = [g for g in p_side if g != held for _ in range(groups[g])]
    half: list[str] = []
    for k in range(groups[held]):
        half.append(held)
        if k < len(rest):
            half.append(rest[k])
    half += rest[groups[held]:]
    row = half + [g[:-1] + "N" for g in reversed(half)]
    return groups, [" ".join(row)]


CMFB_UNIT_GAP_NM = 2000   # from the capacitor array's ring to the switches' rings


def draw_cmfb(tcl: Tcl, netlist: Path, shapes: Kit) -> DrawnCell:
    """The CMFB: its switches in one matched block, its capacitors in a mirror-image MimArray
    below it, every net joined on the switches' spine; the array's dummies and ring on AVSS."""
    cell = "cmfb"
    leaves = mirror_order(flatten(netlist, cell))
    block = rows_of(leaves, "AVSS", "AVDD", matched=True)
    probe([d.unit for row in block for d in row.devices], shapes.cache_dir)
    caps = capacitors(netlist, cell)
    groups, pattern = mirror_pattern(caps)
    sizes = {(w, l) for _, _, w, l, _ in caps.values()}
    if len(sizes) != 1:
        raise ParameterError(f"the CMFB's capacitors have units of several sizes: {sizes}")
    (w_um, l_um), = sizes
    array = MimArray("cmfb_caps", unit_w_um=w_um, unit_l_um=l_um, groups=groups,
                     columns=len(pattern[0].split()), dummy_net="DUM", pattern=pattern)

    # draw the array once unseen to learn its extent, then below the switches
    trial = Shifted(None, 0, 0, "")
    array.layout(trial, shapes)
    extent = trial.extent
    placed = Shifted(tcl, -extent.x0, -extent.y1 - CMFB_UNIT_GAP_NM, "cap_")
    array.layout(placed, shapes)

    # map the array's straps to the CMFB's nets; the top plates' metal 3 straps run 0.5 um past
    # the array's core, clear of its bottom nets' jumpers, to climb to metal 4
    pins: dict[str, list[tuple[str, Rect]]] = {}
    for name, (top, bottom, _, _, _) in caps.items():
        layer, rect = placed.pins[f"{name[1:]}_T"]
        pins.setdefault(top, []).append(
            (layer, Rect(rect.x1 - 100, rect.y0, rect.x1 + 500, rect.y1)))
        pins.setdefault(bottom, []).append(placed.pins[f"{name[1:]}_B"])
    pins.setdefault("AVSS", []).append(placed.pins["DUM"])
    _, ring_side = placed.pins["SUB"]
    tie = Rect(ring_side.x1 - 600, ring_side.y0, ring_side.x1, ring_side.y1)
    tcl.paint("metal2", tie)
    _via1(tcl, ring_side.x1 - 300, tie)
    pins["AVSS"].append(("metal2", tie))

    ports = read_subckt(netlist, cell).ports
    inner = sorted({net for leaf in leaves for net in (leaf.drain, leaf.gate, leaf.source)}
                   - set(ports))
    return draw_cell(tcl, [block], shapes, ports, tuple(inner), pins, placed.extent.x1)


def draw_transistor_cell(tcl: Tcl, cell: str, netlist: Path, shapes: Kit) -> DrawnCell:
    """Draw one of PLANS' cells from its netlist."""
    plan = PLANS[cell]
    leaves = flatten(netlist, cell)
    blocks = blocks_of(plan, leaves)
    units = [d.unit for pair in blocks for row in pair for d in row.devices]
    probe(units, shapes.cache_dir)
    ports = read_subckt(netlist, cell).ports
    inner = sorted({net for leaf in leaves for net in (leaf.drain, leaf.gate, leaf.source)}
                   - set(ports))
    drawn = draw_cell(tcl, blocks, shapes, ports, tuple(inner))
    # mark the substrate: the logic's DVSS taps must share none with AVSS's (design review R2)
    if plan.substrate == "island":
        draw_island(tcl, drawn, plan.n_body)
    elif plan.substrate == "marker":
        tcl.paint("isosub", drawn.outline.grown(ISLAND_MARGIN_NM))
    return drawn


def cap_array(cell: str, netlist: Path, columns: int = 10) -> MimArray:
    """The integrator's Cs_a, Cs_b, Cf and Cdac of both sides in one common-centroid MimArray
    (groups named by the capacitors' instances, units and their size from the netlist), every
    top-plate strap between shield straps on SH, which the top ties to AVSS."""
    caps = capacitors(netlist, "integrator")
    sizes = {(w, l) for _, _, w, l, _ in caps.values()}
    if len(sizes) != 1:
        raise ParameterError(f"the integrator's capacitors have units of several sizes: {sizes}")
    (w_um, l_um), = sizes
    groups = {name[1:]: units for name, (_, _, _, _, units) in caps.items()}
    return MimArray(cell, unit_w_um=w_um, unit_l_um=l_um, groups=groups, columns=columns,
                    shield_net="SH")


def build(cell: str, out: Path, netlists: Path = NETLISTS) -> dict[str, Path]:
    """Draw a cell into out/gds, out/mag/CELL and out/tcl; its schematic stays xschem's
    (out/netlist/CELL.spice). The capacitor array takes the name caparray."""
    final = cell_outputs(out, cell)
    shapes = Kit(out / "probe")
    tcl = Tcl(cell)
    spice = None
    if cell == "caparray":
        array = cap_array(cell, netlists / "integrator.spice")
        array.layout(tcl, shapes)
        spice = array.spice()
    elif cell == "cmfb":
        draw_cmfb(tcl, netlists / "cmfb.spice", shapes)
    else:
        draw_transistor_cell(tcl, cell, netlists / f"{cell}.spice", shapes)
    render_into(tcl, out, final)
    if spice is not None:
        final["spice"] = out / "netlist" / f"{cell}.spice"
        final["spice"].parent.mkdir(parents=True, exist_ok=True)
        final["spice"].write_text(spice)
    return final


CELLS = (*PLANS, "cmfb", "caparray")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=Path("build"))
    parser.add_argument("--netlists", type=Path, default=NETLISTS)
    parser.add_argument("--cell", action="append", default=[], help="build only these cells")
    args = parser.parse_args(argv)
    unknown = sorted(set(args.cell) - set(CELLS))
    if unknown:
        print(f"layout.py: no cell {unknown[0]} (cells: {', '.join(CELLS)})", file=sys.stderr)
        return 1
    try:
        for cell in CELLS:
            if args.cell and cell not in args.cell:
                continue
            build(cell, args.out, args.netlists)
            print(f"built {cell}")
    except (ParameterError, MagicError, NetlistError) as exc:
        print(f"layout.py: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
