"""The pair's extracted wiring, side against side."""
from __future__ import annotations

import pytest


def test_extraction_holds_the_pairs_devices(extracted):
    net = extracted("diff_pair_n_w2_l0p5")
    assert net.ports == ["DA", "DB", "GA", "GB", "S", "B"]
    sides = {"A": 0, "B": 0}
    for _, nodes, model, params in net.devices:
        assert model == "sky130_fd_pr__nfet_01v8"
        assert (params["w"], params["l"]) == (2.0, 0.5)
        if "GA" in nodes:
            sides["A"] += 1
        elif "GB" in nodes:
            sides["B"] += 1
    assert sides == {"A": 4, "B": 4}   # 2 units of 2 fingers a side


PAIRS = ["diff_pair_n_w2_l0p5", "diff_pair_p_w4_l1"]


def assert_sides_alike(net, first: str, second: str) -> None:
    for other in ("B", "S"):
        a, b = net.wiring_between(first, other), net.wiring_between(second, other)
        print(f"{first}-{other} {a * 1e15:.3f} fF, {second}-{other} {b * 1e15:.3f} fF")
        assert a > 0 and b > 0, f"no wiring from {first} or {second} to {other}"
        assert abs(a - b) <= 0.2 * max(a, b), \
            f"{first[0]}-{other}: {first} {a:.3g} F, {second} {b:.3g} F"


@pytest.mark.parametrize("cell", PAIRS)
def test_drain_wiring_is_equal_side_for_side(extracted, cell):
    assert_sides_alike(extracted(cell), "DA", "DB")


@pytest.mark.parametrize("cell", PAIRS)
def test_gate_wiring_is_equal_side_for_side(extracted, cell):
    assert_sides_alike(extracted(cell), "GA", "GB")
