"""Bad input: each refused with the parameter and its value named, and no file left behind."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

from daelith.magic import Rect
from daelith.primitives import (CascodeMirror, CascodePair, DiffPair, GuardRing, GuardRingCell,
                                PnpArray, ResArray)
from daelith.primitives.mos import ParameterError

ROOT = Path(__file__).resolve().parents[2]

BAD = [
    # (what, constructor, words the message must hold)
    ("width under the kit minimum", lambda: DiffPair("c", w_um=0.3), ["w_um", "0.3"]),
    ("length under 0.15 um", lambda: DiffPair("c", l_um=0.1), ["l_um", "0.1"]),
    ("zero fingers", lambda: DiffPair("c", nf=0), ["nf", "0"]),
    ("odd units where ABBA needs even", lambda: DiffPair("c", units_a_side=3), ["units_a_side", "3"]),
    ("zero units", lambda: DiffPair("c", units_a_side=0), ["units_a_side", "0"]),
    ("no dummy", lambda: DiffPair("c", dummies_a_side=0), ["dummies_a_side", "0"]),
    ("mirror without dummy", lambda: CascodeMirror("c", dummies_a_side=0), ["dummies_a_side", "0"]),
    ("unknown device", lambda: DiffPair("c", device="nfet_99v9"), ["device", "nfet_99v9"]),
    ("unknown pattern", lambda: DiffPair("c", pattern="AABB"), ["pattern", "AABB"]),
    ("ratio of 0", lambda: CascodeMirror("c", ratio=0), ["ratio", "0"]),
    ("odd reference and odd output units", lambda: CascodeMirror("c", ratio=3, ref_units=1),
     ["ref_units", "1"]),
    ("guard ring around an empty box", lambda: GuardRing("ptap", Rect(0, 0, 0, 3000)), ["box"]),
    ("test ring around an empty box", lambda: GuardRingCell("c", w_um=0, h_um=3), ["box", "0"]),
    ("ring kind that does not exist", lambda: GuardRing("xtap", Rect(0, 0, 1000, 1000)),
     ["kind", "xtap"]),
    ("ring too narrow for its contacts", lambda: GuardRing("ptap", Rect(0, 0, 1000, 1000), 300),
     ["width_um", "0.3"]),
    ("n-tap ring around an n-channel device", lambda: GuardRingCell("c", ring="ntap"),
     ["ring", "ntap", "nfet_01v8"]),
    ("length off the grid", lambda: DiffPair("c", l_um=0.5023), ["l_um", "0.5023"]),
    ("kit nokit", lambda: DiffPair("c", kit="nokit"), ["kit", "nokit"]),
    ("kit nokit for a mirror", lambda: CascodeMirror("c", kit="nokit"), ["kit", "nokit"]),
    ("kit nokit for a ring", lambda: GuardRingCell("c", kit="nokit"), ["kit", "nokit"]),
    ("kit nokit for a PNP array", lambda: PnpArray("c", kit="nokit"), ["kit", "nokit"]),
    ("PNP ratio other than 1:8 on 3 x 3", lambda: PnpArray("c", ratio=4), ["ratio", "4"]),
    ("PNP ratio 1:9 on 3 x 3", lambda: PnpArray("c", ratio=9), ["ratio", "9"]),
    ("PNP grid with no centre unit", lambda: PnpArray("c", grid=4, ratio=15), ["grid", "4"]),
    ("PNP grid other than 3 x 3", lambda: PnpArray("c", grid=5, ratio=24), ["grid", "5"]),
    ("PNP ratio not a whole number", lambda: PnpArray("c", ratio=8.0), ["ratio", "8.0"]),
    ("PNP device the array doesn't draw", lambda: PnpArray("c", device="pnp_05v5_W0p68L0p68"),
     ["device", "pnp_05v5_W0p68L0p68"]),
    ("PNP dummy ring not true or false", lambda: PnpArray("c", dummy_ring="yes"),
     ["dummy_ring", "yes"]),
    ("resistor width xhigh_po lacks", lambda: ResArray("c", width_um=0.5), ["width_um", "0.5"]),
    ("resistor width the project does not use", lambda: ResArray("c", width_um=2.85),
     ["width_um", "2.85"]),
    ("zero resistor segments", lambda: ResArray("c", segments=0), ["segments", "0"]),
    ("resistor counts that can't share a centroid", lambda: ResArray("c", segments=1, ratio=3),
     ["segments = 1", "ratio = 3"]),
    ("resistor ratio of 0", lambda: ResArray("c", ratio=0), ["ratio", "0"]),
    ("resistor row without dummy", lambda: ResArray("c", dummies_a_side=0),
     ["dummies_a_side", "0"]),
    ("kit nokit for a resistor array", lambda: ResArray("c", kit="nokit"), ["kit", "nokit"]),
    ("resistor length under the kit's least", lambda: ResArray("c", unit_l_um=0.4),
     ["unit_l_um", "0.4"]),
    ("cascode pair in one row", lambda: CascodePair("c", rows=1), ["rows", "1"]),
    ("cascode pair in an odd count of rows", lambda: CascodePair("c", units_a_side=3, rows=3),
     ["rows", "3"]),
    ("cascode pair's units that don't fill the rows", lambda: CascodePair("c", units_a_side=3),
     ["units_a_side", "3"]),
    ("cascode pair's cascodes that don't fill their rows",
     lambda: CascodePair("c", cascode_units_a_side=5), ["cascode_units_a_side", "5"]),
    ("cascode pair's cascodes in one row", lambda: CascodePair("c", cascode_rows=1),
     ["cascode_rows", "1"]),
    ("cascode pair without dummy", lambda: CascodePair("c", dummies_a_side=0),
     ["dummies_a_side", "0"]),
    ("cascode pair's cascode length under 0.15 um", lambda: CascodePair("c", cascode_l_um=0.1),
     ["cascode_l_um", "0.1"]),
    ("cascode pair's cascode with zero fingers", lambda: CascodePair("c", cascode_nf=0),
     ["cascode_nf", "0"]),
    ("kit nokit for a cascode pair", lambda: CascodePair("c", kit="nokit"), ["kit", "nokit"]),
]


@pytest.mark.parametrize("what,make,words", BAD, ids=[b[0] for b in BAD])
def test_bad_parameter_is_refused_by_name(what, make, words):
    with pytest.raises(ParameterError) as info:
        make()
    for word in words:
        assert word in str(info.value), f"{what}: {info.value!r} does not name {word!r}"


BAD_CASES = sorted((ROOT / "tests" / "cases" / "bad").glob("*.toml"))


@pytest.mark.parametrize("case", BAD_CASES, ids=[c.stem for c in BAD_CASES])
def test_bad_case_file_builds_nothing(case, tmp_path):
    """The build refuses the file, says why, and leaves no Tcl, GDS, netlist or partial file."""
    expect = case.read_text().splitlines()[0].removeprefix("# expect:").strip()
    out = tmp_path / "build"
    done = subprocess.run([sys.executable, "-m", "daelith.build", str(case), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert expect in done.stderr, done.stderr
    left = [p for p in out.rglob("*") if p.is_file() and p.parent.name != "probe"] \
        if out.exists() else []
    assert left == [], f"files left behind: {left}"


def test_bad_cases_are_there():
    assert len(BAD_CASES) >= 8
