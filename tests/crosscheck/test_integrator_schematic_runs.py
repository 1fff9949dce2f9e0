"""The integrator's settle and residue figures at tt, read a second way from the same runs'
waveforms (numpy, apart from daelith.measure) and set against hand estimates.

Reads the runs of `make schematic` in build/signoff/integrator-schematic/; a missing run fails.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "signoff" / "integrator-schematic"
VDD = 1.8
FS = 0.8

# the OTA at tt from docs/ota_sizing.md: error where slewing ends (a side), slewing, tau
SLEW_END_V, STEP_SIDE_V, T_SLEW_NS, TAU_NS = 0.114, 0.4, 6.26, 1.40
# switches at VCM at tt from docs/integrator.md, in ohm: the integrating path's two switches in
# series with Cs (a tgate from CS_L to VCM, a tgate_mid from CS_R to the virtual ground), the
# reset's plate-to-plate switch and its switch from a plate to VCM
R_INTEGRATE, R_ACROSS, R_TO_VCM = 325.0 + 225.0, 75.0, 449.0
CS_F, CDAC_F = 1.0e-12, 1.0e-12


def load(bench: str) -> tuple[dict[str, np.ndarray], str]:
    folder = RUNS / bench / "spec" / bench / "tt"
    data, log = folder / f"{bench}.txt", folder / "post.log"
    for path in (data, log):
        assert path.is_file(), f"{path} is missing: run make schematic first"
    names = data.read_text().split("\n", 1)[0].split()
    table = np.loadtxt(data, skiprows=1)
    assert table.ndim == 2 and table.shape[1] == len(names), f"{data} is garbled"
    assert np.isfinite(table).all(), f"{data} holds a NaN"
    return {n.lower(): table[:, k] for k, n in enumerate(names)}, log.read_text()


def printed(log: str, figure: str) -> float:
    found = re.findall(rf"^{figure} = (\S+)$", log, re.M)
    assert len(found) == 1, f"the post script printed {figure} {len(found)} times"
    return float(found[0])


def edges(time: np.ndarray, wave: np.ndarray, rising: bool) -> np.ndarray:
    """Times at which the wave passes VDD/2, rising or falling, by linear interpolation."""
    above = wave > VDD / 2
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return t0 + (VDD / 2 - v0) * (t1 - t0) / (v1 - v0)


@pytest.fixture(scope="module")
def settle():
    return load("settle")


@pytest.fixture(scope="module")
def residue():
    return load("residue")


def stretched(wave: dict[str, np.ndarray]) -> list[tuple[float, float]]:
    held = []
    for pin in ("v(p1)", "v(p2)"):
        rises = edges(wave["time"], wave[pin], True)
        falls = edges(wave["time"], wave[pin], False)
        held += [(r, f) for r in rises for f in falls[falls > r][:1] if f - r > 100e-9]
    return sorted(held)


def test_settling_error_read_again(settle):
    wave, log = settle
    errors = []
    for rise, fall in stretched(wave):
        out = np.interp([rise, rise + 20e-9, fall - 0.5e-9], wave["time"],
                        wave["v(outp)"] - wave["v(outn)"])
        errors.append(abs(out[1] - out[2]) / abs(out[2] - out[0]) * 100)
    print(f"numpy: {errors} %; post script: {printed(log, 'settle_err_pct')} %")
    assert len(errors) == 2
    assert max(errors) == pytest.approx(printed(log, "settle_err_pct"), rel=0.01)


def test_settling_error_lies_between_the_hand_estimates(settle):
    """The sizing's OTA alone gives the least error; adding the switches' RC to its time constant
    gives the most."""
    wave, log = settle
    rise, _ = stretched(wave)[0]
    gate = edges(wave["time"], wave["v(xdut.p1e)"], True)
    clock_ns = (gate[gate > rise][0] - rise) * 1e9
    linear_ns = 20 - clock_ns - T_SLEW_NS
    start = SLEW_END_V / STEP_SIDE_V
    least = start * math.exp(-linear_ns / TAU_NS) * 100
    most = start * math.exp(-linear_ns / (TAU_NS + R_INTEGRATE * CS_F * 1e9)) * 100
    measured = printed(log, "settle_err_pct")
    print(f"clock {clock_ns:.3f} ns; hand {least:.4f} to {most:.4f} %; measured {measured} %")
    assert least < measured < most


def test_guard_at_one_gate_from_the_pins_and_the_gate_delays(settle):
    """The guard between P1D's fall and RS's rise after the first held phase: the pins' 0.4 ns
    plus the difference of the two chains' delays, read from the same run."""
    wave, log = settle
    t = wave["time"]
    _, fall = stretched(wave)[0]
    rst_pin = edges(t, wave["v(rst)"], True)
    rst_pin = rst_pin[rst_pin > fall][0]
    p1d = edges(t, wave["v(xdut.p1d)"], False)
    p1d = p1d[p1d > fall][0]
    rs = edges(t, wave["v(xdut.rs)"], True)
    rs = rs[rs > rst_pin][0]
    delay_p1d, delay_rs = p1d - fall, rs - rst_pin
    by_delays = (rst_pin - fall) + delay_rs - delay_p1d
    print(f"P1D delay {delay_p1d * 1e9:.3f} ns, RS delay {delay_rs * 1e9:.3f} ns, guard "
          f"{by_delays * 1e9:.3f} ns; post script least {printed(log, 'guard_ns')} ns")
    assert by_delays == pytest.approx(rs - p1d, abs=1e-15)
    assert printed(log, "guard_ns") <= by_delays * 1e9 + 1e-6
    assert printed(log, "guard_ns") == pytest.approx(by_delays * 1e9, abs=0.05)


