"""The modulator study: every DAC kind and quantizer, the comparisons with the hand derivations,
and docs/model.md with its PSD plots. Run by `make model`:

    python -m daelith.model.study --out docs
"""
from __future__ import annotations

import argparse
import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from daelith.model import derivations as hand
from daelith.model.modulator import (KINDS, LEVELS, LOOPS, MISMATCH, N_STUDY, OSRS, P_IN_DBFS,
                                     SEED, ModelError, Run, capacitors, impulse, simulate)
from daelith.model.spectrum import db, dbfs, inband_noise, psd, sqnr_db

FS_HZ = 40e6
"""One sample a phase of the 20 MHz double-sampled clock."""
FOLD_DB = 2.0
RESET_DB = 1.0
FORMULA_DB = 3.0
IMPULSE_REL = 0.02
FOLD_OSRS = (32, 64, 128)
IMPULSE_TAPS = 64
NAMES = {"none": "no mismatch", "two_cap": "two-capacitor", "reset": "reset",
         "floating": "fully floating", "reset_alt": "reset, alternating (fault case)"}
COMMAND = "make model"
OUTPUTS = ("docs/model.md", "docs/model")


@dataclass(frozen=True)
class Comparison:
    """A figure from the model against its hand-derived (or reference) value and a bound."""

    name: str
    got: float
    want: float
    bound: float
    unit: str = "dB"

    def __post_init__(self) -> None:
        for what in ("got", "want", "bound"):
            x = getattr(self, what)
            if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
                raise ModelError(f"{self.name}: {what} = {x!r} is not a finite number")
        if self.bound <= 0:
            raise ModelError(f"{self.name}: bound = {self.bound!r} must be positive")

    @property
    def error(self) -> float:
        return self.got - self.want

    @property
    def margin(self) -> float:
        """How far inside the bound: negative when outside."""
        return self.bound - abs(self.error)

    @property
    def ok(self) -> bool:
        return abs(self.error) <= self.bound


@dataclass
class Measured:
    """One run, measured at every OSR."""

    run: Run
    p: np.ndarray

    def noise(self, osr: int) -> float:
        return inband_noise(self.p, osr, self.run.sig_bin)

    def noise_dbfs(self, osr: int) -> float:
        return dbfs(self.noise(osr))

    def sqnr_db(self, osr: int) -> float:
        return sqnr_db(self.p, osr, self.run.sig_bin)


def measure(kind: str, levels: int, n: int = N_STUDY, reset_alternation: float = 0.0) -> Measured:
    run = simulate(kind, levels, n=n, reset_alternation=reset_alternation)
    return Measured(run, psd(run.v))


def fold_comparison(two_cap: Measured, ideal: Measured, levels: int, osr: int) -> Comparison:
    """Two-capacitor in-band noise against the hand-folded power plus the shaped noise of the
    loop with no mismatch."""
    want = hand.folded_noise(osr, levels, P_IN_DBFS, MISMATCH) + ideal.noise(osr)
    return Comparison(f"two-capacitor, {levels} levels, OSR {osr}", two_cap.noise_dbfs(osr),
                      dbfs(want), FOLD_DB)


def reset_comparison(reset: Measured, ideal: Measured, levels: int, osr: int,
                     name: str = "reset") -> Comparison:
    return Comparison(f"{name}, {levels} levels, OSR {osr}", reset.noise_dbfs(osr),
                      ideal.noise_dbfs(osr), RESET_DB)


def formula_comparison(ideal: Measured, levels: int, osr: int) -> Comparison:
    return Comparison(f"no mismatch, {levels} levels, OSR {osr}", ideal.sqnr_db(osr),
                      hand.sqnr_formula_db(osr, levels, P_IN_DBFS), FORMULA_DB)


def impulse_comparison(dac_1_plus_z: bool = True) -> Comparison:
    """The fully floating loop's simulated impulse response against L(z) by hand, with or
    without the (1 + z^-1)."""
    err = hand.impulse_error(impulse("floating", IMPULSE_TAPS),
                             hand.impulse("floating", IMPULSE_TAPS, dac_1_plus_z))
    what = "with" if dac_1_plus_z else "without"
    return Comparison(f"fully floating, L(z) {what} (1 + z^-1)", err, 0.0, IMPULSE_REL, "")


