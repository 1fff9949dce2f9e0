"""The MiM array's groups from `signoff extract`: capacitance ratios against unit counts."""
from __future__ import annotations

import pytest

from daelith.primitives.mim_array import unit_capacitance_ff

GROUPS = {"CSA": 10, "CSB": 10, "CF": 20, "CDAC": 10}


def group_capacitance_ff(net, group: str) -> float:
    """Units between the group's plates (kit's model) plus the wiring between its two nets."""
    c_ff = 0.0
    for _, nodes, model, params in net.devices:
        if model == "sky130_fd_pr__cap_mim_m3_1" and nodes == [f"{group}_T", f"{group}_B"]:
            c_ff += unit_capacitance_ff(params["w"], params["l"])
    return c_ff + net.wiring_between(f"{group}_T", f"{group}_B") * 1e15


def test_group_ratios_follow_unit_counts(extracted):
    net = extracted("mim_array_integrator_side")
    c = {g: group_capacitance_ff(net, g) for g in GROUPS}
    for g, n in GROUPS.items():
        ratio = c[g] / c["CSA"]
        assert ratio == pytest.approx(n / GROUPS["CSA"], rel=0.01), (g, ratio)


def test_device_capacitance_is_the_unit_count(extracted):
    """The extracted devices alone: 99.97 fF a unit in the kit's nominal model."""
    net = extracted("mim_array_integrator_side")
    for g, n in GROUPS.items():
        devices = sum(unit_capacitance_ff(p["w"], p["l"]) for _, nodes, _, p in net.devices
                      if nodes == [f"{g}_T", f"{g}_B"])
        assert devices == pytest.approx(n * 99.97, rel=0.001), g


def test_dummies_are_shorted_and_top_plates_apart(extracted):
    net = extracted("mim_array_integrator_side")
    dummies = [d for d in net.devices if d[1] == ["DUM", "DUM"]]
    assert len(dummies) == 84 - 50
    tops = {d[1][0] for d in net.devices if d[1] != ["DUM", "DUM"]}
    assert tops == {f"{g}_T" for g in GROUPS}
