"""The Monte Carlo report: statistics on known samples, the worst on the right side of each
limit in both orders, and runs that are missing, garbled or short of samples."""
from __future__ import annotations

import math
from pathlib import Path

import pytest

from daelith.views import mc_report
from daelith.views.mc_report import ReportError, Row

ROOT = Path(__file__).resolve().parents[2]
RESIDUE = Row("reset_residue_mc", 0.1, True, "%")
TONE = Row("supply_rejection_mc", 50.0, False, "dB")


def values_csv(path: Path, row: str, values: list[float], extra: str = "") -> Path:
    lines = ["row,where,value,unit,netlist", f"{row},tt,0.05,%,schematic"]
    lines += [f"{row},tt sample {k},{v},%,schematic" for k, v in enumerate(values, 1)]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_the_locked_mismatch_rows_are_read():
    rows = mc_report.mc_rows(ROOT / "signoff" / "integrator.limits.toml")
    assert rows["reset_residue_mc"] == Row("reset_residue_mc", 0.1, True, "%")
    assert rows["supply_rejection_mc"].is_max is False
    assert rows["cm_error_mc"].limit == 30


def test_mean_sigma_worst_and_yield_of_known_samples(tmp_path):
    samples = mc_report.read_samples(values_csv(tmp_path / "v.csv", RESIDUE.name,
                                                [0.02, 0.04, 0.06, 0.08]), RESIDUE.name)
    summary = mc_report.summarise(RESIDUE, samples, 4)
    assert summary.mean == pytest.approx(0.05)
    assert summary.sigma == pytest.approx(math.sqrt(0.002 / 3))
    assert (summary.worst, summary.worst_sample, summary.passed) == (0.08, 4, 4)


@pytest.mark.parametrize("values, worst, sample", [([0.101, 0.05], 0.101, 1),
                                                   ([0.05, 0.101], 0.101, 2)])
def test_a_max_row_takes_the_largest_in_either_order(tmp_path, values, worst, sample):
    samples = mc_report.read_samples(values_csv(tmp_path / "v.csv", RESIDUE.name, values),
                                     RESIDUE.name)
    summary = mc_report.summarise(RESIDUE, samples, 2)
    assert (summary.worst, summary.worst_sample, summary.passed) == (worst, sample, 1)


@pytest.mark.parametrize("values, worst, sample", [([49.99, 60.0], 49.99, 1),
                                                   ([60.0, 49.99], 49.99, 2)])
def test_a_min_row_takes_the_least_in_either_order(tmp_path, values, worst, sample):
    samples = mc_report.read_samples(values_csv(tmp_path / "v.csv", TONE.name, values),
                                     TONE.name)
    summary = mc_report.summarise(TONE, samples, 2)
    assert (summary.worst, summary.worst_sample, summary.passed) == (worst, sample, 1)


def test_a_value_on_the_limit_meets_it():
    assert RESIDUE.meets(0.1) and TONE.meets(50.0)
    assert not RESIDUE.meets(0.1000001) and not TONE.meets(49.9999)


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(ReportError, match="no such file"):
        mc_report.read_samples(tmp_path / "none.csv", RESIDUE.name)


def test_a_garbled_value_fails(tmp_path):
    path = values_csv(tmp_path / "v.csv", RESIDUE.name, [0.05],
                      f"{RESIDUE.name},tt sample 2,oops,%,schematic\n")
    with pytest.raises(ReportError, match="not a number"):
        mc_report.read_samples(path, RESIDUE.name)


def test_a_nan_fails(tmp_path):
    path = values_csv(tmp_path / "v.csv", RESIDUE.name, [0.05, float("nan")])
    with pytest.raises(ReportError, match="nan"):
        mc_report.read_samples(path, RESIDUE.name)


def test_a_file_that_is_not_a_values_table_fails(tmp_path):
    path = tmp_path / "v.csv"
    path.write_text("a,b\n1,2\n")
    with pytest.raises(ReportError, match="not a values.csv"):
        mc_report.read_samples(path, RESIDUE.name)


def test_a_run_short_of_samples_fails(tmp_path):
    samples = mc_report.read_samples(values_csv(tmp_path / "v.csv", RESIDUE.name,
                                                [0.05] * 299), RESIDUE.name)
    with pytest.raises(ReportError, match="299 samples read, 300 wanted"):
        mc_report.summarise(RESIDUE, samples, 300)
