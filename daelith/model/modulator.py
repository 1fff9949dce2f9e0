"""Second-order, double-sampled, discrete-time delta-sigma modulator: the three DAC kinds.

The loop is a Boser-Wooley chain of two delaying integrators (CIFB), with the circuit's first
integrator: Cs = 1 pF a sampling branch, Cf = 2 pF, Cdac = 1 pF, so b = Cs/Cf = 0.5. One sample n
is one phase of the double-sampled clock: on even n Cs_a integrates, on odd n Cs_b. Every kind
but the reference has the same seeded mismatch between Cs_a and Cs_b (design review R5); only
the first DAC differs:

- ``none``: no mismatch anywhere, the reference;
- ``two_cap``: each phase its own Cdac, Cdac_a and Cdac_b apart by the mismatch;
- ``reset``: one Cdac for both phases, reset to VCM in each gap;
- ``floating``: the fully floating DAC, two capacitors whose plates swap between the two sides of
  the opamp each phase and are never reset, so the charge of phase n is (C1 + C2)/2 (v(n) +
  v(n-1)): the transfer (Cs/Cf)(1 + z^-1)/(1 - z^-1) of the thesis's equation 5.4.

simulate_ff runs the thesis's low-distortion feed-forward loop instead, with the same first
integrator and DACs. The second integrator and its DAC are ideal: this project builds the first
integrator only.
Signals are in full-scale units: the DAC levels are +-1 and a 0 dBFS sine has amplitude 1.
Reference: "Low-Power Double-Sampled Delta-Sigma Modulator for Broadband Applications", 5.3.1.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

KINDS = ("none", "two_cap", "reset", "floating")
LEVELS = (2, 9)
OSRS = (8, 16, 32, 64, 128)
MISMATCH = 0.005
"""(Cs_a - Cs_b) over their mean, and the same for each DAC pair: 0.5%."""
MISMATCH_MAX = 0.1
"""The largest mismatch the model takes: its hand derivations keep the first order in it."""
P_IN_DBFS = -6.0
F_IN_FS = 1.0 / (2 * 128 * 3)
"""Input frequency over fs: a third of the band at OSR 128, in band at every OSR."""
SEED = 5
N_STUDY = 2 ** 19
"""Samples a run: the least power of two at which the reset DAC's in-band noise stays within
0.4 dB of the loop with no mismatch over eight seeds at every OSR (0.95 dB at 2^18)."""
STATE_MAX = 1000.0
"""An integrator past this many full scales is a loop that has gone unstable."""

CS_PF = 1.0
CF_PF = 2.0
CDAC_PF = 1.0
CFLOAT_PF = 0.5
"""Each capacitor of the fully floating DAC: its (1 + z^-1) doubles the DC gain, so two of
0.5 pF feed back what one Cdac of 1 pF does."""


class ModelError(ValueError):
    """A parameter of the model is out of range; the message names it and its value."""


@dataclass(frozen=True)
class Loop:
    """The loop's gains after the first integrator: y2 += g y1 - d v, quantizer input kq y2."""

    g: float
    d: float
    kq: float


LOOPS = {
    # NTF = (1 - z^-1)^2: kq g b = 1, kq d = 2 (the Boser-Wooley 0.5, 0.5 chain)
    "none": Loop(g=0.5, d=0.5, kq=4.0),
    "two_cap": Loop(g=0.5, d=0.5, kq=4.0),
    "reset": Loop(g=0.5, d=0.5, kq=4.0),
    # with the (1 + z^-1), kq d = 2 puts a pole on z = -1; kq d = 0.64 and kq g c = 0.1 (c =
    # 0.25) keep every pole inside 0.83 and max |NTF| at 1.47 (at fs/2), under Lee's 1.5
    "floating": Loop(g=0.1, d=0.16, kq=4.0),
}
FLOATING_NINE = Loop(g=0.4, d=0.33, kq=4.0)
"""Fully floating coefficients for the 9-level quantizer only: kq d = 1.32 and kq g c = 0.4 put
max |NTF| at 2.94 (at fs/2) with every pole inside 0.87, far over the 1.5 a 2-level loop keeps."""

N_STF = 2 ** 14
"""Samples a transfer run of the feed-forward loop, after SETTLE samples that are dropped."""
SETTLE = 1024


@dataclass(frozen=True)
class FeedForward:
    """The low-distortion loop's gains after the first integrator: y2 += g y1, quantizer input
    u + c1 y1 + c2 y2. With b = Cs/Cf, a1 = c1 b and a2 = c2 g b."""

    g: float
    c1: float
    c2: float


