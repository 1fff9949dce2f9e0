"""Tests on `signoff extract` netlists of the built test layouts (run after `make layouts`)."""
from __future__ import annotations

import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/primitives.toml"


@dataclass
class Extracted:
    """A flat extracted subcircuit: devices by line, wiring capacitors by net pair."""

    ports: list[str]
    devices: list[tuple[str, list[str], str, dict[str, float]]] = field(default_factory=list)
    wiring_f: dict[frozenset, float] = field(default_factory=dict)

    def wiring_between(self, a: str, b: str) -> float:
        return self.wiring_f.get(frozenset((a, b)), 0.0)


_NUM = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def number(text: str) -> float:
    match = _NUM.match(text)
    if match is None or match.group(2).lower()[:1] not in _SCALE:
        raise ValueError(f"cannot read the number {text!r}")
    return float(match.group(1)) * _SCALE[match.group(2).lower()[:1]]


def read_extracted(path: Path, cell: str) -> Extracted:
    """Read signoff's flat extracted netlist; fail on a line it cannot read."""
    out = None
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0] == ".subckt":
            if words[1] == cell:
                out = Extracted(words[2:])
            continue
        if out is None:
            continue
        if words[0] == ".ends":
            return out
        if words[0].startswith("Cw"):
            out.wiring_f[frozenset(words[1:3])] = out.wiring_between(*words[1:3]) + number(words[3])
            continue
        params = {k.lower(): number(v) for k, v in (w.split("=", 1) for w in words if "=" in w)}
        rest = [w for w in words[1:] if "=" not in w]
        out.devices.append((words[0], rest[:-1], rest[-1], params))
    raise ValueError(f"{path} has no complete .subckt {cell}")


@pytest.fixture(scope="session")
def extracted():
    """extracted(cell): run `signoff extract` on a built cell and read its netlist."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")

    def get(cell: str) -> Extracted:
        gds = ROOT / "build" / "gds" / f"{cell}.gds"
        if not gds.is_file():
            pytest.fail(f"{gds} is missing: run `make layouts` first")
        done = subprocess.run(["signoff", "extract", CONFIG, cell], cwd=ROOT,
                              capture_output=True, text=True)
        path = ROOT / "build" / "extracted" / f"{cell}.spice"
        if done.returncode != 0 or not path.is_file():
            pytest.fail(f"signoff extract {cell} failed:\n{done.stdout}\n{done.stderr}")
        return read_extracted(path, cell)
    return get
