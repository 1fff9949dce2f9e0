"""The modulator model against its hand derivations (design review R5).

The closed-loop runs are 2^19 samples (N_STUDY, the same as `make model`): the least power of
two at which the reset DAC stays within 0.4 dB of the loop with no mismatch over eight seeds.
Each run is made once a session and shared.
"""
from __future__ import annotations

import functools

import numpy as np
import pytest

from daelith.model import derivations as hand
from daelith.model import modulator as mod
from daelith.model import study
from daelith.model.modulator import ModelError

MISS_2LEVEL_FOLD = ("listed miss: the 2-level quantizer's gain is 0.63, not 1, so |NTF| at fs/2 "
                    "is 1.9, not 4; the hand-folded power lies 3.2 to 3.4 dB over the model")
MISS_2LEVEL_SQNR = ("listed miss: the 2-level quantizer's gain is 0.63, not the formula's 1; the "
                    "ideal loop sits 2.8 to 3.8 dB under equation 5.1")


@functools.lru_cache(maxsize=None)
def measured(kind: str, levels: int, reset_alternation: float = 0.0) -> study.Measured:
    return study.measure(kind, levels, mod.N_STUDY, reset_alternation)


def _xfail(cases: set, reason: str, levels: int, osr: int):
    marks = [pytest.mark.xfail(strict=True, reason=reason)] if (levels, osr) in cases else []
    return pytest.param(levels, osr, marks=marks, id=f"{levels}level-osr{osr}")


# ---------------------------------------------------------------- the comparisons

@pytest.mark.parametrize("levels,osr", [
    _xfail({(2, 64), (2, 128)}, MISS_2LEVEL_FOLD, lv, osr)
    for lv in mod.LEVELS for osr in study.FOLD_OSRS])
def test_two_cap_noise_is_the_folded_power_plus_the_shaped_noise(levels, osr):
    c = study.fold_comparison(measured("two_cap", levels), measured("none", levels), levels, osr)
    assert c.ok, f"{c.name}: {c.got:.2f} dBFS against {c.want:.2f} by hand"


@pytest.mark.parametrize("levels,osr", [
    pytest.param(lv, osr, id=f"{lv}level-osr{osr}") for lv in mod.LEVELS for osr in mod.OSRS])
def test_reset_dac_is_within_1db_of_no_mismatch(levels, osr):
    c = study.reset_comparison(measured("reset", levels), measured("none", levels), levels, osr)
    assert c.ok, f"{c.name}: {c.got:.2f} dBFS against {c.want:.2f}"


@pytest.mark.parametrize("levels", mod.LEVELS)
def test_alternating_reset_dac_fails_the_1db_bound(levels):
    # R5: the proof must be able to fail; a reset DAC that alternates 0.5% folds like the
    # two-capacitor DAC, and from OSR 32 on the folded noise is over the bound
    alt = measured("reset", levels, mod.MISMATCH)
    for osr in (32, 64, 128):
        c = study.reset_comparison(alt, measured("none", levels), levels, osr)
        assert not c.ok, f"{c.name}: {c.error:+.2f} dB, inside the bound"


@pytest.mark.parametrize("levels,osr", [
    _xfail({(2, 8), (2, 64), (2, 128)}, MISS_2LEVEL_SQNR, lv, osr)
    for lv in mod.LEVELS for osr in mod.OSRS])
def test_ideal_sqnr_is_the_formula(levels, osr):
    c = study.formula_comparison(measured("none", levels), levels, osr)
    assert c.ok, f"{c.name}: {c.got:.2f} dB against {c.want:.2f} by equation 5.1"


def test_floating_impulse_response_is_the_hand_transfer():
    assert study.impulse_comparison(dac_1_plus_z=True).ok


def test_floating_impulse_response_without_1_plus_z_fails():
    c = study.impulse_comparison(dac_1_plus_z=False)
    assert not c.ok and c.got > 0.1


def test_floating_dac_mismatch_leaves_no_trace_but_two_cap_does():
    # the floating DAC's charge depends on (C1 + C2)/2 only; the two-capacitor DAC alternates
    assert hand.impulse_error(mod.impulse("floating", 16), hand.impulse("floating", 16)) < 1e-12
    err = hand.impulse_error(mod.impulse("two_cap", 16), hand.impulse("two_cap", 16))
    assert 1e-3 < err < 5e-3


