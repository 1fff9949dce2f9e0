"""Waveform files and the run folder of the measures"""
from __future__ import annotations

import ast
import os
import subprocess
import sys
from pathlib import Path

import pytest

from daelith.measure import residue, settle
from daelith.measure.waveform import MeasureError, read
from measure_waves import HOLD, STRETCH, Bench

ROOT = Path(__file__).resolve().parents[2]
MODULES = {"settle": settle, "residue": residue}


def valid(bench: str) -> Bench:
    if bench == "settle":
        holds = [STRETCH if index in (4, 7) else HOLD for index in range(14)]
        return Bench(holds).with_outputs((0.05, 0.05), (0.8, -0.8)).with_supplies()
    return Bench([HOLD] * 10).with_plates([0.05] * 9, [0.05] * 9)


def run(bench: str, path: Path, capsys, monkeypatch) -> tuple[int, str]:
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    code = MODULES[bench].main(["--file", str(path)])
    out, err = capsys.readouterr()
    return code, out + err


def corrupt(path: Path, row: int, edit) -> Path:
    lines = path.read_text().splitlines()
    lines[row] = edit(lines[row])
    path.write_text("\n".join(lines) + "\n")
    return path


def no_figures(text: str) -> bool:
    return not any(" = " in line for line in text.splitlines())


# files that can't be read

@pytest.mark.parametrize("bench", MODULES)
def test_missing_file_fails(tmp_path, capsys, monkeypatch, bench):
    code, text = run(bench, tmp_path / "nothing.txt", capsys, monkeypatch)
    assert code == 1 and no_figures(text)
    assert f"{tmp_path / 'nothing.txt'}: no such file" in text


@pytest.mark.parametrize("bench,vector", [("settle", "v(outn)"), ("settle", "i(vdvdd)"),
                                          ("settle", "v(xdut.p2db)"),
                                          ("residue", "v(xdut.dacn_r)")])
def test_missing_vector_fails(tmp_path, capsys, monkeypatch, bench, vector):
    path = valid(bench).write(tmp_path / f"{bench}.txt", drop=(vector,))
    code, text = run(bench, path, capsys, monkeypatch)
    assert code == 1 and no_figures(text)
    assert f"{path}: no vector {vector} among" in text


@pytest.mark.parametrize("bench", MODULES)
@pytest.mark.parametrize("edit,message", [
    (lambda line: line.rsplit(maxsplit=1)[0], "line 301 has"),
    (lambda line: line + " 1.0000000e+00", "line 301 has"),
    (lambda line: line.replace("e-0", "x-0", 1), "line 301 holds something that is not a number"),
    (lambda line: line.replace(line.split()[2], "nan", 1), "line 301 has"),
    (lambda line: line.replace(line.split()[1], "-inf", 1), "line 301 has"),
], ids=["field-short", "field-extra", "not-a-number", "nan", "inf"])
def test_garbled_row_fails(tmp_path, capsys, monkeypatch, bench, edit, message):
    path = corrupt(valid(bench).write(tmp_path / f"{bench}.txt"), 300, edit)
    code, text = run(bench, path, capsys, monkeypatch)
    assert code == 1 and no_figures(text)
    assert f"{path}: {message}" in text


@pytest.mark.parametrize("bench", MODULES)
def test_header_without_rows_fails(tmp_path, capsys, monkeypatch, bench):
    path = valid(bench).write(tmp_path / f"{bench}.txt")
    path.write_text(path.read_text().splitlines()[0] + "\n")
    code, text = run(bench, path, capsys, monkeypatch)
    assert code == 1 and no_figures(text)
    assert f"{path}: 0 rows of numbers" in text


@pytest.mark.parametrize("bench", MODULES)
def test_nan_names_its_vector(tmp_path, capsys, monkeypatch, bench):
    path = valid(bench).write(tmp_path / f"{bench}.txt")
    header = path.read_text().split()[:3]
    path = corrupt(path, 300, lambda line: line.replace(line.split()[2], "nan", 1))
    code, text = run(bench, path, capsys, monkeypatch)
    assert code == 1 and no_figures(text)
    assert f"line 301 has {header[2]} not finite (nan or inf)" in text


