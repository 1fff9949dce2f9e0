"""The kit's fixed devices, placed by its generator, and what the primitives read of their cells.

A fixed device (sky130_fd_pr__pnp_05v5_W3p40L3p40) has no drawing parameters: its generator,
`magic::gencell sky130::DEVICE NAME nx 1 ny 1`, places the kit's own cell from its mag library.
`probe_fixed` places each device once, flattens it into a cell of its own, and reads the .mag
that Magic wrote, with the kit's array pitch (the generator's xstep and ystep). The kit's cell is
made read-only first: Magic's `writeall force` writes every cell back where it came from, and the
kit's cell came from $PDK_ROOT.
"""
from __future__ import annotations

import json
import tempfile
from dataclasses import dataclass
from pathlib import Path

from daelith import tech
from daelith.magic import DONE_MARK, ERROR_MARK, MagicError, Rect, run_magic
from daelith.primitives.mos import ParameterError, read_mag


@dataclass(frozen=True)
class FixedUnit:
    """One of the kit's fixed devices, by its model name (sky130_fd_pr__pnp_05v5_W3p40L3p40)."""

    kit_name: str

    def __post_init__(self) -> None:
        known = {str(d["kit_name"]) for d in tech.PNP_DEVICES.values()}
        if self.kit_name not in known:
            raise ParameterError(f"device = {self.kit_name!r} is not a fixed device this library "
                                 f"places (known: {', '.join(sorted(known))})")

    @property
    def key(self) -> str:
        return self.kit_name


@dataclass(frozen=True)
class FixedShape:
    """The kit's cell of a fixed device as placed at the origin: its layers in nm, its name,
    and the pitch at which the kit arrays it."""

    cell: str
    pitch_x_nm: int
    pitch_y_nm: int
    layers: dict[str, tuple[Rect, ...]]

    @property
    def bbox(self) -> Rect:
        drawn = [r for name, rects in self.layers.items() if name != "checkpaint" for r in rects]
        if not drawn:
            raise MagicError(f"the kit's cell {self.cell} has no shapes")
        box = drawn[0]
        for r in drawn[1:]:
            box = box.union(r)
        return box

    def to_json(self) -> dict:
        return {"cell": self.cell, "pitch_x_nm": self.pitch_x_nm, "pitch_y_nm": self.pitch_y_nm,
                "layers": {k: [[r.x0, r.y0, r.x1, r.y1] for r in v]
                           for k, v in sorted(self.layers.items())}}

    @staticmethod
    def from_json(data: dict) -> "FixedShape":
        return FixedShape(data["cell"], data["pitch_x_nm"], data["pitch_y_nm"],
                          {k: tuple(Rect(*r) for r in v) for k, v in data["layers"].items()})


def _um_to_nm(text: str, what: str) -> int:
    try:
        return tech.nm(float(text))
    except ValueError as exc:
        raise MagicError(f"the generator's {what} {text!r} is not a length on the grid") from exc


def probe_fixed(units: list[FixedUnit], cache_dir: Path) -> dict[FixedUnit, FixedShape]:
    """Place each fixed device once with the kit's generator and read its cell (cached by key)."""
    cache_dir.mkdir(parents=True, exist_ok=True)
    shapes: dict[FixedUnit, FixedShape] = {}
    missing = []
    for unit in dict.fromkeys(units):
        cached = cache_dir / f"{unit.key}.json"
        if cached.is_file():
            shapes[unit] = FixedShape.from_json(json.loads(cached.read_text()))
        else:
            missing.append(unit)
    if not missing:
        return shapes
    with tempfile.TemporaryDirectory(prefix="daelith-probe-") as tmp:
        work = Path(tmp)
        lines = ["proc daelith_probe {} {", "    drc off", "    snap internal"]
        for i, unit in enumerate(missing):
            lines += [f"    cellname rename (UNNAMED) probe{i}" if i == 0 else
                      f"    cellname create probe{i}",
                      f"    load probe{i}",
                      f"    box 0 0 0 0",
                      f"    magic::gencell sky130::{unit.kit_name} u{i} nx 1 ny 1",
                      f"    set def [instance list celldef u{i}]",
                      f"    if {{$def eq \"\"}} {{ error \"generator {unit.kit_name} drew nothing\" }}",
                      f"    cellname writeable $def false",
                      f"    set d [sky130::{unit.kit_name}_defaults]",
                      f"    puts \"PROBE {unit.key} $def [dict get $d xstep] [dict get $d ystep]\"",
                      f"    flatten flat{i}",
                      f"    writeall force flat{i}"]
        lines += ["}", "if {[catch daelith_probe err]} {", f"    puts \"{ERROR_MARK}: $err\"",
                  "    exit 3", "}", f"puts \"{DONE_MARK}\"", "exit 0"]
        script = work / "probe.tcl"
        script.write_text("\n".join(lines) + "\n")
        out = run_magic(script, work)
        found = {words[1]: words[2:] for words in
                 (line.split() for line in out.splitlines() if line.startswith("PROBE "))}
        for i, unit in enumerate(missing):
            if unit.key not in found or len(found[unit.key]) != 3:
                raise MagicError(f"the probe placed no cell for {unit.key}")
            cell, xstep, ystep = found[unit.key]
            flat = work / f"flat{i}.mag"
            if not flat.is_file():
                raise MagicError(f"the probe wrote no flattened cell for {unit.key}")
            layers = {k: tuple(v) for k, v in read_mag(flat).items()}
            shape = FixedShape(cell, _um_to_nm(xstep, "xstep"), _um_to_nm(ystep, "ystep"), layers)
            shape.bbox  # a cell with no shapes fails here
            (cache_dir / f"{unit.key}.json").write_text(json.dumps(shape.to_json()) + "\n")
            shapes[unit] = shape
    return shapes
