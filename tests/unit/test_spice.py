"""The schematic a primitive writes holds the sizes and counts of its parameters."""
from __future__ import annotations

from pathlib import Path

import pytest

from daelith.netlist import read_subckt
from daelith.primitives import CascodeMirror, DiffPair, GuardRingCell


def read(prim, tmp_path: Path):
    path = tmp_path / f"{prim.cell}.spice"
    path.write_text(prim.spice())
    return read_subckt(path, prim.cell)


@pytest.mark.parametrize("pair", [
    DiffPair("p1", w_um=2, l_um=0.5, nf=2, units_a_side=2, dummies_a_side=1),
    DiffPair("p2", device="pfet_01v8", w_um=4, l_um=1, nf=3, units_a_side=3, pattern="ABAB",
             dummies_a_side=2),
], ids=lambda p: p.cell)
def test_pair_spice_sizes_equal_the_parameters(pair, tmp_path):
    sub = read(pair, tmp_path)
    assert sub.ports == ["DA", "DB", "GA", "GB", "S", "B"]
    model = f"sky130_fd_pr__{pair.device}"
    assert {i.model for i in sub.instances} == {model}
    for inst in sub.instances:
        assert float(inst.params["l"]) == pair.l_um
        assert float(inst.params["w"]) == pytest.approx(pair.w_um * pair.nf)
        assert int(inst.params["nf"]) == pair.nf
    a = [i for i in sub.instances if i.nodes[:2] == ["DA", "GA"]]
    b = [i for i in sub.instances if i.nodes[:2] == ["DB", "GB"]]
    dummies = [i for i in sub.instances if i.nodes == ["B", "B", "B", "B"]]
    assert len(a) == len(b) == pair.units_a_side
    assert len(dummies) == 2 * pair.dummies_a_side
    assert all(i.nodes[2:] == ["S", "B"] for i in a + b)


@pytest.mark.parametrize("ratio", [1, 4])
def test_mirror_spice_sizes_and_ratio(ratio, tmp_path):
    m = CascodeMirror("m", w_um=2, l_um=1, nf=2, ratio=ratio, cascode_w_um=1.5, cascode_l_um=0.5)
    sub = read(m, tmp_path)
    assert sub.ports == ["IN", "OUT", "VC", "S", "B"]
    mirror_ref = [i for i in sub.instances if i.nodes == ["XREF", "IN", "S", "B"]]
    mirror_out = [i for i in sub.instances if i.nodes == ["XOUT", "IN", "S", "B"]]
    casc_ref = [i for i in sub.instances if i.nodes == ["IN", "VC", "XREF", "B"]]
    casc_out = [i for i in sub.instances if i.nodes == ["OUT", "VC", "XOUT", "B"]]
    assert len(mirror_out) == ratio * len(mirror_ref) == ratio * m.refs
    assert len(casc_out) == ratio * len(casc_ref)
    for inst in mirror_ref + mirror_out:
        assert (float(inst.params["w"]), float(inst.params["l"])) == (4.0, 1.0)
    for inst in casc_ref + casc_out:
        assert (float(inst.params["w"]), float(inst.params["l"])) == (3.0, 0.5)


def test_ring_cell_spice_holds_its_one_device(tmp_path):
    cell = GuardRingCell("r", ring="ntap", device="pfet_01v8", device_w_um=2, device_l_um=0.5,
                         w_um=8, h_um=8)
    sub = read(cell, tmp_path)
    assert sub.ports == ["D", "G", "S", "B"]
    assert len(sub.instances) == 1
    inst = sub.instances[0]
    assert inst.model == "sky130_fd_pr__pfet_01v8"
    assert (float(inst.params["w"]), float(inst.params["l"])) == (2.0, 0.5)
