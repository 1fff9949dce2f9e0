"""The layout check's command: the library run, a cell without intent, exit statuses, and a
missing tool or a crash that must fail."""
from __future__ import annotations

import subprocess
import sys

import daelith.check.layout as layout
from layout_cases import CASES_DIR, INTENTS, ROOT

PAIR = "diff_pair_n_w2_l0p5"


def run(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "daelith.check.layout", *args], cwd=ROOT,
                          capture_output=True, text=True)


def test_library_run_checks_every_cell_and_none_fails_on_its_inputs():
    done = run("signoff/primitives.toml", "--intent", "tests/cases/intent")
    cells, _ = layout.library(ROOT / "signoff" / "primitives.toml")
    assert f"layout check: {len(cells)} cell(s)" in done.stdout
    for cell in cells:
        assert f" {cell}: guard ring " in done.stdout, cell
    for word in ("intent", "gds", "nets", "devices", "crash"):
        assert f": {word}: " not in done.stdout, done.stdout


def test_cell_without_intent_fails():
    done = run(str(CASES_DIR / "library_no_intent.toml"), "--intent", str(INTENTS))
    assert done.returncode == 1
    assert "FAIL cell_without_intent: intent: the cell has no intent file" in done.stdout
    assert f"PASS {PAIR}: guard ring pair" in done.stdout
    assert "failing: cell_without_intent" in done.stdout


def test_one_cell_that_passes_exits_0():
    done = run("--gds", f"build/gds/{PAIR}.gds", "--intent", str(INTENTS / f"{PAIR}.toml"))
    assert done.returncode == 0, done.stdout
    assert "0 fail" in done.stdout


def test_missing_gds_exits_1():
    done = run("--gds", "build/gds/no_such_cell.gds", "--intent", str(INTENTS / f"{PAIR}.toml"))
    assert done.returncode == 1
    assert "FAIL diff_pair_n_w2_l0p5: gds: " in done.stdout


def test_configuration_without_library_fails(tmp_path):
    config = tmp_path / "empty.toml"
    config.write_text('name = "empty"\n')
    done = run(str(config), "--intent", str(INTENTS))
    assert done.returncode == 1
    assert "no [library]" in done.stdout


def test_missing_klayout_module_fails(monkeypatch, capsys):
    monkeypatch.setattr(layout, "db", None)
    assert layout.main(["--gds", f"build/gds/{PAIR}.gds", "--intent",
                        str(INTENTS / f"{PAIR}.toml")]) == 1
    assert "klayout Python module is missing" in capsys.readouterr().out


def test_a_crash_fails(monkeypatch, capsys):
    def broken(*args, **kwargs):
        raise ZeroDivisionError("deliberate")
    monkeypatch.setattr(layout, "ring_item", broken)
    monkeypatch.chdir(ROOT)
    assert layout.main(["--gds", f"build/gds/{PAIR}.gds", "--intent",
                        str(INTENTS / f"{PAIR}.toml")]) == 1
    out = capsys.readouterr().out
    assert f"FAIL {PAIR}: crash: ZeroDivisionError: deliberate" in out
    assert "PASS" not in out


def test_a_crash_while_tracing_fails(monkeypatch):
    import daelith.check.gds as gds

    def broken(*args, **kwargs):
        raise RuntimeError("deliberate")
    monkeypatch.setattr(gds, "trace", broken)
    _, items = layout.check(ROOT / "build" / "gds" / f"{PAIR}.gds", INTENTS / f"{PAIR}.toml")
    assert [(i.ok, i.name) for i in items] == [(False, "crash")]
