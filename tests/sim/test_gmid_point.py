"""The gm/ID tables against a second simulation: one device off every grid line."""
from __future__ import annotations

import pytest

from daelith.sizing import gmid

from .conftest import run_ngspice

DECK = """* one nfet_01v8 between the tables' grid points: L 0.75 um, VDS 0.35 V, VSB 0.15 V
.lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 125
vg g 0 {vgs}
vd d 0 0.35
vb b 0 -0.15
xm1 d g 0 b sky130_fd_pr__nfet_01v8 L=0.75 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
.control
set num_threads=1
op
let id_w_ua_um = @m.xm1.msky130_fd_pr__nfet_01v8[id] * 1e6
let gm_id = @m.xm1.msky130_fd_pr__nfet_01v8[gm] / @m.xm1.msky130_fd_pr__nfet_01v8[id]
let gm_gds = @m.xm1.msky130_fd_pr__nfet_01v8[gm] / @m.xm1.msky130_fd_pr__nfet_01v8[gds]
print id_w_ua_um gm_id gm_gds
.endc
.end
"""


def test_lookup_between_grid_points_matches_ngspice(pdk_root, tmp_path):
    table = gmid.load("nfet_01v8", "ss")
    got = table.at(0.75, 0.35, 0.15, vgs_v=0.725)
    sim = run_ngspice(DECK.format(pdk_root=pdk_root, vgs=0.725), tmp_path, "gmid_point")
    print(f"\nlookup: ID/W {got['id_w_ua_um']:.3f} uA/um, gm/ID {got['gm_id_per_v']:.2f}, "
          f"gm/gds {got['gm_gds']:.1f}; ngspice: {sim['id_w_ua_um']:.3f}, {sim['gm_id']:.2f}, "
          f"{sim['gm_gds']:.1f}")
    assert got["id_w_ua_um"] == pytest.approx(sim["id_w_ua_um"], rel=0.10)
    assert got["gm_id_per_v"] == pytest.approx(sim["gm_id"], rel=0.05)
    assert got["gm_gds"] == pytest.approx(sim["gm_gds"], rel=0.15)
