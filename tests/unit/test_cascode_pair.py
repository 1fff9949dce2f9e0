"""CascodePair: its rows' patterns, centred rows and the twins' jumpers."""
from __future__ import annotations

import pytest

from daelith.magic import Tcl
from daelith.primitives import CascodePair
from daelith.primitives.cascode_pair import pair_rows
from daelith.primitives.rows import Place

PAIRS = [
    CascodePair("pair_p", device="pfet_01v8", w_um=3, l_um=0.5, units_a_side=4,
                cascode_w_um=3, cascode_units_a_side=2),
    CascodePair("pair_n", w_um=2, l_um=1, units_a_side=2, cascode_nf=1, cascode_units_a_side=4),
    CascodePair("pair_n_four_rows", w_um=1, l_um=0.5, nf=1, units_a_side=8, rows=4,
                cascode_units_a_side=2, dummies_a_side=2),
]
A, B = Place("A", "S", "XA", "G"), Place("B", "S", "XB", "G")


def swapped(row: list[Place]) -> list[str]:
    return [{"A": "B", "B": "A"}[p.role] for p in row]


@pytest.mark.parametrize("units,rows", [(2, 2), (4, 2), (8, 4), (6, 6), (12, 2)])
def test_each_row_mirrors_onto_the_other_side(units, rows):
    cores = pair_rows(A, B, units, rows)
    assert len(cores) == rows
    for core in cores:
        assert [p.role for p in reversed(core)] == swapped(core)


@pytest.mark.parametrize("units,rows", [(2, 2), (4, 2), (8, 4), (6, 6), (12, 2)])
def test_both_sides_share_the_centroid_of_the_rows(units, rows):
    cores = pair_rows(A, B, units, rows)
    for side in "AB":
        places = [(x, y) for y, core in enumerate(cores) for x, p in enumerate(core)
                  if p.role == side]
        assert len(places) == units
        assert 2 * sum(x for x, _ in places) == units * (len(cores[0]) - 1)
        assert 2 * sum(y for _, y in places) == units * (rows - 1)


def centre2(rects) -> int:
    return min(r.x0 for r in rects) + max(r.x1 for r in rects)


@pytest.mark.parametrize("pair", PAIRS, ids=lambda p: p.cell)
def test_rows_share_one_axis(pair, shapes_of):
    drawn = pair.layout(Tcl(pair.cell), shapes_of(pair))
    rows: dict[int, list] = {}
    for place, box in drawn.units:
        rows.setdefault(box.y0, []).append(box)
    axes = {centre2(boxes) for boxes in rows.values()}
    print(f"{pair.cell}: {len(rows)} rows, twice their centres {sorted(axes)} nm")
    assert len(rows) == pair.rows + pair.cascode_rows
    assert max(axes) - min(axes) <= 5


@pytest.mark.parametrize("pair", PAIRS, ids=lambda p: p.cell)
def test_ring_is_symmetric_about_the_rows(pair, shapes_of):
    drawn = pair.layout(Tcl(pair.cell), shapes_of(pair))
    axis2 = centre2([box for _, box in drawn.units])
    ring = drawn.ring.outside
    assert abs(ring.x0 + ring.x1 - axis2) <= 10


@pytest.mark.parametrize("pair", PAIRS, ids=lambda p: p.cell)
@pytest.mark.parametrize("a,b", [("XA", "XB"), ("DA", "DB")])
def test_twins_jumpers_face_each_other(pair, a, b, shapes_of):
    tcl = Tcl(pair.cell)
    drawn = pair.layout(tcl, shapes_of(pair))
    axis2 = centre2([box for _, box in drawn.units])
    reach_a = max(r.x1 for r in drawn.straps[a]), min(r.x0 for r in drawn.straps[a])
    reach_b = max(r.x1 for r in drawn.straps[b]), min(r.x0 for r in drawn.straps[b])
    # one twin's straps reach out right to its jumper, the other's as far out left
    assert abs((reach_a[0] - axis2 / 2) - (axis2 / 2 - reach_b[1])) <= 10
    assert abs((reach_b[0] - axis2 / 2) - (axis2 / 2 - reach_a[1])) <= 10


@pytest.mark.parametrize("pair", PAIRS, ids=lambda p: p.cell)
def test_a_tap_strip_between_every_two_rows(pair, shapes_of):
    tcl = Tcl(pair.cell)
    pair.layout(tcl, shapes_of(pair))
    tap = "psubdiff" if pair.device.startswith("n") else "nsubdiff"
    strips = [line for line in tcl.script("x.gds").splitlines() if line.endswith(f"paint {tap}")]
    # four sides of the ring, and one strip between every two rows
    assert len(strips) == 4 + pair.rows + pair.cascode_rows - 1


def test_a_strip_outside_the_ring_is_refused():
    from daelith.magic import Rect
    from daelith.primitives.guard_ring import GuardRing
    from daelith.primitives.mos import ParameterError
    ring = GuardRing("ptap", Rect(0, 0, 10000, 8000))
    with pytest.raises(ParameterError, match="outside the ring"):
        ring.strip(Tcl("t"), 8000)
    ring.strip(Tcl("t"), 4000)
