"""ResArray: the order shares a centroid, the drawing keeps it, links cross nothing on their own
layer, and the schematic holds the parameters' counts and sizes."""
from __future__ import annotations

from fractions import Fraction
from pathlib import Path

import pytest

from daelith import tech
from daelith.magic import MagicError, Rect, Tcl
from daelith.netlist import read_subckt
from daelith.primitives import ResArray
from daelith.primitives.mos import ParameterError
from daelith.primitives.res import ResUnit, shape_from_mag
from daelith.primitives.res_array import sequence

ARRAYS = [
    ResArray("r35_1to4", width_um=0.35, unit_l_um=4, segments=1, ratio=4),
    ResArray("r69_1to9", width_um=0.69, unit_l_um=6, segments=2, ratio=9),
    ResArray("r141_1to4_d2", width_um=1.41, unit_l_um=8, segments=2, ratio=4, dummies_a_side=2),
    ResArray("r35_1to1", width_um=0.35, unit_l_um=0.5, segments=2, ratio=1),
]


def centroid(values: list[int]) -> Fraction:
    return Fraction(sum(values), len(values))


@pytest.mark.parametrize("a,b", [(1, 4), (2, 18), (2, 8), (4, 4), (2, 3), (3, 6), (6, 12)])
def test_order_is_a_palindrome_sharing_the_centre(a, b):
    order = sequence(a, b)
    assert order == order[::-1]
    assert order.count("A") == a and order.count("B") == b
    centre = Fraction(len(order) - 1, 2)
    assert centroid([i for i, k in enumerate(order) if k == "A"]) == centre
    assert centroid([i for i, k in enumerate(order) if k == "B"]) == centre


def test_a_segments_are_spread_not_bunched():
    # 2 A in 20: one in each half, in the middle of it, not both at the centre
    assert [i for i, k in enumerate(sequence(2, 18)) if k == "A"] == [5, 14]


@pytest.mark.parametrize("segments,ratio", [(1, 3), (3, 1), (1, 9), (5, 5)])
def test_counts_that_cannot_share_a_centroid_are_refused(segments, ratio):
    with pytest.raises(ParameterError) as info:
        ResArray("c", segments=segments, ratio=ratio)
    assert f"segments = {segments}" in str(info.value)
    assert f"ratio = {ratio}" in str(info.value)


@pytest.mark.parametrize("arr", ARRAYS, ids=lambda a: a.cell)
def test_drawn_centroids_are_the_array_centre(arr, shapes_of):
    drawn = arr.layout(Tcl(arr.cell), shapes_of(arr))
    boxes = [box for _, box in drawn.units]
    centre2 = boxes[0].x0 + boxes[-1].x1   # twice the row's centre, dummies included
    xa = [box.cx2 for seg, box in drawn.units if seg.role == "A"]
    xb = [box.cx2 for seg, box in drawn.units if seg.role == "B"]
    assert len(xa) == arr.segments and len(xb) == arr.segments * arr.ratio
    assert centroid(xa) == centroid(xb) == centre2


@pytest.mark.parametrize("arr", ARRAYS, ids=lambda a: a.cell)
def test_dummies_at_both_ends_with_both_ends_on_sub(arr, shapes_of):
    drawn = arr.layout(Tcl(arr.cell), shapes_of(arr))
    roles = [seg.role for seg, _ in sorted(drawn.units, key=lambda u: u[1].x0)]
    d = arr.dummies_a_side
    assert roles[:d] == roles[-d:] == ["dummy"] * d
    assert "dummy" not in roles[d:-d]
    for seg, _ in drawn.units:
        if seg.role == "dummy":
            assert (seg.bottom, seg.top) == ("SUB", "SUB")


@pytest.mark.parametrize("arr", ARRAYS, ids=lambda a: a.cell)
def test_segments_stand_at_one_pitch_and_one_height(arr, shapes_of):
    drawn = arr.layout(Tcl(arr.cell), shapes_of(arr))
    boxes = sorted((box for _, box in drawn.units), key=lambda b: b.x0)
    assert len({b.y0 for b in boxes}) == 1
    assert len({b2.x0 - b1.x0 for b1, b2 in zip(boxes, boxes[1:])}) == 1
    gap = boxes[1].x0 - boxes[0].x1
    assert gap >= tech.XHIGH_PO_SPACE_NM


def _apart(r: Rect, s: Rect, space_nm: int) -> bool:
    return r.x1 + space_nm <= s.x0 or s.x1 + space_nm <= r.x0 \
        or r.y1 + space_nm <= s.y0 or s.y1 + space_nm <= r.y0


@pytest.mark.parametrize("arr", ARRAYS, ids=lambda a: a.cell)
def test_links_cross_nothing_on_their_own_layer(arr, shapes_of):
    """Metal 1 tracks of different nets keep m1.2 apart, li1 stubs li.3 apart; each link's
    track reaches both of its stubs, and each port's track its one."""
    drawn = arr.layout(Tcl(arr.cell), shapes_of(arr))
    for layer, shapes, space in (("metal1", drawn.tracks, tech.M1_SPACE_NM),
                                 ("li1", drawn.stubs, tech.LI_SPACE_NM)):
        flat = [(net, r) for net, rects in shapes.items() for r in rects]
        for i, (n1, r1) in enumerate(flat):
            for n2, r2 in flat[i + 1:]:
                if n1 != n2:
                    assert _apart(r1, r2, space), f"{layer}: {n1} {r1} and {n2} {r2} too close"
    for net, tracks in drawn.tracks.items():
        stubs = drawn.stubs[net]
        want = 1 if net in arr.ports else 2
        assert len(stubs) == want, net
        for stub in stubs:
            assert any(stub.overlaps(t) for t in tracks), f"{net}: a stub misses its track"


