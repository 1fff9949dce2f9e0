"""Simulation tests: ngspice runs, one thread each, one at a time (pytest runs them in turn)."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

NUMBER = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)")
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")
ROOT = Path(__file__).resolve().parents[2]


def run_ngspice(deck: str, workdir: Path, name: str) -> dict[str, float]:
    """Run a deck in ngspice (one thread) and read every `name = value` line it prints."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, capture_output=True,
                          text=True, env=env, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (workdir / f"{name}.log").write_text(log)
    if done.returncode != 0:
        pytest.fail(f"ngspice failed on {path}:\n{log[-3000:]}")
    values = {}
    for line in log.splitlines():
        match = NUMBER.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def run_post(bench: str, folder: Path, vdd: float) -> tuple[int, dict[str, float], str]:
    """Run a bench's post script as signoff does: plain python3 in the project's root."""
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": f"{vdd:g}"}
    done = subprocess.run(["python3", "-m", f"daelith.measure.{bench}"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)
    text = done.stdout + done.stderr
    return done.returncode, {name: float(value) for name, value in FIGURE.findall(text)}, text


@pytest.fixture(scope="session")
def pdk_root() -> str:
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return root