FF_NOMINAL = FeedForward(g=8.0, c1=4.0, c2=0.25)
FF_LOOPS = {
    # a1 = 2, a2 = 1: STF = 1, NTF = (1 - z^-1)^2, and y2 holds -4 e(n - 2)
    "none": FF_NOMINAL,
    "two_cap": FF_NOMINAL,
    "reset": FF_NOMINAL,
    # a1 = 0.9, a2 = 0.25: with the (1 + z^-1) the nominal gains put two poles at 1.12; these
    # keep every pole inside 0.76 and max |NTF| at 2.85
    "floating": FeedForward(g=8.0, c1=1.8, c2=0.0625),
}


def check_kind(kind: str) -> None:
    if kind not in KINDS:
        raise ModelError(f"kind = {kind!r} is no DAC kind of the model ({', '.join(KINDS)})")


def check_levels(levels: int) -> None:
    if isinstance(levels, bool) or levels not in LEVELS:
        raise ModelError(f"levels = {levels!r}: the model has 2- and 9-level quantizers only")


def check_mismatch(name: str, value: float) -> None:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not (
            0.0 <= value <= MISMATCH_MAX):
        raise ModelError(f"{name} = {value!r} must be a fraction from 0 to {MISMATCH_MAX} "
                         f"(0.005 is 0.5%)")


def check_osr(osr: int) -> None:
    if isinstance(osr, bool) or not isinstance(osr, int) or osr < 2:
        raise ModelError(f"osr = {osr!r} must be a whole number of at least 2")


@dataclass(frozen=True)
class Capacitors:
    """The first integrator's capacitors in pF, as the seed drew them."""

    cs_a_pf: float
    cs_b_pf: float
    dac_a_pf: float
    dac_b_pf: float
    cf_pf: float = CF_PF


def capacitors(kind: str, mismatch: float = MISMATCH, seed: int = SEED,
               reset_alternation: float = 0.0) -> Capacitors:
    """Draw each pair's mismatch: the seed picks which capacitor of a pair is the larger, the
    pair lies `mismatch` apart around its nominal value. The Cs pair is drawn first, so every
    kind gets the same Cs_a and Cs_b. `reset_alternation` makes the reset DAC take two values,
    a fault case only."""
    check_kind(kind)
    check_mismatch("mismatch", mismatch)
    check_mismatch("reset_alternation", reset_alternation)
    if reset_alternation and kind != "reset":
        raise ModelError(f"reset_alternation = {reset_alternation!r} is for the reset DAC, "
                         f"not kind = {kind!r}")
    rng = np.random.default_rng(seed)
    s_cs, s_dac = (float(s) for s in rng.choice([-1.0, 1.0], size=2))
    if kind == "none":
        return Capacitors(CS_PF, CS_PF, CDAC_PF, CDAC_PF)

    def pair(c_pf: float, sign: float, delta: float) -> tuple[float, float]:
        return c_pf * (1 + sign * delta / 2), c_pf * (1 - sign * delta / 2)

    cs_a, cs_b = pair(CS_PF, s_cs, mismatch)
    if kind == "two_cap":
        dac_a, dac_b = pair(CDAC_PF, s_dac, mismatch)
    elif kind == "reset":
        dac_a, dac_b = pair(CDAC_PF, s_dac, reset_alternation)
    else:
        dac_a, dac_b = pair(CFLOAT_PF, s_dac, mismatch)
    return Capacitors(cs_a, cs_b, dac_a, dac_b)


class PhaseDac:
    """A DAC that takes Cdac_a on even phases and Cdac_b on odd ones and is reset between them:
    the two-capacitor DAC, the reset DAC (Cdac_a = Cdac_b) and the ideal one. Charge in pF FS."""

    def __init__(self, caps: Capacitors) -> None:
        self.c_pf = (caps.dac_a_pf, caps.dac_b_pf)

    def charge(self, n: int, v: float) -> float:
        return self.c_pf[n & 1] * v


class FloatingDac:
    """The fully floating DAC: C1 and C2 sit between the references (+-v/2) and the opamp's
    inputs; each phase both swap sides and are never reset. The charge each pushes into its
    node is what its inner plate loses; the differential charge is what the integrator sees."""

    def __init__(self, caps: Capacitors) -> None:
        self.c_pf = (caps.dac_a_pf, caps.dac_b_pf)
        self.plate = [0.0, 0.0]

    def charge(self, n: int, v: float) -> float:
        q_diff = 0.0
        for i in (0, 1):
            side = 1.0 if (n + i) & 1 == 0 else -1.0       # +1: plate on the opamp's + input
            new = -self.c_pf[i] * side * v / 2
            q_diff += side * (self.plate[i] - new)
            self.plate[i] = new
        return q_diff


