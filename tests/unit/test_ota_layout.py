"""The OTA's layout: sizes read from the schematic's netlist, and its two halves alike."""
from __future__ import annotations

import importlib.util
import re
import sys
from pathlib import Path

import pytest

from daelith.xschem import netlist

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("ota_layout", ROOT / "blocks/integrator/ota_layout.py")
ota_layout = importlib.util.module_from_spec(spec)
sys.modules["ota_layout"] = ota_layout
spec.loader.exec_module(ota_layout)

GENCELL = re.compile(r"daelith_gencell (\w+) sky130::(\S+) \{([^}]*)\}")


@pytest.fixture(scope="module")
def ota_netlist(tmp_path_factory) -> Path:
    return netlist(ROOT / "blocks/integrator/ota.sch", tmp_path_factory.mktemp("ota"), cell=True)


@pytest.fixture(scope="module")
def drawn(ota_netlist, probe_dir):
    ports, devices = ota_layout.read_devices(ota_netlist)
    tcl, parts, routes = ota_layout.draw(devices, ports, probe_dir)
    return devices, tcl, parts, routes


def units_by_device(tcl) -> dict[str, list[dict]]:
    """The generator calls of the script by schematic device (the instance's role; the input
    pair's sides A and B are M1 and M2)."""
    out: dict[str, list[dict]] = {}
    for inst, _, flat in GENCELL.findall(tcl.script("ota.gds")):
        role = {"A": "M1", "B": "M2"}.get(inst.rsplit("_", 1)[1], inst.rsplit("_", 1)[1])
        words = flat.split()
        out.setdefault(role, []).append(dict(zip(words[::2], words[1::2])))
    return out


def edited(ota_netlist: Path, tmp_path: Path, old: str, new: str) -> Path:
    text = ota_netlist.read_text()
    assert old in text
    path = tmp_path / "ota.spice"
    path.write_text(text.replace(old, new, 1))
    return path


def test_every_device_is_placed_with_the_schematics_size(drawn):
    devices, tcl, _, _ = drawn
    units = units_by_device(tcl)
    for name, dev in devices.items():
        placed = units.get(name, [])
        fingers = sum(int(u["nf"]) for u in placed)
        print(f"{name}: {len(placed)} units, {fingers} fingers; schematic m={dev.m} nf={dev.nf}")
        assert fingers == dev.m * dev.nf
        for u in placed:
            assert float(u["l"]) * 1000 == dev.l_nm
            assert round(float(u["w"]) * 1000) * dev.nf == dev.w_nm
    assert set(units) - set(devices) == {"dummy"}


def test_a_size_changed_in_the_schematic_changes_the_layout(ota_netlist, tmp_path, probe_dir):
    """The p sources and their bias units at 9.2 um: every unit of theirs follows."""
    text = ota_netlist.read_text()
    assert text.count("W=9.1 nf=2") == 5
    path = tmp_path / "ota.spice"
    path.write_text(text.replace("W=9.1 nf=2", "W=9.2 nf=2"))
    ports, devices = ota_layout.read_devices(path)
    tcl, _, _ = ota_layout.draw(devices, ports, probe_dir)
    units = units_by_device(tcl)
    for name in ("M3", "M4", "MB3", "MB8", "MB11"):
        assert {u["w"] for u in units[name]} == {"4.6"}


def test_a_unit_placed_in_rows_of_another_size_is_refused(ota_netlist, tmp_path, probe_dir):
    path = edited(ota_netlist, tmp_path, "XM3 FOLDN VBP AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.5 W=9.1",
                  "XM3 FOLDN VBP AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.5 W=9.2")
    ports, devices = ota_layout.read_devices(path)
    with pytest.raises(ota_layout.LayoutError, match="M4 .* not a unit"):
        ota_layout.draw(devices, ports, probe_dir)


