"""The modulator's measures: PSD, in-band noise, signal power, SQNR, each against a hand figure."""
from __future__ import annotations

import math

import numpy as np
import pytest

from daelith.model.modulator import ModelError
from daelith.model.spectrum import (band_edge_bin, dbfs, harmonic_bins, inband_noise, psd,
                                    signal_power, sqndr_db, sqnr_db, transfer)

N = 2 ** 16


def tone(a: float, k: int, n: int = N) -> np.ndarray:
    return a * np.sin(2 * np.pi * k * np.arange(n) / n + 0.3)


def test_white_noise_sums_to_its_variance():
    x = np.random.default_rng(1).normal(0.0, 0.1, N)
    assert np.sum(psd(x)) == pytest.approx(0.01, rel=0.02)


def test_sine_is_a_squared_over_2_in_three_bins():
    p = psd(tone(0.5, 85))
    assert signal_power(p, 128, 85) == pytest.approx(0.125, rel=1e-9)
    assert np.sum(p[84:87]) == pytest.approx(0.125, rel=1e-9)
    assert dbfs(signal_power(p, 128, 85)) == pytest.approx(-6.02, abs=0.01)


def test_sqnr_of_a_sine_in_white_noise_by_hand():
    # sine 0.5 (0.125) in white noise of 1e-6: in band of OSR 16 lie 2048 bins less 2 DC and
    # 5 signal bins, 2041 of 32768 bins of 1e-6: 6.23e-8, so 10 log(0.125 / 6.23e-8) = 63.0 dB
    # with the harmonics' bins; harmonics 2 to 24 of bin 85 take 23 x 5 bins more, which leaves
    # 1926 bins: 63.3 dB
    x = tone(0.5, 85) + np.random.default_rng(2).normal(0.0, 1e-3, N)
    p = psd(x)
    assert inband_noise(p, 16, 85, harmonics=True) == pytest.approx(1e-6 * 2041 / 32768, rel=0.05)
    assert sqndr_db(p, 16, 85) == pytest.approx(63.02, abs=0.25)
    assert inband_noise(p, 16, 85) == pytest.approx(1e-6 * 1926 / 32768, rel=0.05)
    assert sqnr_db(p, 16, 85) == pytest.approx(63.27, abs=0.25)


def test_harmonics_count_in_sqndr_only():
    # a third harmonic of 1e-4 in band: 49.0 dB SQNDR; without it, the noise of 1e-8 a bin
    x = tone(0.5, 85) + tone(0.01 * math.sqrt(2), 255) \
        + np.random.default_rng(3).normal(0.0, 1e-4, N)
    p = psd(x)
    assert inband_noise(p, 64, 85, harmonics=True) == pytest.approx(1e-4, rel=0.05)
    assert inband_noise(p, 64, 85) < 2e-6
    assert sqndr_db(p, 64, 85) == pytest.approx(10 * math.log10(0.125 / 1e-4), abs=0.2)


def test_harmonic_one_bin_past_the_band_edge():
    # at edge + 1 one side bin of a harmonic's Hann lobe, 1/6 of its power, is the edge bin
    edge = band_edge_bin(N // 2, 64)
    sig = (edge + 1) // 3
    assert 3 * sig == edge + 1
    p = psd(tone(0.5, sig) + tone(0.01 * math.sqrt(2), 3 * sig))
    assert inband_noise(p, 64, sig, harmonics=True) == pytest.approx(1e-4 / 6, rel=0.01)
    assert inband_noise(p, 64, sig) < 1e-12


def test_harmonic_bins_up_to_two_past_the_edge():
    p = np.zeros(N // 2)
    edge = band_edge_bin(p.size, 128)
    assert harmonic_bins(p, 128, (edge + 2) // 2) == [edge + 2]          # its lobe reaches the edge
    assert harmonic_bins(p, 128, (edge + 4) // 2) == []
    assert harmonic_bins(p, 128, 85) == [170, 255]


def test_transfer_of_a_known_filter():
    # v(n) = 0.5 u(n - 1), circular: V/U = 0.5 e^(-j 2 pi k / n)
    u = tone(0.5, 85)
    v = 0.5 * np.roll(u, 1)
    h = transfer(u, v, 85)
    assert h == pytest.approx(0.5 * np.exp(-2j * np.pi * 85 / N), abs=1e-9)


@pytest.mark.parametrize("u,v,k,says", [
    (tone(0.5, 85), tone(0.5, 85)[:-1], 85, "same"),
    (tone(0.5, 85, 1024)[:1000], tone(0.5, 85, 1024)[:1000], 85, "same"),
    (tone(0.5, 85), np.r_[tone(0.5, 85)[:-1], math.nan], 85, "finite"),
    (tone(0.5, 85), tone(0.5, 85), 0, "sig_bin"),
    (tone(0.5, 85), tone(0.5, 85), N // 2, "sig_bin"),
    (tone(0.5, 85), tone(0.5, 85), 85.0, "sig_bin"),
    (np.zeros(N), tone(0.5, 85), 85, "no tone"),
    (tone(0.5, 85), tone(0.5, 85), 301, "no tone"),
])
def test_garbled_transfer_fails(u, v, k, says):
    with pytest.raises(ModelError, match=says):
        transfer(u, v, k)


def test_band_edge():
    assert band_edge_bin(N // 2, 8) == 4096
    assert band_edge_bin(N // 2, 128) == 256


def test_signal_bin_at_its_limits():
    p = psd(tone(0.5, 85))
    edge = band_edge_bin(p.size, 128)
    inband_noise(p, 128, 4)
    inband_noise(p, 128, edge - 2)
    for k in (3, edge - 1, -85, 85.0):
        with pytest.raises(ModelError, match="sig_bin"):
            inband_noise(p, 128, k)


@pytest.mark.parametrize("x", [np.zeros(1023), np.zeros(1536), np.zeros((2, 1024)), np.array([]),
                               None])
def test_garbled_record_fails(x):
    with pytest.raises(ModelError, match="2\\^k"):
        psd(x)


def test_record_with_nan_fails():
    x = tone(0.5, 85, 1024)
    x[10] = math.nan
    with pytest.raises(ModelError, match="finite"):
        psd(x)


def test_osr_under_2_fails():
    p = psd(tone(0.5, 5, 1024))
    with pytest.raises(ModelError, match="osr"):
        inband_noise(p, 1, 5)


@pytest.mark.parametrize("power", [0.0, -1.0, math.nan, math.inf])
def test_no_power_has_no_dbfs(power):
    with pytest.raises(ModelError, match="power ratio"):
        dbfs(power)
