"""MOS units drawn by the kit's generator, and what the primitives need to know of their shape.

The kit's generator (sky130::sky130_fd_pr__*fet_01v8 through magic::gencell) draws each unit.
Its shape is not computed here: `probe` asks Magic to draw every unit once and reads the cell it
wrote, so the terminals that the primitives route to are the generator's own.
"""
from __future__ import annotations

import json
import tempfile
from dataclasses import dataclass
from pathlib import Path

from daelith import tech
from daelith.magic import DONE_MARK, ERROR_MARK, MagicError, Rect, run_magic


class ParameterError(ValueError):
    """A primitive's parameter is out of range; the message names it and its value."""


@dataclass(frozen=True)
class MosUnit:
    """One call of the kit's MOS generator: device, finger width, length, fingers."""

    device: str
    w_nm: int
    l_nm: int
    nf: int

    def __post_init__(self) -> None:
        if self.device not in tech.DEVICES:
            known = ", ".join(sorted(tech.DEVICES))
            raise ParameterError(f"device = {self.device!r} is unknown (known: {known})")
        w_min = tech.DEVICES[self.device]["w_min_nm"]
        if self.w_nm < w_min:
            raise ParameterError(f"w_um = {self.w_nm / 1000:g} is under the kit's least width "
                                 f"{w_min / 1000:g} um for {self.device}")
        if self.l_nm < tech.L_MIN_NM:
            raise ParameterError(f"l_um = {self.l_nm / 1000:g} is under the kit's least length "
                                 f"{tech.L_MIN_NM / 1000:g} um")
        if not (tech.on_grid(self.w_nm) and tech.on_grid(self.l_nm)):
            raise ParameterError(f"w_um = {self.w_nm / 1000:g} or l_um = {self.l_nm / 1000:g} "
                                 f"is off the {tech.GRID_NM} nm grid")
        if not isinstance(self.nf, int) or isinstance(self.nf, bool) \
                or not 1 <= self.nf <= tech.NF_MAX:
            raise ParameterError(f"nf = {self.nf} is outside 1 to {tech.NF_MAX}")

    @property
    def kit_name(self) -> str:
        return str(tech.DEVICES[self.device]["kit_name"])

    @property
    def key(self) -> str:
        return f"{self.device}_w{self.w_nm}_l{self.l_nm}_nf{self.nf}"

    def read_shape(self, layers: dict[str, list[Rect]]) -> "MosShape":
        """The unit's shape, read from the generator's cell (for `probe`)."""
        return shape_from_mag(layers, self)

    @staticmethod
    def shape_from_json(data: dict) -> "MosShape":
        return MosShape.from_json(data)

    def gencell_params(self) -> dict[str, object]:
        """The generator's parameters: no guard ring of its own, gate contacts on li only,
        metal 1 over every source and drain column."""
        return {
            "w": f"{self.w_nm / 1000:g}", "l": f"{self.l_nm / 1000:g}", "m": 1, "nf": self.nf,
            "guard": 0, "topc": 1, "botc": 0, "full_metal": 1, "viagate": 0,
            "viasrc": 100, "viadrn": 100,
        }


@dataclass(frozen=True)
class MosShape:
    """The generator's drawing of a unit, in nm relative to the unit cell's own origin.

    columns: metal 1 of each source or drain column, left to right (source first);
    column_li: li1 of each column; top_pads and bottom_pads: li1 over each gate contact.
    """

    bbox: Rect
    diff: Rect
    columns: tuple[Rect, ...]
    column_li: tuple[Rect, ...]
    top_pads: tuple[Rect, ...]
    bottom_pads: tuple[Rect, ...]

    def to_json(self) -> dict:
        def rs(rects: tuple[Rect, ...]) -> list[list[int]]:
            return [[r.x0, r.y0, r.x1, r.y1] for r in rects]
        return {"bbox": rs((self.bbox,))[0], "diff": rs((self.diff,))[0],
                "columns": rs(self.columns), "column_li": rs(self.column_li),
                "top_pads": rs(self.top_pads), "bottom_pads": rs(self.bottom_pads)}

    @staticmethod
    def from_json(data: dict) -> "MosShape":
        def rs(rows: list) -> tuple[Rect, ...]:
            return tuple(Rect(*row) for row in rows)
        return MosShape(Rect(*data["bbox"]), Rect(*data["diff"]), rs(data["columns"]),
                        rs(data["column_li"]), rs(data["top_pads"]), rs(data["bottom_pads"]))


LAMBDA_NM = 10
"""sky130A's Magic lambda; a .mag file's magscale divides it into its units."""


def read_mag(path: Path) -> dict[str, list[Rect]]:
    """The rectangles of each layer of a .mag file, in nm (its magscale honoured)."""
    layers: dict[str, list[Rect]] = {}
    current = None
    unit_nm = LAMBDA_NM
    for line in path.read_text().splitlines():
        if line.startswith("magscale "):
            num, den = (int(v) for v in line.split()[1:3])
            if (LAMBDA_NM * num) % den:
                raise MagicError(f"{path}: magscale {num} {den} is off the nm grid")
            unit_nm = LAMBDA_NM * num // den
        elif line.startswith("<< "):
            current = line[3:-3].strip()
        elif line.startswith("rect ") and current is not None:
            x0, y0, x1, y1 = (int(v) * unit_nm for v in line.split()[1:5])
            layers.setdefault(current, []).append(Rect(x0, y0, x1, y1))
    return layers


