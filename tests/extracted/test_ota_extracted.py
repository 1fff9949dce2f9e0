"""The OTA's extracted wiring: the twin nets' capacitance within 5% of each other."""
from __future__ import annotations

import shutil
import subprocess

import pytest

from conftest import ROOT
from daelith.extracted import mismatch_pct, net_capacitance_f

LIMIT_PCT = 5.0


@pytest.fixture(scope="module")
def ota_caps():
    """Each net's capacitance in the netlist of `signoff extract signoff/integrator.toml ota`."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    if not (ROOT / "build/gds/ota.gds").is_file():
        pytest.fail("build/gds/ota.gds is missing: run `make ota-layout` first")
    done = subprocess.run(["signoff", "extract", "signoff/integrator.toml", "ota"], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"signoff extract ota failed:\n{done.stdout}\n{done.stderr}")
    return net_capacitance_f(ROOT / "build/extracted/ota.spice", "ota")


@pytest.mark.parametrize("first,second", [("FOLDN", "FOLDP"), ("OUTP", "OUTN")])
def test_twin_nets_carry_the_same_capacitance(ota_caps, first, second):
    pct = mismatch_pct(ota_caps, first, second)
    print(f"{first} {ota_caps[first] * 1e15:.2f} fF, {second} {ota_caps[second] * 1e15:.2f} fF: "
          f"{pct:.2f}% apart (limit {LIMIT_PCT:g}%)")
    assert pct <= LIMIT_PCT
