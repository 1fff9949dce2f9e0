"""The measures of a modulator's output: power spectrum, in-band noise, SQNR and SQNDR, transfer.

One Hann window over the whole record, one-sided, scaled so that the bins sum to the record's
power: white noise of variance s2 sums to s2, a coherent sine of amplitude A sums to A^2/2 over
its three bins. The band of an OSR is bins 0 to n / (2 OSR); in-band noise sums it without the
two DC bins and the five bins around the signal (the Hann main lobe and one guard bin a side),
and without the same five bins around each harmonic of the signal that reach the band, unless
the harmonics are asked for (SQNDR).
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


def harmonic_bins(p: np.ndarray, osr: int, sig_bin: int) -> list[int]:
    """Bins of the signal's harmonics 2, 3, ... whose five bins reach the band."""
    edge, _ = _signal_bins(p, osr, sig_bin)
    return list(range(2 * sig_bin, edge + SIG_HALF_BINS + 1, sig_bin))


def inband_noise(p: np.ndarray, osr: int, sig_bin: int, harmonics: bool = False) -> float:
    """Noise power in the band, DC and signal bins left out, and the harmonics' bins too
    unless `harmonics`."""
    edge, sig = _signal_bins(p, osr, sig_bin)
    keep = np.zeros(edge + 1, dtype=bool)
    keep[DC_BINS:] = True
    keep[sig] = False
    if not harmonics:
        for h in harmonic_bins(p, osr, sig_bin):
            keep[h - SIG_HALF_BINS: h + SIG_HALF_BINS + 1] = False
    return float(np.sum(p[: edge + 1][keep]))


def sqnr_db(p: np.ndarray, osr: int, sig_bin: int) -> float:
    """Signal over in-band noise without the signal's harmonics, in dB."""
    return db(signal_power(p, osr, sig_bin) / inband_noise(p, osr, sig_bin))


def sqndr_db(p: np.ndarray, osr: int, sig_bin: int) -> float:
    """Signal over in-band noise and harmonics, in dB."""
    return db(signal_power(p, osr, sig_bin) / inband_noise(p, osr, sig_bin, harmonics=True))


def transfer(u: np.ndarray, v: np.ndarray, sig_bin: int) -> complex:
    """V/U at the bin of a coherent tone in u, both records under the same Hann window."""
    u, v = np.asarray(u, dtype=float), np.asarray(v, dtype=float)
    n = u.size
    if u.shape != v.shape or u.ndim != 1 or n < 1024 or n & (n - 1):
        raise ModelError(f"records of shapes {u.shape} and {v.shape}: a transfer needs two rows "
                         f"of the same 2^k >= 1024 samples")
    if not (np.all(np.isfinite(u)) and np.all(np.isfinite(v))):
        raise ModelError("a record holds a value that is not a finite number")
    if isinstance(sig_bin, bool) or not isinstance(sig_bin, (int, np.integer)) or not (
            0 < sig_bin < n // 2):
        raise ModelError(f"sig_bin = {sig_bin!r} must lie from 1 to {n // 2 - 1}")
    w = np.hanning(n + 1)[:n]
    u_k = np.fft.rfft(u * w)[sig_bin]
    if not abs(u_k) > 1e-6 * n * float(np.sqrt(np.mean(u ** 2))):
        raise ModelError(f"the input has no tone at bin {sig_bin}")
    return complex(np.fft.rfft(v * w)[sig_bin] / u_k)


def db(ratio: float) -> float:
    if not ratio > 0 or not math.isfinite(ratio):
        raise ModelError(f"{ratio!r} is no positive power ratio")
    return 10 * math.log10(ratio)


def dbfs(power: float) -> float:
    """A power against a full-scale sine's."""
    return db(power / P_FS)