def commit() -> str:
    """The commit the study runs at; '+ changes' when files other than its outputs differ."""
    def git(*args: str) -> str:
        return subprocess.run(["git", *args], capture_output=True, text=True,
                              check=True).stdout.strip()
    try:
        head = git("rev-parse", "--short", "HEAD")
        dirty = git("status", "--porcelain", "--", ".", *(f":!{o}" for o in OUTPUTS))
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git)"
    return f"{head} + uncommitted changes" if dirty else head


def run_all(n: int = N_STUDY) -> dict[tuple[str, int], Measured]:
    out = {(kind, levels): measure(kind, levels, n) for levels in LEVELS for kind in KINDS}
    for levels in LEVELS:
        out[("reset_alt", levels)] = measure("reset", levels, n, reset_alternation=MISMATCH)
    return out


# ---------------------------------------------------------------- report

def _f(x: float, digits: int = 1) -> str:
    return f"{x:.{digits}f}".replace("-", "\u2212")


def _verdict(c: Comparison, must_fail: bool = False, fault: bool = False) -> str:
    if fault:
        return "within the bound" if c.ok else "outside the bound"
    if must_fail:
        return "fails, as it must" if not c.ok else "**passes: the proof cannot fail**"
    return "met" if c.ok else "**missed**"


def _table_kinds(m: dict, levels: int) -> list[str]:
    head = "| OSR | band (MHz) | " + " | ".join(NAMES[k] for k in KINDS) + " | eq. 5.1 |"
    rows = [head, "|---:|---:|" + "---:|" * (len(KINDS) + 1)]
    for osr in OSRS:
        cells = [f"{_f(m[(k, levels)].noise_dbfs(osr))} / {_f(m[(k, levels)].sqnr_db(osr))}"
                 for k in KINDS]
        rows.append(f"| {osr} | {FS_HZ / 2 / osr / 1e6:.3g} | " + " | ".join(cells)
                    + f" | {_f(hand.sqnr_formula_db(osr, levels, P_IN_DBFS))} |")
    return rows


def _comparison_rows(cs: list[Comparison], hand_name: str, fault: bool = False,
                     unit: str = "dB") -> list[str]:
    rows = [f"| case | model ({unit}) | {hand_name} ({unit}) | difference (dB) | bound (dB) | "
            f"margin (dB) | |", "|---|---:|---:|---:|---:|---:|---|"]
    for c in cs:
        rows.append(f"| {c.name} | {_f(c.got, 2)} | {_f(c.want, 2)} | {_f(c.error, 2)} | "
                    f"{c.bound:g} | {_f(c.margin, 2)} | {_verdict(c, fault=fault)} |")
    return rows


