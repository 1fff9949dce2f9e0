"""R_B / R_A from device sizes: the kit's sheet resistance, the chain walk, the 1% bound."""
from __future__ import annotations

from pathlib import Path

import pytest

from daelith.primitives.mos import ParameterError
from daelith.primitives.resistance import (chain_ohm, check_ratio, ratio_error, segment_ohm,
                                           xhigh_po_sheet_ohm)

M35 = "sky130_fd_pr__res_xhigh_po_0p35"


def seg(name: str, a: str, b: str, l_um: float = 4.0, model: str = M35):
    return (name, [a, b, "SUB"], model, {"l": l_um})


def test_the_kits_sheet_resistance_is_read():
    # the kit's nominal file: {2000.0+corner_factor*0.0}
    assert xhigh_po_sheet_ohm() == pytest.approx(2000.0)


def _kit(tmp_path: Path, text: str | None) -> Path:
    folder = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "parameters_res_nom.spice").write_text(text)
    return tmp_path


def test_sheet_resistance_with_a_corner_shift(tmp_path, monkeypatch):
    text = ".param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*300.0} + x\n"
    monkeypatch.setenv("PDK_ROOT", str(_kit(tmp_path, text)))
    assert xhigh_po_sheet_ohm() == pytest.approx(2300.0)


def test_missing_parameter_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(_kit(tmp_path, None)))
    with pytest.raises(ParameterError, match="missing"):
        xhigh_po_sheet_ohm()


@pytest.mark.parametrize("text", [
    ".param sw_sky130_fd_pr__res_xhigh_po_rs = \n",
    ".param sw_sky130_fd_pr__res_high_po_rs = {319.8+corner_factor*0.0}\n",
    ".param sw_sky130_fd_pr__res_xhigh_po_rs = {2k+corner_factor*0.0}\n",
])
def test_garbled_parameter_file_fails(tmp_path, monkeypatch, text):
    monkeypatch.setenv("PDK_ROOT", str(_kit(tmp_path, text)))
    with pytest.raises(ParameterError, match="gives no"):
        xhigh_po_sheet_ohm()


def test_no_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ParameterError, match="PDK_ROOT"):
        xhigh_po_sheet_ohm()


def test_segment_is_rs_l_over_w():
    assert segment_ohm(M35, {"l": 4.0}, 2000.0) == pytest.approx(2000.0 * 4 / 0.35)
    assert segment_ohm("sky130_fd_pr__res_xhigh_po_1p41", {"l": 8.0}, 2000.0) == \
        pytest.approx(2000.0 * 8 / 1.41)
    with pytest.raises(ParameterError, match="no xhigh_po"):
        segment_ohm("sky130_fd_pr__res_high_po", {"l": 4.0}, 2000.0)
    with pytest.raises(ParameterError, match="no length"):
        segment_ohm(M35, {}, 2000.0)


def test_chain_walks_in_any_order_and_skips_dummies():
    devices = [seg("X3", "b_link2", "B2"), seg("X9", "SUB", "SUB"), seg("X1", "B1", "B_LINK1"),
               seg("X2", "b_link2", "b_link1"), seg("X4", "A1", "A2")]
    ohm, n = chain_ohm(devices, "B1", "B2", 2000.0)
    assert n == 3 and ohm == pytest.approx(3 * 2000.0 * 4 / 0.35)
    assert chain_ohm(devices, "A1", "A2", 2000.0)[1] == 1


def test_broken_chain_fails():
    devices = [seg("X1", "B1", "b_link1"), seg("X2", "b_link2", "B2")]
    with pytest.raises(ParameterError, match="no segment"):
        chain_ohm(devices, "B1", "B2", 2000.0)


def test_branching_chain_fails():
    devices = [seg("X1", "B1", "b_link1"), seg("X2", "b_link1", "B2"), seg("X3", "b_link1", "A1")]
    with pytest.raises(ParameterError, match="2 segments"):
        chain_ohm(devices, "B1", "B2", 2000.0)


def test_one_net_is_no_chain():
    with pytest.raises(ParameterError, match="one net"):
        chain_ohm([seg("X1", "B1", "B2")], "B1", "b1", 2000.0)


@pytest.mark.parametrize("r_b,ok", [(9.0899, True), (9.0901, False), (8.9101, True),
                                    (8.9099, False), (9.0, True)])
def test_ratio_bound_is_one_percent(r_b, ok):
    if ok:
        assert abs(check_ratio(1.0, r_b, 9)) <= 0.01
    else:
        with pytest.raises(ParameterError, match="beyond 1%"):
            check_ratio(1.0, r_b, 9)


def test_ratio_of_nothing_fails():
    with pytest.raises(ParameterError):
        ratio_error(0.0, 9.0, 9)
