"""Plate parasitics from an extracted netlist: sums, the larger plate, the largest coupling."""
from __future__ import annotations

from pathlib import Path

import pytest

from blocks.integrator.plates import (PlateError, groups_of, largest_top_coupling, plates,
                                      read_wiring)

NETLIST = """* arr, extracted by Magic
.subckt arr CA_T CA_B CB_T CB_B SUB
X0 CA_T CA_B sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Cw0 CA_T CA_B 5e-15
Cw1 CA_T SUB 2e-15
Cw2 CA_B SUB 7e-15
Cw3 CA_T CB_T 3e-15
Cw4 CB_T SUB 1e-15
Cw5 CB_B SUB 9e-15
Cw6 CA_B CB_B 1e-15
.ends arr
"""


def wiring(tmp_path: Path, text: str = NETLIST) -> dict:
    path = tmp_path / "arr.spice"
    path.write_text(text)
    return read_wiring(path, "arr")


def test_sums_leave_out_the_groups_own_capacitor(tmp_path):
    p = plates(wiring(tmp_path), "CA", ("SUB",))
    assert (p.top_ground_ff, p.bottom_ground_ff) == pytest.approx((2.0, 7.0))
    assert (p.top_total_ff, p.bottom_total_ff) == pytest.approx((5.0, 8.0))
    assert p.smaller == "top"
    assert groups_of(wiring(tmp_path)) == ["CA", "CB"]


@pytest.mark.parametrize("top,bottom,smaller", [(2.0, 2.5, "top"), (2.5, 2.0, "bottom")])
def test_smaller_plate_in_both_orders(tmp_path, top, bottom, smaller):
    text = NETLIST.replace("Cw1 CA_T SUB 2e-15", f"Cw1 CA_T SUB {top}e-15") \
                  .replace("Cw2 CA_B SUB 7e-15", f"Cw2 CA_B SUB {bottom}e-15") \
                  .replace("Cw3 CA_T CB_T 3e-15", "Cw3 CA_T CB_T 0") \
                  .replace("Cw6 CA_B CB_B 1e-15", "Cw6 CA_B CB_B 0")
    assert plates(wiring(tmp_path, text), "CA", ("SUB",)).smaller == smaller


@pytest.mark.parametrize("first,second", [(3, 4), (4, 3)])
def test_largest_top_coupling_in_both_orders(tmp_path, first, second):
    text = NETLIST.replace("Cw3 CA_T CB_T 3e-15", f"Cw3 CA_T CB_T {first}e-15\n"
                                                  f"Cw7 CA_T CC_T {second}e-15")
    c_ff, pair = largest_top_coupling(wiring(tmp_path, text))
    assert c_ff == pytest.approx(4.0)
    assert pair == (("CA_T", "CB_T") if first == 4 else ("CA_T", "CC_T"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(PlateError, match="does not exist"):
        read_wiring(tmp_path / "none.spice", "arr")


@pytest.mark.parametrize("old,new", [("Cw2 CA_B SUB 7e-15", "Cw2 CA_B SUB seven"),
                                     ("Cw2 CA_B SUB 7e-15", "Cw2 CA_B 7e-15"),
                                     (".ends arr", "")])
def test_garbled_netlist_fails(tmp_path, old, new):
    with pytest.raises(PlateError):
        wiring(tmp_path, NETLIST.replace(old, new))


def test_no_group_or_no_top_coupling_fails(tmp_path):
    text = NETLIST.replace("Cw3 CA_T CB_T 3e-15", "")
    with pytest.raises(PlateError, match="no two top plates"):
        largest_top_coupling(wiring(tmp_path, text))
    with pytest.raises(PlateError, match="no group"):
        groups_of({frozenset(("A", "SUB")): 1.0})
