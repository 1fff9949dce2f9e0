"""Settle and residue post scripts on ngspice waveforms known by hand"""
from __future__ import annotations

import math
from pathlib import Path

import pytest

from .conftest import run_ngspice, run_post

VDD = 1.8
EDGE = 0.2
DELAY = 0.5
EARLY = 0.2
HOLD, STRETCH = 21.2, 200.0
STRETCHED = {4: 0.8, 9: -0.8}
PHASES = 16
CODES = [(1, 1, 0, 0)[index % 4] for index in range(PHASES)]
COMPLEMENT_LATE = 0.07

# time constants in ns: the two settling steps, and the DACP and DACN plates in reset
TAU_STEP = {4: 3.0, 9: 3.2}
TAU_PLATE = {"dacp": 0.42, "dacn": 0.45}
AVDD_MA, DVDD_MA, IBIAS_MA = 0.5, 1.0, 0.02


def schedule() -> tuple[list[tuple[str, float, float]], list[tuple[float, float]]]:
    """Pin phases (P1 first, high from 0 ns) and pin resets, 50% points in ns."""
    phases, resets, time = [], [], 0.0
    for index in range(PHASES):
        hold = STRETCH if index in STRETCHED else HOLD
        phases.append(("p1" if index % 2 == 0 else "p2", time, time + hold))
        resets.append((time + hold + 0.4, time + hold + 3.4))
        time += hold + 3.8
    return phases, resets[:-1]


PHASE_TIMES, RESET_TIMES = schedule()
END = PHASE_TIMES[-1][1] + 10.0


def pwl(spans: list[tuple[float, float]], high: bool = True, open_start: bool = False) -> str:
    """A logic net with 0.2 ns edges centred on each span's 50% points."""
    on, off = (VDD, 0.0) if high else (0.0, VDD)
    points = [(0.0, on if open_start else off)]
    for index, (start, stop) in enumerate(spans):
        if not (open_start and index == 0):
            points += [(start - EDGE / 2, off), (start + EDGE / 2, on)]
        if stop + EDGE / 2 < END:
            points += [(stop - EDGE / 2, on), (stop + EDGE / 2, off)]
    return "PWL(" + " ".join(f"{time:.4f}n {volts:g}" for time, volts in points) + ")"


def gate_sources() -> list[str]:
    lines = []
    for net in ("p1e", "p1d", "p2e", "p2d", "dh", "dl"):
        spans = []
        for index, (pin, start, stop) in enumerate(PHASE_TIMES):
            if net in ("dh", "dl"):
                if CODES[index] != (net == "dh"):
                    continue
            elif not net.startswith(pin):
                continue
            spans.append((start + DELAY, stop + DELAY - (EARLY if net.endswith("e") else 0.0)))
        late = [(start, stop + COMPLEMENT_LATE) for start, stop in spans]
        complement = late if net == "p2d" else spans
        lines.append(f"V{net} {net} 0 {pwl(spans)}")
        lines.append(f"V{net}b {net}b 0 {pwl(complement, high=False)}")
    resets = [(start + DELAY, stop + DELAY) for start, stop in RESET_TIMES]
    lines.append(f"Vrs rs 0 {pwl(resets)}")
    lines.append(f"Vrsb rsb 0 {pwl([(start + 0.05, stop) for start, stop in resets], high=False)}")
    return lines


def plate_target(sign: int) -> str:
    """Plate difference: the code's reference in a phase, ramped to 0 from RS's 50% rise."""
    points = [(0.0, sign * (0.8 if CODES[0] else -0.8))]
    for index, (start, _) in enumerate(RESET_TIMES):
        level = points[-1][1]
        following = PHASE_TIMES[index + 1][1] + DELAY
        target = sign * (0.8 if CODES[index + 1] else -0.8)
        points += [(start + DELAY, level), (start + DELAY + EDGE, 0.0),
                   (following - 0.1, 0.0), (following - 0.1 + EDGE, target)]
    return "PWL(" + " ".join(f"{time:.4f}n {volts:g}" for time, volts in points) + ")"


def step_source(index: int) -> str:
    start = PHASE_TIMES[index][1]
    return f"PWL(0 0 {start:.4f}n 0 {start + EDGE:.4f}n {STRETCHED[index]:g})"


