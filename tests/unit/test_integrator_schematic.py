"""The integrator's schematic, netlisted by xschem with top_is_subckt and read back."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

from daelith.netlist import read_subckt
from daelith.xschem import netlist

ROOT = Path(__file__).resolve().parents[2]
BLOCK = ROOT / "blocks/integrator"
PORTS = ["INP", "INN", "OUTP", "OUTN", "VCM", "VREFP", "VREFN", "IBIAS", "P1", "P2", "RST", "D",
         "AVDD", "AVSS", "DVDD", "DVSS"]
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
GATE_NETS = ["P1E", "P1D", "P2E", "P2D", "RS", "DH", "DL"]
PROBES = (["VGP", "VGN", "VCMFB", "VB", "DACP_L", "DACP_R", "DACN_L", "DACN_R"]
          + [net + end for net in GATE_NETS for end in ("", "B")])
IDEAL = set("VIEGBRCL")


@pytest.fixture(scope="module")
def spice(tmp_path_factory) -> Path:
    return netlist(BLOCK / "integrator.sch", tmp_path_factory.mktemp("integrator"), cell=True)


@pytest.fixture(scope="module")
def cells(spice) -> dict:
    """Every subcircuit in the netlist, by name."""
    names = [line.split()[1] for line in spice.read_text().splitlines()
             if line.lower().startswith(".subckt ")]
    return {name: read_subckt(spice, name) for name in names}


def test_ports_in_the_symbols_order(cells):
    assert cells["integrator"].ports == PORTS


def test_every_leaf_is_a_kit_transistor_or_mim_capacitor(cells):
    for cell in cells.values():
        for inst in cell.instances:
            if inst.model in cells:
                continue
            print(f"{cell.name}/{inst.name}: {inst.model}")
            assert inst.model in (NFET, PFET, MIM), f"{cell.name}/{inst.name}: {inst.model}"


def test_every_capacitor_is_a_mim_of_its_units(cells):
    """Cs, Cf and Cdac are 10, 20 and 10 units of 100 fF; the CMFB's 3 and 1 units of 50 fF."""
    expect = {("integrator", f"XC{name}"): (6.92, units)
              for name, units in (("SPA", 10), ("SPB", 10), ("SNA", 10), ("SNB", 10),
                                  ("FP", 20), ("FN", 20), ("DACP", 10), ("DACN", 10))}
    expect |= {("cmfb", f"XC{name}"): (4.85, units)
               for name, units in (("HP", 3), ("HN", 3), ("1P", 1), ("2P", 1), ("1N", 1),
                                   ("2N", 1))}
    found = {(cell.name, inst.name): inst for cell in cells.values() for inst in cell.instances
             if inst.model not in cells and inst.model not in (NFET, PFET)}
    assert set(found) == set(expect)
    for key, (side, units) in expect.items():
        inst = found[key]
        assert inst.model == MIM, key
        assert float(inst.params["w"]) == float(inst.params["l"]) == side, key
        assert int(inst.params["mf"]) == int(inst.params["m"]) == units, key


def test_no_ideal_element_in_any_cell(spice):
    inside = False
    for line in spice.read_text().splitlines():
        word = line.strip().lower()
        if word.startswith(".subckt"):
            inside = True
        elif word.startswith(".ends"):
            inside = False
        elif inside and word and word[0] not in "*+.":
            assert word[0].upper() not in IDEAL, line


def test_probe_nets_are_nets_of_the_top(cells):
    nets = {node for inst in cells["integrator"].instances for node in inst.nodes}
    missing = [net for net in PROBES if net not in nets]
    assert not missing, missing


def test_ota_and_feedback_capacitors_in_the_sign_convention(cells):
    by_name = {inst.name: inst for inst in cells["integrator"].instances}
    assert by_name["XOTA"].model == "ota"
    assert by_name["XOTA"].nodes == ["VGN", "VGP", "OUTP", "OUTN", "VCMFB", "IBIAS", "AVDD",
                                     "AVSS"]
    assert set(by_name["XCFP"].nodes) == {"VGP", "OUTP"}
    assert set(by_name["XCFN"].nodes) == {"VGN", "OUTN"}