def test_residue_read_again(residue):
    wave, log = residue
    t = wave["time"]
    reads = edges(t, wave["v(xdut.rs)"], False) + 0.2e-9
    reads = reads[reads <= t[-1]]
    worst = 0.0
    for left, right in (("v(xdut.dacp_l)", "v(xdut.dacp_r)"), ("v(xdut.dacn_l)", "v(xdut.dacn_r)")):
        across = np.interp(reads, t, wave[left] - wave[right])
        worst = max(worst, float(np.max(np.abs(across))) / FS * 100)
    print(f"numpy {worst:.5f} % over {len(reads)} resets; post {printed(log, 'residue_pct')} %")
    assert len(reads) >= 8
    assert worst == pytest.approx(printed(log, "residue_pct"), rel=0.01)


def test_reset_time_constant_against_the_switches(residue):
    """Across each Cdac the reset is an RC decay through the plate-to-plate switch in parallel
    with both plates' switches to VCM in series: the time constant read from the run, while the
    voltage across falls from 10 mV to 1 mV, lies within 30% of Cdac (R_across || 2 R_to_vcm)."""
    wave, _ = residue
    t = wave["time"]
    on, off = edges(t, wave["v(xdut.rs)"], True), edges(t, wave["v(xdut.rs)"], False)
    off = off[off > on[0]]
    taus = []
    for start, end in zip(on, off):
        inside = (t > start) & (t < end)
        across = np.abs(wave["v(xdut.dacp_l)"] - wave["v(xdut.dacp_r)"])[inside]
        times = t[inside]
        below = [times[np.nonzero(across < level)[0][0]] for level in (10e-3, 1e-3)]
        taus.append((below[1] - below[0]) / math.log(10))
    hand = CDAC_F / (1 / R_ACROSS + 1 / (2 * R_TO_VCM))
    print(f"read {min(taus) * 1e9:.3f} to {max(taus) * 1e9:.3f} ns; hand {hand * 1e9:.3f} ns")
    assert all(0.7 * hand < tau < 1.3 * hand for tau in taus)
