"""Noise bench's figure on synthetic sequences and waveforms"""
from __future__ import annotations

import math
import random
import re

import pytest

from daelith.measure import noise
from daelith.measure.waveform import MeasureError

FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")
SIGMA = 100e-6
IN_BAND = SIGMA * math.sqrt(2.5 / 20)
# a white sequence of 4096 samples reads within 5% of its in-band rms (about 3 sigma of the
# estimate over 107 bins)
TOLERANCE = 0.05


def white(count: int, seed: int = 1) -> list[float]:
    generator = random.Random(seed)
    return [generator.gauss(0.0, SIGMA) for _ in range(count)]


def tone(count: int, hertz: float, amplitude: float) -> list[float]:
    return [amplitude * math.sin(2 * math.pi * hertz * index / 40e6 + 0.3) for index in range(count)]


def write(path, referred: list[float], offset: float = 30e-6, dac: float = 0.4,
          nan_at: int | None = None) -> None:
    """Phases of 25 ns from 0; the output steps by 0.5 e[k] minus or plus dac in phase k."""
    lines = ["time v(p1) v(p2) v(outp) v(outn)"]
    output = 0.0
    for index, value in enumerate([0.0, *referred]):
        output += 0.5 * value + offset - (dac if index % 2 == 0 else -dac)
        start = index * 25e-9
        p1, p2 = (1.8, 0.0) if index % 2 == 0 else (0.0, 1.8)
        for time, high in ((start + 0.1e-9, True), (start + 21.1e-9, True),
                           (start + 21.3e-9, False), (start + 24.9e-9, False)):
            level = 1.0 if high else 0.0
            half = output / 2
            row = [time, p1 * level, p2 * level, 0.9 + half, 0.9 - half]
            lines.append(" ".join(f"{field:.9e}" for field in row))
    if nan_at is not None:
        fields = lines[nan_at].split()
        fields[3] = "nan"
        lines[nan_at] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def measure(path, capsys, monkeypatch, *options) -> tuple[int, dict, str]:
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    code = noise.main(["--file", str(path), "--settle", "0", *options])
    out, err = capsys.readouterr()
    return code, {name: float(number) for name, number in FIGURE.findall(out)}, out + err


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_white_sequence_reads_its_in_band_rms(seed):
    found = noise.inband_rms(white(4096, seed))
    print(f"seed {seed}: {found * 1e6:.2f} uV against {IN_BAND * 1e6:.2f} uV")
    assert found == pytest.approx(IN_BAND, rel=TOLERANCE)


def test_tone_in_band_is_included():
    sequence = [a + b for a, b in zip(white(4096), tone(4096, 1e6, 10 * SIGMA))]
    expected = math.sqrt(IN_BAND ** 2 + (10 * SIGMA) ** 2 / 2)
    assert noise.inband_rms(sequence) == pytest.approx(expected, rel=TOLERANCE)


@pytest.mark.parametrize("hertz", [3.5e6, 10e6, 20e6])
def test_tone_out_of_band_is_excluded(hertz):
    sequence = [a + b for a, b in zip(white(4096), tone(4096, hertz, 10 * SIGMA))]
    assert noise.inband_rms(sequence) == pytest.approx(IN_BAND, rel=TOLERANCE)


def test_mean_and_half_rate_steps_are_removed():
    sequence = [value + 0.01 + (0.4 if index % 2 else -0.4)
                for index, value in enumerate(white(4096))]
    assert noise.inband_rms(sequence) == pytest.approx(IN_BAND, rel=TOLERANCE)


@pytest.mark.parametrize("count,passes", [(31, False), (32, True)])
def test_too_few_samples_fail(count, passes):
    if passes:
        assert noise.inband_rms(white(count)) > 0
    else:
        with pytest.raises(MeasureError, match="31 samples, fewer than the 32"):
            noise.inband_rms(white(count))


def test_nan_sample_fails():
    sequence = white(64)
    sequence[10] = math.nan
    with pytest.raises(MeasureError, match="sample 10 is not finite"):
        noise.inband_rms(sequence)


def test_file_gives_the_input_referred_figure(tmp_path, capsys, monkeypatch):
    path = tmp_path / "noise.txt"
    write(path, white(2048))
    code, figures, text = measure(path, capsys, monkeypatch)
    assert code == 0, text
    assert figures["inband_noise_uv"] == pytest.approx(IN_BAND * 1e6, rel=2 * TOLERANCE)
    assert "2049 phase ends" in text


@pytest.mark.parametrize("steps,passes", [(31, False), (32, True)])
def test_file_with_too_few_phases_fails(tmp_path, capsys, monkeypatch, steps, passes):
    path = tmp_path / "noise.txt"
    write(path, white(steps))
    code, figures, text = measure(path, capsys, monkeypatch)
    assert (code == 0) is passes, text
    assert ("inband_noise_uv" in figures) is passes
    if not passes:
        assert "31 steps from 0.000 ns on, fewer than the 32" in text


@pytest.mark.parametrize("dac,passes", [(0.29, False), (0.31, True), (0.49, True), (0.51, False)])
def test_dac_steps_outside_0p4_volt_fail(tmp_path, capsys, monkeypatch, dac, passes):
    path = tmp_path / "noise.txt"
    write(path, white(64), dac=dac)
    code, figures, text = measure(path, capsys, monkeypatch)
    assert (code == 0) is passes, text
    if not passes:
        assert "the integrator is not running" in text


def test_missing_file_fails(tmp_path, capsys, monkeypatch):
    code, figures, text = measure(tmp_path / "noise.txt", capsys, monkeypatch)
    assert code == 1
    assert not figures
    assert "no such file" in text


def test_garbled_file_fails(tmp_path, capsys, monkeypatch):
    path = tmp_path / "noise.txt"
    write(path, white(64))
    lines = path.read_text().splitlines()
    lines[40] = lines[40][:20]
    path.write_text("\n".join(lines) + "\n")
    code, figures, text = measure(path, capsys, monkeypatch)
    assert code == 1
    assert not figures
    assert "line 41 has" in text


def test_nan_in_file_fails(tmp_path, capsys, monkeypatch):
    path = tmp_path / "noise.txt"
    write(path, white(64), nan_at=50)
    code, figures, text = measure(path, capsys, monkeypatch)
    assert code == 1
    assert not figures
    assert "not finite" in text


def test_missing_phase_fails(tmp_path, capsys, monkeypatch):
    path = tmp_path / "noise.txt"
    write(path, white(64))
    lines = path.read_text().splitlines()
    # hold P1 low through the phase that starts at 250 ns
    for number in range(1 + 10 * 4, 1 + 11 * 4):
        fields = lines[number].split()
        fields[1] = "0.000000000e+00"
        lines[number] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    code, figures, text = measure(path, capsys, monkeypatch)
    assert code == 1
    assert "are not two phases 25 ns apart" in text


def test_bench_length_record_reads_8_percent_low_and_scatters_30_percent():
    generator = random.Random(5)
    readings = [noise.inband_rms([generator.gauss(0.0, 1.0) for _ in range(67)]) / math.sqrt(1 / 8)
                for _ in range(1000)]
    mean = sum(readings) / len(readings)
    spread = math.sqrt(sum((reading - mean) ** 2 for reading in readings) / (len(readings) - 1))
    print(f"67 samples: mean {mean:.3f}, sigma {spread:.3f} of the in-band rms")
    assert 0.88 <= mean <= 0.96
    assert 0.27 <= spread <= 0.35
