"""A cell's GDS as the layout check sees it: nets traced through the kit's layer stack, and
devices found by their recognition layers.

Nothing here reads the generators' code or data: the cell is read from its GDS, flattened, and
traced with KLayout's LayoutToNetlist. Nets take their names from the text labels of the top
cell (Magic writes them on METAL/5, e.g. 69/5 for met2); labels inside sub-cells (the kit's own
cells) name nothing. A device is:

- mos: one island of diffusion (65/20) with poly (66/20) across it; its shapes are its channels
  (poly AND diff); terminals gate (the poly over it) and sd (the diffusion beside the gates).
- mim: one capm shape (89/44); terminals top (capm, reached by via3) and bottom (the metal 3
  around it).
- pnp: one pnp marker (82/44); its shape is the emitter (p+ diffusion in the n-well inside the
  marker); terminals emitter, base (n-tap in the marker) and collector (p-tap in the marker).
- res: one poly resistor body (poly AND poly.res 66/13); terminals ends (the poly beyond it).

The substrate is not traced: whether AVSS and DVSS taps share it is the substrate marker's item.
"""
from __future__ import annotations

import fnmatch
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "poly_res": (66, 13), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "pnp": (82, 44), "substrate": (81, 53),
}
"""The sky130A GDS layers the check reads (layer, datatype), by the kit's names."""

LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5),
          "met5": (72, 5)}
"""Label layers (text) and the conductor each names."""

PROBE_GROW_NM = 10
"""How far a device's shape is grown to meet the conductor beside it (a plate, a head)."""


class GdsError(RuntimeError):
    """The GDS is missing, unreadable, lacks the cell, or holds a device the check can't read."""


@dataclass
class Device:
    """One device found in the GDS: its kind, recognition shapes, outline and terminal nets."""

    kind: str
    shapes: list[db.Polygon]
    outline: db.Box
    terms: dict[str, frozenset[int]]

    def place_um(self, dbu: float) -> str:
        c = self.outline.center()
        return f"({c.x * dbu:.3f}, {c.y * dbu:.3f}) um"


@dataclass
class Label:
    name: str
    layer: str
    point: db.Point


@dataclass
class Traced:
    """The traced cell: flat regions by layer name, nets by name, devices."""

    cell: str
    dbu: float
    l2n: db.LayoutToNetlist
    conductors: dict[str, db.Region]
    flat: dict[str, db.Region]
    labels: list[Label] = field(default_factory=list)
    label_nets: list[tuple[Label, int]] = field(default_factory=list)
    nets: dict[str, set[int]] = field(default_factory=dict)
    devices: list[Device] = field(default_factory=list)

    def um(self, value_dbu: float) -> float:
        return value_dbu * self.dbu

    def at(self, p: db.Point | db.DPoint) -> str:
        return f"({p.x * self.dbu:.3f}, {p.y * self.dbu:.3f}) um"

    def box(self, b: db.Box) -> str:
        return (f"({b.left * self.dbu:.3f}, {b.bottom * self.dbu:.3f})..({b.right * self.dbu:.3f}"
                f", {b.top * self.dbu:.3f}) um")

    def clusters(self, pattern: str) -> set[int]:
        """The nets whose label matches a name (or a pattern with * and ?)."""
        out: set[int] = set()
        for name, ids in self.nets.items():
            if fnmatch.fnmatchcase(name, pattern):
                out |= ids
        return out

    def names_of(self, ids: frozenset[int] | set[int]) -> str:
        """The labels of some nets, for a message; unlabelled nets show as '(unlabelled)'."""
        names = sorted({n for n, s in self.nets.items() if s & set(ids)})
        unnamed = [i for i in ids if not any(i in s for s in self.nets.values())]
        return ", ".join(names + (["(unlabelled)"] if unnamed else [])) or "(none)"

    def net_shapes(self, ids: set[int], layer: str) -> db.Region:
        """The flat shapes of some nets on one conductor layer, merged."""
        circuit = self.l2n.netlist().circuit_by_name(self.cell)
        out = db.Region()
        for cid in ids:
            net = circuit.net_by_cluster_id(cid)
            if net is not None:
                out += self.l2n.shapes_of_net(net, self.conductors[layer], True)
        return out.merged()


