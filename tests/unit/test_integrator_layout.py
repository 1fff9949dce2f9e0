"""The integrator's cell layouts: netlists flattened, mirror orders, tracks, and a drawn switch."""
from __future__ import annotations

from pathlib import Path

import pytest

from blocks.integrator.layout import (CellPlan, Leaf, blocks_of, capacitors, flatten,
                                      mirror_order, mirror_pattern, rows_of)
from daelith.magic import Tcl
from daelith.netlist import NetlistError
from daelith.primitives.cmos import TRACK_CLEAR_NM, _pack_tracks, draw_cell
from daelith.primitives.kitcell import Kit
from daelith.primitives.mos import ParameterError

BUF = """* a buffer of two inverters, the second of three units
.subckt buf IN OUT DVDD DVSS
XA IN MID DVDD DVSS inv m=1
XB MID OUT DVDD DVSS inv m=3
.ends
.subckt inv A Y DVDD DVSS
XMP Y A DVDD DVDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 m=1
XMN Y A DVSS DVSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
.ends
"""

SWITCH = """* one switch
.subckt sw A EN ENB B AVDD AVSS
XMN A EN B AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 m=1
XMP A ENB B AVDD sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=2 m=1
XC A B sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=3 m=3
.ends
"""


def write(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


def test_flatten_expands_subcells_and_multiplies_m(tmp_path):
    leaves = flatten(write(tmp_path, BUF), "buf")
    by_path = {leaf.path: leaf for leaf in leaves}
    assert sorted(by_path) == ["XA_XMN", "XA_XMP", "XB_XMN", "XB_XMP"]
    assert by_path["XB_XMP"].m == 3 and by_path["XA_XMP"].m == 1
    assert (by_path["XA_XMP"].w_um, by_path["XA_XMP"].nf) == (2.0, 2)
    assert (by_path["XA_XMN"].drain, by_path["XA_XMN"].gate) == ("MID", "IN")
    assert by_path["XB_XMN"].source == "DVSS"


def test_inner_nets_take_the_instance_path(tmp_path):
    text = BUF.replace("XA IN MID DVDD DVSS inv m=1", "XA IN MID DVDD DVSS pair m=1") + """
.subckt pair A Y DVDD DVSS
XM1 INNER A DVSS DVSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XM2 Y A INNER DVSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
"""
    leaves = flatten(write(tmp_path, text), "buf")
    assert {leaf.drain for leaf in leaves if leaf.path == "XA_XM1"} == {"XA_INNER"}


@pytest.mark.parametrize("old,new,words", [
    ("W=4 nf=2", "W=four nf=2", ["'four'"]),
    ("L=0.15 W=4 nf=2", "L=0.15 nf=2", ["W and L"]),
    ("XB MID OUT DVDD DVSS inv m=3", "XB MID OUT DVDD DVSS inv m=1.5", ["m = 1.5"]),
    ("XB MID OUT DVDD DVSS inv m=3", "XB MID OUT DVDD inv m=3", ["3 nodes", "4 ports"]),
    ("XB MID OUT DVDD DVSS inv m=3", "XB MID OUT DVDD DVSS nand m=3", ["no .subckt nand"]),
    ("XB MID OUT DVDD DVSS inv m=3", "R1 MID OUT 1k", ["no device"]),
])
def test_garbled_netlist_fails(tmp_path, old, new, words):
    with pytest.raises(NetlistError) as info:
        flatten(write(tmp_path, BUF.replace(old, new)), "buf")
    for word in words:
        assert word in str(info.value)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="does not exist"):
        flatten(tmp_path / "none.spice", "buf")


def test_capacitors_by_instance_and_unequal_mf_fails(tmp_path):
    assert capacitors(write(tmp_path, SWITCH), "sw") == {"XC": ("A", "B", 4.85, 4.85, 3)}
    with pytest.raises(NetlistError, match="MF and m differ"):
        capacitors(write(tmp_path, SWITCH.replace("MF=3 m=3", "MF=3 m=2")), "sw")


def leaf(path: str, device: str = "nfet_01v8", body: str = "AVSS") -> Leaf:
    return Leaf(path, device, "A", "EN", "B", body, 1.0, 0.15, 1, 1)


