"""The modulator model against its hand derivations (design review R5).

The closed-loop runs are 2^19 samples (N_STUDY, the same as `make model`): the least power of
two at which the reset DAC stays within 0.4 dB of the loop with no mismatch over eight seeds.
Each run is made once a session and shared.
"""
from __future__ import annotations

import functools
import math

import numpy as np
import pytest

from daelith.model import derivations as hand
from daelith.model import modulator as mod
from daelith.model import study
from daelith.model.modulator import ModelError

MISS_2LEVEL_FOLD = ("listed miss: derivation 1 takes the quantizer as a gain of 1, so |NTF| at "
                    "fs/2 is 4, not 1.9; the hand-folded power lies 3.2 to 3.5 dB over the model")
MISS_2LEVEL_SQNR = ("listed miss: equation 5.1 takes the quantizer as a gain of 1, which a 1-bit "
                    "loop is not expected to meet; the ideal loop sits 3.0 to 3.5 dB under it")


@functools.lru_cache(maxsize=None)
def measured(kind: str, levels: int, reset_alternation: float = 0.0,
             loop: mod.Loop | None = None) -> study.Measured:
    print(f"run: {kind}, {levels} levels, alternation {reset_alternation}, loop {loop}")
    return study.measure(kind, levels, mod.N_STUDY, reset_alternation, loop)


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


@pytest.mark.parametrize("osr", study.FOLD_OSRS)
def test_two_cap_noise_is_the_k_model_folded_power_plus_the_shaped_noise(osr):
    c = study.fold_gain_comparison(measured("two_cap", 2), measured("none", 2), osr)
    print(f"{c.name}: {c.got:.2f} dBFS against {c.want:.2f} with K, margin {c.margin:.2f} dB")
    assert c.ok


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_k_model_folding_just_past_its_bound_fails(sign):
    # scaling the two-capacitor PSD moves only the model's figure
    two_cap, ideal = measured("two_cap", 2), measured("none", 2)
    k = two_cap.run.quantizer_gain()
    c = study.fold_gain_comparison(two_cap, ideal, 128, k)
    for past, ok in ((0.01, False), (-0.01, True)):
        shift = c.want - c.got + sign * (study.FOLD_GAIN_DB + past)
        moved = study.Measured(two_cap.run, two_cap.p * 10 ** (shift / 10))
        assert study.fold_gain_comparison(moved, ideal, 128, k).ok is ok


@pytest.mark.parametrize("osr", mod.OSRS)
def test_ideal_sqnr_is_the_k_model(osr):
    c = study.formula_gain_comparison(measured("none", 2), osr)
    print(f"{c.name}: {c.got:.2f} dB against {c.want:.2f} with K, margin {c.margin:.2f} dB")
    assert c.ok


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_k_model_sqnr_just_past_its_bound_fails(sign):
    # scaling every bin but the signal's moves only the model's SQNR
    ideal = measured("none", 2)
    k = ideal.run.quantizer_gain()
    c = study.formula_gain_comparison(ideal, 8, k)
    sig = ideal.run.sig_bin
    for past, ok in ((0.01, False), (-0.01, True)):
        shift = c.got - c.want - sign * (study.FORMULA_GAIN_DB + past)
        p = ideal.p * 10 ** (shift / 10)
        p[sig - 2: sig + 3] = ideal.p[sig - 2: sig + 3]
        assert study.formula_gain_comparison(study.Measured(ideal.run, p), 8, k).ok is ok


def test_k_fit_and_error_variance_of_the_2_level_loop():
    run = measured("none", 2).run
    k = run.quantizer_gain()
    assert 0.6 < k < 0.65
    assert run.error_variance() == pytest.approx(float(np.var(run.v - k * run.w)))
    # the fit's error is uncorrelated with the quantizer's input
    assert abs(np.dot(run.v - k * run.w, run.w)) < 1e-9 * np.dot(run.w, run.w)
    assert measured("none", 9).run.quantizer_gain() == pytest.approx(1.0, abs=0.01)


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


def test_floating_set_for_9_levels_is_stable_and_costs_less():
    gentle, steep = measured("floating", 9), measured("floating", 9, loop=mod.FLOATING_NINE)
    # the quantizer's input stays inside its range (9 levels: +-1.125) with the steeper NTF
    assert np.max(np.abs(steep.run.w)) < 1.125 and steep.run.y1_peak < 1.0
    for osr in mod.OSRS:
        assert steep.noise_dbfs(osr) < gentle.noise_dbfs(osr) - 6.0


