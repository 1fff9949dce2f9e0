"""The sized OTA against ngspice at tt 27 C and ss 125 C (design review R10).

An ideal bench: inputs at 0.9 V with a 1 V differential ac signal, IBIAS from an ideal current
source, the output common mode held at 0.9 V by an ideal loop on VCMFB, and at each output the
integrating phase's load: CL, Cf in series with Cs + Cdac + Cp, and what the SC CMFB and the
wiring add (the capacitors at the corner, MiM scaled). Bounds: DC gain within 2 dB, unity-gain
frequency within 25%, supply current (IBIAS included) within 25%. Besides those three: the
phase margin of the loop (beta times the measured open-loop response) within 10 degrees of the
estimate, and the DC solution's TAIL, FOLDN and SN within 50 mV (the swing is read from them).
"""
from __future__ import annotations

import math

import pytest

from daelith.sizing import ota

from .conftest import run_ngspice

TEMP_C = {"tt": 27, "ss": 125, "ff": -40}

BENCH = """* ota open loop, corner {corner}: DC gain, unity-gain frequency, supply current
* include
.lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {corner}
.include ota.spice
* options
.temp {temp}
.option gmin=1e-15
* sources
vdd avdd 0 1.8
vss avss 0 0
ib avdd ibias dc {ibias}
vip inp 0 dc 0.9 ac 0.5
vin inn 0 dc 0.9 ac -0.5
* ideal common-mode loop on VCMFB
bcm vcmfb 0 v = max(0.3, min(1.5, {vcmfb} + 100 * ((v(outp) + v(outn)) / 2 - 0.9)))
* device under test
xota inp inn outp outn vcmfb ibias avdd avss ota
* loads of the integrating phase, a side
clp outp 0 {c_out}
cln outn 0 {c_out}
cfp outp xp {cf}
cfn outn xn {cf}
cxp xp 0 {cx}
cxn xn 0 {cx}
rxp xp 0 1e12
rxn xn 0 1e12
.nodeset v(outp)=0.9 v(outn)=0.9 v(vcmfb)={vcmfb}
* control
.control
set num_threads=1
op
let supply = -i(vdd)
print supply v(outp) v(outn) v(vcmfb)
let out_cm = (v(outp) + v(outn)) / 2
let v_tail = v(xota.tail)
let v_fold = v(xota.foldn)
let v_sn = v(xota.sn)
print out_cm v_tail v_fold v_sn
ac dec 40 10 10g
let adiff = db(v(outp) - v(outn))
let pdiff = 180 / pi * cph(v(outp) - v(outn))
meas ac gain_db find adiff at=10
meas ac ugf_hz when adiff=0
meas ac loop_ugf_hz when adiff={loop_db}
meas ac loop_phase_deg find pdiff when adiff={loop_db}
print supply
.endc
.end
"""


@pytest.fixture(scope="module")
def sized():
    return ota.size()


def bench(sized: ota.Sized, corner: str, pdk_root: str) -> str:
    ld = sized.loads.at(corner)
    c = sized.corners[corner]
    cx_pf = ld.cs_pf + ld.cdac_pf + ld.cp_ff / 1e3
    return BENCH.format(corner=corner, pdk_root=pdk_root, temp=TEMP_C[corner],
                        ibias=f"{sized.design.choices.ibias_ua:g}u",
                        vcmfb=f"{c.nodes_v['VCMFB']:.4f}",
                        c_out=f"{ld.cl_pf + (ld.c_cmfb_load_ff + ld.c_out_wire_ff) / 1e3:.6g}p",
                        cf=f"{ld.cf_pf:.6g}p", cx=f"{cx_pf:.6g}p",
                        loop_db=f"{-20 * math.log10(c.beta):.4f}")


@pytest.fixture(scope="module")
def measured(sized, pdk_root, tmp_path_factory):
    got = {}
    for corner in ("tt", "ss"):
        work = tmp_path_factory.mktemp(f"ota_{corner}")
        (work / "ota.spice").write_text(ota.spice(sized.design))
        got[corner] = run_ngspice(bench(sized, corner, pdk_root), work, f"ota_open_loop_{corner}")
        pred = sized.corners[corner]
        print(f"\n{corner}: gain {got[corner]['gain_db']:.2f} dB (predicted "
              f"{pred.gain_cm_db:.2f}), ugf {got[corner]['ugf_hz'] / 1e6:.1f} MHz (predicted "
              f"{pred.ugf_bench_mhz:.1f}), supply {got[corner]['supply'] * 1e6:.1f} uA "
              f"(predicted {pred.supply_ua:.1f}), phase margin "
              f"{180 + got[corner]['loop_phase_deg']:.1f} deg (predicted "
              f"{pred.phase_margin_deg:.1f}), TAIL {got[corner]['v_tail']:.3f} V "
              f"({pred.nodes_v['TAIL']:.3f}), FOLDN {got[corner]['v_fold']:.3f} V "
              f"({pred.nodes_v['FOLDN/FOLDP']:.3f}), SN {got[corner]['v_sn']:.3f} V "
              f"({pred.nodes_v['SN/SP']:.3f})")
    return got


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_dc_gain_within_2_db(sized, measured, corner):
    assert abs(measured[corner]["gain_db"] - sized.corners[corner].gain_cm_db) <= 2.0


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_unity_gain_frequency_within_25_percent(sized, measured, corner):
    ratio = measured[corner]["ugf_hz"] / (sized.corners[corner].ugf_bench_mhz * 1e6)
    assert 0.75 <= ratio <= 1.25


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_supply_current_within_25_percent(sized, measured, corner):
    ratio = measured[corner]["supply"] / (sized.corners[corner].supply_ua * 1e-6)
    assert 0.75 <= ratio <= 1.25


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_phase_margin_within_10_degrees(sized, measured, corner):
    margin = 180 + measured[corner]["loop_phase_deg"]
    assert abs(margin - sized.corners[corner].phase_margin_deg) <= 10


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("node, key", [("TAIL", "v_tail"), ("FOLDN/FOLDP", "v_fold"),
                                       ("SN/SP", "v_sn")])
def test_dc_solution_within_50_mv(sized, measured, corner, node, key):
    assert abs(measured[corner][key] - sized.corners[corner].nodes_v[node]) <= 0.05