@pytest.mark.parametrize("old,new,words", [
    ("XM4 FOLDP VBP AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.5 W=9.1 nf=2",
     "XM4 FOLDP VBP AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.5 W=9.1 nf=1", "M4 .* not a unit"),
    ("XM1 FOLDN INP TAIL AVSS sky130_fd_pr__nfet_01v8 L=0.3 W=171.6 nf=22",
     "XM1 FOLDN INP TAIL AVSS sky130_fd_pr__nfet_01v8 L=0.3 W=171.6 nf=21", "M1"),
    ("XM9 SN VCMFB AVSS AVSS sky130_fd_pr__nfet_01v8 L=0.5 W=82.92",
     "XM9 SN VCMFB AVSS AVSS sky130_fd_pr__nfet_01v8 L=0.5 W=82.93", "M9"),
    ("mult=36 m=36", "mult=35 m=35", "M0"),
])
def test_a_schematic_the_placement_cannot_take_is_refused(ota_netlist, tmp_path, probe_dir,
                                                          old, new, words):
    ports, devices = ota_layout.read_devices(edited(ota_netlist, tmp_path, old, new))
    with pytest.raises(ota_layout.LayoutError, match=words):
        ota_layout.draw(devices, ports, probe_dir)


@pytest.mark.parametrize("old,new,words", [
    ("L=0.3 W=171.6", "L=0.3 W=abc", "no readable w"),
    ("L=0.3 W=171.6", "L=0.3 W=171.6003", "grid"),
    (".subckt ota ", ".subckt ota_other ", "no .subckt ota"),
    ("mult=22 m=22", "mult=22 m=2.5", "whole"),
])
def test_a_garbled_netlist_is_refused(ota_netlist, tmp_path, old, new, words):
    with pytest.raises(ota_layout.LayoutError, match=words):
        ota_layout.read_devices(edited(ota_netlist, tmp_path, old, new))


def test_a_missing_netlist_is_refused(tmp_path):
    with pytest.raises(ota_layout.LayoutError, match="does not exist"):
        ota_layout.read_devices(tmp_path / "ota.spice")


def test_every_group_is_centred_on_the_axis(drawn):
    _, _, parts, _ = drawn
    for name, group in parts.items():
        ring = group.drawn.ring.outside
        print(f"{name}: ring x {ring.x0} .. {ring.x1} nm")
        assert abs(ring.x0 + ring.x1) <= 10


def mirrored(rects) -> list[tuple[int, int, int, int]]:
    return sorted((-r.x1, r.y0, -r.x0, r.y1) for r in rects)


@pytest.mark.parametrize("a,b", [("fold_n", "fold_p"), ("out_n", "out_p")])
def test_twin_nets_are_routed_as_mirror_images(drawn, a, b):
    """Each wire of one twin has its mirror image in x among the other's, up to one strap
    pitch in y (the twins' straps lie side by side), and both have the same total length."""
    _, _, _, routes = drawn
    left, right = routes[a], routes[b]
    print(f"{a}: {left}\n{b}: {right}")
    assert all(r.x1 <= 0 for r in left) and all(r.x0 >= 0 for r in right)
    assert sorted((-r.x1, -r.x0) for r in left) == sorted((r.x0, r.x1) for r in right)
    for mine, its in zip(sorted(left, key=lambda r: -r.x1), sorted(right, key=lambda r: r.x0)):
        assert abs(mine.y0 - its.y0) <= 550 and abs(mine.y1 - its.y1) <= 550
    length = [sum(r.width + r.height for r in side) for side in (left, right)]
    assert length[0] == length[1]


def test_a_device_the_layout_places_missing_from_the_schematic_is_refused(ota_netlist, tmp_path,
                                                                         probe_dir):
    ports, devices = ota_layout.read_devices(edited(ota_netlist, tmp_path, "XMB14 ", "XMB15 "))
    with pytest.raises(ota_layout.LayoutError, match="no MB14"):
        ota_layout.draw(devices, ports, probe_dir)


def test_a_schematic_device_without_a_place_is_refused(ota_netlist, tmp_path, probe_dir):
    extra = "XMB99 VBP IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=4.005 nf=1 m=1\n.ends"
    ports, devices = ota_layout.read_devices(edited(ota_netlist, tmp_path, ".ends", extra))
    with pytest.raises(ota_layout.LayoutError, match="MB99 .* no place"):
        ota_layout.draw(devices, ports, probe_dir)


def test_the_pins_end_at_the_cells_edges(drawn):
    _, tcl, parts, _ = drawn
    well = parts["p"].drawn.ring.well
    lines = [line for line in tcl.script("ota.gds").splitlines() if line.endswith("paint metal4")]
    xs = [float(v.removesuffix("um")) * 1000 for line in lines for v in line.split()[1:5:2]]
    assert round(min(xs)) == well.x0 and round(max(xs)) == well.x1
