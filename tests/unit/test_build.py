"""The build: reproducible Tcl and GDS, and a Magic failure that never leaves an empty cell."""
from __future__ import annotations

import hashlib
from pathlib import Path

import pytest

from daelith.build import build_cell
from daelith.magic import MagicError, Rect, Tcl, run_magic, zero_gds_dates
from daelith.primitives import DiffPair, GuardRingCell
from daelith.primitives.mos import MosUnit


def digest(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def test_same_parameters_give_identical_tcl_and_gds(tmp_path):
    pair = DiffPair("repro_pair", w_um=1, l_um=0.15, nf=4, units_a_side=2)
    first = build_cell(pair, tmp_path / "one")
    second = build_cell(pair, tmp_path / "two")
    assert first["tcl"].read_text() == second["tcl"].read_text()
    assert digest(first["gds"]) == digest(second["gds"])
    assert first["spice"].read_text() == second["spice"].read_text()


def test_build_writes_all_four_views(tmp_path):
    cell = GuardRingCell("views_ring", w_um=8, h_um=6)
    out = build_cell(cell, tmp_path)
    for key in ("tcl", "gds", "spice"):
        assert out[key].is_file() and out[key].stat().st_size > 0
    assert (out["mag"] / "views_ring.mag").is_file()


def test_missing_generator_fails_the_build(tmp_path):
    tcl = Tcl("no_generator")
    tcl.gencell("x1", "sky130_fd_pr__nofet_01v8", MosUnit("nfet_01v8", 1000, 150, 1)
                .gencell_params(), Rect(0, 0, 1000, 1000))
    script = tmp_path / "s.tcl"
    script.write_text(tcl.script("s.gds"))
    with pytest.raises(MagicError, match="nofet"):
        run_magic(script, tmp_path)
    assert not (tmp_path / "s.gds").exists()


def test_device_drawn_elsewhere_than_asked_fails(tmp_path):
    """The generator's box is compared with the box the layout expected."""
    unit = MosUnit("nfet_01v8", 1000, 150, 1)
    tcl = Tcl("wrong_box")
    tcl.gencell("x1", unit.kit_name, unit.gencell_params(), Rect(0, 0, 1000, 1000))
    script = tmp_path / "s.tcl"
    script.write_text(tcl.script("s.gds"))
    with pytest.raises(MagicError, match="expected"):
        run_magic(script, tmp_path)


def test_magic_complaint_without_tcl_error_fails(tmp_path):
    """Magic prints 'Unrecognized layer' and goes on; the runner still fails."""
    script = tmp_path / "s.tcl"
    script.write_text("cellname rename (UNNAMED) t\nload t\nbox 0 0 10 10\npaint nolayer\n"
                      "puts DAELITH-MAGIC-DONE\nexit 0\n")
    with pytest.raises(MagicError, match="Unrecognized layer"):
        run_magic(script, tmp_path)


def test_script_that_stops_early_fails(tmp_path):
    script = tmp_path / "s.tcl"
    script.write_text("exit 0\n")
    with pytest.raises(MagicError, match="without finishing"):
        run_magic(script, tmp_path)


def test_unknown_layer_is_refused_before_magic():
    with pytest.raises(ValueError, match="layer"):
        Tcl("t").paint("nolayer", Rect(0, 0, 100, 100))


def test_off_grid_rectangle_is_refused():
    with pytest.raises(ValueError, match="grid"):
        Tcl("t").paint("metal1", Rect(0, 0, 101, 100))
        Tcl("t").script("t.gds")


def test_cut_short_gds_fails(tmp_path):
    path = tmp_path / "cut.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58")  # a HEADER record and no ENDLIB
    with pytest.raises(MagicError, match="ENDLIB"):
        zero_gds_dates(path)
