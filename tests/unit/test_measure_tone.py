"""Tone bench's fit and figure on synthetic waveforms

Each pair of files is written as the tone bench's deck writes them: the clock pins at 1.8 V with
0.2 ns edges (P1 high from 0 to 21.2 ns, P2 from 25.0 to 46.2 ns of every 50 ns), the supplies and
the outputs about VCM, one row every 2.5 ns and at each corner of a pin edge, for 1.5 us (the
readings, every 25 ns from 20 ns, fall on rows). The differential output of each run holds
0.2 V (-1)^n in phase n, as the alternating DAC leaves it, plus whatever the test adds.
"""
from __future__ import annotations

import importlib.util
import math
import re
import tomllib
from pathlib import Path

import pytest

from daelith.measure import tone
from daelith.measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[2]
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")
VDD = 1.8
VCM = 0.9
STEP_NS = 2.5
END_NS = 1500.0
ALTERNATING_V = 0.2
# 20 log10(50 mV / 158 uV) = 50.006 dB
AT_50_DB_V = 158e-6
OMEGA = 2 * math.pi * tone.TONE_HZ


def pin(time_ns: float, start_ns: float, high_ns: float = 21.2) -> float:
    """A pin high for high_ns from start_ns of every 50 ns, with 0.2 ns edges."""
    into = (time_ns - start_ns) % 50.0
    if into <= 0.1:
        return VDD * (0.5 + into / 0.2)
    if into <= high_ns - 0.1:
        return VDD
    if into <= high_ns + 0.1:
        return VDD * (0.5 - (into - high_ns) / 0.2)
    if into >= 50.0 - 0.1:
        return VDD * (0.5 - (50.0 - into) / 0.2)
    return 0.0


