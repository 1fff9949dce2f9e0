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


@pytest.mark.xfail(strict=True, reason="listed miss: the drain straps lie at different distances "
                   "from the source and body straps, so DA and DB see unequal wiring capacitance")
def test_drain_wiring_is_equal_side_for_side(extracted):
    net = extracted("diff_pair_n_w2_l0p5")
    for other in ("B", "S"):
        a, b = net.wiring_between("DA", other), net.wiring_between("DB", other)
        assert abs(a - b) <= 0.2 * max(a, b), f"D-{other}: DA {a:.3g} F, DB {b:.3g} F"
