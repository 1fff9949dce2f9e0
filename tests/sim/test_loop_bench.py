"""The loop bench's measures, on a behavioural OTA whose figures are known by hand.

The bench (benches/integrator/loop.sch) is netlisted as `make netlists` does; its ota and the
kit's models are swapped for a stand-in: gm into each output, ro to a fixed common mode, a second
pole fp2 before the transconductor, and cin at each input. Then the printed figures must equal
the closed forms, and a loop that never reaches 0 dB must print no unity-gain frequency.
"""
from __future__ import annotations

import cmath
import math
import re
import subprocess
from pathlib import Path

import pytest

from daelith.xschem import netlist

ROOT = Path(__file__).resolve().parents[2]
LOOP_SCH = ROOT / "benches/integrator/loop.sch"
# the bench's own values (its .param lines); read back from the deck and checked below
CS_F, CDAC_F, CF_F, CLOAD_F = 1e-12, 1e-12, 2e-12, 0.5e-12
SECTIONS = ["include", "options", "parameters", "sources", "device under test", "measures",
            "control"]


def stand_in(gm_s: float, ro_ohm: float, fp2_hz: float, cin_f: float) -> str:
    """A behavioural ota with the cell's ports: second pole, then gm into ro at each output."""
    c2_f = 1 / (2 * math.pi * 1e3 * fp2_hz)
    return f""".subckt ota INP INN OUTP OUTN VCMFB IBIAS AVDD AVSS
E1 vd AVSS INP INN 1
R1 vd v2 1k
C1 v2 AVSS {c2_f:g}
G1 AVSS OUTP v2 AVSS {gm_s / 2:g}
G2 OUTN AVSS v2 AVSS {gm_s / 2:g}
RO1 OUTP ocm {ro_ohm:g}
RO2 OUTN ocm {ro_ohm:g}
VOCM ocm AVSS 0.9
CIN1 INP AVSS {cin_f:g}
CIN2 INN AVSS {cin_f:g}
RB IBIAS AVSS 10k
RC VCMFB AVSS 1meg
RD AVDD AVSS 1meg
.ends
"""


def expected(gm_s: float, ro_ohm: float, fp2_hz: float, cin_f: float) -> dict[str, float]:
    """Closed forms: T = beta A(s); A = gm (ro || 1/(s CL,eff)) / (1 + s / (2 pi fp2))."""
    c_vg = CF_F + CS_F + CDAC_F + cin_f
    beta = CF_F / c_vg
    cl_eff = CLOAD_F + CF_F * (c_vg - CF_F) / c_vg

    def loop(f_hz: float) -> complex:
        s = 2j * math.pi * f_hz
        return beta * gm_s * ro_ohm / (1 + s * ro_ohm * cl_eff) / (1 + s / (2 * math.pi * fp2_hz))

    lo, hi = 10.0, 10e9
    for _ in range(200):                       # |T| falls through 1 once: bisect in log f
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(loop(mid)) > 1 else (lo, mid)
    ugf_hz = math.sqrt(lo * hi)
    return {"ota_gain_db": 20 * math.log10(abs(loop(10.0)) / beta),
            "loop_ugf_mhz": ugf_hz / 1e6,
            "phase_margin_deg": 180 + math.degrees(cmath.phase(loop(ugf_hz)))}


@pytest.fixture(scope="module")
def deck(tmp_path_factory) -> str:
    """The bench's deck as `make netlists` writes it."""
    return netlist(LOOP_SCH, tmp_path_factory.mktemp("loop"), cell=False).read_text()


def run(deck_text: str, ota_text: str, folder: Path) -> str:
    """The deck with the stand-in in place of the kit's models and the cell; ngspice's output."""
    body = re.sub(r"(?ms)^\.subckt ota .*?^\.ends\s*$", "", deck_text)
    body = re.sub(r"(?m)^\.lib .*$", "", body).replace("\n.end\n", "\n" + ota_text + ".end\n")
    path = folder / "loop.sp"
    path.write_text(body)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                          text=True, timeout=120)
    return done.stdout + done.stderr


def figures(text: str) -> dict[str, float]:
    """The lines name = number that the bench prints."""
    return {m[1]: float(m[2]) for m in re.finditer(
        r"(?m)^(\w+) = ([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)\s*$", text)}


def test_deck_sections_in_order_and_its_values(deck):
    places = [deck.find(f"* --- {name}") for name in SECTIONS]
    assert -1 not in places and places == sorted(places), dict(zip(SECTIONS, places))
    assert ".param cs=1p cdac=1p cf=2p cload=0.5p" in deck
    assert re.search(r"(?m)^VDD avdd GND \{vdd\}$", deck)
    assert re.search(r"(?m)^XDUT inp inn outp outn vcmfb ibias avdd GND ota$", deck)
    assert not re.search(r"(?im)^\.temp", deck)


@pytest.mark.parametrize("gm_s,ro_ohm,fp2_hz,cin_f", [
    (2e-3, 500e3, 200e6, 0.2e-12),
    (1.5e-3, 200e3, 120e6, 0.4e-12),
])
def test_figures_equal_the_closed_forms(deck, tmp_path, gm_s, ro_ohm, fp2_hz, cin_f):
    got = figures(run(deck, stand_in(gm_s, ro_ohm, fp2_hz, cin_f), tmp_path))
    want = expected(gm_s, ro_ohm, fp2_hz, cin_f)
    assert got["ota_gain_db"] == pytest.approx(want["ota_gain_db"], abs=0.05)
    assert got["loop_ugf_mhz"] == pytest.approx(want["loop_ugf_mhz"], rel=0.01)
    assert got["phase_margin_deg"] == pytest.approx(want["phase_margin_deg"], abs=0.5)


def test_loop_under_0_db_prints_no_unity_gain_frequency(deck, tmp_path):
    """gm ro beta < 1: the measure fails, and no figure stands in for it."""
    text = run(deck, stand_in(2e-6, 100e3, 200e6, 0.2e-12), tmp_path)
    got = figures(text)
    assert "loop_ugf_mhz" not in got and "phase_margin_deg" not in got
    assert re.search(r"loop_ugf_hz .*failed", text)