def report(m: dict[tuple[str, int], Measured], n: int, made_at: str,
           pictures: list[str]) -> str:
    caps = capacitors("two_cap")
    caps_f = capacitors("floating")
    lines: list[str] = []
    add = lines.append
    add(f"Generated by `{COMMAND}` (python -m daelith.model.study) at commit {made_at}: do not "
        f"edit, run it again.")
    add("")
    add("# The modulator model")
    add("")
    add("A second-order, double-sampled, discrete-time delta-sigma modulator in numpy "
        "(daelith/model/), run with each feedback DAC kind of \"Low-Power Double-Sampled "
        "Delta-Sigma Modulator for Broadband Applications\" (thesis), chapter 5.3.1, to show its "
        "point: with 0.5% capacitor mismatch a two-capacitor DAC folds quantization noise into "
        "the band, the capacitor-reset DAC does not, and a fully floating DAC adds a (1 + z^-1) "
        "to the loop. Architecture section 11; design review R5.")
    add("")
    add("## Conditions")
    add("")
    add("| quantity | value |")
    add("|---|---|")
    add("| loop | Boser-Wooley chain of two delaying integrators (CIFB); first integrator as the "
        "circuit: Cs = 1 pF a branch, Cf = 2 pF, Cdac = 1 pF; the second integrator ideal |")
    add("| loop gains | y1 += (Cs_k u - Qdac)/Cf; y2 += g y1 - d v; quantizer input 4 y2; "
        f"g = d = 0.5 (NTF = (1 - z^-1)^2); fully floating: g = {LOOPS['floating'].g:g}, "
        f"d = {LOOPS['floating'].d:g}, two DAC capacitors of 0.5 pF |")
    add("| quantizers | 2 levels (+-1, as the circuit), 9 levels (-1 to 1 in steps of 0.25) |")
    add(f"| mismatch | 0.5% in every kind: Cs_a = {caps.cs_a_pf:.5f} pF, Cs_b = {caps.cs_b_pf:.5f}"
        f" pF; two-capacitor Cdac_a = {caps.dac_a_pf:.5f}, Cdac_b = {caps.dac_b_pf:.5f} pF; "
        f"fully floating C1 = {caps_f.dac_a_pf:.6f}, C2 = {caps_f.dac_b_pf:.6f} pF; reset one "
        f"Cdac of 1 pF; seed {SEED} |")
    run0 = m[("none", 2)].run
    add(f"| input | sine at {P_IN_DBFS:g} dBFS, bin {run0.sig_bin} of {n} "
        f"({run0.sig_bin / n * FS_HZ / 1e3:.1f} kHz at fs = 40 MHz), coherent |")
    add(f"| record | {n} = 2^{int(math.log2(n))} samples, one a phase; periodic Hann window, "
        "one-sided PSD; in-band noise over 0 to fs/(2 OSR) without the 2 DC bins and the 5 "
        "signal bins; dBFS against a full-scale sine |")
    add("")
    add("## In-band noise and SQNR against OSR")
    add("")
    add("Each cell: in-band noise (dBFS) / SQNR (dB). Band edges for fs = 40 MHz (20 MHz "
        "clock, double sampled). The last column is the thesis's equation 5.1 for the ideal "
        "loop.")
    add("")
    for levels in LEVELS:
        what = "the circuit's" if levels == 2 else "for comparison"
        add(f"### {levels}-level quantizer ({what})")
        add("")
        lines.extend(_table_kinds(m, levels))
        add("")
    peaks = ", ".join(f"{NAMES[k]} {m[(k, 2)].run.y1_peak:.2f} / {m[(k, 9)].run.y1_peak:.2f}"
                      for k in KINDS)
    add(f"Every kind is stable: first integrator's peak, 2 / 9 levels, in full scales: {peaks}.")
    add("")
    add("## Comparisons")
    add("")
    add("### 1. Folding of the two-capacitor DAC (bound 2 dB, OSR 32 and up)")
    add("")
    add("Hand: the folded power (derivation 1) plus the shaped noise measured on the loop with "
        "no mismatch, the same record length.")
    add("")
    fold = [fold_comparison(m[("two_cap", lv)], m[("none", lv)], lv, osr)
            for lv in LEVELS for osr in FOLD_OSRS]
    lines.extend(_comparison_rows(fold, "hand", unit="dBFS"))
    add("")
    k2 = m[("none", 2)].run.quantizer_gain()
    e2 = float(np.var(m[("none", 2)].run.v - k2 * m[("none", 2)].run.w))
    ntf_half = 4 / (4 - 3 * k2)
    add(f"The 9-level loop meets the hand figure within 0.1 dB. The 2-level loop lies "
        f"{_f(-fold[1].error)} and {_f(-fold[2].error)} dB under it at OSR 64 and 128, outside "
        f"the bound (listed misses): derivation 1 takes the quantizer as a gain of 1, so "
        f"|NTF| = 4 at fs/2. Fitted on the run, the 2-level quantizer is a gain K = {k2:.3f} "
        f"(least squares of v on its input) plus an error of variance {e2:.3f}; with K the NTF "
        f"is (1 - z^-1)^2 / (1 + (2K - 2) z^-1 + (1 - K) z^-2), {ntf_half:.2f} at fs/2, and the "
        f"noise density there {e2:.3f} x {ntf_half:.2f}^2 = {e2 * ntf_half ** 2:.2f} against "
        f"the hand {hand.error_variance(2, P_IN_DBFS):.3f} x 16 = "
        f"{16 * hand.error_variance(2, P_IN_DBFS):.2f}: "
        f"{_f(db(16 * hand.error_variance(2, P_IN_DBFS) / (e2 * ntf_half ** 2)))} dB less, the "
        f"size of the miss. The folding itself is as derived: the 2-level two-capacitor DAC "
        f"adds {_f(m[('two_cap', 2)].noise_dbfs(128) - m[('none', 2)].noise_dbfs(128))} dB of "
        f"in-band noise at OSR 128.")
    add("")
    ratios = [hand.folded_noise(osr, 9, P_IN_DBFS, MISMATCH) / hand.shaped_noise(osr, 9, P_IN_DBFS)
              for osr in OSRS]
    add("Design review R5 by hand: the folded power over the shaped noise, and what it adds to "
        "it, at OSR " + ", ".join(str(osr) for osr in OSRS) + ": "
        + ", ".join(f"{_f(db(r))} dB (+{_f(db(1 + r), 2)} dB)" for r in ratios)
        + ". At OSR 8 folding is invisible; from OSR 32 on it sets the floor.")
    add("")
    add("### 2. Reset DAC against no mismatch (bound 1 dB, every OSR)")
    add("")
    reset = [reset_comparison(m[("reset", lv)], m[("none", lv)], lv, osr)
             for lv in LEVELS for osr in OSRS]
    lines.extend(_comparison_rows(reset, "no mismatch", unit="dBFS"))
    add("")
    add("The fault case: a reset DAC whose charge alternates 0.5% between the phases, as if its "
        "one capacitor were two. It must fail the same bound (it is the two-capacitor DAC by "
        "another name, with the same numbers):")
    add("")
    alt = [reset_comparison(m[("reset_alt", lv)], m[("none", lv)], lv, osr,
                            "reset, alternating") for lv in LEVELS for osr in OSRS]
    lines.extend(_comparison_rows(alt, "no mismatch", fault=True, unit="dBFS"))
    fails = [c for c in alt if not c.ok]
    add("")
    add(f"It falls outside the bound in {len(fails)} of {len(alt)} cases (OSR "
        + ", ".join(sorted({c.name.split('OSR ')[1] for c in fails}, key=int))
        + "), so the comparison can fail; at OSR 8 folding is too small to show (see 1).")
    add("")
    add("### 3. SQNR of the loop with no mismatch against equation 5.1 (bound 3 dB)")
    add("")
    formula = [formula_comparison(m[("none", lv)], lv, osr) for lv in LEVELS for osr in OSRS]
    lines.extend(_comparison_rows(formula, "eq. 5.1"))
    add("")
    kf = m[("floating", 2)].run.quantizer_gain()
    add(f"The 2-level loop sits about 3 dB under the formula. Equation 5.1 takes the quantizer "
        f"as a gain of 1 plus white noise of step^2/12 = 0.333. Fitted on the run, the 2-level "
        f"quantizer is a gain K = {k2:.3f} (least squares of v on its input) plus an error of "
        f"variance {e2:.3f}: in band the NTF is (1 - z^-1)^2 / K, {_f(-20 * math.log10(k2))} dB "
        f"more noise, less {_f(10 * math.log10((4 / 12) / e2), 2)} dB for the smaller error. "
        f"The 9-level quantizer is the formula's model, and meets it. The 2-level cases outside "
        f"the bound are listed misses; those inside it are inside by "
        + " and ".join(f"{c.margin:.2f} dB" for c in formula if c.ok and "2 levels" in c.name)
        + ".")
    add("")
    add("### 4. Fully floating DAC: impulse response against L(z) by hand (bound 2%)")
    add("")
    imp = [impulse_comparison(True), impulse_comparison(False)]
    add(f"Open loop, v = unit impulse, no input, {IMPULSE_TAPS} taps of the quantizer's input "
        "through the same integrators and DAC code as the closed loop, the DAC's two capacitors "
        "0.5% apart. Error: the largest per-tap |model - hand| / |hand|.")
    add("")
    add("| hand transfer | error | bound | margin | |")
    add("|---|---:|---:|---:|---|")
    add(f"| {imp[0].name} (derivation 3) | {imp[0].got:.2e} | {IMPULSE_REL:.0%} | "
        f"{imp[0].margin:.2%} | {_verdict(imp[0])} |")
    add(f"| {imp[1].name}, same DC gain | {imp[1].got:.2%} | {IMPULSE_REL:.0%} | "
        f"{imp[1].margin:.2%} | {_verdict(imp[1], must_fail=True)} |")
    add("")
    add("The mismatch of the two capacitors leaves no trace: the differential charge is "
        "(C1 + C2)/2 (v(n) + v(n-1)), as derivation 3 finds.")
    add("")
    add("## Derivations")
    add("")
    add(DERIVATIONS.format(
        sqnr8=_f(hand.sqnr_formula_db(8, 9, 0.0)), sqnr8_2=_f(hand.sqnr_formula_db(8, 2, 0.0)),
        x=4 * LOOPS["floating"].d, y=4 * LOOPS["floating"].g * 0.25,
        ntfmax=hand.ntf_max(*hand.ntf("floating")),
        poles=max(abs(np.roots(hand.ntf("floating")[1]))),
        loss=_f(-20 * math.log10(2 * 4 * LOOPS["floating"].g * 0.25)), kf=kf,
        **_fold_ratios()))
    add("")
    add("## PSD")
    add("")
    for pic in pictures:
        add(f"![PSD]({pic})")
        add("")
    add("Mean power a bin over 1/20-decade bands (the tone is smeared over its band); dashed "
        "lines: the band edges of OSR 8 to 128.")
    add("")
    add("## Not modelled")
    add("")
    add(NOT_MODELLED)
    return "\n".join(lines) + "\n"


