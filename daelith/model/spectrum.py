"""The measures of a modulator's output: power spectrum, in-band noise, signal power, SQNR.

One Hann window over the whole record, one-sided, scaled so that the bins sum to the record's
power: white noise of variance s2 sums to s2, a coherent sine of amplitude A sums to A^2/2 over
its three bins. The band of an OSR is bins 0 to n / (2 OSR); in-band noise sums it without the
two DC bins and the five bins around the signal (the Hann main lobe and one guard bin a side).
"""
from __future__ import annotations

import math

import numpy as np

from daelith.model.modulator import ModelError, check_osr

P_FS = 0.5
"""Power of a full-scale sine (amplitude 1): the 0 dBFS of noise and signal alike."""
DC_BINS = 2
SIG_HALF_BINS = 2


def psd(v: np.ndarray) -> np.ndarray:
    """Power per bin, bins 0 to n/2 - 1, of a record of 2^k samples."""
    v = np.asarray(v, dtype=float)
    n = v.size
    if v.ndim != 1 or n < 1024 or n & (n - 1):
        raise ModelError(f"a record of shape {v.shape}: a PSD needs one row of 2^k >= 1024 "
                         f"samples")
    if not np.all(np.isfinite(v)):
        raise ModelError("the record holds a value that is not a finite number")
    w = np.hanning(n + 1)[:n]                      # periodic Hann: coherent tones stay in 3 bins
    x = np.fft.rfft(v * w)[: n // 2]
    p = 2 * np.abs(x) ** 2 / (n * np.sum(w ** 2))
    p[0] /= 2
    return p


def band_edge_bin(n_bins: int, osr: int) -> int:
    """The last bin of the band: fB = fs / (2 OSR), with n_bins = n/2 bins to fs/2."""
    check_osr(osr)
    return n_bins // osr


def _signal_bins(p: np.ndarray, osr: int, sig_bin: int) -> tuple[int, slice]:
    edge = band_edge_bin(p.size, osr)
    if isinstance(sig_bin, bool) or not isinstance(sig_bin, (int, np.integer)) or not (
            DC_BINS + SIG_HALF_BINS <= sig_bin <= edge - SIG_HALF_BINS):
        raise ModelError(f"sig_bin = {sig_bin!r} lies outside the band of OSR {osr} "
                         f"(bins {DC_BINS + SIG_HALF_BINS} to {edge - SIG_HALF_BINS})")
    return edge, slice(sig_bin - SIG_HALF_BINS, sig_bin + SIG_HALF_BINS + 1)


def signal_power(p: np.ndarray, osr: int, sig_bin: int) -> float:
    """The sine's power: its bin and two a side."""
    _, sig = _signal_bins(p, osr, sig_bin)
    return float(np.sum(p[sig]))


def inband_noise(p: np.ndarray, osr: int, sig_bin: int) -> float:
    """Noise power in the band, DC and signal bins left out."""
    edge, sig = _signal_bins(p, osr, sig_bin)
    return float(np.sum(p[DC_BINS: edge + 1]) - np.sum(p[sig]))


def sqnr_db(p: np.ndarray, osr: int, sig_bin: int) -> float:
    """Signal over in-band noise, in dB."""
    return db(signal_power(p, osr, sig_bin) / inband_noise(p, osr, sig_bin))


def db(ratio: float) -> float:
    if not ratio > 0 or not math.isfinite(ratio):
        raise ModelError(f"{ratio!r} is no positive power ratio")
    return 10 * math.log10(ratio)


def dbfs(power: float) -> float:
    """A power against a full-scale sine's."""
    return db(power / P_FS)
