"""Settle bench's figures on synthetic waveforms"""
from __future__ import annotations

import re

import pytest

from daelith.measure import settle
from measure_waves import HOLD, STRETCH, SUPPLY_MA, AVDD_MA, Bench

FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")


def holds(stretched: tuple[int, ...] = (4, 7), count: int = 14) -> list[float]:
    return [STRETCH if index in stretched else HOLD for index in range(count)]


def bench(errors=(0.05, 0.05), steps=(0.8, -0.8), **options) -> Bench:
    stretched = options.pop("stretched", (4, 7))
    made = Bench(holds(stretched), **options)
    return made.with_outputs(errors, steps).with_supplies()


def measure(made: Bench, tmp_path, capsys, monkeypatch, args=()) -> tuple[int, dict, str]:
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    path = made.write(tmp_path / "settle.txt")
    code = settle.main(["--file", str(path), *args])
    out, err = capsys.readouterr()
    return code, {name: float(number) for name, number in FIGURE.findall(out)}, out + err


# settling error

def test_error_of_exactly_0p1_percent_reads_0p1(tmp_path, capsys, monkeypatch):
    code, figures, text = measure(bench((0.1, 0.05)), tmp_path, capsys, monkeypatch)
    assert code == 0, text
    assert figures["settle_err_pct"] == pytest.approx(0.1, abs=1e-9)
    assert "settle_err_pct = 0.1\n" in text


def test_error_just_past_0p1_percent_reads_past_it(tmp_path, capsys, monkeypatch):
    code, figures, text = measure(bench((0.1001, 0.05)), tmp_path, capsys, monkeypatch)
    assert code == 0, text
    assert figures["settle_err_pct"] == pytest.approx(0.1001, abs=1e-9)
    assert figures["settle_err_pct"] > 0.1


@pytest.mark.parametrize("errors", [(0.03, 0.08), (0.08, 0.03)])
def test_larger_error_of_the_two_phases_is_taken(tmp_path, capsys, monkeypatch, errors):
    code, figures, text = measure(bench(errors), tmp_path, capsys, monkeypatch)
    assert code == 0, text
    assert figures["settle_err_pct"] == pytest.approx(0.08, abs=1e-9)


@pytest.mark.parametrize("stretched,count", [((4,), "1 stretched"), ((4, 7, 10), "3 stretched")])
def test_other_than_two_stretched_phases_fails(tmp_path, capsys, monkeypatch, stretched, count):
    made = bench((0.05, 0.05, 0.05), (0.8, -0.8, 0.8), stretched=stretched)
    code, figures, text = measure(made, tmp_path, capsys, monkeypatch)
    assert code == 1
    assert "settle_err_pct" not in figures
    assert count in text and "exactly two" in text


def test_step_under_0p5_v_fails(tmp_path, capsys, monkeypatch):
    code, figures, text = measure(bench(steps=(0.8, -0.4)), tmp_path, capsys, monkeypatch)
    assert code == 1
    assert "settle_err_pct" not in figures
    assert "-0.4000 V, less than the 0.5 V" in text


def test_run_ending_inside_a_stretched_phase_fails(tmp_path, capsys, monkeypatch):
    made = Bench(holds((4, 13)), tail=120.0).with_outputs((0.05, 0.05), (0.8, -0.8))
    code, _, text = measure(made.with_supplies(), tmp_path, capsys, monkeypatch)
    assert code == 1
    assert "the run ends inside the stretched P2 phase" in text


# supply current

def test_supply_is_the_average_over_ordinary_periods(tmp_path, capsys, monkeypatch):
    code, figures, text = measure(bench(), tmp_path, capsys, monkeypatch)
    assert code == 0, text
    assert figures["supply_ma"] == pytest.approx(SUPPLY_MA, rel=1e-6)
    assert "3 ordinary periods, 150.000 ns" in text


def test_supply_vectors_from_the_command_line(tmp_path, capsys, monkeypatch):
    code, figures, text = measure(bench(), tmp_path, capsys, monkeypatch,
                                  args=["--supply", "i(vavdd)"])
    assert code == 0, text
    assert figures["supply_ma"] == pytest.approx(AVDD_MA, rel=1e-6)


