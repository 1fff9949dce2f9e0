"""DAC step bench's figures on synthetic waveforms"""
from __future__ import annotations

import re

import pytest

from daelith.measure import dacstep
from measure_waves import HOLD, VCM, Bench

FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")
# the deck's code pattern: 1, then 0 0 1 0 1 1 0 1 repeated, 20 phases
CODES = [1] + ([0, 0, 1, 0, 1, 1, 0, 1] * 3)[:19]
STEP = 0.4


def with_steps(made: Bench, sizes: list[float]) -> Bench:
    """Differential output that moves by sizes[k] in phase k, down for D = 1, and is flat from
    10 ns into each phase on."""
    level, points = 0.0, [(0.0, 0.0)]
    for (_, start, _), code, size in zip(made.phases, made.codes, sizes):
        final = level + (-size if code else size)
        points += [(start + 1.0, level), (start + 10.0, final)]
        level = final
    points.append((made.end, level))
    made.extra["v(outp)"] = [(time, VCM + volts / 2) for time, volts in points]
    made.extra["v(outn)"] = [(time, VCM - volts / 2) for time, volts in points]
    return made


def memory_sizes(same_pct: float, other_pct: float = 0.0, codes: list[int] = CODES
                 ) -> list[float]:
    """Steps of 0.4 V, larger by other_pct of FS after a change of code and smaller by
    same_pct after the same code."""
    sizes = [STEP]
    for previous, code in zip(codes, codes[1:]):
        sizes.append(STEP - 0.8 * same_pct / 100 if code == previous
                     else STEP + 0.8 * other_pct / 100)
    return sizes


def measure(made: Bench, tmp_path, capsys, monkeypatch, drop: tuple[str, ...] = ()
            ) -> tuple[int, dict, str]:
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    path = made.write(tmp_path / "dacstep.txt", drop)
    code = dacstep.main(["--file", str(path)])
    out, err = capsys.readouterr()
    return code, {name: float(number) for name, number in FIGURE.findall(out)}, out + err


def bench(sizes: list[float], codes: list[int] = CODES, **options) -> Bench:
    return with_steps(Bench([HOLD] * len(codes), codes=codes, **options), sizes)


def test_a_clean_dac_reads_no_memory(tmp_path, capsys, monkeypatch):
    code, figures, text = measure(bench(memory_sizes(0.0)), tmp_path, capsys, monkeypatch)
    assert code == 0, text
    assert figures["dac_memory_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["dac_step_v"] == pytest.approx(STEP, abs=1e-6)


@pytest.mark.parametrize("spread_pct", [0.199, 0.201])
def test_memory_just_under_and_just_past_0p2_percent(tmp_path, capsys, monkeypatch, spread_pct):
    sizes = memory_sizes(spread_pct / 2, spread_pct / 2)
    code, figures, text = measure(bench(sizes), tmp_path, capsys, monkeypatch)
    assert code == 0, text
    assert figures["dac_memory_pct"] == pytest.approx(spread_pct, abs=1e-5)
    assert figures["dac_step_same_v"] == pytest.approx(STEP - 0.8 * spread_pct / 200, abs=1e-6)
    assert figures["dac_step_other_v"] == pytest.approx(STEP + 0.8 * spread_pct / 200, abs=1e-6)


@pytest.mark.parametrize("first,second", [(0.05, 0.15), (0.15, 0.05)])
def test_larger_difference_is_taken_in_either_order(tmp_path, capsys, monkeypatch, first,
                                                    second):
    # one transition after the same code differs by `first`, a later one by `second`
    sizes = memory_sizes(0.0)
    repeats = [k for k in range(5, len(CODES)) if CODES[k] == CODES[k - 1]]
    sizes[repeats[0]] -= 0.8 * first / 100
    sizes[repeats[1]] -= 0.8 * second / 100
    code, figures, text = measure(bench(sizes), tmp_path, capsys, monkeypatch)
    assert code == 0, text
    assert figures["dac_memory_pct"] == pytest.approx(0.15, abs=1e-5)


def test_a_code_that_stays_the_same_size_of_step_whatever_its_level(tmp_path, capsys,
                                                                    monkeypatch):
    # D = 0 steps are 1 mV short of D = 1 steps: a two-level DAC's gain, not its memory
    sizes = [STEP - 0.001 if code == 0 else STEP for code in CODES]
    code, figures, text = measure(bench(sizes), tmp_path, capsys, monkeypatch)
    assert code == 0, text
    assert figures["dac_memory_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("size,passes", [(0.199, False), (0.201, True)])
def test_a_step_under_0p2_v_fails(tmp_path, capsys, monkeypatch, size, passes):
    sizes = memory_sizes(0.0)
    sizes[10] = size
    code, figures, text = measure(bench(sizes), tmp_path, capsys, monkeypatch)
    assert (code == 0) is passes, text
    assert ("dac_memory_pct" in figures) is passes
    if not passes:
        assert "the DAC alone must move it" in text


def test_a_step_the_wrong_way_fails(tmp_path, capsys, monkeypatch):
    sizes = memory_sizes(0.0)
    sizes[8] = -STEP
    code, figures, text = measure(bench(sizes), tmp_path, capsys, monkeypatch)
    assert code == 1
    assert not figures
    assert "with D = 1" in text and "down by 0.2 V" in text


@pytest.mark.parametrize("phases,passes", [(13, False), (14, True)])
def test_fewer_than_8_steps_fails(tmp_path, capsys, monkeypatch, phases, passes):
    # the synthetic run ends inside its last phase, so 13 phases give 12 readings and 7 steps
    codes = CODES[:phases]
    code, figures, text = measure(bench(memory_sizes(0.0, codes=codes), codes=codes),
                                  tmp_path, capsys, monkeypatch)
    assert (code == 0) is passes, text
    if not passes:
        assert "7 steps read after the first 4, fewer than the 8" in text


def test_codes_that_never_repeat_fail(tmp_path, capsys, monkeypatch):
    codes = [1, 0] * 8
    code, figures, text = measure(bench(memory_sizes(0.0, codes=codes), codes=codes),
                                  tmp_path, capsys, monkeypatch)
    assert code == 1
    assert "dac_memory_pct" not in figures
    assert "makes the same transition after both codes" in text


def test_missing_code_gate_fails(tmp_path, capsys, monkeypatch):
    code, figures, text = measure(bench(memory_sizes(0.0)), tmp_path, capsys, monkeypatch,
                                  drop=("v(xdut.dl)",))
    assert code == 1
    assert not figures
    assert "no vector v(xdut.dl)" in text


def test_missing_file_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = dacstep.main(["--file", str(tmp_path / "dacstep.txt")])
    out, err = capsys.readouterr()
    assert code == 1
    assert "no such file" in out + err


def test_garbled_line_fails(tmp_path, capsys, monkeypatch):
    made = bench(memory_sizes(0.0))
    path = made.write(tmp_path / "dacstep.txt")
    lines = path.read_text().splitlines()
    lines[40] = lines[40][:30] + " abc" + lines[40][34:]
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = dacstep.main(["--file", str(path)])
    out, err = capsys.readouterr()
    assert code == 1
    assert "not a number" in out + err