def _fold_ratios() -> dict[str, float]:
    """P_fold / P_shaped by hand at OSR 8, 32, 128, and what the sum adds over P_shaped (dB)."""
    out = {}
    for osr in (8, 32, 128):
        r = hand.folded_noise(osr, 9, P_IN_DBFS, MISMATCH) / hand.shaped_noise(osr, 9, P_IN_DBFS)
        out[f"r{osr}"], out[f"t{osr}"] = r, db(1 + r)
    return out


DERIVATIONS = """\
**1. Folded noise of the two-capacitor DAC.** Let Cdac_a,b = Cdac (1 +- delta/2). The DAC
charge on phase n is Cdac (1 + (delta/2)(-1)^n) v(n): the ideal DAC plus an error
e_d(n) = (delta/2)(-1)^n v(n) that enters where the input does, so it reaches the output through
the STF (z^-2 here, unit gain). Multiplying by (-1)^n = e^(j pi n) moves v's spectrum by fs/2:
what e_d has in the band is what v has within fB of fs/2, where the quantization noise sits
under |NTF(-1)|^2 = |1 + 1|^4 = 16 (|NTF| = 4):

    P_fold   = (delta/2)^2 s_e^2 (1/pi) int_0^wB |NTF(pi - t)|^2 dt
             = (delta/2)^2 s_e^2 (6 wB + 8 sin wB + sin 2wB) / pi  ~  (delta/2)^2 16 s_e^2 / OSR
    P_shaped = s_e^2 (6 wB - 8 sin wB + sin 2wB) / pi  ~  s_e^2 pi^4 / (5 OSR^5),   wB = pi / OSR

s_e^2 is step^2/12 = 0.25^2/12 for 9 levels. For 2 levels, v = +-1 has power 1 exactly; the sine
takes A^2/2 and the rest is e through (1 - z^-1)^2, whose squared taps sum to 1 + 4 + 1 = 6, so
s_e^2 = (1 - A^2/2)/6 = 0.146. The ratio P_fold / P_shaped ~ (delta/2)^2 80 OSR^4 / pi^4 grows
as OSR^4: {r8:.3f} at OSR 8 (+{t8:.2f} dB on the total), {r32:.2f} at OSR 32 (+{t32:.1f} dB),
{r128:.0f} at OSR 128. The capacitor-reset DAC uses one capacitor on both phases, so its charge
has no (-1)^n term and nothing folds; the 0.5% between Cs_a and Cs_b (every kind) moves only the
input, from fin to fs/2 - fin, out of the band.

**2. SQNR of the ideal loop (thesis, chapter 5.2, equation 5.1).** For an L-th order loop at
oversampling R with a quantizer of 2^N - 1 steps and a full-scale sine,
SQNR = 10 log[(3/2)(2L + 1)/pi^(2L) R^(2L+1)] + 20 log(2^N - 1). With L = 2, the 9-level
quantizer (8 steps) at R = 8: 10 log(1.5 x 5 / 97.41 x 32768) + 20 log 8 = 34.02 + 18.06 =
{sqnr8} dB, and {sqnr8_2} dB with 2 levels (1 step); the -6 dBFS input takes 6 dB off, and each
doubling of R adds 15.05 dB.

**3. The fully floating DAC (equation 5.4).** Its two capacitors C1, C2 sit between the
references (+-v/2) and the opamp's inputs, and swap sides each phase, never reset. A capacitor on
the + input in phase n was on the - input in phase n-1, where its inner plate held +C v(n-1)/2;
it now holds -C v(n)/2, so it pushes C (v(n) + v(n-1))/2 into the + node, and the other pushes
the same with the other sign into the - node. The differential charge is
(C1 + C2)/2 (v(n) + v(n-1)), the mean of the two only: the integrator's transfer is
(C/Cf)(1 + z^-1)/(1 - z^-1), and no mismatch folds. The loop filter from v to the quantizer's
input becomes

    L(z) = -kq [g c (1 + z^-1) z^-2 / (1 - z^-1)^2 + d z^-1 / (1 - z^-1)],   c = C/Cf = 0.25

and NTF = 1/(1 - L) = (1 - z^-1)^2 / D, D = 1 + (x - 2) z^-1 + (1 + y - x) z^-2 + y z^-3, with
x = kq d, y = kq g c. D(-1) = 4 - 2x: keeping the ideal loop's x = 2 puts a pole on z = -1, the
instability the thesis warns of. The model takes x = {x:.2f}, y = {y:.2f}: poles inside
{poles:.3f}, max |NTF| = {ntfmax:.2f} at fs/2 (Lee's 1.5 for a 2-level quantizer), and an
in-band NTF of 1/D(1) = 1/(2y) times the ideal loop's, {loss} dB more: the SQNR the thesis says
the (1 + z^-1) costs. The 9-level loop pays it; the 2-level quantizer finds its own gain
(K = {kf:.2f} fitted on the run), which makes the loop's NTF more aggressive and costs only a few
dB. Two capacitors of 0.5 pF keep the DC gain of one Cdac of 1 pF, so the STF at DC stays 1."""

