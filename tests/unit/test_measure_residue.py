"""Residue bench's figure on synthetic waveforms"""
from __future__ import annotations

import re

import pytest

from daelith.measure import residue
from measure_waves import HOLD, Bench

FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")


def bench(dacp: list[float], dacn: list[float], phases: int = 10, **options) -> Bench:
    return Bench([HOLD] * phases, **options).with_plates(dacp, dacn)


def measure(made: Bench, tmp_path, capsys, monkeypatch) -> tuple[int, dict, str]:
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    path = made.write(tmp_path / "residue.txt")
    code = residue.main(["--file", str(path)])
    out, err = capsys.readouterr()
    return code, {name: float(number) for name, number in FIGURE.findall(out)}, out + err


@pytest.mark.parametrize("largest", [0.0999, 0.1001])
def test_residue_just_under_and_just_past_0p1_percent(tmp_path, capsys, monkeypatch, largest):
    dacp = [0.05] * 9
    dacp[5] = largest
    code, figures, text = measure(bench(dacp, [0.04] * 9), tmp_path, capsys, monkeypatch)
    assert code == 0, text
    assert figures["residue_pct"] == pytest.approx(largest, abs=1e-6)
    assert "9 resets read" in text


@pytest.mark.parametrize("dacp,dacn", [(0.06, 0.08), (0.08, 0.06)])
def test_larger_side_is_taken_in_either_order(tmp_path, capsys, monkeypatch, dacp, dacn):
    code, figures, text = measure(bench([dacp] * 9, [dacn] * 9), tmp_path, capsys, monkeypatch)
    assert code == 0, text
    assert figures["residue_pct"] == pytest.approx(0.08, abs=1e-6)


def test_gate_below_10_percent_at_the_reading_passes(tmp_path, capsys, monkeypatch):
    made = bench([0.05] * 9, [0.05] * 9, shifts={("p2e", 1, "on"): -0.05})
    code, figures, text = measure(made, tmp_path, capsys, monkeypatch)
    assert code == 0, text
    assert figures["residue_pct"] == pytest.approx(0.05, abs=1e-6)


@pytest.mark.parametrize("net", ["p2e", "p2d", "dh"])
def test_next_phase_rising_at_the_reading_fails(tmp_path, capsys, monkeypatch, net):
    made = bench([0.05] * 9, [0.05] * 9, shifts={(net, 1, "on"): -0.15})
    code, figures, text = measure(made, tmp_path, capsys, monkeypatch)
    assert code == 1
    assert "residue_pct" not in figures
    assert f"{net.upper()} is at 0.450 V at 25.300 ns, above 10% of DVDD" in text


@pytest.mark.parametrize("phases,passes", [(8, False), (9, True)])
def test_fewer_than_8_resets_fails(tmp_path, capsys, monkeypatch, phases, passes):
    made = bench([0.05] * (phases - 1), [0.05] * (phases - 1), phases=phases)
    code, figures, text = measure(made, tmp_path, capsys, monkeypatch)
    assert (code == 0) is passes, text
    assert ("residue_pct" in figures) is passes
    if not passes:
        assert "7 resets read, fewer than the 8" in text


def test_run_ending_before_the_last_reading_fails(tmp_path, capsys, monkeypatch):
    code, figures, text = measure(bench([0.05] * 9, [0.05] * 9, tail=0.25), tmp_path, capsys,
                                  monkeypatch)
    assert code == 1
    assert "residue_pct" not in figures
    assert "the run is too short" in text


def test_run_ending_inside_a_reset_fails(tmp_path, capsys, monkeypatch):
    code, figures, text = measure(bench([0.05] * 9, [0.05] * 9, tail=0.0), tmp_path, capsys,
                                  monkeypatch)
    assert code == 1
    assert "the run ends inside the reset" in text
