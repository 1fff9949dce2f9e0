"""The integrator's settle, residue and cmfb decks: sections in order, the sources the post scripts
count, and every vector the post scripts read written by the deck."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from daelith.measure import cmfb, gates, residue, settle
from daelith.xschem import netlist

ROOT = Path(__file__).resolve().parents[2]
SECTIONS = ["include", "options", "parameters", "initial conditions", "sources",
            "device under test", "measures"]
WANTED = {
    "settle": [*settle.PINS, *settle.OUTPUTS, *settle.SUPPLIES, *gates.gate_vectors()],
    "residue": [*gates.gate_vectors(), *(v for pair in residue.PLATES.values() for v in pair)],
    "cmfb": [*cmfb.PINS, *cmfb.INPUTS, *cmfb.OUTPUTS, cmfb.VCM],
}


@pytest.fixture(scope="module", params=["settle", "residue", "cmfb"])
def bench(request, tmp_path_factory):
    name = request.param
    sch = ROOT / "benches" / "integrator" / f"{name}.sch"
    return name, netlist(sch, tmp_path_factory.mktemp(name), cell=False).read_text()


def test_sections_in_order(bench):
    name, deck = bench
    found = [s for s in re.findall(r"^\* --- ([a-z ]+)", deck, re.M)]
    print(f"{name}: {found}")
    assert [s for s in found if s in SECTIONS] == SECTIONS


def test_every_vector_the_post_script_reads_is_written(bench):
    name, deck = bench
    line = re.search(rf"^wrdata {name}\.txt (.*)$", deck, re.M)
    assert line, f"{name}: no wrdata {name}.txt"
    written = {v.lower() for v in line.group(1).split()}
    missing = [v for v in WANTED[name] if v.lower() not in written]
    assert not missing, f"{name}: the deck does not write {missing}"


def test_supplies_are_fed_from_vdd_and_metered_at_the_pins(bench):
    _, deck = bench
    assert re.search(r"^VAVDD avdd GND \{vdd\}", deck, re.M)
    assert re.search(r"^VDVDD dvdd GND \{vdd\}", deck, re.M)
    # the IBIAS current from its own vdd source, through a 0 V meter whose + side is the pin
    assert re.search(r"^VBSUP vbsup GND \{vdd\}", deck, re.M)
    assert re.search(r"^IBIAS vbsup ib_src \{ibias\}", deck, re.M)
    assert re.search(r"^VIBIAS ibias ib_src 0", deck, re.M)


def test_clock_levels_follow_vdd(bench):
    _, deck = bench
    for pin in ("p1", "p2", "rst", "d"):
        assert re.search(rf"^B{pin.upper()} {pin} GND V = 'vdd\*v\({pin}_unit\)'", deck, re.M), pin