# clock guard

def test_nominal_guard_is_0p4_ns(tmp_path, capsys, monkeypatch):
    code, figures, text = measure(bench(), tmp_path, capsys, monkeypatch)
    assert code == 0, text
    assert figures["guard_ns"] == pytest.approx(0.4, abs=1e-6)


@pytest.mark.parametrize("shift,guard", [(0.1, 0.3), (0.11, 0.29)])
def test_guard_of_0p3_and_0p29_ns(tmp_path, capsys, monkeypatch, shift, guard):
    made = bench(shifts={("p1d", 2, "off"): shift})
    code, figures, text = measure(made, tmp_path, capsys, monkeypatch)
    assert code == 0, text
    assert figures["guard_ns"] == pytest.approx(guard, abs=1e-6)


@pytest.mark.parametrize("shifts,guard", [
    ({("dl", 2, "off"): 0.07, ("p2e", 9, "on"): -0.05}, 0.33),
    ({("dl", 2, "off"): 0.05, ("p2e", 9, "on"): -0.07}, 0.33),
    ({("p2d", 5, "off"): 0.02, ("p1e", 12, "on"): -0.09}, 0.31),
    ({("p2d", 5, "off"): 0.09, ("p1e", 12, "on"): -0.02}, 0.31),
], ids=["off-edge-least", "on-edge-least", "on-edge-least-later-reset", "off-edge-least-later"])
def test_least_of_unequal_guards_either_order_and_edge(tmp_path, capsys, monkeypatch, shifts,
                                                       guard):
    code, figures, text = measure(bench(shifts=shifts), tmp_path, capsys, monkeypatch)
    assert code == 0, text
    assert figures["guard_ns"] == pytest.approx(guard, abs=1e-6)


@pytest.mark.parametrize("shifts,guard", [
    ({("p1db", 2, "off"): 0.15}, 0.25),
    ({("p2d", 3, "on"): -0.08}, 0.32),
    ({("rsb", 1, "off"): 0.1}, 0.3),
    ({("rs", 1, "on"): -0.08}, 0.32),
], ids=["pair-off-later-complement", "pair-on-earlier-true", "reset-off-later-complement",
        "reset-on-earlier-true"])
def test_complement_crossing_later_than_its_true_net(tmp_path, capsys, monkeypatch, shifts,
                                                     guard):
    """The later of the two sets an off edge and the earlier an on edge."""
    code, figures, text = measure(bench(shifts=shifts), tmp_path, capsys, monkeypatch)
    assert code == 0, text
    assert figures["guard_ns"] == pytest.approx(guard, abs=1e-6)


def test_overlap_prints_a_negative_guard(tmp_path, capsys, monkeypatch):
    made = bench(shifts={("p1d", 2, "off"): 0.5})
    code, figures, text = measure(made, tmp_path, capsys, monkeypatch)
    assert code == 0, text
    assert figures["guard_ns"] == pytest.approx(-0.1, abs=1e-6)
    assert "P1D overlaps the reset" in text


def test_gate_that_never_crosses_fails(tmp_path, capsys, monkeypatch):
    code, figures, text = measure(bench(codes=[1] * 14), tmp_path, capsys, monkeypatch)
    assert code == 1
    assert "guard_ns" not in figures
    assert "v(xdut.dl) never crosses 0.9 V" in text


def test_reset_with_no_phase_edge_after_it_fails(tmp_path, capsys, monkeypatch):
    code, figures, text = measure(bench(tail=0.3), tmp_path, capsys, monkeypatch)
    assert code == 1
    assert "guard_ns" not in figures
    assert "no phase gate has an edge after the reset" in text


def test_run_ending_inside_a_reset_fails(tmp_path, capsys, monkeypatch):
    code, figures, text = measure(bench(tail=0.0), tmp_path, capsys, monkeypatch)
    assert code == 1
    assert "guard_ns" not in figures
    assert "the run ends inside the reset" in text
