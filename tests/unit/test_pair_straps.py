"""DiffPair's straps and drops, side against side."""
from __future__ import annotations

import pytest

from daelith.magic import Rect, Tcl
from daelith.primitives import DiffPair

PAIRS = [
    DiffPair("pair_n", w_um=2, l_um=0.5, nf=2, units_a_side=2),
    DiffPair("pair_p", device="pfet_01v8", w_um=4, l_um=1, units_a_side=4, dummies_a_side=2),
    DiffPair("pair_abab", w_um=1, l_um=0.15, nf=4, units_a_side=3, pattern="ABAB"),
    DiffPair("pair_nf1", device="pfet_01v8", w_um=1, l_um=0.3, nf=1, units_a_side=2),
]
SIDES = [("DA", "DB"), ("GA", "GB")]


def crosses(wire: Rect, strap: Rect) -> bool:
    return wire.x0 < strap.x1 and strap.x0 < wire.x1 and wire.y0 < strap.y1 and strap.y0 < wire.y1


def neighbours(drawn, net: str, twin: str) -> set[tuple[str, int]]:
    """The nets of the straps just below and just above the net's strap, with their gaps in nm
    (the other side's net named "twin")."""
    (mine,) = drawn.straps[net]
    others = [(other, r) for other, rects in drawn.straps.items() for r in rects if r != mine]
    below = max((r.y1, other) for other, r in others if r.y1 <= mine.y0)
    above = min((r.y0, other) for other, r in others if r.y0 >= mine.y1)
    name = {twin: "twin"}
    return {(name.get(below[1], below[1]), mine.y0 - below[0]),
            (name.get(above[1], above[1]), above[0] - mine.y1)}


def crossings(drawn, net: str, twin: str) -> set[tuple[frozenset, int, int]]:
    """For every drop or riser of the net: the straps of other nets it crosses (the other
    side's named "twin"), and its length and width in nm."""
    name = {twin: "twin"}
    found = set()
    for owner, wire in drawn.drops:
        if owner != net:
            continue
        crossed = frozenset(name.get(other, other) for other, rects in drawn.straps.items()
                            for r in rects if other != net and crosses(wire, r))
        found.add((crossed, wire.height, wire.width))
    return found


@pytest.mark.parametrize("pair", PAIRS, ids=lambda p: p.cell)
@pytest.mark.parametrize("a,b", SIDES, ids=["drains", "gates"])
def test_both_sides_have_the_same_neighbours(pair, a, b, shapes_of):
    drawn = pair.layout(Tcl(pair.cell), shapes_of(pair))
    print(f"{pair.cell}: {a} {sorted(neighbours(drawn, a, b))}")
    assert neighbours(drawn, a, b) == neighbours(drawn, b, a)
    assert "twin" in {n for n, _ in neighbours(drawn, a, b)}


@pytest.mark.parametrize("pair", PAIRS, ids=lambda p: p.cell)
@pytest.mark.parametrize("a,b", SIDES, ids=["drains", "gates"])
def test_both_sides_drops_cross_the_same_straps(pair, a, b, shapes_of):
    drawn = pair.layout(Tcl(pair.cell), shapes_of(pair))
    side_a, side_b = crossings(drawn, a, b), crossings(drawn, b, a)
    print(f"{pair.cell}: {a} {sorted(side_a, key=str)}")
    assert len(side_a) == 1
    assert side_a == side_b


@pytest.mark.parametrize("pair", PAIRS[:1], ids=lambda p: p.cell)
def test_source_straps_are_joined_by_every_source_drop(pair, shapes_of):
    drawn = pair.layout(Tcl(pair.cell), shapes_of(pair))
    sources = drawn.straps["S"]
    assert len(sources) == 2
    for owner, wire in drawn.drops:
        if owner == "S":
            assert all(crosses(wire, s) for s in sources)
