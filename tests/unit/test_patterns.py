"""Placement: ABBA shares a centroid, ABAB does not, dummies sit at both ends of every row."""
from __future__ import annotations

from fractions import Fraction

import pytest

from daelith.magic import Tcl
from daelith.primitives import CascodeMirror, DiffPair
from daelith.primitives.cascode_mirror import sequence as mirror_sequence
from daelith.primitives.diff_pair import sequence as pair_sequence


def centroid(positions: list[int]) -> Fraction:
    return Fraction(sum(positions), len(positions))


@pytest.mark.parametrize("units", [2, 4, 6])
def test_abba_gives_equal_centroids_by_index(units):
    order = pair_sequence("ABBA", units)
    a = [i for i, k in enumerate(order) if k == "A"]
    b = [i for i, k in enumerate(order) if k == "B"]
    assert len(a) == len(b) == units
    assert centroid(a) == centroid(b)


def test_abab_centroids_differ_by_one_place():
    order = pair_sequence("ABAB", 2)
    a = [i for i, k in enumerate(order) if k == "A"]
    b = [i for i, k in enumerate(order) if k == "B"]
    assert centroid(b) - centroid(a) == 1


@pytest.mark.parametrize("pair", [
    DiffPair("abba_n", units_a_side=2),
    DiffPair("abba_p", device="pfet_01v8", w_um=4, l_um=1, units_a_side=4, dummies_a_side=2),
    DiffPair("abba_short", w_um=1, l_um=0.15, nf=4, units_a_side=2),
], ids=lambda p: p.cell)
def test_abba_drawn_centroids_equal_to_the_nm(pair, shapes_of):
    drawn = pair.layout(Tcl(pair.cell), shapes_of(pair))
    xa = [box.cx2 for place, box in drawn.units if place.role == "A"]
    xb = [box.cx2 for place, box in drawn.units if place.role == "B"]
    assert centroid(xa) == centroid(xb)


def test_abab_drawn_centroids_differ(shapes_of):
    pair = DiffPair("abab", pattern="ABAB", units_a_side=2)
    drawn = pair.layout(Tcl(pair.cell), shapes_of(pair))
    xa = [box.cx2 for place, box in drawn.units if place.role == "A"]
    xb = [box.cx2 for place, box in drawn.units if place.role == "B"]
    assert centroid(xa) < centroid(xb)


@pytest.mark.parametrize("dummies", [1, 2])
def test_pair_has_dummies_at_both_ends(dummies, shapes_of):
    pair = DiffPair("ends", dummies_a_side=dummies)
    drawn = pair.layout(Tcl(pair.cell), shapes_of(pair))
    by_x = [place.role for place, box in sorted(drawn.units, key=lambda u: u[1].x0)]
    assert by_x[:dummies] == ["dummy"] * dummies
    assert by_x[-dummies:] == ["dummy"] * dummies
    assert "dummy" not in by_x[dummies:-dummies]
    for place, _ in drawn.units:
        if place.role == "dummy":
            assert (place.source, place.drain, place.gate) == ("B", "B", "B")


@pytest.mark.parametrize("ratio,refs", [(1, 2), (4, 1), (3, 2), (2, 1)])
def test_mirror_order_is_a_palindrome_with_the_reference_in_the_middle(ratio, refs):
    order = mirror_sequence(refs, refs * ratio)
    assert order == order[::-1]
    assert order.count("ref") == refs and order.count("out") == refs * ratio
    ref = [i for i, k in enumerate(order) if k == "ref"]
    out = [i for i, k in enumerate(order) if k == "out"]
    assert centroid(ref) == centroid(out)


@pytest.mark.parametrize("mirror", [CascodeMirror("m11", ratio=1),
                                    CascodeMirror("m14", ratio=4, w_um=1, l_um=0.5)],
                         ids=lambda m: m.cell)
def test_mirror_rows_have_dummies_and_shared_centroids(mirror, shapes_of):
    drawn = mirror.layout(Tcl(mirror.cell), shapes_of(mirror))
    rows: dict[int, list] = {}
    for place, box in drawn.units:
        rows.setdefault(box.y0, []).append((box.x0, place, box))
    assert len(rows) == 2
    for units in rows.values():
        units.sort(key=lambda u: u[0])
        roles = [place.role for _, place, _ in units]
        assert roles[0] == roles[-1] == "dummy"
        ref = [box.cx2 for _, place, box in units if place.role == "ref"]
        out = [box.cx2 for _, place, box in units if place.role == "out"]
        assert centroid(ref) == centroid(out)
