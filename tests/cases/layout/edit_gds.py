"""One deliberate edit of a built GDS, for the layout check's cases (KLayout Python).

    python tests/cases/layout/edit_gds.py IN.gds OUT.gds EDIT [EDIT ...]

Edits, on the top cell, coordinates in um, moves in nm:
    move:X,Y:DX,DY        move the one instance whose box holds (X, Y) by (DX, DY) nm
    delete:X,Y            delete the one instance whose box holds (X, Y)
    cut:L/D:X0,Y0,X1,Y1   cut a box out of the top cell's own shapes on layer L/D
    add:L/D:X0,Y0,X1,Y1   add a box on layer L/D
    flatten               flatten the top cell, so that later cuts reach the shapes of the
                          kit's own cells (a PNP unit's tap rings, for one)

An edit that finds no instance, or more than one, or nothing to cut, is an error: a case must
never pass because its edit missed.
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db


class EditError(ValueError):
    """An edit that can't be made as written."""


def _numbers(text: str, count: int) -> list[float]:
    values = [float(v) for v in text.split(",")]
    if len(values) != count:
        raise EditError(f"{text!r}: expected {count} numbers")
    return values


def _instance(cell: db.Cell, x_um: float, y_um: float) -> db.Instance:
    point = db.DPoint(x_um, y_um)
    hits = [i for i in cell.each_inst() if i.dbbox().contains(point)]
    if len(hits) != 1:
        raise EditError(f"{len(hits)} instances hold ({x_um}, {y_um}) um; an edit needs one")
    return hits[0]


def apply(layout: db.Layout, cell: db.Cell, edit: str) -> None:
    """Make one edit on the top cell."""
    kind, _, rest = edit.partition(":")
    dbu = layout.dbu
    if kind == "flatten":
        if rest:
            raise EditError(f"{edit!r}: flatten takes nothing after it")
        cell.flatten(True)
        return
    if kind in ("move", "delete"):
        where, _, by = rest.partition(":")
        inst = _instance(cell, *_numbers(where, 2))
        if kind == "delete":
            inst.delete()
            return
        dx_nm, dy_nm = _numbers(by, 2)
        inst.transform(db.Trans(round(dx_nm / 1000 / dbu), round(dy_nm / 1000 / dbu)))
        return
    if kind in ("cut", "add"):
        layer_text, _, box_text = rest.partition(":")
        layer, datatype = (int(v) for v in layer_text.split("/"))
        x0, y0, x1, y1 = _numbers(box_text, 4)
        box = db.DBox(x0, y0, x1, y1).to_itype(dbu)
        index = layout.layer(layer, datatype)
        shapes = cell.shapes(index)
        if kind == "add":
            shapes.insert(box)
            return
        before = db.Region(shapes)
        if (before & db.Region(box)).is_empty():
            raise EditError(f"cut {edit!r}: nothing of {layer}/{datatype} under the box")
        after = before - db.Region(box)
        shapes.clear(db.Shapes.SPolygons | db.Shapes.SBoxes | db.Shapes.SPaths)
        shapes.insert(after)
        return
    raise EditError(f"unknown edit {edit!r} (move, delete, cut, add, flatten)")


def edit(src: Path, dst: Path, edits: list[str]) -> Path:
    """Read a GDS, make the edits on its top cell, write the result."""
    layout = db.Layout()
    layout.read(str(src))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise EditError(f"{src} has {len(tops)} top cells")
    for e in edits:
        apply(layout, tops[0], e)
    dst.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(dst))
    return dst


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    edit(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3:])
