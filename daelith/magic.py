"""Magic Tcl for sky130A: cells, the kit's device generators, paint, labels, ports, GDS.

A `Tcl` collects the commands of one top cell. Every command runs inside one Tcl procedure whose
error ends Magic with exit status 3, so a missing generator, a device drawn at another place than
asked, or any Magic error fails the build instead of leaving an empty cell. `run_magic` runs a
script and raises `MagicError` unless Magic printed the script's last line and exited 0.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

from daelith import tech

UNIT_NM = 5
"""One Magic internal unit in sky130A (magscale 1 2 on a 0.01 um lambda)."""

DONE_MARK = "DAELITH-MAGIC-DONE"
ERROR_MARK = "DAELITH-MAGIC-ERROR"


class MagicError(RuntimeError):
    """Magic failed, or a script did not run to its end."""


@dataclass(frozen=True)
class Rect:
    """An axis-parallel rectangle in nm: (x0, y0) lower left, (x1, y1) upper right."""

    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self) -> None:
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"rectangle {self} has its corners swapped")

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0

    @property
    def cx2(self) -> int:
        """Twice the centre's x (an integer, for exact centroid sums)."""
        return self.x0 + self.x1

    def moved(self, dx: int, dy: int) -> "Rect":
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, d: int) -> "Rect":
        return Rect(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)

    def union(self, other: "Rect") -> "Rect":
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def overlaps(self, other: "Rect") -> bool:
        return (self.x0 <= other.x1 and other.x0 <= self.x1
                and self.y0 <= other.y1 and other.y0 <= self.y1)


def um(value_nm: int) -> str:
    """Magic's spelling of a length in nm: '1.005um'."""
    if not tech.on_grid(value_nm):
        raise ValueError(f"{value_nm} nm is off the {tech.GRID_NM} nm grid")
    sign = "-" if value_nm < 0 else ""
    whole, frac = divmod(abs(value_nm), 1000)
    return f"{sign}{whole}.{frac:03d}um"


def _box(rect: Rect) -> str:
    return f"box {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}"


