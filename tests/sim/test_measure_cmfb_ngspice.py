"""CMFB post script on an ngspice stand-in known by hand"""
from __future__ import annotations

import math
from pathlib import Path

import pytest

from .conftest import run_ngspice, run_post

VDD, VCM = 1.8, 0.9
EDGE = 0.2
PERIOD, HOLD = 50.0, 21.2
END = 447.0
STEP_AT = 200.0

# output common mode: VCM + OFFSET before the step, then up by RISE through an RC of TAU (mV, ns)
OFFSET, RISE, TAU = 3.0, 20.0, 45.0
BAND = 1.0


def pwl(points: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{time:.4f}n {volts:g}" for time, volts in points) + ")"


def clock(first: float) -> str:
    """A pin high for 21.2 ns of every period from `first`, 0.2 ns edges on the 50% points."""
    points = [(0.0, VDD if first == 0 else 0.0)]
    start = first
    while start < END:
        if start > 0:
            points += [(start - EDGE / 2, 0.0), (start + EDGE / 2, VDD)]
        stop = start + HOLD
        if stop + EDGE / 2 < END:
            points += [(stop - EDGE / 2, VDD), (stop + EDGE / 2, 0.0)]
        start += PERIOD
    return pwl(points)


def differential() -> str:
    """-0.4 V at every P1 end, +0.4 V at every P2 end, changing 5 ns into each phase."""
    points, level, start = [(0.0, -0.4)], -0.4, 25.0
    while start < END:
        points += [(start + 5 - EDGE / 2, level), (start + 5 + EDGE / 2, -level)]
        level, start = -level, start + 25
    return pwl(points)


def deck() -> str:
    step = [(0.0, 0.0), (STEP_AT - EDGE / 2, 0.0), (STEP_AT + EDGE / 2, RISE * 1e-3)]
    inputs = [(0.0, VCM), (STEP_AT - EDGE / 2, VCM), (STEP_AT + EDGE / 2, VCM + 0.1)]
    return "\n".join([
        "* cmfb measure stand-in: PWL pins and input, an RC common mode at the outputs",
        f"Vp1 p1 0 {clock(0.0)}",
        f"Vp2 p2 0 {clock(25.0)}",
        f"Vvcm vcm 0 {VCM}",
        f"Vicm icm 0 {pwl(inputs)}",
        f"Vidp inp icm {differential()}",
        "Binn inn 0 V=2*v(icm)-v(inp)",
        f"Vstep s 0 {pwl(step)}",
        "Rstep s d 1k",
        f"Cstep d 0 {TAU:g}p",
        f"Vsq sq 0 {differential()}",
        f"Bp outp 0 V=v(vcm)+{OFFSET * 1e-3:g}+v(d)+0.5*v(sq)",
        f"Bn outn 0 V=v(vcm)+{OFFSET * 1e-3:g}+v(d)-0.5*v(sq)",
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
        f".tran 0.05n {END:g}n 0 0.05n",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "wrdata cmfb.txt v(p1) v(p2) v(inp) v(inn) v(vcm) v(outp) v(outn)",
        ".endc",
        ".end",
        ""])


def hand_error_mv(end: float) -> float:
    """Common mode 0.5 ns before a phase end, from VCM: a 0.2 ns ramp into the RC."""
    after = end - 0.5 - (STEP_AT - EDGE / 2)
    if after <= 0:
        return OFFSET
    left = TAU / EDGE * (math.exp(EDGE / TAU) - 1) * math.exp(-after / TAU)
    return OFFSET + RISE * (1 - left)


def phase_ends() -> list[tuple[str, float]]:
    ends = [("p1" if index % 2 == 0 else "p2", 25.0 * index + HOLD) for index in range(18)]
    return [(pin, end) for pin, end in ends if end + EDGE / 2 < END]


def post(folder: Path) -> tuple[int, dict[str, float], str]:
    return run_post("cmfb", folder, VDD)


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory) -> Path:
    folder = tmp_path_factory.mktemp("cmfb")
    print(f"ngspice: cmfb stand-in of {END:g} ns in {folder}")
    run_ngspice(deck(), folder, "cmfb")
    if not (folder / "cmfb.txt").is_file():
        pytest.fail(f"ngspice wrote no cmfb.txt in {folder}")
    return folder


def test_cm_error_equals_the_hand_figure(run_folder):
    code, figures, text = post(run_folder)
    assert code == 0, text
    counted = [hand_error_mv(end) for _, end in phase_ends() if end - 0.5 >= 400.0]
    print(f"hand: {counted} mV at the phase ends from 400 ns on")
    assert len(counted) == 2
    assert figures["cm_error_mv"] == pytest.approx(max(counted), rel=1e-3)


def test_cm_settle_equals_the_hand_figure(run_folder):
    code, figures, text = post(run_folder)
    assert code == 0, text
    after = [(pin, end, hand_error_mv(end)) for pin, end in phase_ends() if end > STEP_AT]
    final = {pin: error for pin, _, error in after}
    outside = [end for pin, end, error in after if abs(error - final[pin]) > BAND]
    settled = min(end for _, end, _ in after if end > max(outside))
    print(f"hand: last phase end outside {BAND} mV at {max(outside)} ns, settled from {settled}")
    assert settled == pytest.approx(346.2)
    assert figures["cm_settle_ns"] == pytest.approx(settled - STEP_AT, abs=2e-3)