def deck() -> str:
    pins = {pin: pwl([(start, stop) for name, start, stop in PHASE_TIMES if name == pin],
                     open_start=pin == "p1") for pin in ("p1", "p2")}
    settle_vectors = ["v(p1)", "v(p2)", "v(outp)", "v(outn)", "i(vavdd)", "i(vdvdd)",
                      "i(vibias)"]
    gates = [f"v(xdut.{net}{suffix})" for net in ("p1e", "p1d", "p2e", "p2d", "dh", "dl", "rs")
             for suffix in ("", "b")]
    plates = [f"v(xdut.{side}_{plate})" for side in TAU_PLATE for plate in ("l", "r")]
    first, second = STRETCHED
    return "\n".join([
        "* measure stand-in: RC outputs and plates, PWL gates",
        ".subckt standin outp outn p1 p2 avdd dvdd ibias",
        *gate_sources(),
        f"Vs1 s1 0 {step_source(first)}",
        "R1 s1 d1 1k",
        f"C1 d1 0 {TAU_STEP[first]:g}p",
        f"Vs2 s2 0 {step_source(second)}",
        "R2 s2 d2 1k",
        f"C2 d2 0 {TAU_STEP[second]:g}p",
        "Bp outp 0 V=0.9+0.5*(v(d1)+v(d2)-0.4)",
        "Bn outn 0 V=0.9-0.5*(v(d1)+v(d2)-0.4)",
        *(line for sign, side in ((1, "dacp"), (-1, "dacn")) for line in (
            f"V{side} {side}_t 0 {plate_target(sign)}",
            f"R{side} {side}_t {side}_d 1k",
            f"C{side} {side}_d 0 {TAU_PLATE[side]:g}p",
            f"B{side}l {side}_l 0 V=0.9+0.5*v({side}_d)",
            f"B{side}r {side}_r 0 V=0.9-0.5*v({side}_d)")),
        f"Ra avdd 0 {VDD / AVDD_MA:g}k",
        f"Bd dvdd 0 I={DVDD_MA:g}m*v(p1)/{VDD:g}",
        f"Rb ibias 0 {0.6 / IBIAS_MA:g}k",
        ".ends",
        f"Vp1 p1 0 {pins['p1']}",
        f"Vp2 p2 0 {pins['p2']}",
        f"Vavdd avdd 0 {VDD:g}",
        f"Vdvdd dvdd 0 {VDD:g}",
        "Vibias ibias 0 0.6",
        "Xdut outp outn p1 p2 avdd dvdd ibias standin",
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
        f".tran 0.05n {END:.4f}n 0 0.05n",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata settle.txt {' '.join(settle_vectors + gates)}",
        f"wrdata residue.txt {' '.join(gates[-2:-1] + gates[:12:2] + plates)}",
        ".endc",
        ".end",
        ""])


def hand_error_pct(tau: float, after: float) -> float:
    """What a 0.2 ns ramp into an RC leaves of its step, after the ramp begins."""
    return 100 * tau / EDGE * (math.exp(EDGE / tau) - 1) * math.exp(-after / tau)


def post(bench: str, folder: Path) -> tuple[int, dict[str, float], str]:
    return run_post(bench, folder, VDD)


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory) -> Path:
    folder = tmp_path_factory.mktemp("measure")
    print(f"ngspice: stand-in of {END:.1f} ns in {folder}")
    run_ngspice(deck(), folder, "measure")
    for name in ("settle.txt", "residue.txt"):
        if not (folder / name).is_file():
            pytest.fail(f"ngspice wrote no {name} in {folder}")
    return folder


def test_wrdata_header_names_the_vectors(run_folder):
    header = (run_folder / "settle.txt").read_text().split("\n", 1)[0].split()
    assert header[:5] == ["time", "v(p1)", "v(p2)", "v(outp)", "v(outn)"]
    assert "v(xdut.p1eb)" in header and "i(vibias)" in header


def test_settle_figures_equal_the_hand_figures(run_folder):
    code, figures, text = post("settle", run_folder)
    assert code == 0, text
    error = max(hand_error_pct(TAU_STEP[index], 20.0) for index in STRETCHED)
    assert figures["settle_err_pct"] == pytest.approx(error, rel=2e-3)
    assert figures["supply_ma"] == pytest.approx(AVDD_MA + DVDD_MA * HOLD / 50 + IBIAS_MA,
                                                 rel=1e-3)
    assert figures["guard_ns"] == pytest.approx(0.4 - COMPLEMENT_LATE, abs=2e-3)


def test_residue_figure_equals_the_hand_figure(run_folder):
    code, figures, text = post("residue", run_folder)
    assert code == 0, text
    residue = max(hand_error_pct(tau, 3.0 + 0.2) for tau in TAU_PLATE.values())
    assert figures["residue_pct"] == pytest.approx(residue, rel=5e-3)
    assert f"{len(RESET_TIMES)} resets read" in text
