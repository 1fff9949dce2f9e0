"""The density of a unit trnoise source, as the noise bench sizes it"""
from __future__ import annotations

import math

import pytest

from .conftest import run_ngspice

STEP = 50e-12
RESISTANCE = 1e3
CAPACITANCE = 1e-12
SPACING = 10e-9
LENGTH = 20e-6
# 2000 independent samples give the variance within about 3% (one sigma)
TOLERANCE = 0.15


def carried_share(points: int = 200000) -> float:
    """Share of the RC's white noise that survives trnoise's sinc^4 shape."""
    corner = 1 / (2 * math.pi * RESISTANCE * CAPACITANCE)
    top = 40 / STEP
    kept = 0.0
    for index in range(1, points + 1):
        frequency = top * index / points
        x = math.pi * frequency * STEP
        kept += (math.sin(x) / x) ** 4 / (1 + (frequency / corner) ** 2) * top / points
    return kept / (math.pi / 2 * corner)


def test_unit_trnoise_is_2_nt_volts_squared_a_hertz(tmp_path):
    deck = "\n".join([
        "* unit trnoise into an RC",
        f"VU u 0 dc 0 trnoise(1 {STEP:g} 0 0)",
        f"R1 u c {RESISTANCE:g}",
        f"C1 c 0 {CAPACITANCE:g}",
        ".control",
        f"tran {SPACING:g} {LENGTH:g} 0 {STEP:g}",
        "linearize v(c)",
        "let values = v(c)",
        "let variance = mean(values*values) - mean(values)^2",
        "echo variance = $&variance",
        ".endc",
        ".end",
    ])
    found = run_ngspice(deck, tmp_path, "trnoise")["variance"]
    share = carried_share()
    expected = 2 * STEP / (4 * RESISTANCE * CAPACITANCE) * share
    print(f"trnoise: variance {found:.5f} V^2 against {expected:.5f} V^2 "
          f"(sinc^4 keeps {share:.3f} of the RC's band)")
    assert found == pytest.approx(expected, rel=TOLERANCE)
