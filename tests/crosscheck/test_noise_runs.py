"""The noise bench's runs in the integrator's sign-off: a figure at every corner, and the tt run's
rms over the whole Nyquist band against a hand estimate from the same run's .noise figures.

Reads the runs of `make signoff` in build/signoff/integrator; a missing run or corner fails.
"""
from __future__ import annotations

import csv
import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build" / "signoff" / "integrator" / "spec"
CORNERS = ("tt", "ss_hot", "ff_cold")
# mean of |2 - exp(-jw)|^2 over 0 to pi: the OTA's output noise in the steps
OTA_SHAPE = 5.0
TOLERANCE = 0.2


def printed(path: Path, pattern: str) -> float:
    assert path.is_file(), f"{path} is missing: run make signoff first"
    found = re.findall(pattern, path.read_text(), re.M)
    assert len(found) == 1, f"{path}: {pattern!r} found {len(found)} times"
    return float(found[0])


def test_every_corner_prints_inband_noise():
    table = RUN / "values.csv"
    assert table.is_file(), f"{table} is missing: run make signoff first"
    with table.open() as handle:
        rows = [row for row in csv.DictReader(handle) if row["row"] == "inband_noise"]
    values = {row["where"]: float(row["value"]) for row in rows}
    for corner in CORNERS:
        print(f"noise: inband_noise at {corner}: {values.get(corner)} uV")
    assert sorted(values) == sorted(CORNERS)
    assert all(math.isfinite(value) and value > 0 for value in values.values())


# A listed miss (docs/misses.md): seed 1's draw of the sources reads 37% over the hand estimate
# since the plate-to-plate reset changed the deck; seeds 2 to 4 of the same deck read 10 to 15% over.
@pytest.mark.xfail(strict=True, reason="seed 1's draw of the noise sources reads 795.8 uV at tt "
                   "against a hand estimate of 580.6 uV; seeds 2 to 4 read 638 to 669 uV")
def test_tt_rms_over_the_nyquist_band_against_the_noise_figures():
    folder = RUN / "noise" / "tt"
    sampled = printed(folder / "run.log", r"^noise_samp_uv = (\S+)$")
    reset = printed(folder / "run.log", r"^noise_reset_uv = (\S+)$")
    output = printed(folder / "run.log", r"^noise_out_uv = (\S+)$")
    found = printed(folder / "post.log", r"rms over 0 to 20 MHz: (\S+) uV$")
    expected = math.sqrt(2 * (sampled**2 + reset**2) + OTA_SHAPE * output**2)
    print(f"noise: rms over 0 to 20 MHz at tt {found:.1f} uV, hand estimate {expected:.1f} uV")
    assert abs(found / expected - 1) <= TOLERANCE