def test_mirror_order_puts_the_n_twins_in_reverse():
    leaves = [leaf(f"XS{k}{side}{j}_XMN") for side in "NP" for k in (1, 2) for j in (1, 2)]
    order = [x.path.split("_")[0] for x in mirror_order(leaves)]
    assert order == ["XS1P1", "XS1P2", "XS2P1", "XS2P2", "XS2N2", "XS2N1", "XS1N2", "XS1N1"]


def test_switch_without_a_twin_fails():
    with pytest.raises(ParameterError, match="XS1P2"):
        mirror_order([leaf("XS1P1_XMN"), leaf("XS1N1_XMN"), leaf("XS1P2_XMN")])


def test_mirror_pattern_of_the_cmfb():
    caps = {name: ("T", "B", 4.85, 4.85, n) for name, n in
            (("XCHP", 3), ("XCHN", 3), ("XC1P", 1), ("XC2P", 1), ("XC1N", 1), ("XC2N", 1))}
    groups, pattern = mirror_pattern(caps)
    row = pattern[0].split()
    assert row == "CHP C1P CHP C2P CHP CHN C2N CHN C1N CHN".split()
    assert all(row[k][:-1] == row[-1 - k][:-1] and row[k][-1] == "P" for k in range(5))
    assert groups["CHP"] == 3


def test_mirror_pattern_of_unpaired_capacitors_fails():
    with pytest.raises(ParameterError, match="twins"):
        mirror_pattern({"XCHP": ("T", "B", 4.85, 4.85, 3), "XCX": ("T", "B", 4.85, 4.85, 1)})


def test_groups_must_name_every_instance_once(tmp_path):
    leaves = flatten(write(tmp_path, BUF), "buf")
    assert len(blocks_of(CellPlan("DVSS", "DVDD", groups=(("XA",), ("XB",))), leaves)) == 2
    for groups in ((("XA",),), (("XA",), ("XB", "XA"))):
        with pytest.raises(ParameterError, match="exactly one group"):
            blocks_of(CellPlan("DVSS", "DVDD", groups=groups), leaves)


def test_matched_rows_end_in_dummies_on_the_body(tmp_path):
    leaves = flatten(write(tmp_path, SWITCH), "sw")
    n_row, p_row = rows_of(leaves, "AVSS", "AVDD", matched=True)
    for row, body in ((n_row, "AVSS"), (p_row, "AVDD")):
        names = [d.name for d in row.devices]
        assert names[0] == names[-1] == "dummy" and len(names) == 3
        assert {row.devices[0].gate, row.devices[-1].source} == {body}


def test_a_body_on_another_supply_fails(tmp_path):
    leaves = flatten(write(tmp_path, SWITCH.replace("B AVSS sky130", "B DVSS sky130")), "sw")
    with pytest.raises(ParameterError, match="DVSS"):
        rows_of(leaves, "AVSS", "AVDD")


@pytest.mark.parametrize("gap,shared", [(TRACK_CLEAR_NM, True), (TRACK_CLEAR_NM - 5, False)])
def test_tracks_share_a_column_only_clear_apart(gap, shared):
    for first, second in (("A", "B"), ("B", "A")):
        spans = {first: (0, 1000), second: (1000 + gap, 3000)}
        column = _pack_tracks(spans)
        assert (column["A"] == column["B"]) == shared


def test_drawn_switch_keeps_3_um_from_the_n_well(tmp_path, probe_dir):
    leaves = flatten(write(tmp_path, SWITCH), "sw")
    block = rows_of(leaves, "AVSS", "AVDD", matched=True)
    tcl = Tcl("sw")
    drawn = draw_cell(tcl, [block], Kit(probe_dir), ["A", "EN", "ENB", "B", "AVDD", "AVSS"])
    assert tcl.ports == ["A", "EN", "ENB", "B", "AVDD", "AVSS"]
    n_row, p_row = drawn.rows
    well = p_row.ring.well
    assert min(well.y0 - d.y1 for d in n_row.diffs) >= 3000
    for d in p_row.diffs:
        assert min(d.x0 - well.x0, well.x1 - d.x1, d.y0 - well.y0, well.y1 - d.y1) >= 3000
    assert set(drawn.tracks) >= {"A", "B", "EN", "ENB", "AVDD", "AVSS"}


def test_a_port_on_no_device_fails(tmp_path, probe_dir):
    leaves = flatten(write(tmp_path, SWITCH), "sw")
    with pytest.raises(ParameterError, match="port VX"):
        draw_cell(Tcl("sw"), [rows_of(leaves, "AVSS", "AVDD")], Kit(probe_dir), ["A", "VX"])
