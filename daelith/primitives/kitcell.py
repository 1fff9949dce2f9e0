"""Cells drawn by the kit's generators, drawn once to learn their shapes.

The layout code never computes a generator's geometry: `draw_once` asks Magic to draw the cell
with the given parameters and returns the rectangles of each layer of the cell Magic wrote,
cached as JSON by the generator's name and parameters.
"""
from __future__ import annotations

import hashlib
import json
import tempfile
from pathlib import Path

from daelith.magic import DONE_MARK, ERROR_MARK, MagicError, Rect, run_magic
from daelith.primitives.mos import read_mag

Layers = dict[str, list[Rect]]


def _key(kit_device: str, params: dict[str, object]) -> str:
    flat = " ".join(f"{k} {v}" for k, v in params.items())
    return f"{kit_device}_{hashlib.sha256(flat.encode()).hexdigest()[:16]}"


def draw_once(kit_device: str, params: dict[str, object], cache_dir: Path) -> Layers:
    """The layers of the kit generator's cell for these parameters, in nm (checkpaint left out)."""
    cache_dir.mkdir(parents=True, exist_ok=True)
    cached = cache_dir / f"{_key(kit_device, params)}.json"
    if cached.is_file():
        data = json.loads(cached.read_text())
        return {layer: [Rect(*r) for r in rects] for layer, rects in data.items()}
    flat = " ".join(f"{k} {v}" for k, v in params.items())
    with tempfile.TemporaryDirectory(prefix="daelith-kitcell-") as tmp:
        work = Path(tmp)
        script = work / "draw.tcl"
        script.write_text("\n".join([
            "proc daelith_draw {} {",
            "    drc off", "    snap internal",
            "    cellname rename (UNNAMED) probe", "    load probe", "    box 0 0 0 0",
            f"    magic::gencell sky130::{kit_device} u0 {flat}",
            "    set def [instance list celldef u0]",
            f"    if {{$def eq \"\"}} {{ error \"generator {kit_device} drew nothing\" }}",
            "    puts \"DRAWN $def\"", "    writeall force", "}",
            "if {[catch daelith_draw err]} {", f"    puts \"{ERROR_MARK}: $err\"", "    exit 3", "}",
            f"puts \"{DONE_MARK}\"", "exit 0"]) + "\n")
        out = run_magic(script, work)
        names = [line.split()[1] for line in out.splitlines() if line.startswith("DRAWN ")]
        if not names or not (work / f"{names[0]}.mag").is_file():
            raise MagicError(f"the generator {kit_device} wrote no cell")
        layers = read_mag(work / f"{names[0]}.mag")
    layers.pop("checkpaint", None)
    if not layers:
        raise MagicError(f"the generator {kit_device} drew an empty cell")
    cached.write_text(json.dumps({k: [[r.x0, r.y0, r.x1, r.y1] for r in v]
                                  for k, v in layers.items()}) + "\n")
    return layers


def bbox(layers: Layers) -> Rect:
    """The bounding box of all drawn layers."""
    rects = [r for rs in layers.values() for r in rs]
    box = rects[0]
    for r in rects[1:]:
        box = box.union(r)
    return box


def merged(rects: list[Rect]) -> Rect:
    """The bounding box of some rectangles (one shape drawn as several)."""
    if not rects:
        raise MagicError("no rectangles to merge")
    box = rects[0]
    for r in rects[1:]:
        box = box.union(r)
    return box


class Kit:
    """The kit's generators as a primitive's layout sees them: `kit[unit]` is a MOS unit's
    shape, `kit.cell(device, params)` any generator cell's layers; both drawn once and cached."""

    def __init__(self, cache_dir: Path) -> None:
        self.cache_dir = cache_dir

    def __getitem__(self, unit):
        from daelith.primitives.mos import probe
        return probe([unit], self.cache_dir)[unit]

    def cell(self, kit_device: str, params: dict[str, object]) -> Layers:
        return draw_once(kit_device, params, self.cache_dir)
