"""The OTA's schematic, netlisted by xschem with top_is_subckt and read back with read_subckt.

The ports come in the cell's order, and every device of the fixed topology (the folded
cascode of the integrator's OTA) is there by instance name, with its connections; every
device of the sizing's design is there with its sizes (the schematic takes the sizing's sizes).
"""
from __future__ import annotations

from pathlib import Path

import pytest

from daelith.netlist import NetlistError, read_subckt
from daelith.xschem import XschemError, netlist

ROOT = Path(__file__).resolve().parents[2]
OTA_SCH = ROOT / "blocks/integrator/ota.sch"
PORTS = ["INP", "INN", "OUTP", "OUTN", "VCMFB", "IBIAS", "AVDD", "AVSS"]
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
# xschem writes a kit device Mn as XMn (the symbol's spiceprefix): model, then D G S B
CORE = {
    "XM1": (NFET, ["FOLDN", "INP", "TAIL", "AVSS"]),
    "XM2": (NFET, ["FOLDP", "INN", "TAIL", "AVSS"]),
    "XM0": (NFET, ["TAIL", "VBN", "AVSS", "AVSS"]),
    "XM3": (PFET, ["FOLDN", "VBP", "AVDD", "AVDD"]),
    "XM4": (PFET, ["FOLDP", "VBP", "AVDD", "AVDD"]),
    "XM5": (PFET, ["OUTN", "VCP", "FOLDN", "AVDD"]),
    "XM6": (PFET, ["OUTP", "VCP", "FOLDP", "AVDD"]),
    "XM7": (NFET, ["OUTN", "VCN", "SN", "AVSS"]),
    "XM8": (NFET, ["OUTP", "VCN", "SP", "AVSS"]),
    "XM9": (NFET, ["SN", "VCMFB", "AVSS", "AVSS"]),
    "XM10": (NFET, ["SP", "VCMFB", "AVSS", "AVSS"]),
}
PAIRS = [("XM1", "XM2"), ("XM3", "XM4"), ("XM5", "XM6"), ("XM7", "XM8"), ("XM9", "XM10")]
BIAS_NETS = ["VBN", "VBP", "VCP", "VCN"]
SIGNAL_NETS = {"INP", "INN", "OUTP", "OUTN", "FOLDN", "FOLDP", "TAIL", "SN", "SP", "VCMFB"}


@pytest.fixture(scope="module")
def ota(tmp_path_factory):
    """The cell as xschem netlists it (top_is_subckt)."""
    path = netlist(OTA_SCH, tmp_path_factory.mktemp("ota"), cell=True)
    return read_subckt(path, "ota")


def test_ports_in_the_cells_order(ota):
    assert ota.ports == PORTS


@pytest.mark.parametrize("name", sorted(CORE))
def test_core_device_and_its_connections(ota, name):
    inst = {i.name: i for i in ota.instances}.get(name)
    assert inst is not None, f"{name} is not in the schematic"
    model, nodes = CORE[name]
    assert inst.model == model
    assert inst.nodes == nodes


def test_every_device_has_a_size(ota):
    for inst in ota.instances:
        assert float(inst.params["w"]) > 0 and float(inst.params["l"]) >= 0.15, inst.name
        assert int(inst.params["nf"]) >= 1 and int(inst.params["m"]) >= 1, inst.name


def test_schematic_holds_the_sizing_devices(ota):
    """Every device of daelith.sizing.ota's design is in the schematic, with its nets, W, L,
    nf and m, and nothing else is (the schematic takes the sizing's sizes)."""
    from daelith.sizing.ota import KIT_NAME, size
    design = size().design
    by_name = {i.name: i for i in ota.instances}
    assert set(by_name) == {f"X{name}" for name in design.devices}
    for name, dev in design.devices.items():
        inst = by_name[f"X{name}"]
        assert inst.model == KIT_NAME[dev.model], name
        assert inst.nodes == [dev.d, dev.g, dev.s, dev.b], name
        assert float(inst.params["w"]) == pytest.approx(dev.w_um, abs=1e-6), name
        assert float(inst.params["l"]) == pytest.approx(dev.l_um, abs=1e-6), name
        assert (int(inst.params["nf"]), int(inst.params["m"])) == (dev.nf, dev.m), name


@pytest.mark.parametrize("a,b", PAIRS)
def test_each_pair_is_sized_alike(ota, a, b):
    by_name = {i.name: i for i in ota.instances}
    assert {k: by_name[a].params[k] for k in "wl"} | {"nf": by_name[a].params["nf"]} == \
        {k: by_name[b].params[k] for k in "wl"} | {"nf": by_name[b].params["nf"]}


def test_only_the_core_and_the_bias_network(ota):
    others = [i.name for i in ota.instances if i.name not in CORE]
    assert others and all(name.startswith("XMB") for name in others), others


def test_bias_network_from_ibias_makes_the_four_bias_nets(ota):
    bias = [i for i in ota.instances if i.name.startswith("XMB")]
    assert all(i.model in (NFET, PFET) for i in bias)
    # the current into IBIAS goes into a diode-connected device
    assert any(i.nodes[0] == i.nodes[1] == "IBIAS" for i in bias)
    for net in BIAS_NETS:
        assert any(i.nodes[0] == net for i in bias), f"no bias device drives {net}"
    # the bias network touches no signal net of the core
    for inst in bias:
        assert not SIGNAL_NETS & set(inst.nodes), inst.name


def test_plain_netlist_has_no_cell(tmp_path):
    """Without top_is_subckt, xschem comments the .subckt out (design review R3)."""
    path = netlist(OTA_SCH, tmp_path, cell=False)
    with pytest.raises(NetlistError, match="no .subckt ota"):
        read_subckt(path, "ota")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(XschemError, match="does not exist"):
        netlist(tmp_path / "none.sch", tmp_path, cell=True)


def test_missing_symbol_fails(tmp_path):
    """xschem exits 0 with a symbol missing; the netlist says so and that fails."""
    sch = tmp_path / "uses_nothing.sch"
    sch.write_text("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
                   "C {blocks/integrator/no_such_cell.sym} 0 0 0 0 {name=x1}\n")
    with pytest.raises(XschemError, match="missing"):
        netlist(sch, tmp_path / "out", cell=False)