def make_dac(kind: str, caps: Capacitors) -> PhaseDac | FloatingDac:
    return FloatingDac(caps) if kind == "floating" else PhaseDac(caps)


def sine(n: int, p_dbfs: float = P_IN_DBFS, f_in_fs: float = F_IN_FS) -> tuple[np.ndarray, int]:
    """A coherent sine of `n` samples near f_in_fs: an odd number of periods, so its bin is
    prime to n (a power of two). Returns the samples and the bin."""
    if isinstance(n, bool) or not isinstance(n, int) or n < 1024 or n & (n - 1):
        raise ModelError(f"n = {n!r} must be a power of two of at least 1024 samples")
    if not (-120.0 <= p_dbfs <= 0.0):
        raise ModelError(f"p_dbfs = {p_dbfs!r} must lie from -120 to 0 dBFS")
    k = max(1, 2 * round((n * f_in_fs - 1) / 2) + 1)
    t = np.arange(n)
    return 10 ** (p_dbfs / 20) * np.sin(2 * np.pi * k * t / n), k


def _record(name: str, x) -> np.ndarray:
    try:
        x = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is no record of numbers") from None
    if x.ndim != 1 or x.size < 1024:
        raise ModelError(f"{name} of shape {x.shape}: one row of at least 1024 samples is needed")
    if not np.all(np.isfinite(x)):
        raise ModelError(f"{name} holds a value that is not a finite number")
    return x


def quantizer_gain(v, w) -> float:
    """Least-squares gain K of the output v on the quantizer's input w, so that the error
    v - K w is uncorrelated with w: the describing-function gain measured on a run."""
    v, w = _record("the output v", v), _record("the quantizer input w", w)
    if v.shape != w.shape:
        raise ModelError(f"the output has {v.size} samples and the quantizer input {w.size}")
    power = float(np.dot(w, w))
    if not power > 0.0:
        raise ModelError("the quantizer input is all zero, so it has no gain")
    return float(np.dot(v, w)) / power


@dataclass
class Run:
    """A simulation: the output codes v, the quantizer's input w, the input's bin, the first
    integrator's peak in full scales, and the input u where a transfer is measured."""

    v: np.ndarray
    w: np.ndarray
    sig_bin: int
    y1_peak: float
    u: np.ndarray | None = None

    def quantizer_gain(self) -> float:
        return quantizer_gain(self.v, self.w)

    def error_variance(self) -> float:
        """Variance of v - K w with the fitted K."""
        return float(np.var(self.v - self.quantizer_gain() * self.w))


def simulate(kind: str, levels: int, n: int = N_STUDY, mismatch: float = MISMATCH,
             seed: int = SEED, p_dbfs: float = P_IN_DBFS, reset_alternation: float = 0.0,
             loop: Loop | None = None) -> Run:
    """Run the closed loop on a -6 dBFS sine for `n` samples; `loop` replaces the kind's
    gains."""
    check_levels(levels)
    caps = capacitors(kind, mismatch, seed, reset_alternation)
    u, sig_bin = sine(n, p_dbfs)
    v, w, y1_peak = _loop(kind, caps, levels, u.tolist(), None, loop)
    return Run(np.asarray(v), np.asarray(w), sig_bin, y1_peak)


def impulse(kind: str, n_taps: int = 64, mismatch: float = MISMATCH,
            seed: int = SEED) -> np.ndarray:
    """The open loop: the quantizer's input kq y2(n) for a unit impulse on the DAC code v and
    no input, through the same integrators and DAC as the closed loop."""
    if isinstance(n_taps, bool) or not isinstance(n_taps, int) or n_taps < 4:
        raise ModelError(f"n_taps = {n_taps!r} must be a whole number of at least 4")
    caps = capacitors(kind, mismatch, seed)
    v_in = [0.0] * n_taps
    v_in[0] = 1.0
    _, w, _ = _loop(kind, caps, 2, [0.0] * n_taps, v_in)
    return np.asarray(w)