def test_floating_dac_mismatch_leaves_no_trace_but_two_cap_does():
    # the floating DAC's charge depends on (C1 + C2)/2 only; the two-capacitor DAC alternates
    assert hand.impulse_error(mod.impulse("floating", 16), hand.impulse("floating", 16)) < 1e-12
    err = hand.impulse_error(mod.impulse("two_cap", 16), hand.impulse("two_cap", 16))
    assert 1e-3 < err < 5e-3


# ---------------------------------------------------------------- the feed-forward loop

@pytest.mark.parametrize("kind,floating_input,sig_bin", [
    pytest.param(kind, fi, b, id=f"{kind}{'-input' if fi else ''}-bin{b}")
    for kind, fi in study.FF_VARIANTS for b in study.STF_BINS])
def test_feed_forward_stf_is_the_hand_stf(kind, floating_input, sig_bin):
    c = study.stf_comparison(kind, floating_input, sig_bin)
    print(f"{c.name}: {c.got:.3f} dB against {c.want:.3f} by hand")
    assert c.ok


@pytest.mark.parametrize("past,ok", [(0.001, False), (-0.001, True)])
def test_stf_just_past_its_bound_fails(past, ok):
    f_fs = study.STF_BINS[-1] / mod.N_STF
    want = hand.ff_stf("floating", f_fs)
    for sign in (1.0, -1.0):
        got = want * 10 ** (sign * (study.STF_DB + past) / 20)
        c = study.stf_comparison("floating", False, study.STF_BINS[-1], (got, f_fs))
        assert c.ok is ok


def test_feed_forward_loop_is_the_derivation():
    # with no mismatch and the gain-1 error e = v - w, v - u is e through (1 - z^-1)^2 exactly
    run = mod.simulate_ff("none", 9, 255 / mod.N_STF)
    e = run.v - run.w
    shaped = e[2:] - 2 * e[1:-1] + e[:-2]
    assert np.max(np.abs((run.v - run.u)[2:] - shaped)) < 1e-9


def test_feed_forward_floating_dac_with_nominal_gains_is_unstable(monkeypatch):
    # the linear loop has a pole outside the unit circle; the 9-level quantizer clips it into a
    # limit cycle that drives its input far past its range (+-1.125)
    monkeypatch.setitem(mod.FF_LOOPS, "floating", mod.FF_NOMINAL)
    with pytest.raises(ModelError, match="unstable"):
        hand.ff_stf("floating", 0.01)
    run = mod.simulate_ff("floating", 9, 255 / mod.N_STF)
    assert np.max(np.abs(run.w)) > 3.0
    assert np.max(np.abs(mod.simulate_ff("reset", 9, 255 / mod.N_STF).w)) < 1.125


def test_floating_input_is_for_the_floating_kind_only():
    with pytest.raises(ModelError, match="floating_input"):
        mod.simulate_ff("reset", 9, 0.01, floating_input=True)


@pytest.mark.parametrize("f_in_fs", [0.0, 0.5, -0.01, True, "0.01", None])
def test_garbled_feed_forward_frequency_fails(f_in_fs):
    with pytest.raises(ModelError, match="f_in_fs"):
        mod.simulate_ff("reset", 9, f_in_fs)


# ---------------------------------------------------------------- the quantizer's gain

def test_quantizer_gain_of_a_known_linear_gain():
    rng = np.random.default_rng(7)
    w = rng.normal(0.0, 1.0, 2 ** 16)
    v = 0.5 * w + rng.normal(0.0, 0.3, w.size)
    assert mod.quantizer_gain(v, w) == pytest.approx(0.5, rel=0.01)


@pytest.mark.parametrize("v,w,says", [
    (np.ones(2048), np.ones(2047), "samples"),
    (np.ones(512), np.ones(512), "at least 1024"),
    (np.ones((2, 1024)), np.ones((2, 1024)), "shape"),
    (np.r_[np.ones(1023), math.nan], np.ones(1024), "finite"),
    (np.ones(1024), np.r_[np.ones(1023), math.inf], "finite"),
    (np.ones(1024), np.zeros(1024), "all zero"),
    (None, np.ones(1024), "shape"),
    (["a"] * 1024, np.ones(1024), "no record"),
])
def test_garbled_records_have_no_quantizer_gain(v, w, says):
    with pytest.raises(ModelError, match=says):
        mod.quantizer_gain(v, w)


def test_an_unstable_loop_has_no_k_model(monkeypatch):
    # the run fails before a gain is fitted, and a gain past 4/3 has no stable linear loop
    monkeypatch.setitem(mod.LOOPS, "none", mod.Loop(g=5.0, d=0.0, kq=4.0))
    with pytest.raises(ModelError, match="unstable"):
        mod.simulate("none", 2, n=4096)
    with pytest.raises(ModelError, match="unstable"):
        hand.sqnr_gain_db(32, 1.4, -6.0, 0.001)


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
