"""PnpArray: both groups centred, counts from the parameters, the kit's cell read and left alone."""
from __future__ import annotations

import hashlib
import os
from fractions import Fraction
from pathlib import Path

import pytest

from daelith import tech
from daelith.build import build_cell
from daelith.magic import MagicError, Rect, Tcl
from daelith.netlist import read_subckt
from daelith.primitives import PnpArray
from daelith.primitives.fixed import FixedShape, FixedUnit
from daelith.primitives.mos import ParameterError, read_mag
from daelith.primitives.pnp_array import (PnpShape, arrangement, check_emitter_ratio,
                                          emitter_groups, model_emitter_area_um2)

MODEL = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
ARRAYS = [PnpArray("pnp_plain"), PnpArray("pnp_dummies", dummy_ring=True)]


def centroid(boxes: list[Rect]) -> tuple[Fraction, Fraction]:
    """Twice the mean centre of some boxes, exact."""
    return (Fraction(sum(b.cx2 for b in boxes), len(boxes)),
            Fraction(sum(b.y0 + b.y1 for b in boxes), len(boxes)))


def group(drawn, role: str) -> list[Rect]:
    return [box for r, box in drawn.units if r == role]


@pytest.mark.parametrize("pnp", ARRAYS, ids=lambda p: p.cell)
def test_each_group_has_the_array_centre_as_centroid(pnp, shapes_of):
    drawn = pnp.layout(Tcl(pnp.cell), shapes_of(pnp))
    centre = (Fraction(drawn.array.cx2), Fraction(drawn.array.y0 + drawn.array.y1))
    assert len(group(drawn, "E1")) == 1 and len(group(drawn, "E8")) == 8
    assert centroid(group(drawn, "E1")) == centre
    assert centroid(group(drawn, "E8")) == centre
    assert len(group(drawn, "dummy")) == pnp.dummies


def test_centroid_sees_a_unit_moved_by_one_place():
    """The same computation on a grid where E1 sits one place off the centre differs."""
    rows = arrangement(3, 8, False)
    rows[1][1], rows[1][2] = rows[1][2], rows[1][1]
    boxes = {role: [Rect(i * 10, j * 10, i * 10 + 10, j * 10 + 10)
                    for j, row in enumerate(rows) for i, r in enumerate(row) if r == role]
             for role in ("E1", "E8")}
    assert centroid(boxes["E1"]) != centroid(boxes["E8"])


@pytest.mark.parametrize("grid,ratio,words", [
    (2, 3, ["grid = 2", "even"]),
    (4, 15, ["grid = 4", "even"]),
    (3, 7, ["ratio = 7"]),
    (3, 9, ["ratio = 9"]),
])
def test_groups_that_cant_share_the_centre_are_refused(grid, ratio, words):
    with pytest.raises(ParameterError) as info:
        arrangement(grid, ratio, False)
    for word in words:
        assert word in str(info.value)


def test_dummy_ring_surrounds_the_grid():
    rows = arrangement(3, 8, True)
    assert len(rows) == 5 and all(len(r) == 5 for r in rows)
    ring = [rows[j][i] for j in range(5) for i in range(5) if min(i, j) == 0 or max(i, j) == 4]
    assert ring == ["dummy"] * 16
    assert rows[2][2] == "E1"


@pytest.mark.parametrize("pnp", ARRAYS, ids=lambda p: p.cell)
def test_spice_counts_equal_the_parameters(pnp, tmp_path):
    path = tmp_path / f"{pnp.cell}.spice"
    path.write_text(pnp.spice())
    sub = read_subckt(path, pnp.cell)
    assert sub.ports == ["E1", "E8", "B", "C"] == pnp.ports
    assert {i.model for i in sub.instances} == {MODEL}
    by_emitter: dict[str, int] = {}
    for inst in sub.instances:
        assert inst.nodes[:2] == ["C", "B"] and inst.params == {"m": "1"}
        by_emitter[inst.nodes[2]] = by_emitter.get(inst.nodes[2], 0) + 1
    want = {"E1": 1, "E8": pnp.ratio}
    if pnp.dummy_ring:
        want["B"] = 4 * pnp.grid + 4
    assert by_emitter == want


@pytest.mark.parametrize("pnp", ARRAYS, ids=lambda p: p.cell)
def test_layout_labels_the_schematics_ports(pnp, shapes_of):
    tcl = Tcl(pnp.cell)
    pnp.layout(tcl, shapes_of(pnp))
    assert tcl.ports == pnp.ports


def test_emitter_areas_from_the_parameters():
    pnp = PnpArray("a")
    assert pnp.emitter_area_um2(1) == pytest.approx(11.56)
    assert pnp.emitter_area_um2(pnp.ratio) == pytest.approx(8 * 11.56)


def test_build_leaves_the_kits_cell_untouched(tmp_path):
    """Magic's writeall force would write the kit's cell back into $PDK_ROOT; it is read-only."""
    kit_cell = (Path(os.environ["PDK_ROOT"]) / tech.KIT / "libs.ref" / "sky130_fd_pr" / "mag"
                / "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40.mag")
    before = (kit_cell.stat().st_mtime_ns, hashlib.sha256(kit_cell.read_bytes()).hexdigest())
    out = build_cell(PnpArray("pnp_kit_alone"), tmp_path)
    after = (kit_cell.stat().st_mtime_ns, hashlib.sha256(kit_cell.read_bytes()).hexdigest())
    assert after == before
    assert "cellname writeable [instance list celldef q1_1_E1] false" in out["tcl"].read_text()


