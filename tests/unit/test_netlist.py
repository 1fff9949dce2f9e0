"""Reading subcircuits: a cell netlisted as a bench, or a garbled line, fails."""
from __future__ import annotations

import pytest

from daelith.netlist import NetlistError, read_subckt

GOOD = """* a cell
.subckt amp IN OUT VDD VSS
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2
+ nf=2 m=1
.ends
"""


def test_reads_ports_instances_and_continued_parameters(tmp_path):
    path = tmp_path / "amp.spice"
    path.write_text(GOOD)
    sub = read_subckt(path, "amp")
    assert sub.ports == ["IN", "OUT", "VDD", "VSS"]
    assert sub.instances[0].params == {"l": "0.5", "w": "2", "nf": "2", "m": "1"}


def test_commented_subckt_fails(tmp_path):
    """xschem -n on a bench writes **.subckt: no cell exists (design review R3)."""
    path = tmp_path / "amp.spice"
    path.write_text(GOOD.replace(".subckt", "**.subckt").replace(".ends", "**.ends"))
    with pytest.raises(NetlistError, match="no .subckt amp"):
        read_subckt(path, "amp")


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="does not exist"):
        read_subckt(tmp_path / "none.spice", "amp")


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "amp.spice"
    path.write_text(GOOD.replace("XM1", "ZZ1"))
    with pytest.raises(NetlistError, match="cannot read"):
        read_subckt(path, "amp")


def test_unterminated_subckt_fails(tmp_path):
    path = tmp_path / "amp.spice"
    path.write_text(GOOD.replace(".ends\n", ""))
    with pytest.raises(NetlistError, match="no .ends"):
        read_subckt(path, "amp")


def test_quoted_expressions_are_one_value(tmp_path):
    """xschem with top_is_subckt writes the kit's junction areas as quoted expressions."""
    path = tmp_path / "amp.spice"
    path.write_text(GOOD.replace("nf=2 m=1", "nf=2 ad='int((nf+1)/2) * W/nf * 0.29' m=1"))
    inst = read_subckt(path, "amp").instances[0]
    assert inst.nodes == ["OUT", "IN", "VSS", "VSS"]
    assert inst.model == "sky130_fd_pr__nfet_01v8"
    assert inst.params["ad"] == "'int((nf+1)/2) * W/nf * 0.29'"
