"""The density of a unit random source, as the noise bench sizes it"""
from __future__ import annotations

import math

import pytest

from .conftest import run_ngspice

STEP = 100e-12
RESISTANCE = 1e3
CAPACITANCE = 1e-12
SPACING = 10e-9
LENGTH = 20e-6
# 2000 independent samples give the variance within about 3% (one sigma)
TOLERANCE = 0.15


def carried_share(points: int = 200000) -> float:
    """Share of the RC's white noise that survives the held values' sinc^2 shape."""
    corner = 1 / (2 * math.pi * RESISTANCE * CAPACITANCE)
    top = 40 / STEP
    kept = 0.0
    for index in range(1, points + 1):
        frequency = top * index / points
        x = math.pi * frequency * STEP
        kept += (math.sin(x) / x) ** 2 / (1 + (frequency / corner) ** 2) * top / points
    return kept / (math.pi / 2 * corner)


def deck(seed: int) -> str:
    return "\n".join([
        "* unit gaussian values held for the step, into an RC",
        f".option seed={seed}",
        f"VU u 0 dc 0 trrandom(2 {STEP:g} 0 1 0)",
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


def test_unit_source_is_2_nt_volts_squared_a_hertz(tmp_path):
    found = run_ngspice(deck(1), tmp_path, "source")["variance"]
    share = carried_share()
    expected = 2 * STEP / (4 * RESISTANCE * CAPACITANCE) * share
    print(f"trrandom: variance {found:.5f} V^2 against {expected:.5f} V^2 "
          f"(sinc^2 keeps {share:.3f} of the RC's band)")
    assert found == pytest.approx(expected, rel=TOLERANCE)


def test_the_same_seed_draws_the_same_values_and_another_seed_others(tmp_path):
    first = run_ngspice(deck(1), tmp_path, "first")["variance"]
    again = run_ngspice(deck(1), tmp_path, "again")["variance"]
    other = run_ngspice(deck(2), tmp_path, "other")["variance"]
    print(f"trrandom: seed 1 gives {first:.7f} and {again:.7f} V^2, seed 2 {other:.7f} V^2")
    assert first == again
    assert other != first