# ---------------------------------------------------------------- the loop

def test_every_kind_has_the_same_cs_pair_half_a_percent_apart():
    pairs = {k: mod.capacitors(k) for k in ("two_cap", "reset", "floating")}
    cs = {(c.cs_a_pf, c.cs_b_pf) for c in pairs.values()}
    assert len(cs) == 1
    a, b = cs.pop()
    assert (a - b) / ((a + b) / 2) == pytest.approx(mod.MISMATCH, abs=1e-12)
    assert pairs["reset"].dac_a_pf == pairs["reset"].dac_b_pf
    two = pairs["two_cap"]
    assert abs(two.dac_a_pf - two.dac_b_pf) == pytest.approx(mod.MISMATCH * mod.CDAC_PF)
    flo = pairs["floating"]
    assert abs(flo.dac_a_pf - flo.dac_b_pf) == pytest.approx(mod.MISMATCH * mod.CFLOAT_PF)
    none = mod.capacitors("none")
    assert none.cs_a_pf == none.cs_b_pf and none.dac_a_pf == none.dac_b_pf


def test_seed_is_fixed():
    assert mod.capacitors("two_cap", seed=5) == mod.capacitors("two_cap", seed=5)
    run = mod.simulate("two_cap", 2, n=1024)
    assert np.array_equal(run.v, mod.simulate("two_cap", 2, n=1024).v)


@pytest.mark.parametrize("levels,codes", [(2, {-1.0, 1.0}),
                                          (9, {k / 4 for k in range(-4, 5)})])
def test_quantizer_levels(levels, codes):
    v = mod.simulate("none", levels, n=4096).v
    assert set(np.unique(v)) <= codes


def test_sine_is_coherent_on_an_odd_bin():
    u, k = mod.sine(2 ** 19)
    assert k % 2 == 1 and k == 683
    assert np.max(np.abs(u)) == pytest.approx(10 ** (-6 / 20), rel=1e-6)


def test_an_unstable_loop_is_refused(monkeypatch):
    monkeypatch.setitem(mod.LOOPS, "none", mod.Loop(g=5.0, d=0.0, kq=4.0))
    with pytest.raises(ModelError, match="unstable"):
        mod.simulate("none", 9, n=4096)


# ---------------------------------------------------------------- garbled parameters

@pytest.mark.parametrize("osr", [-8, 0, 1, 8.0, True, "8"])
def test_garbled_osr_fails(osr):
    with pytest.raises(ModelError, match="osr"):
        mod.check_osr(osr)


def test_least_osr_is_taken():
    mod.check_osr(2)


@pytest.mark.parametrize("mismatch", [1.5, -0.005, mod.MISMATCH_MAX + 1e-9, float("nan"), "0.5%"])
def test_garbled_mismatch_fails(mismatch):
    with pytest.raises(ModelError, match="mismatch"):
        mod.simulate("two_cap", 2, n=1024, mismatch=mismatch)


def test_largest_mismatch_is_taken():
    mod.capacitors("two_cap", mismatch=mod.MISMATCH_MAX)


@pytest.mark.parametrize("kind", ["reset_alt", "", "Reset", None])
def test_unknown_dac_kind_fails(kind):
    with pytest.raises(ModelError, match="kind"):
        mod.simulate(kind, 2, n=1024)


@pytest.mark.parametrize("levels", [3, 1, 16, True])
def test_unknown_quantizer_fails(levels):
    with pytest.raises(ModelError, match="levels"):
        mod.simulate("none", levels, n=1024)


@pytest.mark.parametrize("n", [1023, 512, 1536, 2.0 ** 12])
def test_record_length_must_be_a_power_of_two_from_1024(n):
    with pytest.raises(ModelError, match="power of two"):
        mod.simulate("none", 2, n=n)


@pytest.mark.parametrize("p_dbfs", [0.01, -120.01])
def test_input_level_past_its_limits_fails(p_dbfs):
    with pytest.raises(ModelError, match="p_dbfs"):
        mod.simulate("none", 9, n=1024, p_dbfs=p_dbfs)


def test_reset_alternation_is_for_the_reset_dac_only():
    with pytest.raises(ModelError, match="reset_alternation"):
        mod.capacitors("two_cap", reset_alternation=0.005)


def test_impulse_needs_taps():
    with pytest.raises(ModelError, match="n_taps"):
        mod.impulse("floating", 3)
