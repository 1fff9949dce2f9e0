"""Hand-derived figures the modulator model is held to.

Linear model: v = STF u + NTF e, with NTF = (1 - z^-1)^2 for the loops with a phase DAC, and e
white. Band powers are one-sided over 0 to fB = fs / (2 OSR), wB = pi / OSR:

    |NTF(w)|^2      = 6 - 8 cos w + 2 cos 2w   ->  (1/pi) int_0^wB = (6 wB - 8 sin wB + sin 2wB)/pi
    |NTF(pi - t)|^2 = 6 + 8 cos t + 2 cos 2t   ->  (1/pi) int_0^wB = (6 wB + 8 sin wB + sin 2wB)/pi

The two-capacitor DAC feeds back Cdac (1 + (delta/2)(-1)^n) v(n): its error (delta/2)(-1)^n v(n)
enters where the input does (STF = z^-2, unit gain) and is v shifted by fs/2, so the noise near
fs/2, where |NTF| = 4, lands in the band.
Reference: "Low-Power Double-Sampled Delta-Sigma Modulator for Broadband Applications", 5.2 (the
SQNR of an L-th order loop, equation 5.1) and 5.3.1 (equation 5.4, the fully floating DAC).
"""
from __future__ import annotations

import math

import numpy as np
from scipy.signal import lfilter

from daelith.model.modulator import (CDAC_PF, CF_PF, CFLOAT_PF, LOOPS, ModelError, check_kind,
                                     check_levels, check_mismatch, check_osr)

NTF_SQ_SUM = 6.0
"""sum of the squared taps of (1 - z^-1)^2: 1 + 4 + 1."""


def sqnr_formula_db(osr: int, levels: int, p_dbfs: float, order: int = 2) -> float:
    """Equation 5.1: 10 log[(3/2)(2L+1)/pi^2L R^(2L+1)] + 20 log(2^N - 1), for a full-scale sine;
    2^N - 1 is the number of steps (levels - 1). A sine at p_dbfs adds p_dbfs."""
    check_osr(osr)
    check_levels(levels)
    if isinstance(order, bool) or not isinstance(order, int) or order < 1:
        raise ModelError(f"order = {order!r} must be a whole number of at least 1")
    shaped = 1.5 * (2 * order + 1) / math.pi ** (2 * order) * osr ** (2 * order + 1)
    return 10 * math.log10(shaped) + 20 * math.log10(levels - 1) + p_dbfs


def ntf_band(osr: int) -> float:
    """(1/pi) times the integral of |(1 - z^-1)^2|^2 over the band."""
    check_osr(osr)
    wb = math.pi / osr
    return (6 * wb - 8 * math.sin(wb) + math.sin(2 * wb)) / math.pi


def ntf_band_at_half_fs(osr: int) -> float:
    """(1/pi) times the integral of |(1 - z^-1)^2|^2 over the band's width below fs/2."""
    check_osr(osr)
    wb = math.pi / osr
    return (6 * wb + 8 * math.sin(wb) + math.sin(2 * wb)) / math.pi


def error_variance(levels: int, p_dbfs: float) -> float:
    """Variance of the quantizer's error e. 9 levels: step^2 / 12 with step 0.25. 2 levels: the
    output is +-1, so its power is 1; the sine takes A^2/2 and the rest is e through the NTF,
    whose squared taps sum to 6: (1 - A^2/2)/6."""
    check_levels(levels)
    if levels == 2:
        return (1 - 10 ** (p_dbfs / 10) / 2) / NTF_SQ_SUM
    step = 2.0 / (levels - 1)
    return step ** 2 / 12


def shaped_noise(osr: int, levels: int, p_dbfs: float) -> float:
    """In-band power of e through (1 - z^-1)^2."""
    return error_variance(levels, p_dbfs) * ntf_band(osr)


def folded_noise(osr: int, levels: int, p_dbfs: float, mismatch: float) -> float:
    """In-band power of (delta/2)(-1)^n v(n): the noise of v within fB of fs/2, moved to DC."""
    check_mismatch("mismatch", mismatch)
    return (mismatch / 2) ** 2 * error_variance(levels, p_dbfs) * ntf_band_at_half_fs(osr)


def loop_filter(kind: str, dac_1_plus_z: bool | None = None) -> tuple[np.ndarray, np.ndarray]:
    """L(z) = W/V of the open loop, as taps in z^-1 (numerator, denominator):
    W = -kq [g c T z^-2 / (1 - z^-1)^2 + d z^-1 / (1 - z^-1)] V, c = Cdac/Cf (T = 1), or for the
    fully floating DAC c = C/Cf of each of its capacitors and T = 1 + z^-1 (equation 5.4).
    dac_1_plus_z overrides T, to show what leaving it out does."""
    check_kind(kind)
    loop = LOOPS[kind]
    floating = kind == "floating"
    with_t = floating if dac_1_plus_z is None else dac_1_plus_z
    c = (CFLOAT_PF if floating else CDAC_PF) / CF_PF
    if floating and not with_t:
        c *= 2                                      # the same DC gain, no (1 + z^-1)
    gc, d = loop.g * c, loop.d
    num = [0.0, d, gc - d, gc] if with_t else [0.0, d, gc - d]
    return -loop.kq * np.array(num), np.array([1.0, -2.0, 1.0])


def impulse(kind: str, n_taps: int, dac_1_plus_z: bool | None = None) -> np.ndarray:
    """The first n_taps of L(z)'s impulse response."""
    num, den = loop_filter(kind, dac_1_plus_z)
    x = np.zeros(n_taps)
    x[0] = 1.0
    return lfilter(num, den, x)


def ntf(kind: str) -> tuple[np.ndarray, np.ndarray]:
    """NTF = 1/(1 - L) with the quantizer's gain 1, taps in z^-1: (1 - z^-1)^2 over D. For the
    fully floating loop D = 1 + (x - 2) z^-1 + (1 + y - x) z^-2 + y z^-3, x = kq d, y = kq g c;
    for the others D = 1."""
    num, den = loop_filter(kind)
    size = max(num.size, den.size)
    return den, np.pad(den, (0, size - den.size)) - np.pad(num, (0, size - num.size))


def ntf_max(num: np.ndarray, den: np.ndarray, points: int = 4096) -> float:
    """The largest |NTF| on the unit circle."""
    w = np.linspace(0.0, math.pi, points)
    z_inv = np.exp(-1j * w)
    return float(np.max(np.abs(np.polyval(num[::-1], z_inv) / np.polyval(den[::-1], z_inv))))


def impulse_error(sim: np.ndarray, hand: np.ndarray) -> float:
    """The largest per-tap error |sim - hand| / |hand|; a tap the hand transfer makes zero is
    held to 1e-9 of the largest tap, so any response there counts as a large error."""
    sim, hand = np.asarray(sim, dtype=float), np.asarray(hand, dtype=float)
    if sim.shape != hand.shape or sim.ndim != 1 or sim.size < 2:
        raise ModelError(f"impulse responses of shapes {sim.shape} and {hand.shape}: two rows of "
                         f"equal length, at least 2 taps, are needed")
    if not (np.all(np.isfinite(sim)) and np.all(np.isfinite(hand))) or not np.any(hand):
        raise ModelError("an impulse response holds a value that is not a finite number, or the "
                         "hand response is all zero")
    floor = 1e-9 * float(np.max(np.abs(hand)))
    return float(np.max(np.abs(sim - hand) / np.maximum(np.abs(hand), floor)))