def alternating(time_ns: float) -> float:
    """0.2 V (-1)^n in the phase n that holds the time (phases of 25 ns from 0)."""
    return ALTERNATING_V * (-1) ** int(time_ns // 25.0)


def row_times(end_ns: float) -> list[float]:
    """Every STEP_NS, each pin edge's two corners, and the end (ns)."""
    times = {index * STEP_NS for index in range(int(end_ns / STEP_NS) + 1)} | {end_ns}
    for start in range(0, int(end_ns) + 50, 50):
        for centre in (start, start + 21.2, start + 25.0, start + 46.2):
            times |= {round(centre - 0.1, 6), round(centre + 0.1, 6)}
    return sorted(time for time in times if 0 <= time <= end_ns)


def write(path: Path, differential, avdd=lambda t: VDD, dvdd=lambda t: VDD,
          end_ns: float = END_NS, rows: dict[int, str] | None = None) -> Path:
    """A wrdata file: differential(t) and the supplies as functions of time in seconds; rows
    replaces the rows of those indices (the header is line 1, row 0 line 2)."""
    lines = [" ".join(["time", *tone.PINS, "v(avdd)", "v(dvdd)", *tone.OUTPUTS])]
    for index, time_ns in enumerate(row_times(end_ns)):
        seconds = time_ns * 1e-9
        half = differential(seconds) / 2
        values = [seconds, pin(time_ns, 0.0), pin(time_ns, 25.0), avdd(seconds), dvdd(seconds),
                  VCM + half, VCM - half]
        lines.append(rows.get(index) if rows and index in rows
                     else " ".join(f"{value:.12e}" for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def sine(amplitude: float, phase: float = 0.0):
    return lambda seconds: amplitude * math.sin(OMEGA * seconds + phase)


def supply_tone(seconds: float) -> float:
    return VDD + tone.TONE_V * math.sin(OMEGA * seconds)


def measure(folder: Path, monkeypatch, capsys, *args: str) -> tuple[int, dict, str]:
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    code = tone.main(list(args))
    out, err = capsys.readouterr()
    return code, {name: float(number) for name, number in FIGURE.findall(out)}, out + err


def pair(folder: Path, effect, quiet=None, supply: str = "avdd", **options) -> Path:
    """The tone run (alternating pattern + effect, the tone on supply) and the quiet run."""
    tone_supply = {supply: supply_tone}
    write(folder / "tone.txt", lambda t: alternating(t * 1e9) + effect(t), **tone_supply,
          **options)
    write(folder / "tone_off.txt", quiet or (lambda t: alternating(t * 1e9)))
    return folder


def row_min(name: str) -> float:
    for path in ("signoff/integrator.limits.toml", "signoff/integrator.toml"):
        for row in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            if row["name"] == name:
                return row["min"]
    raise AssertionError(f"no row {name}")


def test_a_158_uv_tone_in_the_difference_reads_50_db(tmp_path, monkeypatch, capsys):
    code, figures, text = measure(pair(tmp_path, sine(AT_50_DB_V)), monkeypatch, capsys)
    print(text)
    assert code == 0, text
    assert figures["rejection_db"] == pytest.approx(50.0, abs=0.1)
    assert figures["rejection_db"] >= row_min("supply_rejection")
    assert "40 readings from 520.000 ns to 1495.000 ns" in text


def test_a_tone_2_db_larger_reads_48_db_and_fails_the_row(tmp_path, monkeypatch, capsys):
    larger = AT_50_DB_V * 10 ** (2 / 20)
    code, figures, text = measure(pair(tmp_path, sine(larger)), monkeypatch, capsys)
    assert code == 0, text
    assert figures["rejection_db"] == pytest.approx(48.0, abs=0.1)
    for row in ("supply_rejection", "supply_rejection_mc"):
        assert figures["rejection_db"] < row_min(row)


@pytest.mark.parametrize("phase", [0.0, 0.7, math.pi / 2, 2.0, math.pi, 4.5])
def test_the_tone_phase_does_not_matter(tmp_path, monkeypatch, capsys, phase):
    code, figures, text = measure(pair(tmp_path, sine(AT_50_DB_V, phase)), monkeypatch, capsys)
    assert code == 0, text
    assert figures["rejection_db"] == pytest.approx(50.006, abs=0.01)


def test_an_offset_and_a_line_in_the_difference_do_not_matter(tmp_path, monkeypatch, capsys):
    def effect(seconds: float) -> float:
        return AT_50_DB_V * math.sin(OMEGA * seconds + 1.0) + 1e-3 + 2e3 * seconds

    code, figures, text = measure(pair(tmp_path, effect), monkeypatch, capsys)
    assert code == 0, text
    assert figures["rejection_db"] == pytest.approx(50.006, abs=0.01)


def test_the_dvdd_tone_prints_its_own_figure(tmp_path, monkeypatch, capsys):
    folder = pair(tmp_path, sine(AT_50_DB_V), supply="dvdd")
    code, figures, text = measure(folder, monkeypatch, capsys, "--supply", "dvdd")
    assert code == 0, text
    assert list(figures) == ["rejection_dvdd_db"]
    assert figures["rejection_dvdd_db"] == pytest.approx(50.0, abs=0.1)


def readings(periods: int) -> list[float]:
    """The bench's reading times: every 25 ns from 520 ns, over whole tone periods."""
    return [520e-9 + 25e-9 * index for index in range(40 * periods)]


@pytest.mark.parametrize("periods, reads_db", [(1, 6.2), (3, 32.8)])
def test_one_run_alone_reads_the_alternating_dac(periods, reads_db):
    """The line is not orthogonal to 0.2 V (-1)^n, so one run's own fit reads a tone that is not
    there: 24.5 mV (6.2 dB) over the bench's one period, 1.14 mV (32.8 dB, the figure of design
    review R1) over three. The difference of two runs is what the bench fits."""
    times = readings(periods)
    values = [ALTERNATING_V * (-1) ** index for index in range(len(times))]
    found = tone.fit_tone(times, values)
    print(f"{periods} periods: {found.amplitude * 1e3:.3f} mV, "
          f"{tone.rejection_db(found.amplitude):.2f} dB")
    assert tone.rejection_db(found.amplitude) == pytest.approx(reads_db, abs=0.05)


def test_the_same_run_alone_in_the_bench_reads_far_under_the_row(tmp_path, monkeypatch, capsys):
    code, figures, text = measure(pair(tmp_path, sine(AT_50_DB_V)), monkeypatch, capsys)
    assert code == 0, text
    alone = re.search(r"the tone run alone would read [\d.]+ mV at 1 MHz \(([\d.]+) dB\)", text)
    assert alone and float(alone.group(1)) < 10


def test_the_fit_returns_what_it_was_given():
    times = readings(1)
    values = [3e-4 * math.sin(OMEGA * t) - 4e-4 * math.cos(OMEGA * t) + 0.01 + 5e3 * t
              for t in times]
    found = tone.fit_tone(times, values)
    assert found.sine == pytest.approx(3e-4, rel=1e-9)
    assert found.cosine == pytest.approx(-4e-4, rel=1e-9)
    assert found.amplitude == pytest.approx(5e-4, rel=1e-9)
    assert found.slope == pytest.approx(5e3, rel=1e-9)
    assert found.residual == pytest.approx(0, abs=1e-12)


def test_a_missing_file_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path / "tone.txt", sine(AT_50_DB_V), avdd=supply_tone)
    code, figures, text = measure(tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert "tone_off.txt: no such file" in text


def test_a_garbled_file_fails(tmp_path, monkeypatch, capsys):
    pair(tmp_path, sine(AT_50_DB_V))
    write(tmp_path / "tone_off.txt", lambda t: alternating(t * 1e9), rows={500: "0.5e-6 1.8 0 1.8 1.8 0.9 garbled"})
    code, figures, text = measure(tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert "line 502 holds something that is not a number" in text


def test_a_nan_fails(tmp_path, monkeypatch, capsys):
    pair(tmp_path, sine(AT_50_DB_V))
    write(tmp_path / "tone.txt", sine(AT_50_DB_V), avdd=supply_tone,
          rows={700: "7.0e-7 1.8 0 1.8 1.8 nan 0.9"})
    code, figures, text = measure(tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert "line 702 has v(outp) not finite (nan or inf)" in text


def test_a_nan_handed_to_the_fit_fails():
    times = readings(1)
    values = [0.0] * len(times)
    values[7] = math.nan
    with pytest.raises(MeasureError, match="the reading at 695.000 ns is nan, not a finite"):
        tone.fit_tone(times, values)


@pytest.mark.parametrize("end_ns", [1499.0, 1200.0])
def test_a_run_shorter_than_one_whole_period_after_0p5_us_fails(tmp_path, monkeypatch, capsys,
                                                               end_ns):
    code, figures, text = measure(pair(tmp_path, sine(AT_50_DB_V), end_ns=end_ns), monkeypatch,
                                  capsys)
    assert code == 1 and not figures
    assert (f"the run ends at {end_ns:.3f} ns, before one whole tone period after 500.000 ns "
            "(1500.000 ns)") in text


def test_too_few_readings_for_the_fit_fail():
    with pytest.raises(MeasureError, match="7 readings, fewer than the 8"):
        tone.fit_tone(readings(1)[:7], [0.0] * 7)


def test_a_clock_too_slow_for_eight_readings_a_period_fails(tmp_path):
    folder = pair(tmp_path, sine(AT_50_DB_V))
    wave = tone.read(folder / "tone.txt", [*tone.PINS, *tone.OUTPUTS])
    with pytest.raises(MeasureError, match="2 integrating phases end from 500.000 ns to "
                                           "550.000 ns, fewer than the 8"):
        tone.readings(wave, VDD / 2, period=50e-9)


def test_identical_runs_fail(tmp_path, monkeypatch, capsys):
    folder = pair(tmp_path, lambda t: 0.0)
    code, figures, text = measure(folder, monkeypatch, capsys)
    assert code == 1 and not figures
    assert "the fitted amplitude is exactly 0" in text


def test_a_quiet_run_that_still_carries_the_tone_fails(tmp_path, monkeypatch, capsys):
    pair(tmp_path, sine(AT_50_DB_V))
    write(tmp_path / "tone_off.txt", lambda t: alternating(t * 1e9), avdd=supply_tone)
    code, figures, text = measure(tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert ("50.0000 mV at 1 MHz on AVDD in the run without the tone, where the bench puts "
            "0 mV") in text


def test_the_tone_on_the_other_supply_fails(tmp_path, monkeypatch, capsys):
    code, figures, text = measure(pair(tmp_path, sine(AT_50_DB_V), supply="dvdd"), monkeypatch,
                                  capsys)
    assert code == 1 and not figures
    assert "0.0000 mV at 1 MHz on AVDD in the tone run, where the bench puts 50 mV" in text


def fft_script():
    """benches/integrator/tone_fft.py, the second computation (not a package module)."""
    path = ROOT / "benches" / "integrator" / "tone_fft.py"
    spec = importlib.util.spec_from_file_location("tone_fft", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("phase", [0.0, 1.0, 2.5])
def test_the_fft_of_the_change_a_reading_agrees_with_the_fit(tmp_path, capsys, phase):
    """A tone, a line and a tone that the alternating DAC carries to 19 and 21 MHz: the FFT of
    the change a reading takes only the tone, as the fit does."""
    def effect(seconds: float) -> float:
        return (AT_50_DB_V * math.sin(OMEGA * seconds + phase) + 5e3 * seconds
                + 1e-3 * alternating(seconds * 1e9) * math.sin(OMEGA * seconds + 2 * phase))

    folder = pair(tmp_path, effect)
    script = fft_script()
    assert script.main([str(folder)]) == 0
    out = capsys.readouterr().out
    found = re.search(r"fit [\d.]+ uV, ([\d.]+) dB; FFT of the change a reading [\d.]+ uV, "
                      r"([\d.]+) dB", out)
    assert found, out
    assert float(found.group(2)) == pytest.approx(50.006, abs=0.01)


def test_the_fft_script_fails_when_the_two_computations_part(tmp_path, capsys):
    """A 2 mV tone that the alternating DAC carries, at the phase where the fit's line takes the
    most of it into 1 MHz (12%): the fit reads it, the FFT does not."""
    def effect(seconds: float) -> float:
        return (AT_50_DB_V * math.sin(OMEGA * seconds)
                + 2e-3 * alternating(seconds * 1e9) * math.sin(OMEGA * seconds + 1.5))

    assert fft_script().main([str(pair(tmp_path, effect))]) == 1
    captured = capsys.readouterr()
    print(captured.out)
    assert "differ by more than 2 dB and 10 uV" in captured.err


def test_the_fft_script_lets_two_computations_part_within_the_decks_noise(tmp_path, capsys):
    """The same at a 5 uV tone with 50 uV at 19 to 21 MHz: more than 2 dB apart, but within the
    10 uV that the deck's numerical spread leaves."""
    def effect(seconds: float) -> float:
        return (5e-6 * math.sin(OMEGA * seconds)
                + 50e-6 * alternating(seconds * 1e9) * math.sin(OMEGA * seconds + 1.5))

    assert fft_script().main([str(pair(tmp_path, effect))]) == 0
    out = capsys.readouterr().out
    apart = float(re.search(r"apart ([-+\d.]+) dB", out).group(1))
    assert abs(apart) > 2, out
