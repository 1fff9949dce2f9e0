"""ShieldedRoute: shields at the same distance on both sides, refusals, the test cell's schematic."""
from __future__ import annotations

from pathlib import Path

import pytest

from daelith.magic import Tcl
from daelith.netlist import read_subckt
from daelith.primitives import ShieldedRoute, ShieldedRouteCell
from daelith.primitives.kitcell import Kit
from daelith.primitives.mos import ParameterError

BENT = ((0, 0), (0, 15000), (20000, 15000), (20000, 5000), (35000, 5000))


def distance_to_path(p, path) -> float:
    """Least distance from a point to a Manhattan polyline."""
    best = float("inf")
    for (x0, y0), (x1, y1) in zip(path, path[1:]):
        cx = min(max(p[0], min(x0, x1)), max(x0, x1))
        cy = min(max(p[1], min(y0, y1)), max(y0, y1))
        best = min(best, ((p[0] - cx) ** 2 + (p[1] - cy) ** 2) ** 0.5)
    return best


@pytest.mark.parametrize("points", [((0, 0), (40000, 0)), BENT], ids=["straight", "bent"])
def test_both_shields_at_the_offset_from_the_signal(points):
    route = ShieldedRoute("metal2", points, 300, 300, 400)
    assert route.offset_nm == 150 + 300 + 200
    for side in (1, -1):
        shield = route.offset_path(side)
        assert len(shield) == len(points)
        # each shield segment parallel to its signal segment, at the offset across it
        for (a, b), (c, d) in zip(zip(points, points[1:]), zip(shield, shield[1:])):
            if a[1] == b[1]:
                assert c[1] == d[1] and abs(c[1] - a[1]) == route.offset_nm
            else:
                assert c[0] == d[0] and abs(c[0] - a[0]) == route.offset_nm
        # and no shield vertex comes closer to the signal than the offset
        for p in shield:
            assert distance_to_path(p, points) >= route.offset_nm - 1e-9


def test_left_and_right_are_on_opposite_sides():
    route = ShieldedRoute("metal2", ((0, 0), (40000, 0)), 300, 300, 400)
    assert route.offset_path(1)[0][1] > 0 > route.offset_path(-1)[0][1]


BAD = [
    ("diagonal segment", dict(points=((0, 0), (1000, 1000))), ["axis-parallel"]),
    ("unknown metal", dict(layer="metal9"), ["layer", "metal9"]),
    ("width under the metal's least", dict(layer="metal3", width_nm=200), ["width_um", "0.2"]),
    ("spacing under the metal's least", dict(spacing_nm=100), ["spacing_um", "0.1"]),
    ("shield too narrow for its via", dict(shield_width_nm=200), ["shield_width_um", "0.2"]),
    ("segment too short for the corners", dict(points=((0, 0), (1000, 0))), ["too short"]),
    ("path turning back", dict(points=((0, 0), (10000, 0), (0, 0))), ["turns back"]),
    ("one point", dict(points=((0, 0),)), ["two points"]),
]


@pytest.mark.parametrize("what,change,words", BAD, ids=[b[0] for b in BAD])
def test_bad_route_is_refused(what, change, words):
    params = dict(layer="metal2", points=((0, 0), (40000, 0)), width_nm=300, spacing_nm=300,
                  shield_width_nm=400)
    params.update(change)
    with pytest.raises(ParameterError) as info:
        ShieldedRoute(**params)
    for word in words:
        assert word in str(info.value), f"{what}: {info.value}"


def test_cell_refuses_a_route_that_does_not_end_left_to_right():
    with pytest.raises(ParameterError, match="left to right"):
        ShieldedRouteCell("c", points_um=((0.0, 0.0), (0.0, 20.0)))


def test_cell_refuses_nokit():
    with pytest.raises(ParameterError, match="nokit"):
        ShieldedRouteCell("c", kit="nokit")


def test_cell_schematic_is_the_gate_load(tmp_path: Path):
    cell = ShieldedRouteCell("route", load_w_um=2.0, load_l_um=1.0)
    path = tmp_path / "route.spice"
    path.write_text(cell.spice())
    sub = read_subckt(path, "route")
    assert sub.ports == ["SIG", "SH"]
    assert [i.nodes for i in sub.instances] == [["SH", "SIG", "SH", "SH"]]


def test_cell_route_ends_on_the_ring(probe_dir):
    cell = ShieldedRouteCell("route", points_um=((0.0, 0.0), (0.0, 15.0), (20.0, 15.0)))
    drawn = cell.layout(Tcl("route"), Kit(probe_dir))
    route = drawn["route"]
    far_tie = drawn["ties"][1]
    assert route.points[-1][0] >= far_tie.x0 and route.points[-1][0] <= far_tie.x1
    assert len(drawn["shields"]) == 2 * (len(route.points) - 1)