LAYERS = frozenset({
    "nwell", "psubdiff", "nsubdiff", "psubdiffcont", "nsubdiffcont", "locali", "viali",
    "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "isosub"})
"""The sky130A Magic layers the primitives paint."""

_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class Tcl:
    """The Magic Tcl that draws one top cell and writes its .mag and GDS."""

    def __init__(self, cell: str) -> None:
        if not _NAME.match(cell):
            raise ValueError(f"cell name {cell!r} is not a plain identifier")
        self.cell = cell
        self._body: list[str] = []
        self._ports: list[str] = []

    def comment(self, text: str) -> None:
        self._body.append(f"# {text}")

    def paint(self, layer: str, rect: Rect) -> None:
        """Paint one Magic layer over a rectangle."""
        if layer not in LAYERS:
            raise ValueError(f"layer {layer!r} is not one the primitives paint")
        if rect.width <= 0 or rect.height <= 0:
            raise ValueError(f"{layer} rectangle {rect} has no area")
        self._body.append(f"{_box(rect)}; paint {layer}")

    def gencell(self, instance: str, kit_device: str, params: dict[str, object],
                bbox: Rect) -> None:
        """Place the kit's generated device so that its bounding box lands on `bbox`.

        The generator places the instance with its lower left corner on the box; the drawn
        bounding box is compared with the expected one, and a difference is an error.
        """
        if not _NAME.match(instance):
            raise ValueError(f"instance name {instance!r} is not a plain identifier")
        flat = " ".join(f"{k} {v}" for k, v in params.items())
        self._body.append(
            f"daelith_gencell {instance} sky130::{kit_device} {{{flat}}} "
            f"{bbox.x0 // UNIT_NM} {bbox.y0 // UNIT_NM} {bbox.x1 // UNIT_NM} {bbox.y1 // UNIT_NM}")

    def fixed_device(self, instance: str, kit_device: str, bbox: Rect) -> None:
        """Place one of the kit's fixed devices (nx 1 ny 1) so that its box lands on `bbox`.

        The generator places the kit's own cell from $PDK_ROOT; it is made read-only here, since
        `writeall force` would otherwise write it back into the kit.
        """
        self.gencell(instance, kit_device, {"nx": 1, "ny": 1}, bbox)
        self._body.append(f"cellname writeable [instance list celldef {instance}] false")

    def port(self, name: str, layer: str, rect: Rect) -> None:
        """A label on metal in the top cell, made a port; ports are numbered in call order."""
        if not _NAME.match(name):
            raise ValueError(f"port name {name!r} is not a plain identifier")
        if name in self._ports:
            raise ValueError(f"port {name} is labelled twice")
        self._ports.append(name)
        self._body.append(f"{_box(rect)}; label {name} FreeSans 0.1um 0 0 0 c {layer}; "
                          f"port make {len(self._ports)}")

    def label(self, name: str, layer: str, rect: Rect) -> None:
        """A label on metal in the top cell that names an inner net (no port), so that the
        extracted netlist keeps the name."""
        if not _NAME.match(name):
            raise ValueError(f"label name {name!r} is not a plain identifier")
        if name in self._ports:
            raise ValueError(f"label {name} is a port's name")
        self._body.append(f"{_box(rect)}; label {name} FreeSans 0.1um 0 0 0 c {layer}")

    @property
    def ports(self) -> list[str]:
        return list(self._ports)

    def script(self, gds_path: str) -> str:
        """The whole script: draw, save the .mag files beside it, write the GDS, print the mark."""
        head = [
            f"# Generated by daelith.magic for cell {self.cell}; do not edit.",
            "proc daelith_gencell {inst gen params x0 y0 x1 y1} {",
            "    box $x0 $y0 $x0 $y0",
            "    magic::gencell $gen $inst {*}$params",
            "    if {[instance list exists $inst] eq \"\"} {",
            "        error \"generator $gen drew no instance $inst\"",
            "    }",
            "    select cell $inst",
            "    set got [box values]",
            "    if {$got ne [list $x0 $y0 $x1 $y1]} {",
            "        error \"instance $inst of $gen has box $got, expected $x0 $y0 $x1 $y1\"",
            "    }",
            "    select clear",
            "}",
            "proc daelith_main {} {",
            "    drc off",
            "    snap internal",
            "    gds datestamp 0",
            f"    cellname rename (UNNAMED) {self.cell}",
            f"    load {self.cell}",
        ]
        body = [f"    {line}" for line in self._body]
        tail = [
            f"    select top cell",
            f"    writeall force",
            f"    gds write {gds_path}",
            "}",
            "if {[catch daelith_main err]} {",
            f"    puts \"{ERROR_MARK}: $err\"",
            "    exit 3",
            "}",
            f"puts \"{DONE_MARK}\"",
            "exit 0",
        ]
        return "\n".join(head + body + tail) + "\n"


class Moved:
    """A view of a Tcl that draws everything `dx`, `dy` nm away, for one part of a block.

    Instance names take `prefix`, so that parts drawn by the same code can share a cell. Ports
    are not passed on: a block labels its own pins in its top cell. Where the part asked for each
    port is kept in `asked` (name to layer and moved rectangle), so that the block can find the
    part's nets.
    """

    def __init__(self, tcl: Tcl, dx_nm: int, dy_nm: int, prefix: str) -> None:
        if not (tech.on_grid(dx_nm) and tech.on_grid(dy_nm)):
            raise ValueError(f"offset ({dx_nm}, {dy_nm}) nm is off the {tech.GRID_NM} nm grid")
        self.tcl = tcl
        self.prefix = prefix
        self.dx_nm = dx_nm
        self.dy_nm = dy_nm
        self.asked: dict[str, tuple[str, Rect]] = {}

    def comment(self, text: str) -> None:
        self.tcl.comment(text)

    def paint(self, layer: str, rect: Rect) -> None:
        self.tcl.paint(layer, rect.moved(self.dx_nm, self.dy_nm))

    def gencell(self, instance: str, kit_device: str, params: dict[str, object],
                bbox: Rect) -> None:
        self.tcl.gencell(self.prefix + instance, kit_device, params,
                         bbox.moved(self.dx_nm, self.dy_nm))

    def port(self, name: str, layer: str, rect: Rect) -> None:
        self.asked[name] = (layer, rect.moved(self.dx_nm, self.dy_nm))

    def label(self, name: str, layer: str, rect: Rect) -> None:
        self.tcl.label(name, layer, rect.moved(self.dx_nm, self.dy_nm))


_GDS_DATED = {0x01, 0x05}   # BGNLIB and BGNSTR carry creation and modification dates


def zero_gds_dates(path: Path) -> None:
    """Give every library and structure date in a GDS file the value 1970-01-01 00:00:00.

    Magic writes the creation date as asked (gds datestamp 0) but the modification date from the
    clock, so two builds of one cell differ in those bytes and nothing else.
    """
    data = bytearray(path.read_bytes())
    i = 0
    while i + 4 <= len(data):
        length = int.from_bytes(data[i:i + 2], "big")
        if length < 4:
            raise MagicError(f"{path}: a GDS record of length {length} at byte {i}")
        if data[i + 2] in _GDS_DATED and length == 28:
            stamp = (70, 1, 1, 0, 0, 0)
            data[i + 4:i + 28] = b"".join(v.to_bytes(2, "big") for v in stamp * 2)
        if data[i + 2] == 0x04:   # ENDLIB
            break
        i += length
    else:
        raise MagicError(f"{path}: no ENDLIB record; the GDS is cut short")
    path.write_bytes(bytes(data))


_MAGIC_COMPLAINT = re.compile(
    r"^(Unrecognized layer|Unknown (option|command|layer)|Usage:|Error|Bad |Cannot |Couldn't |"
    r"No such|Invalid |.* not found|.*is not a valid)")
"""Lines that Magic prints when a command fails without a Tcl error."""


def render(tcl: Tcl, work: Path) -> tuple[Path, Path]:
    """Write `tcl`'s script into `work`, run Magic there (its .mag files into work/mag), and
    return the script and the GDS, whose dates are zeroed; no GDS, or an empty one, fails."""
    (work / "mag").mkdir(parents=True, exist_ok=True)
    script = work / f"{tcl.cell}.tcl"
    script.write_text(tcl.script(f"../{tcl.cell}.gds"))
    run_magic(script, work / "mag")
    gds = work / f"{tcl.cell}.gds"
    if not gds.is_file() or gds.stat().st_size == 0:
        raise MagicError(f"{tcl.cell}: Magic wrote no GDS")
    zero_gds_dates(gds)
    return script, gds


def cell_outputs(out: Path, cell: str, spice: bool = False) -> dict[str, Path]:
    """The places of a cell's Tcl, GDS and Magic cells (and its schematic) under out, emptied
    of what an earlier build left there."""
    final = {"tcl": out / "tcl" / f"{cell}.tcl", "gds": out / "gds" / f"{cell}.gds",
             "mag": out / "mag" / cell}
    if spice:
        final["spice"] = out / "netlist" / f"{cell}.spice"
    for path in final.values():
        if path.is_dir():
            shutil.rmtree(path)
        elif path.exists():
            path.unlink()
    return final


def render_into(tcl: Tcl, out: Path, final: dict[str, Path],
                schematic: Callable[[Path], Path] | None = None) -> None:
    """Render tcl in a scratch folder under out, and move its files to final only when every
    step succeeded; schematic, if given, writes the cell's schematic into the same folder."""
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=f".{tcl.cell}-", dir=out) as tmp:
        work = Path(tmp)
        script, gds = render(tcl, work)
        made = {"tcl": script, "gds": gds, "mag": work / "mag"}
        if schematic is not None:
            made["spice"] = schematic(work)
        for key, src in made.items():
            final[key].parent.mkdir(parents=True, exist_ok=True)
            shutil.move(str(src), final[key])


def magicrc() -> Path:
    """The kit's Magic start-up file under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set: the sky130A kit cannot be found")
    path = Path(root) / tech.KIT / "libs.tech" / "magic" / f"{tech.KIT}.magicrc"
    if not path.is_file():
        raise MagicError(f"the kit's Magic start-up file {path} is missing")
    return path


def run_magic(script: Path, workdir: Path, timeout_s: int = 600) -> str:
    """Run one Magic script in `workdir` without graphics; return what it printed."""
    exe = shutil.which("magic")
    if exe is None:
        raise MagicError("magic is not on PATH")
    cmd = [exe, "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script.resolve())]
    try:
        done = subprocess.run(cmd, cwd=workdir, capture_output=True, text=True,
                              timeout=timeout_s, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as exc:
        raise MagicError(f"magic ran past {timeout_s} s on {script}") from exc
    out = done.stdout + done.stderr
    errors = [line for line in out.splitlines()
              if line.startswith(ERROR_MARK) or _MAGIC_COMPLAINT.match(line)]
    if errors:
        raise MagicError(f"magic failed on {script}: {errors[0]}")
    if done.returncode != 0 or DONE_MARK not in out:
        tail = "\n".join(out.splitlines()[-15:])
        raise MagicError(f"magic exited {done.returncode} on {script} without finishing:\n{tail}")
    return out
