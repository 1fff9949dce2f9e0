"""Hand-derived figures the modulator model is held to.

Linear model: v = STF u + NTF e, with NTF = (1 - z^-1)^2 for the loops with a phase DAC, and e
white. Band powers are one-sided over 0 to fB = fs / (2 OSR), wB = pi / OSR:

    |NTF(w)|^2      = 6 - 8 cos w + 2 cos 2w   ->  (1/pi) int_0^wB = (6 wB - 8 sin wB + sin 2wB)/pi
    |NTF(pi - t)|^2 = 6 + 8 cos t + 2 cos 2t   ->  (1/pi) int_0^wB = (6 wB + 8 sin wB + sin 2wB)/pi

The two-capacitor DAC feeds back Cdac (1 + (delta/2)(-1)^n) v(n): its error (delta/2)(-1)^n v(n)
enters where the input does (STF = z^-2, unit gain) and is v shifted by fs/2, so the noise near
fs/2, where |NTF| = 4, lands in the band.
Reference: "Low-Power Double-Sampled Delta-Sigma Modulator for Broadband Applications", 5.2 (the
SQNR of an L-th order loop, equation 5.1, and the low-distortion feed-forward loop) and 5.3.1
(equation 5.4, the fully floating DAC).
"""
from __future__ import annotations

import math

import numpy as np
from scipy.integrate import quad
from scipy.optimize import brentq
from scipy.signal import lfilter

from daelith.model.modulator import (CDAC_PF, CF_PF, CFLOAT_PF, CS_PF, FF_LOOPS, LOOPS,
                                     FeedForward, Loop, ModelError, check_kind, check_levels,
                                     check_mismatch, check_osr)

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


def loop_filter(kind: str, dac_1_plus_z: bool | None = None,
                loop: Loop | None = None) -> tuple[np.ndarray, np.ndarray]:
    """L(z) = W/V of the open loop, as taps in z^-1 (numerator, denominator):
    W = -kq [g c T z^-2 / (1 - z^-1)^2 + d z^-1 / (1 - z^-1)] V, c = Cdac/Cf (T = 1), or for the
    fully floating DAC c = C/Cf of each of its capacitors and T = 1 + z^-1 (equation 5.4).
    dac_1_plus_z overrides T, to show what leaving it out does; loop replaces the kind's gains."""
    check_kind(kind)
    loop = loop or LOOPS[kind]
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


def ntf(kind: str, loop: Loop | None = None) -> tuple[np.ndarray, np.ndarray]:
    """NTF = 1/(1 - L) with the quantizer's gain 1, taps in z^-1: (1 - z^-1)^2 over D. For the
    fully floating loop D = 1 + (x - 2) z^-1 + (1 + y - x) z^-2 + y z^-3, x = kq d, y = kq g c;
    for the others D = 1."""
    num, den = loop_filter(kind, loop=loop)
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


def pole_radius(den: np.ndarray) -> float:
    """The largest pole magnitude of a transfer whose denominator has these taps in z^-1."""
    den = np.trim_zeros(np.asarray(den, dtype=float), "b")
    if den.size == 0 or den[0] == 0 or not np.all(np.isfinite(den)):
        raise ModelError(f"denominator taps {den!r}: the first must be a finite non-zero number")
    return float(max(abs(np.roots(den)), default=0.0))


def response(num: np.ndarray, den: np.ndarray, w) -> np.ndarray:
    """H(e^jw) of taps in z^-1."""
    z_inv = np.exp(-1j * np.asarray(w, dtype=float))
    return np.polyval(np.asarray(num)[::-1], z_inv) / np.polyval(np.asarray(den)[::-1], z_inv)


def band_power(num: np.ndarray, den: np.ndarray, w_lo: float, w_hi: float) -> float:
    """(1/pi) times the integral of |H|^2 from w_lo to w_hi: the power white noise of unit
    variance has there after H."""
    if not 0.0 <= w_lo < w_hi <= math.pi:
        raise ModelError(f"band {w_lo!r} to {w_hi!r} rad must lie within 0 to pi, low to high")
    if pole_radius(den) >= 1.0:
        raise ModelError(f"the transfer has a pole at {pole_radius(den):.3f}: it is unstable")
    return quad(lambda w: abs(response(num, den, w)) ** 2, w_lo, w_hi, limit=200)[0] / math.pi


# ---------------------------------------------------------------- the 2-level quantizer's gain

