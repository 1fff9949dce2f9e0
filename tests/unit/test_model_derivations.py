"""The hand derivations of the modulator model, each against a number worked out by hand."""
from __future__ import annotations

import math

import numpy as np
import pytest
from scipy.integrate import quad

from daelith.model import derivations as hand
from daelith.model.modulator import FF_NOMINAL, FLOATING_NINE, LOOPS, MISMATCH, ModelError
from daelith.model.study import Comparison, worst


def test_sqnr_formula_at_osr_8_by_hand():
    # 10 log(1.5 x 5 / pi^4 x 8^5) = 34.02 dB; 8 steps add 20 log 8 = 18.06 dB
    assert hand.sqnr_formula_db(8, 2, 0.0) == pytest.approx(34.02, abs=0.01)
    assert hand.sqnr_formula_db(8, 9, 0.0) == pytest.approx(52.08, abs=0.01)
    assert hand.sqnr_formula_db(8, 9, -6.0) == pytest.approx(46.08, abs=0.01)
    step = hand.sqnr_formula_db(16, 9, 0.0) - hand.sqnr_formula_db(8, 9, 0.0)
    assert step == pytest.approx(50 * math.log10(2), abs=1e-9)          # 15.05 dB an octave


def test_ntf_band_integrals():
    for osr in (8, 128):
        wb = math.pi / osr
        ntf2 = quad(lambda w: abs(1 - np.exp(-1j * w)) ** 4, 0, wb)[0] / math.pi
        assert hand.ntf_band(osr) == pytest.approx(ntf2, rel=1e-6)
        near = quad(lambda t: abs(1 + np.exp(1j * t)) ** 4, 0, wb)[0] / math.pi
        assert hand.ntf_band_at_half_fs(osr) == pytest.approx(near, rel=1e-6)
    assert hand.ntf_band(128) == pytest.approx(math.pi ** 4 / (5 * 128 ** 5), rel=1e-3)
    assert hand.ntf_band_at_half_fs(128) == pytest.approx(16 / 128, rel=1e-3)


def test_folding_at_osr_8_and_32_is_design_review_r5():
    # R5: at OSR 8 the folded noise adds 0.09 dB to the shaped noise; at OSR 32 it dominates
    def adds_db(osr):
        r = hand.folded_noise(osr, 9, -6.0, MISMATCH) / hand.shaped_noise(osr, 9, -6.0)
        return 10 * math.log10(1 + r), 10 * math.log10(r)
    assert adds_db(8)[0] == pytest.approx(0.09, abs=0.005)
    assert adds_db(32)[1] == pytest.approx(7.31, abs=0.01)


def test_error_variance():
    assert hand.error_variance(9, -6.0) == pytest.approx(0.25 ** 2 / 12)
    a2 = 10 ** (-6 / 10)
    assert hand.error_variance(2, -6.0) == pytest.approx((1 - a2 / 2) / 6)
    assert hand.error_variance(2, -6.0) == pytest.approx(0.1457, abs=1e-4)


def test_ideal_loop_filter_by_hand():
    # L = -(z^-2/(1 - z^-1)^2 + 2 z^-1/(1 - z^-1)): taps 0, -2, -3, -4, ...
    assert np.allclose(hand.impulse("none", 6), [0, -2, -3, -4, -5, -6])
    num, den = hand.ntf("none")
    assert np.allclose(num, [1, -2, 1]) and np.allclose(den, [1, 0, 0])


def test_floating_ntf():
    num, den = hand.ntf("floating")
    x, y = 0.64, 0.1
    assert np.allclose(den, [1, x - 2, 1 + y - x, y])
    assert hand.ntf_max(num, den) == pytest.approx(4 / (4 - 2 * x), rel=1e-6)     # at fs/2
    assert hand.ntf_max(num, den) < 1.5
    assert max(abs(np.roots(den))) < 0.83


