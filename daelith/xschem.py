"""Netlists from xschem schematics, as the Makefile writes them, for tests and layout scripts.

A cell is netlisted with top_is_subckt, so that its `.subckt CELL` is real (plain `-n` comments
it out: design review R3) and every device keeps its junction areas (lvs_netlist drops them:
design review R14); a bench with plain `-n`, as an ngspice deck. The kit's xschemrc is used,
with the project's root on the symbol path (benches name blocks/B/C.sym). HOME may be empty.
xschem exits 0 when a symbol is missing and writes "IS MISSING" in the netlist, so that fails here.
"""
from __future__ import annotations

import os
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class XschemError(RuntimeError):
    """xschem failed, wrote no netlist, or left a symbol out."""


def rcfile() -> Path:
    """The kit's xschemrc under $PDK_ROOT."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise XschemError("PDK_ROOT is not set")
    path = Path(pdk_root) / "sky130A/libs.tech/xschem/xschemrc"
    if not path.is_file():
        raise XschemError(f"the kit's xschemrc is not at {path}")
    return path


def netlist(schematic: Path, out_dir: Path, cell: bool, root: Path = ROOT) -> Path:
    """Netlist one schematic into out_dir; cell=True for a cell (top_is_subckt), False for a bench."""
    schematic = Path(schematic).resolve()
    if not schematic.is_file():
        raise XschemError(f"{schematic} does not exist")
    out_dir.mkdir(parents=True, exist_ok=True)
    tcl = f"append XSCHEM_LIBRARY_PATH :{root}; set undo_type memory"
    if cell:
        tcl += "; set top_is_subckt 1"
    out = out_dir / f"{schematic.stem}.spice"
    out.unlink(missing_ok=True)
    with tempfile.TemporaryDirectory() as home:
        (Path(home) / ".xschem").mkdir()
        done = subprocess.run(
            ["xschem", "-n", "-s", "-q", "--no_x", "--rcfile", str(rcfile()), "-o", str(out_dir),
             "--tcl", tcl, str(schematic)],
            cwd=root, env={**os.environ, "HOME": home}, capture_output=True, text=True,
            timeout=120)
    if done.returncode != 0 or not out.is_file():
        raise XschemError(f"xschem failed on {schematic} (exit {done.returncode}): "
                          f"{done.stderr.strip()[-400:]}")
    if "IS MISSING" in out.read_text():
        raise XschemError(f"{out}: a symbol of {schematic.name} is missing")
    return out