K_MAX = 4.0 / 3.0
"""The linear loop with a quantizer gain K has D(-1) = 4 - 3K: K must lie between 0 and 4/3."""


def check_gain(k: float) -> None:
    if isinstance(k, bool) or not isinstance(k, (int, float)) or not 0.0 < k < K_MAX:
        raise ModelError(f"K = {k!r}: the loop with this quantizer gain is unstable; a pole of "
                         f"its NTF lies on or outside the unit circle unless 0 < K < 4/3")


def ntf_gain(k: float) -> tuple[np.ndarray, np.ndarray]:
    """NTF with the quantizer as a gain K: (1 - z^-1)^2 / (1 + (2K - 2) z^-1 + (1 - K) z^-2)."""
    check_gain(k)
    return np.array([1.0, -2.0, 1.0]), np.array([1.0, 2 * k - 2, 1 - k])


def stf_gain(k: float) -> tuple[np.ndarray, np.ndarray]:
    """STF with the quantizer as a gain K: K z^-2 over the same D; 1 at DC for every K."""
    _, den = ntf_gain(k)
    return np.array([0.0, 0.0, k]), den


def _signal_out(k: float, p_dbfs: float, f_in_fs: float) -> float:
    if not (-120.0 <= p_dbfs <= 0.0) or not 0.0 < f_in_fs < 0.5:
        raise ModelError(f"p_dbfs = {p_dbfs!r} (-120 to 0) or f_in_fs = {f_in_fs!r} (0 to 0.5) "
                         f"is out of range")
    gain = abs(response(*stf_gain(k), 2 * math.pi * f_in_fs))
    return 10 ** (p_dbfs / 10) / 2 * float(gain) ** 2


def error_variance_gain(k: float, p_dbfs: float, f_in_fs: float) -> float:
    """Variance of the error of a +-1 quantizer taken as a gain K: the output's power is 1, the
    sine takes its share through the STF, and the rest is e through the NTF."""
    return (1 - _signal_out(k, p_dbfs, f_in_fs)) / band_power(*ntf_gain(k), 0.0, math.pi)


def output_power(k: float, variance: float, p_dbfs: float, f_in_fs: float) -> float:
    """Power of v by the linear loop: the sine through the STF plus e through the NTF."""
    if isinstance(variance, bool) or not isinstance(variance, (int, float)) or not variance >= 0:
        raise ModelError(f"error variance {variance!r} must be a number of at least 0")
    return _signal_out(k, p_dbfs, f_in_fs) + variance * band_power(*ntf_gain(k), 0.0, math.pi)


def shaped_noise_gain(osr: int, k: float, p_dbfs: float, f_in_fs: float) -> float:
    """In-band power of e through the NTF with the gain K."""
    check_osr(osr)
    num, den = ntf_gain(k)
    return error_variance_gain(k, p_dbfs, f_in_fs) * band_power(num, den, 0.0, math.pi / osr)


def folded_noise_gain(osr: int, k: float, p_dbfs: float, f_in_fs: float,
                      mismatch: float) -> float:
    """In-band power of (delta/2)(-1)^n v(n) with the gain K: v's noise within fB of fs/2,
    moved to the band and passed by the STF, as the input is."""
    check_osr(osr)
    check_mismatch("mismatch", mismatch)
    ntf_num, den = ntf_gain(k)
    stf_num, _ = stf_gain(k)

    def density(t: float) -> float:
        near_half = response(ntf_num, den, math.pi - t)
        return float(abs(near_half * response(stf_num, den, t)) ** 2)

    folded = quad(density, 0.0, math.pi / osr, limit=200)[0] / math.pi
    return (mismatch / 2) ** 2 * error_variance_gain(k, p_dbfs, f_in_fs) * folded


def sqnr_gain_db(osr: int, k: float, p_dbfs: float, f_in_fs: float) -> float:
    """SQNR of the ideal loop with the quantizer as a gain K."""
    return 10 * math.log10(_signal_out(k, p_dbfs, f_in_fs)
                           / shaped_noise_gain(osr, k, p_dbfs, f_in_fs))


def gaussian_gain(rms: float) -> float:
    """Gain of a +-1 quantizer driven by Gaussian noise of this rms: E|w| / E[w^2]."""
    if isinstance(rms, bool) or not isinstance(rms, (int, float)) or not (
            0.0 < rms < math.inf):
        raise ModelError(f"rms = {rms!r} must be a positive finite number")
    return math.sqrt(2 / math.pi) / rms