def test_floating_loop_filter_with_and_without_1_plus_z():
    # with: -4 [0.16 z^-1 + (0.025 - 0.16) z^-2 + 0.025 z^-3] / (1 - z^-1)^2
    assert np.allclose(hand.loop_filter("floating")[0], [0, -0.64, 0.54, -0.1])
    assert np.allclose(hand.loop_filter("floating", dac_1_plus_z=False)[0], [0, -0.64, 0.44])


@pytest.mark.parametrize("sim,ref", [
    (np.ones(4), np.ones(5)), (np.ones((2, 4)), np.ones((2, 4))), (np.ones(1), np.ones(1)),
    (np.array([1.0, math.nan]), np.ones(2)), (np.ones(4), np.zeros(4))])
def test_garbled_impulse_responses_fail(sim, ref):
    with pytest.raises(ModelError):
        hand.impulse_error(sim, ref)


def test_impulse_error_on_a_zero_tap():
    assert hand.impulse_error(np.array([0.0, 1.0]), np.array([0.0, 1.0])) == 0.0
    assert hand.impulse_error(np.array([1e-6, 1.0]), np.array([0.0, 1.0])) > 100


def test_garbled_derivation_parameters_fail():
    with pytest.raises(ModelError, match="osr"):
        hand.sqnr_formula_db(-8, 9, -6.0)
    with pytest.raises(ModelError, match="order"):
        hand.sqnr_formula_db(8, 9, -6.0, order=0)
    with pytest.raises(ModelError, match="mismatch"):
        hand.folded_noise(32, 9, -6.0, 1.5)
    with pytest.raises(ModelError, match="kind"):
        hand.loop_filter("three_cap")


@pytest.mark.parametrize("got,ok", [(1.0, True), (1.001, False), (-1.0, True), (-1.001, False)])
def test_comparison_just_past_its_bound(got, ok):
    c = Comparison("case", got, 0.0, 1.0)
    assert c.ok is ok and (c.margin >= 0) is ok


@pytest.mark.parametrize("got,bound", [(math.nan, 1.0), (0.0, 0.0), (0.0, -1.0), ("1", 1.0)])
def test_garbled_comparison_fails(got, bound):
    with pytest.raises(ModelError):
        Comparison("case", got, 0.0, bound)


# ---------------------------------------------------------------- the quantizer as a gain K

A2_HALF = 10 ** (-6 / 10) / 2
F_IN = 683 / 2 ** 19


def test_k_model_at_gain_1_is_derivation_1():
    num, den = hand.ntf_gain(1.0)
    assert np.allclose(num, [1, -2, 1]) and np.allclose(den, [1, 0, 0])
    assert hand.band_power(num, den, 0.0, math.pi) == pytest.approx(6.0, rel=1e-9)
    assert hand.band_power(num, den, 0.0, math.pi / 32) == pytest.approx(hand.ntf_band(32),
                                                                         rel=1e-9)
    assert hand.error_variance_gain(1.0, -6.0, F_IN) == pytest.approx(
        hand.error_variance(2, -6.0), rel=1e-9)
    for osr in (32, 128):
        assert hand.folded_noise_gain(osr, 1.0, -6.0, F_IN, MISMATCH) == pytest.approx(
            hand.folded_noise(osr, 2, -6.0, MISMATCH), rel=1e-6)
        assert hand.shaped_noise_gain(osr, 1.0, -6.0, F_IN) == pytest.approx(
            hand.shaped_noise(osr, 2, -6.0), rel=1e-6)


def test_k_model_ntf_at_half_fs_and_stf_at_dc():
    for k in (0.5, 0.626, 1.2):
        assert abs(hand.response(*hand.ntf_gain(k), math.pi)) == pytest.approx(4 / (4 - 3 * k))
        assert abs(hand.response(*hand.stf_gain(k), 0.0)) == pytest.approx(1.0)


def test_output_power_of_the_gain_1_model_by_hand():
    # A^2/2 + 6 x 1/3: what equation 5.1's model gives a +-1 quantizer
    assert hand.output_power(1.0, 1 / 3, -6.0, F_IN) == pytest.approx(A2_HALF + 2, rel=1e-9)
    k = 0.626
    s2 = hand.error_variance_gain(k, -6.0, F_IN)
    assert hand.output_power(k, s2, -6.0, F_IN) == pytest.approx(1.0, rel=1e-9)


