"""The PNP array's extracted devices: E8 against 8 x E1 in count and emitter area, within 1%.

A second computation of the emitter area ratio that the bandgap's datasheet quotes (from the
parameters: PnpArray.emitter_area_um2). Magic's netlist gives each PNP no area of its own; its
model name (W3p40L3p40) is given only to an emitter drawn within 0.01 um2 of 3.4 x 3.4 um.
"""
from __future__ import annotations

import pytest

from daelith.primitives import PnpArray
from daelith.primitives.pnp_array import check_emitter_ratio, emitter_groups


@pytest.mark.parametrize("cell,dummies", [("pnp_array_1to8", 0), ("pnp_array_1to8_dummies", 16)])
def test_e8_is_eight_times_e1(extracted, cell, dummies):
    net = extracted(cell)
    assert net.ports == ["E1", "E8", "B", "C"]
    devices = [(name, nodes, model) for name, nodes, model, _ in net.devices]
    assert all(nodes[:2] == ["C", "B"] for _, nodes, _ in devices)
    groups = emitter_groups(devices)
    count_err_pct, area_err_pct = check_emitter_ratio(groups, "E1", "E8", 8)
    print(f"{cell}: E1 {groups['E1'][0]} units, {groups['E1'][1]:.2f} um2; "
          f"E8 {groups['E8'][0]} units, {groups['E8'][1]:.2f} um2; "
          f"count error {count_err_pct:+.2f}%, area error {area_err_pct:+.2f}%")
    assert groups["E1"] == (1, pytest.approx(PnpArray(cell).emitter_area_um2(1)))
    assert groups["E8"][0] == 8
    assert groups.get("B", (0, 0.0))[0] == dummies   # dummies: emitter on the base
    assert set(groups) == ({"E1", "E8", "B"} if dummies else {"E1", "E8"})