def input_rms_gain(k: float, p_dbfs: float, f_in_fs: float) -> float:
    """rms of the quantizer input by the linear loop: w = (v - e)/K = (STF u + (NTF - 1) e)/K,
    and NTF - 1 has the NTF's power less 1 (its first tap)."""
    variance = error_variance_gain(k, p_dbfs, f_in_fs)
    noise = variance * (band_power(*ntf_gain(k), 0.0, math.pi) - 1)
    return math.sqrt(_signal_out(k, p_dbfs, f_in_fs) + noise) / k


def describing_function_gain(p_dbfs: float, f_in_fs: float, k_low: float = 0.05,
                             k_high: float = 1.3) -> float:
    """K such that the Gaussian describing function of the linear loop's own quantizer input
    gives K back."""
    def excess(k: float) -> float:
        return k - gaussian_gain(input_rms_gain(k, p_dbfs, f_in_fs))

    low, high = excess(k_low), excess(k_high)
    if low * high > 0:
        raise ModelError(f"the describing function has no solution for K from {k_low} to "
                         f"{k_high} (excess {low:.3g} and {high:.3g})")
    return float(brentq(excess, k_low, k_high, xtol=1e-9))


# ---------------------------------------------------------------- the feed-forward loop

def check_ff(kind: str, floating_input: bool) -> None:
    check_kind(kind)
    if floating_input and kind != "floating":
        raise ModelError(f"floating_input is for the floating kind, not kind = {kind!r}")


def ff_coefficients(kind: str, gains: FeedForward | None = None) -> tuple[float, float]:
    """a1 = c1 b and a2 = c2 g b, b = Cs/Cf: the loop filter's gains from its input."""
    check_kind(kind)
    gains = gains or FF_LOOPS[kind]
    b = CS_PF / CF_PF
    return gains.c1 * b, gains.c2 * gains.g * b


def ff_paths(kind: str, gains: FeedForward | None = None) -> tuple[np.ndarray, np.ndarray]:
    """The loop filter's path P = a1 z^-1 (1 - z^-1) + a2 z^-2, so that the filter is
    P / (1 - z^-1)^2, and the DAC's T: 1, or (1 + z^-1)/2 for the fully floating DAC."""
    a1, a2 = ff_coefficients(kind, gains)
    t = np.array([0.5, 0.5]) if kind == "floating" else np.array([1.0])
    return np.array([0.0, a1, a2 - a1]), t


def ff_transfers(kind: str, floating_input: bool = False,
                 gains: FeedForward | None = None) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Taps of the feed-forward loop's STF numerator, NTF numerator and their denominator, with
    the quantizer's gain 1: W = U + P (T_in U - T V) / (1 - z^-1)^2, V = W + E, so
    STF = ((1 - z^-1)^2 + P T_in) / D, NTF = (1 - z^-1)^2 / D, D = (1 - z^-1)^2 + P T.
    T_in is T with floating_input, else 1; gains replace the kind's."""
    check_ff(kind, floating_input)
    path, t = ff_paths(kind, gains)
    t_in = t if floating_input else np.array([1.0])
    square = np.array([1.0, -2.0, 1.0])

    def add(a: np.ndarray, b: np.ndarray) -> np.ndarray:
        size = max(a.size, b.size)
        return np.pad(a, (0, size - a.size)) + np.pad(b, (0, size - b.size))

    den = add(square, np.convolve(path, t))
    return add(square, np.convolve(path, t_in)), square, den


def ff_stf(kind: str, f_fs: float, floating_input: bool = False) -> complex:
    """The feed-forward loop's STF at f / fs."""
    if isinstance(f_fs, bool) or not isinstance(f_fs, (int, float)) or not 0.0 < f_fs < 0.5:
        raise ModelError(f"f_fs = {f_fs!r} must lie between 0 and 0.5 (fs/2)")
    stf_num, _, den = ff_transfers(kind, floating_input)
    if pole_radius(den) >= 1.0:
        raise ModelError(f"feed-forward, kind {kind}: a pole at {pole_radius(den):.3f}; the "
                         f"loop is unstable")
    return complex(response(stf_num, den, 2 * math.pi * f_fs))


def floating_loss_db(osr: int, loop: Loop) -> float:
    """In-band noise of the fully floating loop over the ideal loop's, for the same white e:
    the band power of its NTF over that of (1 - z^-1)^2, in dB."""
    return 10 * math.log10(band_power(*ntf("floating", loop), 0.0, math.pi / osr)
                           / ntf_band(osr))