@pytest.mark.parametrize("arr", ARRAYS, ids=lambda a: a.cell)
def test_each_resistor_is_one_chain_in_the_drawing(arr):
    """Walking the row's ends from X1 reaches X2 through every X segment once."""
    row = arr.row()
    for name, k in (("A", arr.segments), ("B", arr.segments * arr.ratio)):
        segs = [s for s in row if s.role == name]
        here, seen = f"{name}1", 0
        while here != f"{name}2":
            nxt = [s for s in segs if here in (s.bottom, s.top)]
            nxt = [s for s in nxt if s.index == seen + 1]
            assert len(nxt) == 1, here
            here = nxt[0].top if nxt[0].bottom == here else nxt[0].bottom
            seen += 1
        assert seen == k


@pytest.mark.parametrize("arr", ARRAYS, ids=lambda a: a.cell)
def test_spice_counts_and_sizes_equal_the_parameters(arr, tmp_path: Path):
    path = tmp_path / f"{arr.cell}.spice"
    path.write_text(arr.spice())
    sub = read_subckt(path, arr.cell)
    assert sub.ports == ["A1", "A2", "B1", "B2", "SUB"]
    model = "sky130_fd_pr__res_xhigh_po_" + f"{arr.width_um:.2f}".replace(".", "p")
    assert {i.model for i in sub.instances} == {model}
    for inst in sub.instances:
        assert float(inst.params["l"]) == arr.unit_l_um
        assert inst.nodes[2] == "SUB"
    a = [i for i in sub.instances if i.name.startswith("XRA")]
    b = [i for i in sub.instances if i.name.startswith("XRB")]
    dummies = [i for i in sub.instances if i.nodes == ["SUB", "SUB", "SUB"]]
    assert len(a) == arr.segments
    assert len(b) == arr.segments * arr.ratio
    assert len(dummies) == 2 * arr.dummies_a_side
    assert len(sub.instances) == len(a) + len(b) + len(dummies)


def test_probe_reads_body_and_heads(shapes_of):
    arr = ResArray("probe", width_um=0.69, unit_l_um=6, segments=2, ratio=1)
    shape = shapes_of(arr)[arr.unit]
    assert shape.body.width == 690
    assert shape.bottom.y1 <= shape.body.y0 and shape.top.y0 >= shape.body.y1
    assert shape.bbox.y0 == shape.bottom.y0 and shape.bbox.y1 == shape.top.y1


def test_probe_of_a_cell_without_heads_fails():
    body = Rect(-35, -384, 35, 384)
    with pytest.raises(MagicError, match="contact head"):
        shape_from_mag({"xpolyres": [body], "xpolycontact": [Rect(-35, 384, 35, 816)]},
                       ResUnit(350, 4000))
    with pytest.raises(MagicError, match="lacks"):
        shape_from_mag({"metal1": [body]}, ResUnit(350, 4000))


def test_probe_of_a_body_of_another_width_fails():
    layers = {"xpolyres": [Rect(-69, -384, 69, 384)],
              "xpolycontact": [Rect(-69, 384, 69, 816), Rect(-69, -816, 69, -384)]}
    with pytest.raises(MagicError, match="wide"):
        shape_from_mag(layers, ResUnit(350, 4000))


@pytest.mark.parametrize("segments,ratio,ok", [(20, 4, True), (1, 100, False), (50, 1, True),
                                               (2, 50, False)])
def test_segments_in_one_row_are_bounded(segments, ratio, ok):
    if ok:
        ResArray("c", segments=segments, ratio=ratio)
    else:
        with pytest.raises(ParameterError, match="more than 100"):
            ResArray("c", segments=segments, ratio=ratio)


@pytest.mark.parametrize("l_um,ok", [(0.5, True), (0.495, False), (0.49, False), (4.005, False)])
def test_length_limits(l_um, ok):
    if ok:
        ResArray("c", unit_l_um=l_um)
    else:
        with pytest.raises(ParameterError, match="unit_l_um"):
            ResArray("c", unit_l_um=l_um)


def test_link_nets_are_labelled_and_ports_are_ports(shapes_of):
    arr = ResArray("labels", width_um=0.69, unit_l_um=6, segments=2, ratio=9)
    tcl = Tcl(arr.cell)
    arr.layout(tcl, shapes_of(arr))
    assert tcl.ports == arr.ports
    text = tcl.script("labels.gds")
    assert "label A_link1 " in text
    for j in range(1, 18):
        assert f"label B_link{j} " in text
    assert "label B_link18 " not in text


def test_a_label_may_not_take_a_ports_name():
    tcl = Tcl("t")
    tcl.port("A1", "metal1", Rect(0, 0, 290, 290))
    with pytest.raises(ValueError, match="port"):
        tcl.label("A1", "metal1", Rect(0, 0, 290, 290))
    with pytest.raises(ValueError, match="identifier"):
        tcl.label("A 1", "metal1", Rect(0, 0, 290, 290))


def test_same_parameters_give_identical_gds(tmp_path):
    import hashlib

    from daelith.build import build_cell
    arr = ResArray("repro_res", width_um=0.35, unit_l_um=2, segments=2, ratio=1)
    one, two = build_cell(arr, tmp_path / "one"), build_cell(arr, tmp_path / "two")
    assert one["tcl"].read_text() == two["tcl"].read_text()
    assert hashlib.sha256(one["gds"].read_bytes()).digest() == \
        hashlib.sha256(two["gds"].read_bytes()).digest()
    assert (one["mag"] / "repro_res.mag").is_file()
