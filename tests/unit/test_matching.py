"""The Pelgrom estimate behind the pair offset rows, and its failures on a bad kit file."""
from __future__ import annotations

import math
import tomllib
from pathlib import Path

import pytest

from daelith.primitives.matching import pair_offset_sigma_mv, vth0_slope_mv_um
from daelith.primitives.mos import ParameterError

ROOT = Path(__file__).resolve().parents[2]


def test_estimate_matches_the_hand_figure():
    # the kit's nfet_01v8 vth0_slope is 3.356 mV um: sqrt(2) 3.356 / sqrt(4 x 2 x 0.5) = 2.373 mV
    assert vth0_slope_mv_um("nfet_01v8") == pytest.approx(3.356)
    assert pair_offset_sigma_mv("nfet_01v8", 2.0, 0.5, 4) == pytest.approx(2.373, abs=1e-3)
    # pfet_01v8: 5.856 mV um, 8 fingers of 4 x 1 um a side: 1.464 mV
    assert pair_offset_sigma_mv("pfet_01v8", 4.0, 1.0, 8) == pytest.approx(1.464, abs=1e-3)


def test_offset_rows_are_twice_the_estimate():
    """Each pair's sigma row in the sign-off holds it to twice its threshold-only estimate."""
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    cases = {c["name"]: c for c in tomllib.loads(
        (ROOT / "tests" / "cases" / "primitives.toml").read_text())["cell"]}
    rows = [r for r in config["spec"] if r["name"].endswith("_offset_sigma")]
    assert len(rows) == 2
    for row in rows:
        c = cases[row["cell"]]
        est = pair_offset_sigma_mv(c["device"], c["w_um"], c["l_um"],
                                   c["nf"] * c["units_a_side"])
        assert row["max"] == math.floor(20 * est) / 10, row["name"]


def _kit(tmp_path: Path, text: str | None) -> Path:
    spice = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice"
    spice.mkdir(parents=True)
    if text is not None:
        (spice / "sky130_fd_pr__nfet_01v8__mismatch.corner.spice").write_text(text)
    return tmp_path


def test_missing_mismatch_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(_kit(tmp_path, None)))
    with pytest.raises(ParameterError, match="missing"):
        vth0_slope_mv_um("nfet_01v8")


def test_garbled_mismatch_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(_kit(tmp_path, ".param sky130_fd_pr__nfet_01v8__vth0_slope=\n")))
    with pytest.raises(ParameterError, match="gives no"):
        vth0_slope_mv_um("nfet_01v8")


def test_no_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ParameterError, match="PDK_ROOT"):
        vth0_slope_mv_um("nfet_01v8")