def _merge_columns(rects: list[Rect]) -> list[Rect]:
    """Rectangles grouped by overlapping x ranges, each group as its bounding box."""
    groups: list[Rect] = []
    for r in sorted(rects, key=lambda r: (r.x0, r.y0)):
        if groups and r.x0 <= groups[-1].x1 and r.x1 >= groups[-1].x0:
            groups[-1] = groups[-1].union(r)
        else:
            groups.append(r)
    return groups


def shape_from_mag(layers: dict[str, list[Rect]], unit: MosUnit) -> MosShape:
    """Read the terminals out of the generator's cell."""
    diff_layer = "ndiff" if unit.device.startswith("n") else "pdiff"
    contact_layer = diff_layer + "c"
    drawn = [r for name, rects in layers.items() if name != "checkpaint" for r in rects]
    if not drawn or contact_layer not in layers or "polycont" not in layers:
        raise MagicError(f"the generator's cell for {unit.key} lacks {contact_layer} or polycont")
    bbox = drawn[0]
    for r in drawn[1:]:
        bbox = bbox.union(r)
    diff = layers[diff_layer][0]
    for r in layers[diff_layer][1:] + layers[contact_layer]:
        diff = diff.union(r)
    cuts = _merge_columns(layers[contact_layer])
    metal = _merge_columns(layers.get("metal1", []))
    li = _merge_columns([r for r in layers.get("locali", []) + layers.get("viali", [])
                         if any(r.overlaps(c) for c in cuts)])
    if not (len(cuts) == len(metal) == len(li) == unit.nf + 1):
        raise MagicError(f"the generator's cell for {unit.key} has {len(cuts)} contact columns, "
                         f"{len(metal)} metal columns and {len(li)} li columns; expected "
                         f"{unit.nf + 1} of each")
    top: list[Rect] = []
    bottom: list[Rect] = []
    for pc in layers["polycont"]:
        pad = pc
        for r in layers.get("locali", []):
            if r.overlaps(pc) and r.y0 >= pc.y0 and r.y1 <= pc.y1:
                pad = pad.union(r)
        (top if pad.y0 > diff.y1 else bottom).append(pad)
    if not top:
        raise MagicError(f"the generator's cell for {unit.key} has no gate contact above "
                         f"the channel")
    return MosShape(bbox, diff, tuple(metal), tuple(li), tuple(sorted(top, key=lambda r: r.x0)),
                    tuple(sorted(bottom, key=lambda r: r.x0)))


def probe(units: list, cache_dir: Path) -> dict:
    """Draw each unit once with the kit's generator and read its shape (cached by its key).

    A unit is anything with `key`, `kit_name`, `gencell_params()`, `read_shape(layers)` and
    `shape_from_json(data)`: a MosUnit here, a ResUnit in daelith.primitives.res. The kit's fixed
    devices (daelith.primitives.fixed) are placed and read by probe_fixed.
    """
    cache_dir.mkdir(parents=True, exist_ok=True)
    from daelith.primitives.fixed import FixedUnit, probe_fixed  # here: fixed imports this module
    shapes: dict = probe_fixed([u for u in units if isinstance(u, FixedUnit)], cache_dir)
    units = [u for u in units if not isinstance(u, FixedUnit)]
    missing = []
    for unit in dict.fromkeys(units):
        cached = cache_dir / f"{unit.key}.json"
        if cached.is_file():
            shapes[unit] = unit.shape_from_json(json.loads(cached.read_text()))
        else:
            missing.append(unit)
    if not missing:
        return shapes
    with tempfile.TemporaryDirectory(prefix="daelith-probe-") as tmp:
        work = Path(tmp)
        lines = ["proc daelith_probe {} {", "    drc off", "    snap internal",
                 "    cellname rename (UNNAMED) probe", "    load probe"]
        for i, unit in enumerate(missing):
            flat = " ".join(f"{k} {v}" for k, v in unit.gencell_params().items())
            lines += [f"    box 0 0 0 0",
                      f"    magic::gencell sky130::{unit.kit_name} u{i} {flat}",
                      f"    set def [instance list celldef u{i}]",
                      f"    if {{$def eq \"\"}} {{ error \"generator {unit.kit_name} drew nothing\" }}",
                      f"    puts \"PROBE {unit.key} $def\""]
        lines += ["    writeall force", "}",
                  "if {[catch daelith_probe err]} {", f"    puts \"{ERROR_MARK}: $err\"",
                  "    exit 3", "}", f"puts \"{DONE_MARK}\"", "exit 0"]
        script = work / "probe.tcl"
        script.write_text("\n".join(lines) + "\n")
        out = run_magic(script, work)
        cells = dict(line.split()[1:3] for line in out.splitlines() if line.startswith("PROBE "))
        for unit in missing:
            if unit.key not in cells:
                raise MagicError(f"the probe drew no cell for {unit.key}")
            shape = unit.read_shape(read_mag(work / f"{cells[unit.key]}.mag"))
            (cache_dir / f"{unit.key}.json").write_text(json.dumps(shape.to_json()) + "\n")
            shapes[unit] = shape
    return shapes