def test_k_model_sqnr_in_a_narrow_band_by_hand():
    # in band |NTF_K|^2 ~ |1 - z^-1|^4 / K^2 ~ w^4 / K^2, so the shaped noise is
    # s_e^2 pi^4 / (5 OSR^5 K^2)
    k, osr = 0.626, 128
    s2 = hand.error_variance_gain(k, -6.0, F_IN)
    want = 10 * math.log10(A2_HALF / (s2 * math.pi ** 4 / (5 * osr ** 5 * k ** 2)))
    assert hand.sqnr_gain_db(osr, k, -6.0, F_IN) == pytest.approx(want, abs=0.02)


@pytest.mark.parametrize("k,ok", [(4 / 3 - 1e-6, True), (4 / 3, False), (1e-6, True), (0.0, False),
                                  (-0.5, False), (math.nan, False), (True, False), ("0.6", False)])
def test_k_just_past_its_stable_range_fails(k, ok):
    if ok:
        hand.ntf_gain(k)
    else:
        with pytest.raises(ModelError, match="unstable"):
            hand.ntf_gain(k)


def test_gaussian_gain_by_hand():
    assert hand.gaussian_gain(1.0) == pytest.approx(math.sqrt(2 / math.pi))
    assert hand.gaussian_gain(2.0) == pytest.approx(math.sqrt(2 / math.pi) / 2)


@pytest.mark.parametrize("rms", [0.0, -1.0, math.nan, math.inf, True, None])
def test_garbled_rms_has_no_gaussian_gain(rms):
    with pytest.raises(ModelError, match="rms"):
        hand.gaussian_gain(rms)


def test_describing_function_gain_is_its_own_fixed_point():
    k = hand.describing_function_gain(-6.0, F_IN)
    assert k == pytest.approx(hand.gaussian_gain(hand.input_rms_gain(k, -6.0, F_IN)), abs=1e-6)
    assert 0.45 < k < 0.55


def test_describing_function_without_a_solution_fails():
    with pytest.raises(ModelError, match="no solution"):
        hand.describing_function_gain(-6.0, F_IN, k_low=0.8, k_high=1.3)


def test_k_model_with_garbled_input_fails():
    with pytest.raises(ModelError, match="p_dbfs"):
        hand.sqnr_gain_db(32, 0.6, 3.0, F_IN)
    with pytest.raises(ModelError, match="f_in_fs"):
        hand.sqnr_gain_db(32, 0.6, -6.0, 0.5)
    with pytest.raises(ModelError, match="osr"):
        hand.shaped_noise_gain(1, 0.6, -6.0, F_IN)
    with pytest.raises(ModelError, match="mismatch"):
        hand.folded_noise_gain(32, 0.6, -6.0, F_IN, -0.01)
    with pytest.raises(ModelError, match="variance"):
        hand.output_power(0.6, -0.1, -6.0, F_IN)


# ---------------------------------------------------------------- transfers and poles

@pytest.mark.parametrize("poles", [(0.5, 0.9), (0.9, 0.5), (-0.9, 0.5), (0.5, -0.9)])
def test_pole_radius_is_the_largest_in_either_order(poles):
    assert hand.pole_radius(np.poly(poles)) == pytest.approx(0.9)


@pytest.mark.parametrize("den", [[], [0.0, 1.0], [1.0, math.nan]])
def test_garbled_denominator_fails(den):
    with pytest.raises(ModelError, match="denominator"):
        hand.pole_radius(np.array(den))


@pytest.mark.parametrize("lo,hi", [(0.5, 0.5), (0.5, 0.1), (-0.1, 1.0), (0.0, 4.0)])
def test_garbled_band_fails(lo, hi):
    with pytest.raises(ModelError, match="band"):
        hand.band_power(np.array([1.0]), np.array([1.0]), lo, hi)


