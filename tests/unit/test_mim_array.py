"""MimArray: every group's centroid at the array's centre, refusals, and its schematic."""
from __future__ import annotations

from fractions import Fraction
from pathlib import Path

import pytest

from daelith.magic import Tcl
from daelith.netlist import read_subckt
from daelith.primitives import MimArray
from daelith.primitives.kitcell import Kit
from daelith.primitives.mim_array import assign, unit_capacitance_ff
from daelith.primitives.mos import ParameterError

SIDE = dict(unit_w_um=6.92, unit_l_um=6.92, groups={"CSA": 10, "CSB": 10, "CF": 20, "CDAC": 10},
            columns=10)


@pytest.mark.parametrize("rows,columns,groups", [
    (5, 10, {"CSA": 10, "CSB": 10, "CF": 20, "CDAC": 10}),
    (2, 5, {"CA": 2, "CB": 8}),
    (3, 3, {"E1": 1, "E8": 8}),            # one odd group takes the centre cell
    (3, 5, {"A": 5, "B": 6, "C": 4}),
])
def test_every_group_centroid_is_the_grid_centre(rows, columns, groups):
    cells = assign(rows, columns, groups)
    centre = (Fraction(rows - 1, 2), Fraction(columns - 1, 2))
    for g, n in groups.items():
        mine = [rc for rc, k in cells.items() if k == g]
        assert len(mine) == n
        assert (Fraction(sum(r for r, _ in mine), n), Fraction(sum(c for _, c in mine), n)) == centre


def test_drawn_centroids_equal_the_array_centre(probe_dir):
    array = MimArray("side", **SIDE)
    placed = array.layout(Tcl("side"), Kit(probe_dir))
    core = {rc: box for rc, (g, box) in placed.items() if g != "dummy"}
    cx2 = Fraction(min(b.x0 for b in core.values()) + max(b.x1 for b in core.values()))
    cy2 = Fraction(min(b.y0 for b in core.values()) + max(b.y1 for b in core.values()))
    for g in SIDE["groups"]:
        boxes = [box for (gg, box) in placed.values() if gg == g]
        assert Fraction(sum(b.cx2 for b in boxes), len(boxes)) == cx2, g
        assert Fraction(sum(b.y0 + b.y1 for b in boxes), len(boxes)) == cy2, g


def test_dummy_ring_surrounds_the_core(probe_dir):
    array = MimArray("ring", unit_w_um=4, unit_l_um=4, groups={"CA": 2, "CB": 8}, columns=5)
    grid = array.grid()
    rows, cols = array.rows + 2, array.columns + 2
    for (r, c), g in grid.items():
        on_edge = r in (0, rows - 1) or c in (0, cols - 1)
        assert (g == "dummy") == on_edge


BAD = [
    ("unit under the kit's least", dict(unit_w_um=1.9), ["unit_w_um", "1.9"]),
    ("unit over the kit's greatest", dict(unit_l_um=30.5), ["unit_l_um", "30.5"]),
    ("two odd groups", dict(groups={"CA": 3, "CB": 7}, columns=5), ["CA", "CB", "odd"]),
    ("odd group in an even grid", dict(groups={"CA": 1, "CB": 9}, columns=5), ["CA", "odd"]),
    ("columns that do not divide", dict(groups={"CA": 2, "CB": 8}, columns=3), ["columns = 3"]),
    ("zero count", dict(groups={"CA": 0, "CB": 10}), ["CA", "0"]),
    ("lower-case group", dict(groups={"ca": 2, "CB": 8}), ["'ca'"]),
    ("kit nokit", dict(kit="nokit"), ["kit", "nokit"]),
]


@pytest.mark.parametrize("what,params,words", BAD, ids=[b[0] for b in BAD])
def test_bad_array_is_refused(what, params, words):
    with pytest.raises(ParameterError) as info:
        MimArray("bad", **params)
    for word in words:
        assert word in str(info.value), f"{what}: {info.value}"


def test_spice_counts_and_sizes(tmp_path: Path):
    array = MimArray("side", **SIDE)
    path = tmp_path / "side.spice"
    path.write_text(array.spice())
    sub = read_subckt(path, "side")
    assert sub.ports == ["CSA_T", "CSA_B", "CSB_T", "CSB_B", "CF_T", "CF_B", "CDAC_T", "CDAC_B",
                         "DUM", "SUB"]
    for g, n in SIDE["groups"].items():
        mine = [i for i in sub.instances if i.nodes == [f"{g}_T", f"{g}_B"]]
        assert len(mine) == n
    dummies = [i for i in sub.instances if i.nodes == ["DUM", "DUM"]]
    assert len(dummies) == (10 + 2) * (5 + 2) - 50
    for inst in sub.instances:
        assert inst.model == "sky130_fd_pr__cap_mim_m3_1"
        assert (float(inst.params["w"]), float(inst.params["l"])) == (6.92, 6.92)


def test_unit_of_100_ff():
    """2 fF/um2 over (6.92 + 0.15)^2 um2 in the kit's nominal model: 99.97 fF."""
    assert unit_capacitance_ff(6.92, 6.92) == pytest.approx(99.97, abs=0.01)


MIRROR = dict(unit_w_um=4.85, unit_l_um=4.85, columns=10,
              groups={"CHP": 3, "C1P": 1, "C2P": 1, "CHN": 3, "C1N": 1, "C2N": 1},
              pattern=["CHP C1P CHP C2P CHP CHN C2N CHN C1N CHN"])


def test_pattern_places_the_groups_as_written():
    array = MimArray("mirror", **MIRROR)
    row = [array.grid()[(1, c)] for c in range(1, 11)]
    assert row == MIRROR["pattern"][0].split()


BAD_PATTERNS = [
    ("a unit short", ["CHP C1P CHP C2P C2P CHN C2N CHN C1N CHN"], ["CHP", "2", "3"]),
    ("an unknown group", ["CHP C1P CHP C2P CHP CHN C2N CHN C1N CX"], ["CHN"]),
    ("a row too long", ["CHP C1P CHP C2P CHP CHN C2N CHN C1N CHN CHN"], ["columns = 10"]),
    ("two rows for one", ["CHP C1P CHP C2P CHP", "CHN C2N CHN C1N CHN"], ["1 rows"]),
    ("not strings", [[1, 2]], ["pattern"]),
]


@pytest.mark.parametrize("what,pattern,words", BAD_PATTERNS, ids=[b[0] for b in BAD_PATTERNS])
def test_bad_pattern_is_refused(what, pattern, words):
    with pytest.raises(ParameterError) as info:
        MimArray("bad", **{**MIRROR, "pattern": pattern})
    for word in words:
        assert word in str(info.value), f"{what}: {info.value}"


def test_shield_net_is_a_port_before_sub():
    array = MimArray("shielded", unit_w_um=4, unit_l_um=4, groups={"CA": 4, "CB": 4, "CC": 4},
                     columns=4, shield_net="SH")
    assert array.ports[-3:] == ["DUM", "SH", "SUB"]
    assert "SH" not in MimArray("plain").ports


@pytest.mark.parametrize("name", ["CA_T", "CB_B", "DUM", "SUB", "2SH", 7])
def test_shield_net_of_another_net_is_refused(name):
    with pytest.raises(ParameterError) as info:
        MimArray("bad", groups={"CA": 2, "CB": 8}, shield_net=name)
    assert "shield_net" in str(info.value)
