"""Build cells from a cases file: Magic Tcl, .mag, GDS and the schematic of each.

    python -m daelith.build tests/cases/primitives.toml --out build [--cell NAME ...]

writes build/tcl/NAME.tcl, build/mag/NAME/, build/gds/NAME.gds and build/netlist/NAME.spice.
Parameters are checked before anything is written; a cell whose parameters are refused, or whose
Magic run fails, leaves none of its files behind. A cell with `schematic = "X.sch"` takes its
schematic from that xschem drawing, netlisted as a cell, instead of the primitive's own.
"""
from __future__ import annotations

import argparse
import dataclasses
import sys
import tomllib
from pathlib import Path

from daelith import tech
from daelith.magic import MagicError, Tcl, cell_outputs, render_into
from daelith.netlist import NetlistError, read_subckt
from daelith.primitives import KINDS
from daelith.primitives.kitcell import Kit
from daelith.primitives.mos import ParameterError, probe
from daelith.xschem import XschemError, netlist


def load_cases(path: Path) -> list:
    """The primitives a cases file lists, each checked; a bad entry raises ParameterError."""
    if not path.is_file():
        raise ParameterError(f"cases file {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise ParameterError(f"cases file {path} is not TOML: {exc}") from exc
    kit = data.get("kit", tech.KIT)
    cells = data.get("cell")
    if not isinstance(cells, list) or not cells:
        raise ParameterError(f"cases file {path} lists no [[cell]]")
    out = []
    names = set()
    SCHEMATICS.clear()
    for entry in cells:
        entry = dict(entry)
        kind = entry.pop("kind", None)
        if kind not in KINDS:
            raise ParameterError(f"kind = {kind!r} of cell {entry.get('name')!r} is unknown "
                                 f"(known: {', '.join(sorted(KINDS))})")
        cls = KINDS[kind]
        fields = {f.name for f in dataclasses.fields(cls)}
        name = entry.pop("name", None)
        drawn = entry.pop("schematic", None)
        entry.setdefault("kit", kit)
        unknown = sorted(set(entry) - fields)
        if unknown:
            raise ParameterError(f"cell {name!r}: {kind} has no parameter {unknown[0]!r}")
        if not name or name in names:
            raise ParameterError(f"cell name {name!r} is missing or repeated")
        names.add(name)
        prim = cls(cell=name, **entry)
        if drawn is not None:
            sch = path.parent / str(drawn)
            if not sch.is_file() or sch.stem != name:
                raise ParameterError(f"cell {name!r}: schematic = {drawn!r} must be an xschem "
                                     f"file {name}.sch, relative to {path.parent}")
            SCHEMATICS[name] = sch
        out.append(prim)
    return out


# cells whose schematic is an xschem drawing, by name
SCHEMATICS: dict[str, Path] = {}


def schematic_of(prim, work: Path) -> Path:
    """The cell's netlist in `work`: its xschem drawing netlisted, or the primitive's own."""
    sch = SCHEMATICS.get(prim.cell)
    if sch is None:
        spice = work / f"{prim.cell}.spice"
        spice.write_text(prim.spice())
        return spice
    spice = netlist(sch, work / "xschem", cell=True)
    ports = read_subckt(spice, prim.cell).ports
    if ports != prim.ports:
        raise NetlistError(f"{sch}: pins {ports}, the layout has {prim.ports}")
    return spice


def build_cell(prim, out: Path) -> dict[str, Path]:
    """Write the Tcl, run Magic, and move the cell's files into place only when all succeeded."""
    name = prim.cell
    final = cell_outputs(out, name, spice=True)
    probe(prim.units(), out / "probe")   # every MOS unit in one Magic run, then from the cache
    shapes = Kit(out / "probe")
    tcl = Tcl(name)
    prim.layout(tcl, shapes)
    if tcl.ports != prim.ports:
        raise MagicError(f"{name}: the layout labels {tcl.ports}, the schematic has {prim.ports}")
    render_into(tcl, out, final, lambda work: schematic_of(prim, work))
    return final


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cases", type=Path)
    parser.add_argument("--out", type=Path, default=Path("build"))
    parser.add_argument("--cell", action="append", default=[], help="build only these cells")
    args = parser.parse_args(argv)
    try:
        prims = load_cases(args.cases)
        wanted = set(args.cell)
        unknown = wanted - {p.cell for p in prims}
        if unknown:
            raise ParameterError(f"no cell {sorted(unknown)[0]!r} in {args.cases}")
        for prim in prims:
            if wanted and prim.cell not in wanted:
                continue
            build_cell(prim, args.out)
            print(f"built {prim.cell}")
    except (ParameterError, MagicError, NetlistError, XschemError) as exc:
        print(f"daelith.build: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
