"""gm/ID tables: the lookup between grid points, and the errors on missing or garbled tables."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from daelith.sizing import gmid
from daelith.sizing.gmid import GmidError, Table

ROOT = Path(__file__).resolve().parents[2]


def small_table() -> Table:
    """A made-up table whose values differ with L, VSB and VDS, smooth along VGS."""
    l_um = np.array([0.5, 1.0])
    vsb = np.array([0.0, 0.2])
    vds = np.array([0.3, 0.4, 0.9])
    vgs = np.round(np.arange(0.2, 1.85, 0.05), 4)
    shape = (len(l_um), len(vsb), len(vds), len(vgs))
    values = {q: np.zeros(shape) for q in gmid.QUANTITIES}
    for i, l in enumerate(l_um):
        for j, s in enumerate(vsb):
            for k, d in enumerate(vds):
                vov = vgs - 0.45 - 0.1 * s
                # gm/ID falls with VGS; ID/W rises; gm/gds grows with VDS and L
                gm_id = 25.0 / (1.0 + np.exp(3.0 * vov)) + 3.0 * (1 - vgs / 2)
                values["gm_id_per_v"][i, j, k] = gm_id
                values["id_w_ua_um"][i, j, k] = np.exp(12.0 * (vgs - 1.0)) * (1 + d) / l * 50
                values["gm_gds"][i, j, k] = 100.0 * l * d + 10.0 * s
                values["gmb_gm"][i, j, k] = 0.2 + 0.1 * s
                values["ft_ghz"][i, j, k] = 1.0 + vgs / l
                values["cgg_ff_um"][i, j, k] = 2.0 * l + d
                values["cdd_ff_um"][i, j, k] = 0.8 - 0.1 * d
                values["css_ff_um"][i, j, k] = 3.0 * l
    return Table("nfet_01v8", "tt", l_um, vsb, vds, vgs, values)


def write_ordered(tmp_path: Path, vds_first: float) -> Path:
    """A table file whose VDS = vds_first rows come before the other VDS values."""
    path = tmp_path / "nfet_01v8_tt.tsv"
    gmid.write_table(small_table(), path)
    lines = path.read_text().splitlines()
    head = [ln for ln in lines if ln.startswith("#") or ln.startswith("l_um")]
    rows = [ln for ln in lines if ln not in head]
    first = [ln for ln in rows if float(ln.split("\t")[2]) == vds_first]
    rest = [ln for ln in rows if float(ln.split("\t")[2]) != vds_first]
    path.write_text("\n".join(head + first + rest) + "\n")
    return path


@pytest.mark.parametrize("vds_first", [0.3, 0.4])
def test_vds_halfway_reads_the_mean_whichever_is_listed_first(tmp_path, vds_first):
    table = gmid.load("nfet_01v8", "tt", write_ordered(tmp_path, vds_first).parent)
    lo = table.at(1.0, 0.3, 0.0, vgs_v=0.8)
    hi = table.at(1.0, 0.4, 0.0, vgs_v=0.8)
    mid = table.at(1.0, 0.35, 0.0, vgs_v=0.8)
    assert lo["gm_gds"] == pytest.approx(30.0, rel=1e-3)
    assert hi["gm_gds"] == pytest.approx(40.0, rel=1e-3)
    for q in gmid.QUANTITIES:
        assert mid[q] == pytest.approx((lo[q] + hi[q]) / 2, rel=1e-9), q


@pytest.mark.parametrize("vds_first", [0.3, 0.4])
def test_gm_id_lookup_halfway_reads_the_mean(tmp_path, vds_first):
    table = gmid.load("nfet_01v8", "tt", write_ordered(tmp_path, vds_first).parent)
    lo = table.at(0.5, 0.3, 0.2, gm_id=12.0)
    hi = table.at(0.5, 0.4, 0.2, gm_id=12.0)
    mid = table.at(0.5, 0.35, 0.2, gm_id=12.0)
    assert lo["gm_id_per_v"] == hi["gm_id_per_v"] == mid["gm_id_per_v"] == 12.0
    assert lo["id_w_ua_um"] != hi["id_w_ua_um"]
    for q in ("vgs_v", "id_w_ua_um", "gm_gds", "cgg_ff_um"):
        assert mid[q] == pytest.approx((lo[q] + hi[q]) / 2, rel=1e-9), q


def test_l_halfway_reads_the_mean():
    table = small_table()
    lo = table.at(0.5, 0.9, 0.0, vgs_v=0.7)
    hi = table.at(1.0, 0.9, 0.0, vgs_v=0.7)
    mid = table.at(0.75, 0.9, 0.0, vgs_v=0.7)
    assert lo["gm_gds"] == pytest.approx(45.0, rel=1e-3)
    assert hi["gm_gds"] == pytest.approx(90.0, rel=1e-3)
    assert mid["gm_gds"] == pytest.approx(67.5, rel=1e-6)


def test_lookups_by_gm_id_vgs_and_current_agree():
    table = small_table()
    by_gm_id = table.at(1.0, 0.4, 0.0, gm_id=10.0)
    by_vgs = table.at(1.0, 0.4, 0.0, vgs_v=by_gm_id["vgs_v"])
    by_id = table.at(1.0, 0.4, 0.0, id_w_ua_um=by_gm_id["id_w_ua_um"])
    assert by_vgs["gm_id_per_v"] == pytest.approx(10.0, rel=2e-3)
    assert by_id["vgs_v"] == pytest.approx(by_gm_id["vgs_v"], abs=1e-4)


def test_outside_the_grid_is_an_error_naming_the_axis():
    table = small_table()
    with pytest.raises(GmidError, match=r"VDS \(V\) = 0.95 is outside"):
        table.at(1.0, 0.95, 0.0, vgs_v=0.8)
    with pytest.raises(GmidError, match=r"L \(um\) = 0.3 is outside"):
        table.at(0.3, 0.4, 0.0, vgs_v=0.8)
    with pytest.raises(GmidError, match="gm/ID = 40 /V is outside"):
        table.at(1.0, 0.4, 0.0, gm_id=40.0)
    with pytest.raises(GmidError, match="exactly one"):
        table.at(1.0, 0.4, 0.0, gm_id=10.0, vgs_v=0.8)


def test_gm_id_lookup_keeps_to_the_strong_inversion_side():
    """A hump below the peak (as pfet_01v8 has) is not taken for the strong-inversion side."""
    table = small_table()
    curve = table.values["gm_id_per_v"]
    vgs = table.vgs_v
    curve[..., vgs < 0.5] = 14.0 - 20.0 * (0.5 - vgs[vgs < 0.5])  # falls again below 0.5 V
    got = table.at(1.0, 0.4, 0.0, gm_id=12.0)
    assert got["vgs_v"] > 0.5


def test_missing_corner_is_an_error_naming_device_corner_and_file(tmp_path):
    gmid.write_table(small_table(), tmp_path / "nfet_01v8_tt.tsv")
    with pytest.raises(GmidError, match=r"no gm/ID table for nfet_01v8 at corner ss: .*"
                                        r"nfet_01v8_ss.tsv is missing"):
        gmid.load("nfet_01v8", "ss", tmp_path)
    with pytest.raises(GmidError, match="corner 'sf' is unknown"):
        gmid.load("nfet_01v8", "sf", tmp_path)


@pytest.mark.parametrize("garble, message", [
    (lambda rows: rows[:9] + [rows[9].replace("\t", "\tx", 1)] + rows[10:], r":10: garbled"),
    (lambda rows: rows[:9] + [rows[9].rsplit("\t", 1)[0]] + rows[10:], r":10: garbled: 36 cells"),
    (lambda rows: rows[:-1], "garbled: no row for L"),
    (lambda rows: rows + [rows[-1]], "appears twice"),
    (lambda rows: [r.replace("gm_gds", "gm_gdz") for r in rows], "unknown quantity 'gm_gdz'"),
    (lambda rows: [r for r in rows if not r.startswith("l_um")], "no column line"),
    (lambda rows: rows[:9] + [rows[9].rsplit("\t", 1)[0] + "\tinf"] + rows[10:], "not finite"),
])
def test_garbled_table_is_an_error_naming_the_file(tmp_path, garble, message):
    path = tmp_path / "nfet_01v8_tt.tsv"
    gmid.write_table(small_table(), path)
    rows = path.read_text().splitlines()
    path.write_text("\n".join(garble(rows)) + "\n")
    with pytest.raises(GmidError, match="nfet_01v8_tt.tsv" + ".*" + message):
        gmid.load("nfet_01v8", "tt", tmp_path)


# --- the committed tables -------------------------------------------------------------------

@pytest.mark.parametrize("device", list(gmid.DEVICES))
@pytest.mark.parametrize("corner", list(gmid.CORNERS))
def test_committed_table_names_its_generator_and_command(device, corner):
    path = gmid.table_path(device, corner)
    head = path.read_text().splitlines()[:3]
    assert "generated by daelith.sizing.gmid with `make gmid`" in head[1]
    assert "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" in head[2]


def test_committed_tables_are_compact():
    assert sum(p.stat().st_size for p in gmid.DATA_DIR.glob("*.tsv")) <= 3_000_000


def test_gain_falls_at_low_vds_as_design_review_r10_says():
    """nfet, L = 1 um, ss 125 C: gm/gds near 120 to 190 at VDS = 0.9 V, under 60 at 0.3 V."""
    table = gmid.load("nfet_01v8", "ss")
    hi = table.at(1.0, 0.9, 0.0, gm_id=12.0)["gm_gds"]
    lo = table.at(1.0, 0.3, 0.0, gm_id=12.0)["gm_gds"]
    assert 120 <= hi <= 190 and 30 <= lo <= 60
    assert math.isclose(table.at(1.0, 0.3, 0.0, gm_id=12.0)["gm_id_per_v"], 12.0)