NOT_MODELLED = """\
- The second integrator and its DAC are ideal; this project builds the first integrator only.
- No thermal noise, finite opamp gain or settling, reset residue, or charge injection: the model
  is of quantization noise and capacitor ratios only.
- The 9-level DAC is one capacitor a phase scaled by the code: mismatch between its unit elements
  (the thesis's DWA) is not modelled.
- The in-band noise includes every spur in the band (it is SQNDR): at OSR 32 the fully floating
  loop with 9 levels has its 11th harmonic of the input in the band."""


def plot(m: dict[tuple[str, int], Measured], levels: int, path: Path, made_at: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for kind in KINDS:
        p = m[(kind, levels)].p
        n_bins = p.size
        edges = np.unique(np.round(np.logspace(np.log10(2), np.log10(n_bins), 121)).astype(int))
        mids = [(lo, hi) for lo, hi in zip(edges[:-1], edges[1:]) if hi > lo]
        f_mhz = [math.sqrt(lo * hi) / n_bins * FS_HZ / 2 / 1e6 for lo, hi in mids]
        mean = [10 * math.log10(float(np.mean(p[lo:hi])) / 0.5) for lo, hi in mids]
        ax.semilogx(f_mhz, mean, lw=1.1, label=NAMES[kind])
    for osr in OSRS:
        ax.axvline(FS_HZ / 2 / osr / 1e6, color="0.6", lw=0.7, ls="--")
    ax.set_xlabel("frequency (MHz), fs = 40 MHz")
    ax.set_ylabel("dBFS a bin")
    ax.set_title(f"{levels}-level quantizer, -6 dBFS input, 0.5% mismatch (but the reference)",
                 fontsize=10)
    ax.grid(True, which="major", lw=0.4, color="0.85")
    ax.legend(fontsize=8, loc="lower right")
    fig.tight_layout()
    fig.savefig(path, metadata={"Software": None,
                                "Description": f"Generated by {COMMAND} at commit {made_at}"})
    plt.close(fig)


def main(argv: list[str] | None = None) -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=Path("docs"), help="docs folder")
    ap.add_argument("--samples", type=int, default=N_STUDY, help="samples a run")
    args = ap.parse_args(argv)
    made_at = commit()
    measured = run_all(args.samples)
    pics_dir = args.out / "model"
    pics_dir.mkdir(parents=True, exist_ok=True)
    pictures = []
    for levels in LEVELS:
        name = f"psd_{levels}level.png"
        plot(measured, levels, pics_dir / name, made_at)
        pictures.append(f"model/{name}")
    text = report(measured, args.samples, made_at, pictures)
    (args.out / "model.md").write_text(text)
    print(f"wrote {args.out / 'model.md'} and {len(pictures)} plots in {pics_dir} "
          f"(commit {made_at})")


if __name__ == "__main__":
    main()
