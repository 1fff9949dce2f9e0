"""A test layout whose schematic is drawn in xschem: its netlist keeps junction areas, holds the
primitive's own device, and a drawing that is missing or has other pins is refused."""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from daelith import build
from daelith.netlist import NetlistError, read_subckt
from daelith.primitives.mos import ParameterError

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "primitives.toml"
CELL = "guard_ring_p_8x6"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    prims = {p.cell: p for p in build.load_cases(CASES)}
    work = tmp_path_factory.mktemp("xschem_cell")
    return prims[CELL], build.schematic_of(prims[CELL], work)


def test_the_drawing_holds_the_primitives_own_device(drawn, tmp_path):
    prim, spice = drawn
    own = tmp_path / "own.spice"
    own.write_text(prim.spice())
    mine, theirs = read_subckt(spice, CELL), read_subckt(own, CELL)
    print(f"xschem: {mine.instances}\nprimitive: {theirs.instances}")
    assert mine.ports == theirs.ports == ["D", "G", "S", "B"]
    assert len(mine.instances) == len(theirs.instances) == 1
    a, b = mine.instances[0], theirs.instances[0]
    assert (a.nodes, a.model) == (b.nodes, b.model)
    for key in ("w", "l", "nf"):
        assert float(a.params[key]) == float(b.params[key]), key


def test_the_drawing_keeps_junction_areas(drawn):
    _, spice = drawn
    params = read_subckt(spice, CELL).instances[0].params
    for key in ("ad", "as", "pd", "ps"):
        assert key in params, f"{key} missing: netlisted without top_is_subckt?"


def test_a_missing_drawing_is_refused(tmp_path):
    cases = tmp_path / "cases.toml"
    cases.write_text(CASES.read_text().replace('"xschem/guard_ring_p_8x6.sch"',
                                               '"xschem/nothing_here.sch"'))
    with pytest.raises(ParameterError, match="must be an xschem file guard_ring_p_8x6.sch"):
        build.load_cases(cases)


def test_a_drawing_with_other_pins_fails(tmp_path):
    (tmp_path / "xschem").mkdir()
    sch = tmp_path / "xschem" / f"{CELL}.sch"
    shutil.copy(ROOT / "tests" / "cases" / "xschem" / f"{CELL}.sch", sch)
    sch.write_text(sch.read_text().replace("{name=p4 lab=B}", "{name=p4 lab=BODY}")
                   .replace("{lab=B}", "{lab=BODY}"))
    cases = tmp_path / "cases.toml"
    cases.write_text(CASES.read_text())
    prims = {p.cell: p for p in build.load_cases(cases)}
    with pytest.raises(NetlistError, match="pins"):
        build.schematic_of(prims[CELL], tmp_path / "work")
