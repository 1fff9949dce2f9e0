"""Net capacitance read from an extracted netlist, and the twin nets' mismatch."""
from __future__ import annotations

import pytest

from daelith.extracted import ExtractedError, farads, mismatch_pct, net_capacitance_f

NETLIST = """* cell, extracted by Magic
.subckt other A B
Cw0 A B 1e-12
.ends other
.subckt cell IN OUT VDD
X0 out in VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
Cw0 foldn VDD 100f
Cw1 FOLDN foldp 2e-14
Cw2 foldp VDD 0.1p
Cw3 IN OUT 5.0e-15
.ends cell
"""


def write(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


def test_every_capacitor_counts_on_both_its_nets(tmp_path):
    caps = net_capacitance_f(write(tmp_path, NETLIST), "cell")
    print(caps)
    assert caps["FOLDN"] == pytest.approx(120e-15)
    assert caps["FOLDP"] == pytest.approx(120e-15)
    assert caps["VDD"] == pytest.approx(200e-15)
    assert "A" not in caps


@pytest.mark.parametrize("text,value", [("6.5379e-13", 6.5379e-13), ("650f", 650e-15),
                                        ("0.65p", 0.65e-12), ("1.5fF", 1.5e-15), (".5f", 0.5e-15)])
def test_values_with_and_without_a_prefix(text, value):
    assert farads(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["abc", "1.5x", "1.5fz", "", "1e-12e3"])
def test_a_garbled_value_fails(text):
    with pytest.raises(ExtractedError):
        farads(text)


@pytest.mark.parametrize("a,b,ok", [(100.0, 95.0, True), (95.0, 100.0, True),
                                    (100.0, 94.99, False), (94.99, 100.0, False)])
def test_five_percent_just_inside_and_just_past_in_both_orders(a, b, ok):
    pct = mismatch_pct({"X": a, "Y": b}, "x", "y")
    print(f"{a} against {b}: {pct:.4f}%")
    assert (pct <= 5.0) == ok


def test_a_net_missing_from_the_netlist_fails(tmp_path):
    caps = net_capacitance_f(write(tmp_path, NETLIST), "cell")
    with pytest.raises(ExtractedError, match="OUTP"):
        mismatch_pct(caps, "FOLDN", "OUTP")


def test_nets_without_capacitance_fail():
    with pytest.raises(ExtractedError, match="no capacitance"):
        mismatch_pct({"A": 0.0, "B": 0.0}, "A", "B")


@pytest.mark.parametrize("edit,words", [
    (("Cw2 foldp VDD 0.1p", "Cw2 foldp VDD"), "two nets"),
    (("Cw2 foldp VDD 0.1p", "Cw2 foldp VDD 0.1q"), "cannot read"),
    (("Cw2 foldp VDD 0.1p", "Cw2 foldp VDD -0.1p"), "negative"),
    ((".ends cell\n", ""), "no complete .subckt cell"),
    ((".subckt cell IN", ".subckt cell2 IN"), "no complete .subckt cell"),
])
def test_a_garbled_netlist_fails(tmp_path, edit, words):
    with pytest.raises(ExtractedError, match=words):
        net_capacitance_f(write(tmp_path, NETLIST.replace(*edit)), "cell")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(ExtractedError, match="does not exist"):
        net_capacitance_f(tmp_path / "none.spice", "cell")