def test_same_parameters_give_identical_gds(tmp_path):
    pnp = PnpArray("pnp_repro", dummy_ring=True)
    one, two = build_cell(pnp, tmp_path / "one"), build_cell(pnp, tmp_path / "two")
    assert one["gds"].read_bytes() == two["gds"].read_bytes()


# the kit's cell as the array reads it

def _kit_shape(shapes_of) -> FixedShape:
    return shapes_of(PnpArray("s"))[FixedUnit(MODEL)]


def test_the_kits_cell_reads_as_rings_around_the_emitter(shapes_of):
    pnp = PnpShape.read(_kit_shape(shapes_of))
    assert pnp.size_nm == 6700 and pnp.pitch_nm == 6440
    lo, hi = pnp.emitter_diff
    assert (hi - lo) ** 2 / 1e6 == pytest.approx(model_emitter_area_um2(MODEL))
    assert pnp.collector_li[1] < pnp.base_li[0] < pnp.base_li[1] < pnp.emitter_m1[0]


def test_a_cell_without_the_emitters_metal_fails(shapes_of):
    shape = _kit_shape(shapes_of)
    layers = {k: v for k, v in shape.layers.items() if k not in ("metal1", "viali")}
    with pytest.raises(MagicError, match="m1"):
        PnpShape.read(FixedShape(shape.cell, shape.pitch_x_nm, shape.pitch_y_nm, layers))


def test_a_pitch_whose_rings_dont_abut_fails(shapes_of):
    shape = _kit_shape(shapes_of)
    with pytest.raises(MagicError, match="abut"):
        PnpShape.read(FixedShape(shape.cell, 6445, 6445, shape.layers))


def test_an_empty_cell_fails():
    with pytest.raises(MagicError, match="no shapes"):
        FixedShape("empty", 6440, 6440, {}).bbox


def test_unknown_fixed_device_is_refused():
    with pytest.raises(ParameterError, match="sky130_fd_pr__npn_05v5_W1p00L1p00"):
        FixedUnit("sky130_fd_pr__npn_05v5_W1p00L1p00")


def test_mag_without_magscale_reads_in_lambda(tmp_path):
    body = "magic\ntech sky130A\n{}<< metal1 >>\nrect 0 0 10 20\n<< end >>\n"
    plain, scaled = tmp_path / "plain.mag", tmp_path / "scaled.mag"
    plain.write_text(body.format(""))
    scaled.write_text(body.format("magscale 1 2\n"))
    assert read_mag(plain)["metal1"] == [Rect(0, 0, 100, 200)]
    assert read_mag(scaled)["metal1"] == [Rect(0, 0, 50, 100)]
    bad = tmp_path / "bad.mag"
    bad.write_text(body.format("magscale 1 3\n"))
    with pytest.raises(MagicError, match="magscale"):
        read_mag(bad)


# the extracted E8 against 8 x E1

def _devices(e1_model: str = MODEL, e8: int = 8, dummies: int = 0):
    devs = [("X0", ["C", "B", "E1"], e1_model)]
    devs += [(f"X{k + 1}", ["C", "B", "E8"], MODEL) for k in range(e8)]
    devs += [(f"X{k + 20}", ["C", "B", "B"], MODEL) for k in range(dummies)]
    return devs


def test_ratio_of_an_exact_array_is_met():
    groups = emitter_groups(_devices(dummies=16))
    assert groups["E1"] == (1, pytest.approx(11.56))
    assert groups["B"][0] == 16
    assert check_emitter_ratio(groups, "E1", "E8", 8) == (0.0, pytest.approx(0.0))


def test_area_just_inside_and_just_past_one_percent():
    # 8 x 3.4 x 3.4 against 8 x 3.37 x 3.4 um: +0.89%; against 8 x 3.36 x 3.4 um: +1.19%
    inside = emitter_groups(_devices("sky130_fd_pr__pnp_05v5_W3p37L3p40"))
    groups_past = emitter_groups(_devices("sky130_fd_pr__pnp_05v5_W3p36L3p40"))
    _, inside_area = check_emitter_ratio(inside, "E1", "E8", 8)
    assert inside_area == pytest.approx(0.89, abs=0.01)
    with pytest.raises(ValueError, match="emitter area .* \\+1.19%"):
        check_emitter_ratio(groups_past, "E1", "E8", 8)


def test_one_unit_missing_fails_the_count():
    with pytest.raises(ValueError, match="device count 7 is -12.50%"):
        check_emitter_ratio(emitter_groups(_devices(e8=7)), "E1", "E8", 8)


def test_a_missing_group_fails():
    with pytest.raises(ValueError, match="no PNP has its emitter on E1"):
        check_emitter_ratio(emitter_groups(_devices()[1:]), "E1", "E8", 8)
    with pytest.raises(ValueError, match="none"):
        check_emitter_ratio({}, "E1", "E8", 8)


@pytest.mark.parametrize("devices,match", [
    ([("X0", ["C", "B", "E1"], "sky130_fd_pr__nfet_01v8")], "not a PNP"),
    ([("X0", ["C", "B", "E1"], "sky130_fd_pr__pnp_05v5")], "not a PNP"),
    ([("X0", ["C", "E1"], MODEL)], "not collector, base and emitter"),
])
def test_garbled_devices_fail(devices, match):
    with pytest.raises(ValueError, match=match):
        emitter_groups(devices)