@pytest.mark.parametrize("bench", MODULES)
@pytest.mark.parametrize("content,message", [
    ("", "the file is empty"),
    ("\n\n", "the file is empty"),
    (" 0.0 1.0\n 1e-9 1.0\n", "is not a header of vector names starting with time"),
    (" time v(a) time v(b)\n 0 1 0 1\n", "more than one time column"),
], ids=["empty", "blank", "no-header", "two-scales"])
def test_empty_or_headless_file_fails(tmp_path, capsys, monkeypatch, bench, content, message):
    path = tmp_path / f"{bench}.txt"
    path.write_text(content)
    code, text = run(bench, path, capsys, monkeypatch)
    assert code == 1 and no_figures(text)
    assert f"{path}: " in text and message in text


def test_time_going_back_fails(tmp_path, capsys, monkeypatch):
    path = valid("residue").write(tmp_path / "residue.txt")
    lines = path.read_text().splitlines()
    lines[40], lines[41] = lines[41], lines[40]
    path.write_text("\n".join(lines) + "\n")
    code, text = run("residue", path, capsys, monkeypatch)
    assert code == 1 and no_figures(text)
    assert "line 42 goes back in time" in text


# reading a waveform

def test_crossings_values_and_integrals_interpolate_linearly(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text(" time v(a)\n 0 0\n 1e-9 0\n 3e-9 1.8\n 5e-9 1.8\n 6e-9 0\n")
    wave = read(path, ["V(A)"])
    rise, fall = wave.crossings("v(a)", 0.9)
    assert rise == (pytest.approx(2e-9), True)
    assert fall == (pytest.approx(5.5e-9), False)
    assert wave.value_at("v(a)", 2.5e-9) == pytest.approx(1.35)

    # check 0.9 V over 2 ns, 1.8 V over 2 ns and 1.35 V over 0.5 ns
    assert wave.integral("v(a)", 0.5e-9, 5.5e-9) == pytest.approx(6.075e-9)
    with pytest.raises(MeasureError, match="the run is too short"):
        wave.value_at("v(a)", 6.1e-9)


# run folder and DVDD

def script(bench: str, environment: dict, folder: Path) -> subprocess.CompletedProcess:
    """Run a post script as signoff does: plain python3, from a given folder."""
    env = {key: value for key, value in os.environ.items()
           if not key.startswith("SIGNOFF_") and key != "PYTHONPATH"}
    env |= {"PYTHONPATH": str(ROOT), **environment}
    return subprocess.run(["python3", "-m", f"daelith.measure.{bench}"], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=120)


def test_post_script_reads_the_signoff_run_folder(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    valid("residue").write(folder / "residue.txt")
    done = script("residue", {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8"}, ROOT)
    assert done.returncode == 0, done.stderr
    assert "residue_pct = 0.05\n" in done.stdout
    assert f"reading {folder / 'residue.txt'}" in done.stdout


def test_post_script_falls_back_to_the_current_folder(tmp_path):
    valid("settle").write(tmp_path / "settle.txt")
    done = script("settle", {}, tmp_path)
    assert done.returncode == 0, done.stderr
    assert "settle_err_pct = 0.05\n" in done.stdout and "guard_ns = 0.4\n" in done.stdout


@pytest.mark.parametrize("environment,message", [
    ({"SIGNOFF_DIR": "/nonexistent/run"}, "SIGNOFF_DIR names /nonexistent/run, which is not"),
    ({"SIGNOFF_VDD": "high"}, "SIGNOFF_VDD is 'high', not a number of volts"),
])
def test_bad_environment_fails(tmp_path, environment, message):
    valid("residue").write(tmp_path / "residue.txt")
    done = script("residue", environment, tmp_path)
    assert done.returncode == 1
    assert message in done.stderr and " = " not in done.stdout


def test_measures_import_the_standard_library_only():
    for path in sorted((ROOT / "daelith/measure").glob("*.py")):
        tree = ast.parse(path.read_text())
        for node in ast.walk(tree):
            names = ([alias.name for alias in node.names] if isinstance(node, ast.Import)
                     else [node.module] if isinstance(node, ast.ImportFrom) else [])
            for name in names:
                top = name.split(".")[0]
                assert top in sys.stdlib_module_names or top == "daelith", (path.name, name)
                assert top != "daelith" or name.startswith("daelith.measure"), (path.name, name)
