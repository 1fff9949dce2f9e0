"""OTA sizing: the budget's limit from both sides, bad inputs, the subcircuit and the report."""
from __future__ import annotations

import math
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from daelith.netlist import read_subckt
from daelith.sizing import gmid, ota
from daelith.sizing.gmid import GmidError
from daelith.sizing.ota import Budget, Loads, SizingError

TOPOLOGY = {   # the fixed folded-cascode topology: D G S B
    "M1": ("FOLDN", "INP", "TAIL", "AVSS"), "M2": ("FOLDP", "INN", "TAIL", "AVSS"),
    "M0": ("TAIL", "VBN", "AVSS", "AVSS"),
    "M3": ("FOLDN", "VBP", "AVDD", "AVDD"), "M4": ("FOLDP", "VBP", "AVDD", "AVDD"),
    "M5": ("OUTN", "VCP", "FOLDN", "AVDD"), "M6": ("OUTP", "VCP", "FOLDP", "AVDD"),
    "M7": ("OUTN", "VCN", "SN", "AVSS"), "M8": ("OUTP", "VCN", "SP", "AVSS"),
    "M9": ("SN", "VCMFB", "AVSS", "AVSS"), "M10": ("SP", "VCMFB", "AVSS", "AVSS"),
}


@pytest.fixture(scope="module")
def sized() -> ota.Sized:
    return ota.size()


def test_the_chosen_tail_is_the_least_that_settles_in_time(sized):
    """Just inside the budget with the chosen tail; just past it with one step less."""
    budget = sized.budget
    goal = budget.t_budget_ns - budget.t_margin_ns
    ss = sized.corners["ss"]
    assert ss.t_settle_ns <= goal
    model = ota.Model("ss")
    less = ota.make_design(sized.design.choices, sized.design.itail_ua - 20, model)
    assert ota.solve(less, "ss", sized.loads, budget, model=model).t_settle_ns > goal


def test_settling_is_met_at_every_corner_and_the_ota_is_near_0p8_ma(sized):
    for corner in sized.corners.values():
        assert corner.t_settle_ns <= sized.budget.t_budget_ns
        assert 600 <= corner.supply_ua <= 1000


def test_no_size_meets_0p1_percent_in_2_ns():
    with pytest.raises(SizingError, match="no size meets the settling budget: 0.10% in 2 ns"):
        ota.size(budget=Budget(t_budget_ns=2.0))


def test_no_tail_meets_0p1_percent_in_2_ns_without_margin():
    """With no margin, 0.5 ns is left after the overhead: every tail tried is too slow."""
    with pytest.raises(SizingError, match=r"no size meets the settling budget: 0.10% of a 0.8 V "
                                          r"step in 2 ns .* takes \d+\.\d ns"):
        ota.size(budget=Budget(t_budget_ns=2.0, t_margin_ns=0.0))


@pytest.mark.parametrize("name", ["cs_pf", "cf_pf", "cl_pf", "cp_ff", "c_cmfb_sense_ff"])
@pytest.mark.parametrize("value", [0.0, -1.0])
def test_zero_or_negative_capacitance_is_refused(name, value):
    with pytest.raises(SizingError, match=f"capacitance {name} = {value!r} must be a positive"):
        ota.size(loads=replace(Loads(), **{name: value}))


def test_gain_floor_just_past_and_just_inside(sized):
    ss = sized.corners["ss"]
    margin = sized.budget.gain_margin_db
    inside = replace(sized.budget, gain_min_db=ss.gain_ends_db - margin - 0.01)
    past = replace(sized.budget, gain_min_db=ss.gain_ends_db - margin + 0.01)
    ota.check_gain(ss, inside)
    with pytest.raises(SizingError, match="gain at the swing ends at ss 125 C"):
        ota.check_gain(ss, past)


def test_missing_corner_table_is_an_error_naming_it(tmp_path):
    for path in gmid.DATA_DIR.glob("*.tsv"):
        if not path.name.startswith("pfet_01v8_ff"):
            shutil.copy(path, tmp_path / path.name)
    with pytest.raises(GmidError, match=r"no gm/ID table for pfet_01v8 at corner ff: .*"
                                        r"pfet_01v8_ff.tsv is missing"):
        ota.size(data_dir=tmp_path)


def test_garbled_table_is_an_error_naming_it(tmp_path):
    for path in gmid.DATA_DIR.glob("*.tsv"):
        shutil.copy(path, tmp_path / path.name)
    path = tmp_path / "nfet_01v8_ss.tsv"
    lines = path.read_text().splitlines()
    lines[20] = lines[20].replace("\t", "\t#", 2)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(GmidError, match=r"nfet_01v8_ss.tsv:21: garbled"):
        ota.size(data_dir=tmp_path)


def test_subcircuit_has_the_pins_names_and_nodes_of_the_topology(sized, tmp_path):
    path = tmp_path / "ota.spice"
    path.write_text(ota.spice(sized.design))
    cell = read_subckt(path, "ota")
    assert cell.ports == ["INP", "INN", "OUTP", "OUTN", "VCMFB", "IBIAS", "AVDD", "AVSS"]
    nodes = {inst.name: tuple(inst.nodes) for inst in cell.instances}
    for name, dgsb in TOPOLOGY.items():
        assert nodes["X" + name] == dgsb, name
    bias = [n for n in nodes if n.startswith("XMB")]
    assert len(bias) == 14
    used = {node for dgsb in nodes.values() for node in dgsb}
    assert {"VBN", "VBP", "VCP", "VCN", "IBIAS"} <= used
    for inst in cell.instances:
        dev = sized.design.devices[inst.name[1:]]
        assert float(inst.params["w"]) == pytest.approx(dev.w_um)
        assert int(inst.params["nf"]) == dev.nf and int(inst.params["m"]) == dev.m


def test_sizes_are_on_the_grid_and_at_least_the_kit_minimum(sized):
    for dev in sized.design.devices.values():
        assert dev.wf_um >= 0.42, dev.name
        assert math.isclose(round(dev.wf_um / 0.005) * 0.005, dev.wf_um, abs_tol=1e-9), dev.name
        assert dev.l_um in gmid.L_UM, dev.name
        assert 1 <= dev.nf <= 32 and dev.m >= 1, dev.name


def test_mirrors_match_their_units(sized):
    d = sized.design.devices
    for big, unit in (("M3", "MB3"), ("M5", "MB4"), ("M0", "MB10"), ("M7", "MB13"),
                      ("MB2", "MB1")):
        assert (d[big].wf_um, d[big].nf, d[big].l_um) == (d[unit].wf_um, d[unit].nf,
                                                         d[unit].l_um)
    assert d["M3"].m * 10 == sized.design.isrc_ua
    assert d["M0"].m * 10 == sized.design.itail_ua


def test_report_is_generated_and_the_hand_check_agrees(sized):
    text = ota.report(sized)
    assert "Generated by daelith.sizing.ota with `make sizing`" in text.splitlines()[2]
    total = [ln for ln in text.splitlines() if ln.strip().startswith("total  =")][0]
    hand = float(total.split("=")[2].split("ns")[0])
    assert hand == pytest.approx(sized.corners["ss"].t_settle_ns, rel=0.02)
    for name in TOPOLOGY:
        assert f"| {name} |" in text


def test_committed_report_is_up_to_date(sized):
    committed = (Path(ota.__file__).resolve().parents[2] / "docs" / "ota_sizing.md").read_text()
    assert committed == ota.report(sized)