def test_each_switch_joins_its_nets_on_its_phase(cells):
    """Branch A samples in phase 2 and integrates in phase 1; RS ties both Cdac plates to each
    other and to VCM. Switches whose nets both stay near VCM are tgate_mid."""
    by_name = {inst.name: inst for inst in cells["integrator"].instances}
    expect = {"XSPA1": ({"CSPA_L", "INP"}, "P2D", "tgate"),
              "XSPA2": ({"CSPA_R", "VCM"}, "P2E", "tgate_mid"),
              "XSPA3": ({"CSPA_L", "VCM"}, "P1D", "tgate"),
              "XSPA4": ({"CSPA_R", "VGP"}, "P1E", "tgate_mid"),
              "XSPB4": ({"CSPB_R", "VGP"}, "P2E", "tgate_mid"),
              "XSNA4": ({"CSNA_R", "VGN"}, "P1E", "tgate_mid"),
              "XSPD1": ({"DACP_L", "VREFP"}, "DH", "tgate"),
              "XSPD2": ({"DACP_L", "VREFN"}, "DL", "tgate"),
              "XSND1": ({"DACN_L", "VREFN"}, "DH", "tgate"),
              "XSND2": ({"DACN_L", "VREFP"}, "DL", "tgate"),
              "XSPD3": ({"DACP_R", "VGP"}, "P1E", "tgate"),
              "XSPD4": ({"DACP_R", "VGP"}, "P2E", "tgate"),
              "XSPR1": ({"DACP_L", "VCM"}, "RS", "tgate_mid"),
              "XSPR2": ({"DACP_R", "VCM"}, "RS", "tgate_mid"),
              "XSPR3": ({"DACP_L", "DACP_R"}, "RS", "tgate_mid"),
              "XSPR4": ({"DACP_L", "DACP_R"}, "RS", "tgate_mid"),
              "XSNR3": ({"DACN_L", "DACN_R"}, "RS", "tgate_mid")}
    for name, (joins, gate, cell) in expect.items():
        a, en, enb, b = by_name[name].nodes[:4]
        assert by_name[name].model == cell, name
        assert ({a, b}, en, enb) == (joins, gate, gate + "B"), name


def test_every_tgate_mid_has_its_n_well_on_vcm(cells):
    assert cells["tgate_mid"].ports == ["A", "EN", "ENB", "B", "NW", "AVSS"]
    mids = [inst for inst in cells["integrator"].instances if inst.model == "tgate_mid"]
    assert len(mids) == 16
    for inst in mids:
        assert inst.nodes[4:] == ["VCM", "AVSS"], inst.name


def test_both_plates_reset_switches_are_alike(cells):
    """The switches to VCM alike, and the plate-to-plate halves alike with A on either plate, so
    that each plate carries the same junctions."""
    by_name = {inst.name: inst for inst in cells["integrator"].instances}
    for side in "PN":
        for one, two in (("R1", "R2"), ("R3", "R4")):
            first, second = by_name[f"XS{side}{one}"], by_name[f"XS{side}{two}"]
            assert first.model == second.model and first.params == second.params
        across, back = by_name[f"XS{side}R3"], by_name[f"XS{side}R4"]
        assert (across.nodes[0], across.nodes[3]) == (back.nodes[3], back.nodes[0])


def test_gate_nets_carry_equal_load(cells):
    """Each true gate net drives the same nfet gate width, dummies included, so that RS keeps
    the delayed phases' timing (design review R13)."""
    units = {cell: sum(float(i.params["w"]) * int(i.params.get("m", 1))
                       for i in cells[cell].instances if i.model == NFET and i.nodes[1] == "EN")
             for cell in ("tgate", "tgate_mid", "tgate_cm")}
    loads = dict.fromkeys(GATE_NETS, 0.0)
    for inst in cells["integrator"].instances:
        mult = int(inst.params.get("m", 1))
        if inst.model in ("tgate", "tgate_mid") and inst.nodes[1] in loads:
            loads[inst.nodes[1]] += units[inst.model] * mult
        elif inst.model == NFET and inst.nodes[1] in loads:
            loads[inst.nodes[1]] += float(inst.params["w"]) * mult
    cmfb = cells["cmfb"].instances
    for phase, net in (("P1", "P1D"), ("P2", "P2D")):
        loads[net] += units["tgate_cm"] * sum(1 for i in cmfb if i.nodes[1] == phase)
    print(loads)
    assert max(loads.values()) - min(loads.values()) <= 0.05 * max(loads.values()), loads


def test_generator_writes_the_committed_files(tmp_path):
    done = subprocess.run([sys.executable, str(BLOCK / "draw.py"), "--out", str(tmp_path)],
                          capture_output=True, text=True, check=True)
    written = sorted(tmp_path.iterdir())
    print(done.stdout)
    assert written
    for path in written:
        assert path.read_text() == (BLOCK / path.name).read_text(), path.name