def test_band_power_of_an_unstable_transfer_fails():
    with pytest.raises(ModelError, match="unstable"):
        hand.band_power(np.array([1.0]), np.array([1.0, -1.01]), 0.0, 1.0)


# ---------------------------------------------------------------- fully floating coefficient sets

@pytest.mark.parametrize("loop,peak,poles", [(LOOPS["floating"], 1.47, 0.83),
                                             (FLOATING_NINE, 2.94, 0.87)])
def test_floating_sets(loop, peak, poles):
    num, den = hand.ntf("floating", loop)
    assert hand.ntf_max(num, den) == pytest.approx(peak, abs=0.005)
    assert hand.pole_radius(den) < poles
    # in a narrow band the loss is the ideal loop's NTF over D(1) = 2y
    y = loop.kq * loop.g * 0.25
    assert hand.floating_loss_db(128, loop) == pytest.approx(-20 * math.log10(2 * y), abs=0.1)


# ---------------------------------------------------------------- the feed-forward loop

def test_feed_forward_phase_dacs_have_unity_stf():
    for kind in ("none", "two_cap", "reset"):
        stf_num, ntf_num, den = hand.ff_transfers(kind)
        assert np.allclose(stf_num, [1, 0, 0]) and np.allclose(den, [1, 0, 0])
        assert np.allclose(ntf_num, [1, -2, 1])
        assert hand.ff_stf(kind, 0.1) == pytest.approx(1.0)


def test_feed_forward_floating_dac_by_hand():
    # a1 = 0.9, a2 = 0.25: D = 1 + (a1/2 - 2) z^-1 + (1 + a2/2) z^-2 + (a2 - a1)/2 z^-3
    assert hand.ff_coefficients("floating") == pytest.approx((0.9, 0.25))
    stf_num, ntf_num, den = hand.ff_transfers("floating")
    assert np.allclose(den, [1, -1.55, 1.125, -0.325])
    assert np.allclose(stf_num, [1, -1.1, 0.35])
    assert abs(hand.response(ntf_num, den, math.pi)) == pytest.approx(1.0)    # D(-1) = 4
    assert hand.pole_radius(den) < 0.76
    assert hand.ntf_max(ntf_num, den) == pytest.approx(2.85, abs=0.01)
    assert abs(hand.ff_stf("floating", 1e-4)) == pytest.approx(1.0, abs=1e-4)
    assert abs(hand.ff_stf("floating", 1 / 16)) > 1.1


def test_feed_forward_floating_integrator_has_unity_stf():
    stf_num, _, den = hand.ff_transfers("floating", floating_input=True)
    assert np.allclose(stf_num, den)
    assert hand.ff_stf("floating", 1 / 16, floating_input=True) == pytest.approx(1.0)


def test_feed_forward_nominal_gains_with_the_floating_dac_are_unstable():
    _, _, den = hand.ff_transfers("floating", gains=FF_NOMINAL)
    assert np.allclose(den, [1, -1, 1.5, -0.5])
    assert hand.pole_radius(den) > 1.1


@pytest.mark.parametrize("f_fs", [0.0, 0.5, -0.1, True, "0.1"])
def test_garbled_stf_frequency_fails(f_fs):
    with pytest.raises(ModelError, match="f_fs"):
        hand.ff_stf("reset", f_fs)


def test_floating_input_on_a_phase_dac_fails():
    with pytest.raises(ModelError, match="floating_input"):
        hand.ff_transfers("reset", floating_input=True)


# ---------------------------------------------------------------- picking the worst

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_the_least_margin_in_either_order(order):
    cs = [Comparison("near", 0.9, 0.0, 1.0), Comparison("far", -0.2, 0.0, 1.0)]
    picked = worst([cs[i] for i in order])
    assert picked.name == "near"
    cs = [Comparison("past", -1.5, 0.0, 1.0), Comparison("inside", 0.5, 0.0, 1.0)]
    assert worst([cs[i] for i in order]).name == "past"


def test_worst_of_nothing_fails():
    with pytest.raises(ModelError, match="no comparisons"):
        worst([])