def inner_point(poly: db.Polygon | db.SimplePolygon) -> db.Point:
    """A point inside a polygon: the vertex mean of its largest trapezoid."""
    pieces = poly.decompose_trapezoids()
    if not pieces:
        raise GdsError(f"the shape {poly} has no area")
    best = max(pieces, key=lambda t: t.area())
    pts = list(best.each_point())
    return db.Point(sum(p.x for p in pts) // len(pts), sum(p.y for p in pts) // len(pts))


def _top_labels(ly: db.Layout, cell: db.Cell) -> list[Label]:
    out = []
    for metal, (layer, datatype) in LABELS.items():
        index = ly.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            out.append(Label(text.string, metal, text.trans.disp.to_p()))
    return out


def trace(gds: Path, cell_name: str) -> Traced:
    """Read a cell from its GDS, trace its nets and find its devices."""
    if not gds.is_file():
        raise GdsError(f"{gds}: the GDS is missing")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as exc:
        raise GdsError(f"{gds}: KLayout can't read it: {exc}") from exc
    cell = ly.cell(cell_name)
    if cell is None:
        tops = ", ".join(c.name for c in ly.top_cells()) or "none"
        raise GdsError(f"{gds}: no cell {cell_name!r} (top cells: {tops})")
    labels = _top_labels(ly, cell)
    cell.flatten(True)
    index = {name: ly.layer(*ld) for name, ld in LAYERS.items()}
    flat = {name: db.Region(cell.begin_shapes_rec(i)).merged() for name, i in index.items()}

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    raw = {name: l2n.make_polygon_layer(i, name) for name, i in index.items()}
    derived = {
        "ntap": raw["tap"] & raw["nsdm"],
        "ptap": raw["tap"] & raw["psdm"],
        "sd": raw["diff"] - raw["poly"],
        "polyc": raw["poly"] - raw["poly_res"],
        "met3c": raw["met3"] - raw["capm"],
    }
    for name, region in derived.items():
        l2n.register(region, name)
    c = {**raw, **derived}
    stack = [("nwell", "ntap"), ("ntap", "licon"), ("ptap", "licon"), ("sd", "licon"),
             ("polyc", "licon"), ("licon", "li1"), ("li1", "mcon"), ("mcon", "met1"),
             ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3c"),
             ("met3c", "via3"), ("capm", "via3"), ("via3", "met4"), ("met4", "via4"),
             ("via4", "met5")]
    for a, b in stack:
        l2n.connect(c[a], c[b])
    for name in {n for pair in stack for n in pair}:
        l2n.connect(c[name])
    l2n.extract_netlist()
    conductors = {"li1": c["li1"], "met1": c["met1"], "met2": c["met2"], "met3": c["met3c"],
                  "met4": c["met4"], "met5": c["met5"], "nwell": c["nwell"], "ntap": c["ntap"],
                  "ptap": c["ptap"], "sd": c["sd"], "polyc": c["polyc"], "capm": c["capm"]}
    flat["ntap"] = flat["tap"] & flat["nsdm"]
    flat["ptap"] = flat["tap"] & flat["psdm"]
    flat["sd"] = flat["diff"] - flat["poly"]
    flat["polyc"] = flat["poly"] - flat["poly_res"]
    flat["met3c"] = flat["met3"] - flat["capm"]
    traced = Traced(cell_name, ly.dbu, l2n, conductors, flat, labels)
    for label in labels:
        net = l2n.probe_net(conductors[label.layer], label.point)
        if net is not None:
            traced.nets.setdefault(label.name, set()).add(net.cluster_id)
            traced.label_nets.append((label, net.cluster_id))
    traced.devices = _devices(traced)
    return traced


def _probe(t: Traced, layer: str, pieces: db.Region) -> frozenset[int]:
    out = set()
    for poly in pieces.each():
        net = t.l2n.probe_net(t.conductors[layer], inner_point(poly))
        if net is not None:
            out.add(net.cluster_id)
    return frozenset(out)


def _devices(t: Traced) -> list[Device]:
    f = t.flat
    out: list[Device] = []
    gates = (f["poly"] & f["diff"]).merged()
    for island in f["diff"].each():
        here = db.Region(island)
        channels = (gates & here).merged()
        if channels.is_empty():
            continue
        out.append(Device("mos", list(channels.each()), island.bbox(), {
            "gate": _probe(t, "polyc", channels),
            "sd": _probe(t, "sd", (f["sd"] & here).merged())}))
    for cap in f["capm"].each():
        around = db.Region(cap).sized(PROBE_GROW_NM)
        out.append(Device("mim", [cap], cap.bbox(), {
            "top": _probe(t, "capm", db.Region(cap)),
            "bottom": _probe(t, "met3", (f["met3c"] & around).merged())}))
    for marker in f["pnp"].each():
        here = db.Region(marker)
        emitter = (f["diff"] & f["psdm"] & f["nwell"] & here).merged()
        if emitter.is_empty():
            raise GdsError(f"the pnp marker at {t.box(marker.bbox())} holds no emitter "
                           f"(p+ diffusion in an n-well)")
        out.append(Device("pnp", list(emitter.each()), emitter.bbox(), {
            "emitter": _probe(t, "sd", emitter),
            "base": _probe(t, "ntap", (f["ntap"] & here).merged()),
            "collector": _probe(t, "ptap", (f["ptap"] & here).merged())}))
    for body in (f["poly"] & f["poly_res"]).merged().each():
        around = db.Region(body).sized(PROBE_GROW_NM)
        out.append(Device("res", [body], body.bbox(), {
            "ends": _probe(t, "polyc", (f["polyc"] & around).merged())}))
    return out
