"""The resistor arrays' extracted devices: R_B / R_A from their sizes against the segment counts.

A second computation of the ratio a datasheet quotes: each resistor is walked from its first port
to its second through the extracted segments, and each segment counts rs L / W with the kit's
sheet resistance read from its model files.
"""
from __future__ import annotations

import tomllib
from pathlib import Path

import pytest

from daelith.primitives.resistance import chain_ohm, check_ratio, xhigh_po_sheet_ohm

ROOT = Path(__file__).resolve().parents[2]
ALL = tomllib.loads((ROOT / "tests" / "cases" / "primitives.toml").read_text())["cell"]
CASES = [c for c in ALL if c["kind"] == "ResArray"]


@pytest.mark.parametrize("case", CASES, ids=[c["name"] for c in CASES])
def test_ratio_from_extracted_sizes(case, extracted):
    net = extracted(case["name"])
    assert net.ports == ["A1", "A2", "B1", "B2", "SUB"]
    rs = xhigh_po_sheet_ohm()
    r_a, n_a = chain_ohm(net.devices, "A1", "A2", rs)
    r_b, n_b = chain_ohm(net.devices, "B1", "B2", rs)
    assert (n_a, n_b) == (case["segments"], case["segments"] * case["ratio"])
    dummies = [d for d in net.devices if set(d[1]) == {"SUB"}]
    assert len(dummies) == 2 * case["dummies_a_side"]
    assert len(net.devices) == n_a + n_b + len(dummies)
    err = check_ratio(r_a, r_b, case["ratio"])
    print(f"{case['name']}: rs = {rs:g} ohm/sq, R_A = {r_a / 1e3:.3f} kohm ({n_a} segments), "
          f"R_B = {r_b / 1e3:.3f} kohm ({n_b}), R_B / R_A = {r_b / r_a:.5f}, "
          f"ratio {case['ratio']}, error {100 * err:+.4f}%")