def _loop(kind: str, caps: Capacitors, levels: int, u: list[float],
          v_open: list[float] | None,
          loop: Loop | None = None) -> tuple[list[float], list[float], float]:
    """One sample a phase: v(n) from w(n) = kq y2(n); y1(n+1) = y1(n) + (Cs_k u(n) -
    Qdac(n))/Cf; y2(n+1) = y2(n) + g y1(n) - d v(n). With v_open the loop is open: v is given.
    Returns v, w and the first integrator's peak."""
    loop = loop or LOOPS[kind]
    dac = make_dac(kind, caps)
    phase_c = dac.c_pf if isinstance(dac, PhaseDac) else None
    cs = (caps.cs_a_pf, caps.cs_b_pf)
    cf, g, d, kq = caps.cf_pf, loop.g, loop.d, loop.kq
    half = (levels - 1) // 2
    y1 = y2 = 0.0
    peak = 0.0
    v_out, w_out = [], []
    for n, un in enumerate(u):
        w = kq * y2
        if v_open is not None:
            vn = v_open[n]
        elif levels == 2:                                  # 2 levels: sign of w

            vn = 1.0 if w >= 0.0 else -1.0
        else:                                              # 9 levels: -1, -0.75 .. 1
            k = math.floor(w * half + 0.5)
            vn = (half if k > half else -half if k < -half else k) / half
        v_out.append(vn)
        w_out.append(w)
        q_dac = phase_c[n & 1] * vn if phase_c is not None else dac.charge(n, vn)
        y2 += g * y1 - d * vn
        y1 += (cs[n & 1] * un - q_dac) / cf
        if not (-STATE_MAX < y1 < STATE_MAX and -STATE_MAX < y2 < STATE_MAX):
            raise ModelError(f"kind {kind}, {levels} levels: the loop went unstable at "
                             f"sample {n} (y1 = {y1:.3g}, y2 = {y2:.3g} full scales)")
        if y1 > peak or -y1 > peak:
            peak = abs(y1)
    return v_out, w_out, peak


def simulate_ff(kind: str, levels: int, f_in_fs: float, n: int = N_STF,
                mismatch: float = MISMATCH, seed: int = SEED, p_dbfs: float = P_IN_DBFS,
                floating_input: bool = False) -> Run:
    """Run the low-distortion feed-forward loop on a coherent sine near f_in_fs. The first
    SETTLE samples are run and dropped; the sine is periodic in n, so the record kept still
    holds a whole number of its periods. floating_input makes the input branch fully floating
    as well (two capacitors of Cs/2 that swap sides), for the floating kind only."""
    check_levels(levels)
    if floating_input and kind != "floating":
        raise ModelError(f"floating_input is for the floating kind, not kind = {kind!r}")
    if not (isinstance(f_in_fs, (int, float)) and 0.0 < f_in_fs < 0.5):
        raise ModelError(f"f_in_fs = {f_in_fs!r} must lie between 0 and 0.5 (fs/2)")
    caps = capacitors(kind, mismatch, seed)
    u, sig_bin = sine(n, p_dbfs, f_in_fs)
    u_all = np.concatenate([u[-SETTLE:], u])
    v, w, y1_peak = _loop_ff(kind, caps, levels, u_all.tolist(), floating_input)
    return Run(np.asarray(v[SETTLE:]), np.asarray(w[SETTLE:]), sig_bin, y1_peak, u)


def _quantize(w: float, half: int) -> float:
    if half == 0:
        return 1.0 if w >= 0.0 else -1.0
    k = math.floor(w * half + 0.5)
    return (half if k > half else -half if k < -half else k) / half


def _loop_ff(kind: str, caps: Capacitors, levels: int, u: list[float],
             floating_input: bool) -> tuple[list[float], list[float], float]:
    """One sample a phase: w(n) = u(n) + c1 y1(n) + c2 y2(n); y1(n+1) = y1(n) + (Qin(n) -
    Qdac(n))/Cf; y2(n+1) = y2(n) + g y1(n). Qin is Cs_k u(n), or with floating_input the
    charge of two floating capacitors of Cs/2."""
    gains = FF_LOOPS[kind]
    dac = make_dac(kind, caps)
    branch = FloatingDac(Capacitors(caps.cs_a_pf / 2, caps.cs_b_pf / 2, caps.cs_a_pf / 2,
                                    caps.cs_b_pf / 2)) if floating_input else None
    cs = (caps.cs_a_pf, caps.cs_b_pf)
    cf, g, c1, c2 = caps.cf_pf, gains.g, gains.c1, gains.c2
    half = (levels - 1) // 2 if levels > 2 else 0
    y1 = y2 = 0.0
    peak = 0.0
    v_out, w_out = [], []
    for n, un in enumerate(u):
        w = un + c1 * y1 + c2 * y2
        vn = _quantize(w, half)
        v_out.append(vn)
        w_out.append(w)
        q_in = branch.charge(n, un) if branch is not None else cs[n & 1] * un
        y2 += g * y1
        y1 += (q_in - dac.charge(n, vn)) / cf
        if not (-STATE_MAX < y1 < STATE_MAX and -STATE_MAX < y2 < STATE_MAX):
            raise ModelError(f"feed-forward, kind {kind}, {levels} levels: the loop went "
                             f"unstable at sample {n} (y1 = {y1:.3g}, y2 = {y2:.3g} full scales)")
        if y1 > peak or -y1 > peak:
            peak = abs(y1)
    return v_out, w_out, peak
