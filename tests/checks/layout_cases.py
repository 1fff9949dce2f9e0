"""The layout check's cases (tests/cases/layout/cases.toml): where they are and how each is made.

They need the built test layouts: run `make layouts` first (`make checks` does). Each case's GDS
is the built layout (or a cell of tests/cases/layout/cells.py, drawn by Magic) with its edits
made by tests/cases/layout/edit_gds.py, written to build/cases/layout/gds/.
"""
from __future__ import annotations

import importlib.util
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES_DIR = ROOT / "tests" / "cases" / "layout"
INTENTS = ROOT / "tests" / "cases" / "intent"
OUT = ROOT / "build" / "cases" / "layout"


def _module(name: str):
    spec = importlib.util.spec_from_file_location(f"layout_cases_{name}", CASES_DIR / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


def cases() -> list[dict]:
    return tomllib.loads((CASES_DIR / "cases.toml").read_text())["case"]


def intent_of(case: dict) -> Path:
    if "intent" in case:
        return CASES_DIR / "intent" / case["intent"]
    return INTENTS / f"{case['base']}.toml"


def case_maker(fail):
    """make(case): the path of the case's GDS, made on first use; `fail` reports a missing base."""
    edit_gds = _module("edit_gds")
    cells = _module("cells")
    made: dict[str, Path] = {}

    def base(name: str) -> Path:
        if name in cells.CELLS:
            if name not in made:
                made[name] = cells.build(name, OUT / "cells")
            return made[name]
        path = ROOT / "build" / "gds" / f"{name}.gds"
        if not path.is_file():
            fail(f"{path} is missing: run `make layouts` first")
        return path

    def make(case: dict) -> Path:
        out = OUT / "gds" / f"{case['name']}.gds"
        if case.get("gds") == "missing":
            out.unlink(missing_ok=True)
            return out
        if case.get("gds") == "garbled":
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a GDS stream\n")
            return out
        return edit_gds.edit(base(case["base"]), out, list(case.get("edits", [])))
    return make
