"""The hand derivations of the modulator model, each against a number worked out by hand."""
from __future__ import annotations

import math

import numpy as np
import pytest
from scipy.integrate import quad

from daelith.model import derivations as hand
from daelith.model.modulator import MISMATCH, ModelError
from daelith.model.study import Comparison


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
