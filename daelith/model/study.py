"""The modulator study, run by `make model`.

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
from daelith.model.modulator import (FF_LOOPS, FF_NOMINAL, FLOATING_NINE, KINDS, LEVELS, LOOPS,
                                     MISMATCH, N_STF, N_STUDY, OSRS, P_IN_DBFS, SETTLE, SEED,
                                     Loop, ModelError, Run, capacitors, impulse, simulate,
                                     simulate_ff)
from daelith.model.spectrum import (db, dbfs, inband_noise, psd, sqndr_db, sqnr_db,
                                    transfer)

FS_HZ = 40e6
"""One sample a phase of the 20 MHz double-sampled clock."""
FOLD_DB = 2.0
RESET_DB = 1.0
FORMULA_DB = 3.0
IMPULSE_REL = 0.02
FOLD_GAIN_DB = 1.0
"""The folding comparison with the quantizer's gain K, tighter than FOLD_DB. Set from exploratory
runs of 2^18 to 2^20 samples with seeds 1, 2, 3 and 5 (not part of `make model`), which stayed
within 0.4 dB of the hand figure."""
FORMULA_GAIN_DB = 2.0
"""The ideal SQNR with the gain K, tighter than FORMULA_DB. The same exploratory runs stayed
within 1.1 dB, and one of 2^16 samples within 1.5 dB."""
STF_DB = 0.2
FOLD_OSRS = (32, 64, 128)
IMPULSE_TAPS = 64
STF_BINS = (63, 255, 1023)
"""Odd bins of N_STF just under the band edges of OSR 128, 32 and 8."""
STF_PLOT_BINS = (15, 31, 63, 127, 255, 511, 1023, 2047)
NAMES = {"none": "no mismatch", "two_cap": "two-capacitor", "reset": "reset",
         "floating": "fully floating", "reset_alt": "reset, alternating (fault case)"}
FF_VARIANTS = (("none", False), ("two_cap", False), ("reset", False), ("floating", False),
               ("floating", True))
FF_NAMES = {("none", False): "no mismatch", ("two_cap", False): "two-capacitor",
            ("reset", False): "reset", ("floating", False): "fully floating DAC",
            ("floating", True): "fully floating integrator"}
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


def worst(comparisons: list[Comparison]) -> Comparison:
    """The comparison with the least margin; the first of equals."""
    if not comparisons:
        raise ModelError("no comparisons to pick the worst of")
    return min(comparisons, key=lambda c: c.margin)


@dataclass
class Measured:
    """One run, measured at every OSR."""

    run: Run
    p: np.ndarray

    @property
    def f_in_fs(self) -> float:
        return self.run.sig_bin / self.run.v.size

    def noise(self, osr: int, harmonics: bool = False) -> float:
        return inband_noise(self.p, osr, self.run.sig_bin, harmonics)

    def noise_dbfs(self, osr: int, harmonics: bool = False) -> float:
        return dbfs(self.noise(osr, harmonics))

    def sqnr_db(self, osr: int) -> float:
        return sqnr_db(self.p, osr, self.run.sig_bin)

    def sqndr_db(self, osr: int) -> float:
        return sqndr_db(self.p, osr, self.run.sig_bin)


def measure(kind: str, levels: int, n: int = N_STUDY, reset_alternation: float = 0.0,
            loop: Loop | None = None) -> Measured:
    run = simulate(kind, levels, n=n, reset_alternation=reset_alternation, loop=loop)
    return Measured(run, psd(run.v))


# ---------------------------------------------------------------- comparisons

def fold_comparison(two_cap: Measured, ideal: Measured, levels: int, osr: int) -> Comparison:
    """Two-capacitor in-band noise against the hand-folded power (quantizer gain 1) plus the
    shaped noise of the loop with no mismatch."""
    want = hand.folded_noise(osr, levels, P_IN_DBFS, MISMATCH) + ideal.noise(osr)
    return Comparison(f"two-capacitor, {levels} levels, OSR {osr}", two_cap.noise_dbfs(osr),
                      dbfs(want), FOLD_DB)


def fold_gain_comparison(two_cap: Measured, ideal: Measured, osr: int,
                         k: float | None = None) -> Comparison:
    """The same with the 2-level quantizer as a gain K, by default K fitted on the run."""
    k = two_cap.run.quantizer_gain() if k is None else k
    folded = hand.folded_noise_gain(osr, k, P_IN_DBFS, two_cap.f_in_fs, MISMATCH)
    return Comparison(f"two-capacitor, 2 levels, OSR {osr}", two_cap.noise_dbfs(osr),
                      dbfs(folded + ideal.noise(osr)), FOLD_GAIN_DB)


def reset_comparison(reset: Measured, ideal: Measured, levels: int, osr: int,
                     name: str = "reset") -> Comparison:
    return Comparison(f"{name}, {levels} levels, OSR {osr}", reset.noise_dbfs(osr),
                      ideal.noise_dbfs(osr), RESET_DB)


def formula_comparison(ideal: Measured, levels: int, osr: int) -> Comparison:
    return Comparison(f"no mismatch, {levels} levels, OSR {osr}", ideal.sqnr_db(osr),
                      hand.sqnr_formula_db(osr, levels, P_IN_DBFS), FORMULA_DB)


def formula_gain_comparison(ideal: Measured, osr: int, k: float | None = None) -> Comparison:
    """The 2-level loop's SQNR against the linear loop with the quantizer as a gain K."""
    k = ideal.run.quantizer_gain() if k is None else k
    return Comparison(f"no mismatch, 2 levels, OSR {osr}", ideal.sqnr_db(osr),
                      hand.sqnr_gain_db(osr, k, P_IN_DBFS, ideal.f_in_fs), FORMULA_GAIN_DB)


def impulse_comparison(dac_1_plus_z: bool = True) -> Comparison:
    """The fully floating loop's simulated impulse response against L(z) by hand, with or
    without the (1 + z^-1)."""
    err = hand.impulse_error(impulse("floating", IMPULSE_TAPS),
                             hand.impulse("floating", IMPULSE_TAPS, dac_1_plus_z))
    what = "with" if dac_1_plus_z else "without"
    return Comparison(f"fully floating, L(z) {what} (1 + z^-1)", err, 0.0, IMPULSE_REL, "")


def stf_run(kind: str, floating_input: bool, sig_bin: int) -> tuple[complex, float]:
    """The feed-forward loop's STF measured at a bin of N_STF, and the bin's f / fs."""
    f_fs = sig_bin / N_STF
    run = simulate_ff(kind, 9, f_fs, floating_input=floating_input)
    return transfer(run.u, run.v, run.sig_bin), run.sig_bin / N_STF


def stf_comparison(kind: str, floating_input: bool, sig_bin: int,
                   measured: tuple[complex, float] | None = None) -> Comparison:
    """|STF| of the 9-level feed-forward loop against the hand STF, in dB; `measured` is a
    result of stf_run to reuse."""
    got, f_fs = measured or stf_run(kind, floating_input, sig_bin)
    want = hand.ff_stf(kind, f_fs, floating_input)
    return Comparison(f"{FF_NAMES[(kind, floating_input)]}, {f_fs * FS_HZ / 1e6:.3f} MHz",
                      20 * math.log10(abs(got)), 20 * math.log10(abs(want)), STF_DB)


# ---------------------------------------------------------------- runs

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
    out = {}
    for levels in LEVELS:
        for kind in KINDS:
            print(f"  {NAMES[kind]}, {levels} levels", flush=True)
            out[(kind, levels)] = measure(kind, levels, n)
        out[("reset_alt", levels)] = measure("reset", levels, n, reset_alternation=MISMATCH)
    print("  fully floating, 9 levels, peak 2.94", flush=True)
    out[("floating_nine", 9)] = measure("floating", 9, n, loop=FLOATING_NINE)
    return out


def run_stf() -> dict[tuple[str, bool, int], tuple[complex, float]]:
    print("  feed-forward transfers", flush=True)
    return {(kind, fi, b): stf_run(kind, fi, b) for kind, fi in FF_VARIANTS
            for b in STF_PLOT_BINS}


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
        cells = [f"{_f(m[(k, levels)].sqnr_db(osr))} / {_f(m[(k, levels)].sqndr_db(osr))}"
                 for k in KINDS]
        rows.append(f"| {osr} | {FS_HZ / 2 / osr / 1e6:.3g} | " + " | ".join(cells)
                    + f" | {_f(hand.sqnr_formula_db(osr, levels, P_IN_DBFS))} |")
    return rows


def _comparison_rows(cs: list[Comparison], hand_name: str, fault: bool = False,
                     unit: str = "dB", extra: list[tuple[float, float]] | None = None,
                     extra_name: str = "") -> list[str]:
    head = (f"| case | model ({unit}) | {hand_name} ({unit}) | difference (dB) | bound (dB) | "
            f"margin (dB) | |")
    rule = "|---|---:|---:|---:|---:|---:|---|"
    if extra:
        head += f" {extra_name} ({unit}) | difference (dB) |"
        rule += "---:|---:|"
    rows = [head, rule]
    for i, c in enumerate(cs):
        row = (f"| {c.name} | {_f(c.got, 2)} | {_f(c.want, 2)} | {_f(c.error, 2)} | "
               f"{c.bound:g} | {_f(c.margin, 2)} | {_verdict(c, fault=fault)} |")
        if extra:
            row += f" {_f(extra[i][0], 2)} | {_f(extra[i][1], 2)} |"
        rows.append(row)
    return rows


def _ntf_half(k: float) -> float:
    return float(abs(hand.response(*hand.ntf_gain(k), math.pi)))


def report(m: dict[tuple[str, int], Measured], stf: dict, n: int, made_at: str,
           pictures: list[str]) -> str:
    caps = capacitors("two_cap")
    caps_f = capacitors("floating")
    ideal2, ideal9 = m[("none", 2)], m[("none", 9)]
    f_in = ideal2.f_in_fs
    k_fit = ideal2.run.quantizer_gain()
    var_fit = ideal2.run.error_variance()
    rms_w = float(np.sqrt(np.mean(ideal2.run.w ** 2)))
    k_rms = hand.gaussian_gain(rms_w)
    k_df = hand.describing_function_gain(P_IN_DBFS, f_in)
    lines: list[str] = []
    add = lines.append

    add(f"Generated by `{COMMAND}` (python -m daelith.model.study) at commit {made_at}: do not "
        f"edit, run it again.")
    add("")
    add("# The modulator model")
    add("")
    add("The model is a second-order, double-sampled, discrete-time delta-sigma modulator in "
        "numpy (daelith/model/). It is run with each feedback DAC kind that \"Low-Power "
        "Double-Sampled Delta-Sigma Modulator for Broadband Applications\" (thesis) compares in "
        "chapter 5.3.1. That section's point is shown with 0.5% capacitor mismatch: a DAC whose "
        "two capacitors alternate folds the quantization noise near fs/2 into the band, one "
        "capacitor reset between the phases folds none, and the fully floating DAC folds none "
        "but adds a (1 + z^-1) to the loop. The project's design review lists the model's "
        "checks as row R5.")
    add("")
    add("## Conditions")
    add("")
    add("| quantity | value |")
    add("|---|---|")
    add("| loop | Boser-Wooley chain of two delaying integrators (CIFB); first integrator as the "
        "circuit: Cs = 1 pF a branch, Cf = 2 pF, Cdac = 1 pF; the second integrator ideal |")
    add("| loop gains | y1 += (Cs_k u - Qdac)/Cf; y2 += g y1 - d v; quantizer input 4 y2; "
        f"g = d = 0.5 (NTF = (1 - z^-1)^2); fully floating: g = {LOOPS['floating'].g:g}, "
        f"d = {LOOPS['floating'].d:g}, or with 9 levels also g = {FLOATING_NINE.g:g}, "
        f"d = {FLOATING_NINE.d:g}; two DAC capacitors of 0.5 pF |")
    ff_f = FF_LOOPS["floating"]
    add(f"| feed-forward loop | the same first integrator; y2 += {FF_NOMINAL.g:g} y1; quantizer "
        f"input u + c1 y1 + c2 y2 with c1 = {FF_NOMINAL.c1:g}, c2 = {FF_NOMINAL.c2:g} (fully "
        f"floating: c1 = {ff_f.c1:g}, c2 = {ff_f.c2:g}) |")
    add("| quantizers | 2 levels (+-1, as the circuit), 9 levels (-1 to 1 in steps of 0.25) |")
    add(f"| mismatch | 0.5% in every kind: Cs_a = {caps.cs_a_pf:.5f} pF, Cs_b = {caps.cs_b_pf:.5f}"
        f" pF; two-capacitor Cdac_a = {caps.dac_a_pf:.5f}, Cdac_b = {caps.dac_b_pf:.5f} pF; "
        f"fully floating C1 = {caps_f.dac_a_pf:.6f}, C2 = {caps_f.dac_b_pf:.6f} pF; reset one "
        f"Cdac of 1 pF; seed {SEED} |")
    run0 = ideal2.run
    add(f"| input | sine at {P_IN_DBFS:g} dBFS, bin {run0.sig_bin} of {n} "
        f"({run0.sig_bin / n * FS_HZ / 1e3:.1f} kHz at fs = 40 MHz), coherent |")
    add(f"| record | {n} = 2^{int(math.log2(n))} samples, one a phase; periodic Hann window, "
        "one-sided PSD; in-band noise over 0 to fs/(2 OSR) without the 2 DC bins and the 5 "
        "signal bins; dBFS against a full-scale sine |")
    add(f"| transfer runs | feed-forward loop, 9 levels, {N_STF} samples after {SETTLE} dropped, "
        f"a {P_IN_DBFS:g} dBFS sine on an odd bin; STF = V/U at that bin |")
    add("")

    add("## SQNR and SQNDR against OSR")
    add("")
    add("Each cell gives SQNR / SQNDR in dB. SQNR leaves out the five bins around every harmonic "
        "of the input that reaches the band, and SQNDR keeps them. No tone placement keeps every "
        "harmonic out of every band, because the tone must lie in the band of OSR 128 and so "
        "its low harmonics lie in the wider bands. The two columns are therefore reported. "
        "Every comparison below takes the in-band noise without the harmonics, because the "
        "hand derivations are of quantization noise. Band edges are for fs = 40 MHz (20 MHz "
        "clock, double sampled). The last column is equation 5.1 of the thesis (chapter 5.2).")
    add("")
    for levels in LEVELS:
        what = "the circuit's" if levels == 2 else "for comparison"
        add(f"### {levels}-level quantizer ({what})")
        add("")
        lines.extend(_table_kinds(m, levels))
        add("")
    peaks = ", ".join(f"{NAMES[k]} {m[(k, 2)].run.y1_peak:.2f} / {m[(k, 9)].run.y1_peak:.2f}"
                      for k in KINDS)
    add(f"Every kind is stable. The first integrator's peak, 2 / 9 levels, in full scales: "
        f"{peaks}.")
    add("")

    add("## The 2-level quantizer's gain")
    add("")
    add("A +-1 quantizer has no gain of its own. In the linear model it is a gain K plus a "
        "white error e (derivation 4), and K is found two ways. The least-squares fit of v on "
        "the quantizer's input w is measured on the run with no mismatch. The Gaussian "
        "describing function, sqrt(2/pi) / rms(w), is taken once with the run's rms(w) and once "
        "solved with the rms(w) the linear loop itself predicts, which needs no run.")
    add("")
    add("| K from | K | error variance | \\|NTF\\| at fs/2 | output power by the linear loop |")
    add("|---|---:|---:|---:|---:|")
    add(f"| least squares of v on w (run) | {k_fit:.3f} | {var_fit:.3f} (run) | "
        f"{_ntf_half(k_fit):.2f} | {hand.output_power(k_fit, var_fit, P_IN_DBFS, f_in):.3f} |")
    for label, k in ((f"Gaussian describing function, the run's rms(w) = {rms_w:.3f}", k_rms),
                     ("Gaussian describing function solved with the linear loop", k_df)):
        add(f"| {label} | {k:.3f} | {hand.error_variance_gain(k, P_IN_DBFS, f_in):.3f} "
            f"(output power 1) | {_ntf_half(k):.2f} | 1 (taken) |")
    add(f"| gain 1, derivation 1 | 1 | {hand.error_variance(2, P_IN_DBFS):.3f} (output power 1)"
        f" | 4.00 | 1 (taken) |")
    add(f"| gain 1, equation 5.1 | 1 | 0.333 (step^2/12) | 4.00 | "
        f"{hand.output_power(1.0, 1 / 3, P_IN_DBFS, f_in):.3f} |")
    add("")
    w = ideal2.run.w
    add(f"The fit predicts an output power of "
        f"{hand.output_power(k_fit, var_fit, P_IN_DBFS, f_in):.2f}, as a +-1 sequence must "
        f"have. The gain-1 model of equation 5.1 predicts "
        f"{hand.output_power(1.0, 1 / 3, P_IN_DBFS, f_in):.2f}, which no +-1 sequence can "
        f"have. The describing function falls short of the fit because w, a sine plus shaped "
        f"noise, is not Gaussian: mean(|w|) / rms(w) is "
        f"{float(np.mean(np.abs(w))) / rms_w:.3f} on the run against "
        f"sqrt(2/pi) = {math.sqrt(2 / math.pi):.3f}. Solved with the linear loop, the describing "
        f"function moves further, to {k_df:.3f}, because K changes the rms(w) it is solved "
        f"from only slowly. With the fit's K the linear loop predicts rms(w) = "
        f"{hand.input_rms_gain(k_fit, P_IN_DBFS, f_in):.3f}, the run's {rms_w:.3f}. The "
        f"9-level quantizer's fitted gain is {ideal9.run.quantizer_gain():.3f}, so the gain-1 "
        f"model is its own. The comparisons with K below are held to the fitted K, and you will "
        f"find the solved describing function's figures beside them.")
    add("")

    add("## Comparisons")
    add("")
    add("### 1. Folding of the two-capacitor DAC (OSR 32 and up)")
    add("")
    add("Hand: the folded power plus the shaped noise measured on the loop with no mismatch, "
        "the same record length. With the quantizer as a gain of 1 (derivation 1, bound 2 dB):")
    add("")
    fold = [fold_comparison(m[("two_cap", lv)], m[("none", lv)], lv, osr)
            for lv in LEVELS for osr in FOLD_OSRS]
    lines.extend(_comparison_rows(fold, "hand", unit="dBFS"))
    add("")
    fold_k = [fold_gain_comparison(m[("two_cap", 2)], ideal2, osr) for osr in FOLD_OSRS]
    fold_df = [fold_gain_comparison(m[("two_cap", 2)], ideal2, osr, k_df) for osr in FOLD_OSRS]
    add(f"With the 2-level quantizer as the fitted gain K = "
        f"{m[('two_cap', 2)].run.quantizer_gain():.3f} (derivation 4, bound {FOLD_GAIN_DB:g} "
        f"dB, tighter than the 2 dB above), and beside it the describing function's K = "
        f"{k_df:.3f}:")
    add("")
    lines.extend(_comparison_rows(fold_k, "hand, K fit", unit="dBFS",
                                  extra=[(c.want, c.error) for c in fold_df],
                                  extra_name="hand, K solved"))
    add("")
    nine = [c for c in fold if "9 levels" in c.name]
    two_miss = [c for c in fold if "2 levels" in c.name and not c.ok]
    add(f"The 9-level loop meets the gain-1 figure within {abs(worst(nine).error):.2f} "
        f"dB. The 2-level loop lies "
        + " and ".join(f"{_f(-c.error, 2)} dB" for c in two_miss)
        + " under it at OSR "
        + " and ".join(c.name.split("OSR ")[1] for c in two_miss)
        + f", outside the bound. These are listed misses: a gain of 1 puts |NTF| at 4 at fs/2, "
        f"where the fitted gain puts it at {_ntf_half(m[('two_cap', 2)].run.quantizer_gain()):.2f}."
        f" With K the hand figure meets the model within {abs(worst(fold_k).error):.2f}"
        f" dB at every OSR. The folding itself is as derived: the 2-level two-capacitor DAC adds "
        f"{_f(m[('two_cap', 2)].noise_dbfs(128) - ideal2.noise_dbfs(128))} dB of in-band "
        f"noise at OSR 128.")
    add("")
    ratios = [hand.folded_noise(osr, 9, P_IN_DBFS, MISMATCH) / hand.shaped_noise(osr, 9, P_IN_DBFS)
              for osr in OSRS]
    add("Design review R5 by hand (9 levels): the folded power over the shaped noise, and what "
        "it adds to it, at OSR " + ", ".join(str(osr) for osr in OSRS) + ": "
        + ", ".join(f"{_f(db(r))} dB (+{_f(db(1 + r), 2)} dB)" for r in ratios)
        + ". At OSR 8 folding is invisible, and from OSR 32 on it sets the floor.")
    add("")

    add("### 2. Reset DAC against no mismatch (bound 1 dB, every OSR)")
    add("")
    reset = [reset_comparison(m[("reset", lv)], m[("none", lv)], lv, osr)
             for lv in LEVELS for osr in OSRS]
    lines.extend(_comparison_rows(reset, "no mismatch", unit="dBFS"))
    add("")
    add("The fault case is a reset DAC whose charge alternates 0.5% between the phases, as if "
        "its one capacitor were two. It is the two-capacitor DAC by another name, with the same "
        "numbers, and it must fail the same bound:")
    add("")
    alt = [reset_comparison(m[("reset_alt", lv)], m[("none", lv)], lv, osr,
                            "reset, alternating") for lv in LEVELS for osr in OSRS]
    lines.extend(_comparison_rows(alt, "no mismatch", fault=True, unit="dBFS"))
    fails = [c for c in alt if not c.ok]
    add("")
    add(f"It falls outside the bound in {len(fails)} of {len(alt)} cases (OSR "
        + ", ".join(sorted({c.name.split('OSR ')[1] for c in fails}, key=int))
        + "), so the comparison can fail. At OSR 8 folding is too small to show (see 1).")
    add("")

    add("### 3. SQNR of the loop with no mismatch")
    add("")
    add(f"Against equation 5.1 of the thesis (chapter 5.2, derivation 2, bound "
        f"{FORMULA_DB:g} dB):")
    add("")
    formula = [formula_comparison(m[("none", lv)], lv, osr) for lv in LEVELS for osr in OSRS]
    lines.extend(_comparison_rows(formula, "eq. 5.1"))
    add("")
    formula_k = [formula_gain_comparison(ideal2, osr) for osr in OSRS]
    formula_df = [formula_gain_comparison(ideal2, osr, k_df) for osr in OSRS]
    add(f"With the 2-level quantizer as the fitted gain K = {k_fit:.3f} (derivation 4, bound "
        f"{FORMULA_GAIN_DB:g} dB, tighter than the 3 dB above), and beside it the describing "
        f"function's K = {k_df:.3f}:")
    add("")
    lines.extend(_comparison_rows(formula_k, "hand, K fit", extra=[(c.want, c.error)
                                                                   for c in formula_df],
                                  extra_name="hand, K solved"))
    add("")
    two = [c for c in formula if "2 levels" in c.name]
    add("Equation 5.1 rests on the quantizer as a gain of 1 with a white error of step^2/12, "
        "which is 0.333 for a +-1 quantizer. That is the formula of the thesis, and a 1-bit "
        "loop is not expected to meet it: in band the NTF is (1 - z^-1)^2 / K, "
        f"{_f(-20 * math.log10(k_fit))} dB more noise, less "
        f"{_f(10 * math.log10((1 / 3) / var_fit), 2)} dB for the smaller error. The 2-level "
        f"cases lie {_f(-max(c.error for c in two), 2)} to {_f(-min(c.error for c in two), 2)} "
        f"dB under it, and those outside the bound stay in as listed misses. The 9-level "
        f"quantizer is the formula's own model and meets it within "
        f"{abs(worst(formula[len(OSRS):]).error):.2f} dB. With the fitted "
        f"K the 2-level loop meets the hand SQNR within "
        f"{abs(worst(formula_k).error):.2f} dB at every OSR. With the solved describing "
        f"function the hand SQNR would lie "
        f"{_f(min(c.error for c in formula_df), 2)} to {_f(max(c.error for c in formula_df), 2)} "
        f"dB under the model, which only shows how far that K is from the loop's own.")
    add("")

    add("### 4. Fully floating DAC: impulse response against L(z) by hand (bound 2%)")
    add("")
    imp = [impulse_comparison(True), impulse_comparison(False)]
    add(f"The loop is open: v is a unit impulse, there is no input, and {IMPULSE_TAPS} taps of "
        "the quantizer's input are taken through the same integrators and DAC code as the closed "
        "loop, with the DAC's two capacitors 0.5% apart. The error is the largest per-tap "
        "|model - hand| / |hand|.")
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

    sets = tuple((f"peak {_peak(loop):.2f}", loop, m[key])
                 for loop, key in ((LOOPS["floating"], ("floating", 9)),
                                   (FLOATING_NINE, ("floating_nine", 9))))
    y_main = LOOPS["floating"].kq * LOOPS["floating"].g * 0.25
    add("### 5. Fully floating DAC: what its coefficients cost")
    add("")
    add(f"The floating loop's SQNR loss follows from its coefficients. The (1 + z^-1) makes "
        f"D(-1) = 4 - 2x (derivation 3), so the ideal loop's x = 2 is unstable, and the loop's "
        f"in-band NTF is the ideal loop's over D(1) = 2y. The coefficients of the main tables "
        f"keep max |NTF| at {_peak(LOOPS['floating']):.2f} for the 2-level quantizer, and "
        f"y = {y_main:g} costs {_f(-20 * math.log10(2 * y_main))} dB. The thesis (chapter "
        f"5.3.1) says that the coefficients must be chosen with care for stability and that "
        f"this usually loses some of the SQNR gained by double sampling. It gives no figure. "
        f"A 9-level quantizer stays stable with a larger NTF peak, so the 9-level loop is also "
        f"run with a second set:")
    add("")
    add("| set | g | d | x = kq d | y = kq g c | max \\|NTF\\| | largest pole | in-band NTF "
        "over the ideal loop's (dB) |")
    add("|---|---:|---:|---:|---:|---:|---:|---:|")
    for name, loop, _ in sets:
        num, den = hand.ntf("floating", loop)
        x, y = loop.kq * loop.d, loop.kq * loop.g * 0.25
        add(f"| {name} | {loop.g:g} | {loop.d:g} | {x:.2f} | {y:.2f} | "
            f"{hand.ntf_max(num, den):.2f} | {hand.pole_radius(den):.3f} | "
            f"{_f(-20 * math.log10(2 * y))} |")
    add("")
    add("The 9-level fully floating loop with each set, against the loop with no mismatch: "
        "SQNR / SQNDR (dB), and the loss, the in-band noise over that of the loop with no "
        "mismatch (dB). The hand loss is the band power of the set's NTF over that of "
        "(1 - z^-1)^2, with the quantizer's gain 1.")
    add("")
    add(f"| OSR | no mismatch | {sets[0][0]} | loss, model | loss, hand | {sets[1][0]} | "
        f"loss, model | loss, hand |")
    add("|---:|---:|---:|---:|---:|---:|---:|---:|")
    gaps = []
    for osr in OSRS:
        cells = [f"{_f(ideal9.sqnr_db(osr))} / {_f(ideal9.sqndr_db(osr))}"]
        for _, loop, meas in sets:
            loss = meas.noise_dbfs(osr) - ideal9.noise_dbfs(osr)
            want = hand.floating_loss_db(osr, loop)
            gaps.append(loss - want)
            cells += [f"{_f(meas.sqnr_db(osr))} / {_f(meas.sqndr_db(osr))}", _f(loss),
                      _f(want)]
        add(f"| {osr} | " + " | ".join(cells) + " |")
    add("")
    gentle = sets[0][2].run
    add(f"The model's loss lies within {max(abs(g) for g in gaps):.1f} dB of the hand loss at "
        f"every OSR, so the coefficients account for it. It is shown, not held to a bound: with "
        f"the first set the 9-level quantizer's error is not white, and its variance on the run "
        f"is {float(np.var(gentle.v - gentle.w)):.4f} against step^2/12 = "
        f"{hand.error_variance(9, P_IN_DBFS):.4f}. With 2 levels the loop with the first set "
        f"finds its own gain (K = {m[('floating', 2)].run.quantizer_gain():.2f} fitted on the "
        f"run), which makes its NTF more aggressive, so it loses only a few dB against the loop "
        f"with no mismatch.")
    add("")

    add(f"### 6. Low-distortion feed-forward loop: STF (bound {STF_DB:g} dB)")
    add("")
    add("The thesis's first stage is a low-distortion feed-forward loop (chapter 5.2), whose "
        "integrators carry no signal, only quantization noise. Its key feature is a direct "
        "path from the input to the quantizer (chapter 4.4). In chapter 5.3.1 the thesis "
        "states that the fully floating DAC's extra (1 + z^-1) makes a unity-gain STF "
        "impossible, so the integrators must process the input signal as well, and that the "
        "reset DAC, which has no such term, keeps a unity-gain STF. The model runs this loop "
        "(derivation 5) with each DAC kind and the same mismatch, 9 levels as the thesis's "
        "quantizer (chapter 5.3.4). \"Fully floating DAC\" keeps the input branch of the other "
        "kinds, and \"fully floating integrator\" makes the input branch floating as well. The "
        f"fully floating gains are lower, because the nominal ones put poles at "
        f"{_ff_nominal_floating_pole():.2f} with the (1 + z^-1).")
    add("")
    stf_cs = [stf_comparison(kind, fi, b, stf[(kind, fi, b)]) for kind, fi in FF_VARIANTS
              for b in STF_BINS]
    lines.extend(_comparison_rows(stf_cs, "hand", unit="dB"))
    add("")
    peak_f, peak_db = _stf_peak("floating", False)
    edge_db = 20 * math.log10(abs(hand.ff_stf("floating", STF_BINS[-1] / N_STF)))
    add(f"With the two-capacitor and the reset DAC the STF is 1, as with no mismatch. With the "
        f"fully floating DAC the input and the feedback see different transfers, so the STF is "
        f"not unity, as the thesis says: by hand it is {_f(edge_db, 2)} dB at the band edge "
        f"of OSR 8 and peaks at {_f(peak_db, 2)} dB near {peak_f * FS_HZ / 1e6:.1f} MHz. The "
        f"model's STF follows the hand STF within {abs(worst(stf_cs).error):.2f} dB "
        f"in every case. What is left comes from the 9-level quantizer, which is not exactly "
        f"a gain of 1. When the input branch "
        f"is floating too, the input and the feedback share the (1 + z^-1), and the hand STF is "
        f"exactly 1 again (derivation 5). The model agrees within "
        f"{abs(worst(stf_cs[-len(STF_BINS):]).error):.3f} dB.")
    add("")
    add("![STF](model/stf.png)")
    add("")

    add("## Derivations")
    add("")
    add(DERIVATIONS.format(
        sqnr8=_f(hand.sqnr_formula_db(8, 9, 0.0)), sqnr8_2=_f(hand.sqnr_formula_db(8, 2, 0.0)),
        x=4 * LOOPS["floating"].d, y=4 * LOOPS["floating"].g * 0.25,
        ntfmax=hand.ntf_max(*hand.ntf("floating")),
        poles=hand.pole_radius(hand.ntf("floating")[1]),
        loss=_f(-20 * math.log10(2 * 4 * LOOPS["floating"].g * 0.25)),
        g2=FF_NOMINAL.g, a1=hand.ff_coefficients("floating")[0],
        a2=hand.ff_coefficients("floating")[1], nominal_pole=_ff_nominal_floating_pole(),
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


def _peak(loop: Loop) -> float:
    return hand.ntf_max(*hand.ntf("floating", loop))


def _ff_nominal_floating_pole() -> float:
    """The largest pole of the feed-forward loop with the fully floating DAC and the gains of
    the other kinds."""
    return hand.pole_radius(hand.ff_transfers("floating", gains=FF_NOMINAL)[2])


def _stf_peak(kind: str, floating_input: bool) -> tuple[float, float]:
    """Where the hand |STF| peaks below fs/2, and by how much (dB)."""
    f = np.linspace(1e-4, 0.4999, 20000)
    mag = [abs(hand.ff_stf(kind, float(x), floating_input)) for x in f]
    i = int(np.argmax(mag))
    return float(f[i]), 20 * math.log10(mag[i])


def _fold_ratios() -> dict[str, float]:
    """P_fold / P_shaped by hand at OSR 8, 32, 128, and what the sum adds over P_shaped (dB)."""
    out = {}
    for osr in (8, 32, 128):
        r = hand.folded_noise(osr, 9, P_IN_DBFS, MISMATCH) / hand.shaped_noise(osr, 9, P_IN_DBFS)
        out[f"r{osr}"], out[f"t{osr}"] = r, db(1 + r)
    return out


DERIVATIONS = """\
**1. Folded noise of the two-capacitor DAC.** Let Cdac_a,b = Cdac (1 +- delta/2). The DAC
charge on phase n is Cdac (1 + (delta/2)(-1)^n) v(n), the ideal DAC plus an error
e_d(n) = (delta/2)(-1)^n v(n) that enters where the input does, so it reaches the output through
the STF (z^-2 here, unit gain). Multiplying by (-1)^n = e^(j pi n) moves v's spectrum by fs/2.
What e_d has in the band is what v has within fB of fs/2, where the quantization noise sits
under |NTF(-1)|^2 = |1 + 1|^4 = 16 (|NTF| = 4):

    P_fold   = (delta/2)^2 s_e^2 (1/pi) int_0^wB |NTF(pi - t)|^2 dt
             = (delta/2)^2 s_e^2 (6 wB + 8 sin wB + sin 2wB) / pi  ~  (delta/2)^2 16 s_e^2 / OSR
    P_shaped = s_e^2 (6 wB - 8 sin wB + sin 2wB) / pi  ~  s_e^2 pi^4 / (5 OSR^5),   wB = pi / OSR

s_e^2 is step^2/12 = 0.25^2/12 for 9 levels. For 2 levels with a gain of 1, v = +-1 has power 1
exactly. The sine takes A^2/2 and the rest is e through (1 - z^-1)^2, whose squared taps sum to
1 + 4 + 1 = 6, so s_e^2 = (1 - A^2/2)/6 = 0.146. The ratio P_fold / P_shaped ~ (delta/2)^2 80
OSR^4 / pi^4 grows as OSR^4: {r8:.3f} at OSR 8 (+{t8:.2f} dB on the total), {r32:.2f} at OSR 32
(+{t32:.1f} dB), {r128:.0f} at OSR 128. The capacitor-reset DAC uses one capacitor on both
phases, so its charge has no (-1)^n term and nothing folds. The 0.5% between Cs_a and Cs_b
(every kind) moves only the input, from fin to fs/2 - fin, out of the band.

**2. SQNR of the ideal loop (thesis, chapter 5.2, equation 5.1).** For an L-th order loop at
oversampling R with a quantizer of 2^N - 1 steps and a full-scale sine,
SQNR = 10 log[(3/2)(2L + 1)/pi^(2L) R^(2L+1)] + 20 log(2^N - 1). With L = 2, the 9-level
quantizer (8 steps) at R = 8 gives 10 log(1.5 x 5 / 97.41 x 32768) + 20 log 8 = 34.02 + 18.06 =
{sqnr8} dB, and {sqnr8_2} dB with 2 levels (1 step). The -6 dBFS input takes 6 dB off, and each
doubling of R adds 15.05 dB.

**3. The fully floating DAC (thesis, chapter 5.3.1, equation 5.4).** Its two capacitors C1, C2
sit between the references (+-v/2) and the opamp's inputs, and swap sides each phase, never
reset. A capacitor on the + input in phase n was on the - input in phase n-1, where its inner
plate held +C v(n-1)/2. It now holds -C v(n)/2, so it pushes C (v(n) + v(n-1))/2 into the +
node, and the other pushes the same with the other sign into the - node. The differential
charge is (C1 + C2)/2 (v(n) + v(n-1)), the mean of the two only, so the integrator's transfer is
(C/Cf)(1 + z^-1)/(1 - z^-1) and no mismatch folds. The loop filter from v to the quantizer's
input becomes

    L(z) = -kq [g c (1 + z^-1) z^-2 / (1 - z^-1)^2 + d z^-1 / (1 - z^-1)],   c = C/Cf = 0.25

and NTF = 1/(1 - L) = (1 - z^-1)^2 / D, D = 1 + (x - 2) z^-1 + (1 + y - x) z^-2 + y z^-3, with
x = kq d, y = kq g c. D(-1) = 4 - 2x, so keeping the ideal loop's x = 2 puts a pole on z = -1;
the thesis says the (1 + z^-1) may make the loop unstable. The main tables take x = {x:.2f},
y = {y:.2f}: poles inside {poles:.3f} and max |NTF| = {ntfmax:.2f} at fs/2, under the 1.5 usually
kept for a 2-level quantizer. The in-band NTF is 1/D(1) = 1/(2y) times the ideal loop's,
{loss} dB more. Two capacitors of 0.5 pF keep the DC gain of one Cdac of 1 pF, so the STF at DC
stays 1.

**4. The quantizer as a gain K.** Take v = K w + e, e white and uncorrelated with w. The ideal
loop's L(z) = -(z^-2/(1 - z^-1)^2 + 2 z^-1/(1 - z^-1)) then gives

    NTF_K = 1/(1 - K L) = (1 - z^-1)^2 / (1 + (2K - 2) z^-1 + (1 - K) z^-2),   STF_K = K z^-2 / D_K

with |NTF_K(-1)| = 4/(4 - 3K) and STF_K(1) = 1. D_K has its poles inside the unit circle for
0 < K < 4/3 only. A +-1 output has power 1, so the error variance is
s_e^2 = (1 - A^2/2 |STF_K|^2) / ||NTF_K||^2, where ||NTF_K||^2 is (1/pi) int_0^pi |NTF_K|^2.
Derivation 1 with NTF_K and STF_K in place of (1 - z^-1)^2 and z^-2 gives the folded power,
and s_e^2 (1/pi) int_0^wB |NTF_K|^2 the shaped noise; both integrals are taken numerically. The
least-squares K of v on w is mean(v w) / mean(w^2), which for a +-1 quantizer is
mean(|w|) / mean(w^2). The Gaussian describing function replaces mean(|w|) by
sqrt(2/pi) rms(w), so K = sqrt(2/pi) / rms(w). Solved with the linear loop,
w = (STF_K u + (NTF_K - 1) e) / K, and NTF_K - 1 has power ||NTF_K||^2 - 1.

**5. The low-distortion feed-forward loop.** The first integrator gives y1 = b I (T_in u - T v),
b = Cs/Cf = 0.5, I = z^-1/(1 - z^-1); the second y2 = {g2:g} I y1; the quantizer's input is
w = u + c1 y1 + c2 y2. With a1 = c1 b and a2 = {g2:g} c2 b, the filter is
P / (1 - z^-1)^2, P = a1 z^-1 (1 - z^-1) + a2 z^-2, and with v = w + e:

    STF = ((1 - z^-1)^2 + P T_in) / D,   NTF = (1 - z^-1)^2 / D,   D = (1 - z^-1)^2 + P T

or with H = P / (1 - z^-1)^2, STF = (1 + H T_in) / (1 + H T).

T = T_in = 1 for the phase DACs, and a1 = 2, a2 = 1 give D = 1: STF = 1, NTF = (1 - z^-1)^2,
and y2 = -4 e(n - 2), the second integrator holding four times the quantization error as the
thesis says of its first stage (chapter 5.2). The fully floating DAC has T = (1 + z^-1)/2 (two
capacitors of 0.5 pF against one Cdac of 1 pF), so with T_in = 1 the STF is
((1 - z^-1)^2 + P) / ((1 - z^-1)^2 + P T), 1 at DC but not above it. D(-1) = 4 for every a1, a2,
and the nominal gains put poles at {nominal_pole:.2f}, so the model takes a1 = {a1:g},
a2 = {a2:g}. A fully floating input branch (equation 5.4 for the input) makes T_in = T, and the
STF is 1 exactly."""

NOT_MODELLED = """\
- The second integrator and its DAC are ideal; this project builds the first integrator only.
- No thermal noise, finite opamp gain or settling, reset residue, or charge injection: the model
  is of quantization noise and capacitor ratios only.
- The 9-level DAC is one capacitor a phase scaled by the code. Mismatch between its unit elements
  (the DWA of the thesis, chapter 5.3.4) is not modelled.
- The feed-forward loop is run for its STF only, and its summing node and quantizer timing are
  ideal."""


def _log_bands(p: np.ndarray) -> tuple[list[float], list[float]]:
    n_bins = p.size
    edges = np.unique(np.round(np.logspace(np.log10(2), np.log10(n_bins), 121)).astype(int))
    mids = [(lo, hi) for lo, hi in zip(edges[:-1], edges[1:]) if hi > lo]
    f_mhz = [math.sqrt(lo * hi) / n_bins * FS_HZ / 2 / 1e6 for lo, hi in mids]
    mean = [10 * math.log10(float(np.mean(p[lo:hi])) / 0.5) for lo, hi in mids]
    return f_mhz, mean


def _save(fig, path: Path, made_at: str) -> None:
    import matplotlib.pyplot as plt

    fig.tight_layout()
    fig.savefig(path, metadata={"Software": None,
                                "Description": f"Generated by {COMMAND} at commit {made_at}"})
    plt.close(fig)


def plot(m: dict[tuple[str, int], Measured], levels: int, path: Path, made_at: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for kind in KINDS:
        ax.semilogx(*_log_bands(m[(kind, levels)].p), lw=1.1, label=NAMES[kind])
    for osr in OSRS:
        ax.axvline(FS_HZ / 2 / osr / 1e6, color="0.6", lw=0.7, ls="--")
    ax.set_xlabel("frequency (MHz), fs = 40 MHz")
    ax.set_ylabel("dBFS a bin")
    ax.set_title(f"{levels}-level quantizer, -6 dBFS input, 0.5% mismatch (but the reference)",
                 fontsize=10)
    ax.grid(True, which="major", lw=0.4, color="0.85")
    ax.legend(fontsize=8, loc="lower right")
    _save(fig, path, made_at)


def plot_stf(stf: dict, path: Path, made_at: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    f = np.logspace(-4, math.log10(0.499), 400)
    styles = ("-", "--", ":", "-", "-.")
    for i, (kind, fi) in enumerate(FF_VARIANTS):
        color = f"C{i}"
        curve = [20 * math.log10(abs(hand.ff_stf(kind, float(x), fi))) for x in f]
        ax.semilogx(f * FS_HZ / 1e6, curve, lw=1.1, ls=styles[i], color=color,
                    label=FF_NAMES[(kind, fi)])
        points = [stf[(kind, fi, b)] for b in STF_PLOT_BINS]
        ax.semilogx([x * FS_HZ / 1e6 for _, x in points],
                    [20 * math.log10(abs(h)) for h, _ in points], ls="none", marker="o",
                    ms=3.5, mfc="none", color=color)
    for osr in OSRS:
        ax.axvline(FS_HZ / 2 / osr / 1e6, color="0.6", lw=0.7, ls="--")
    ax.set_xlabel("frequency (MHz), fs = 40 MHz")
    ax.set_ylabel("|STF| (dB)")
    ax.set_title("Feed-forward loop, 9 levels: hand STF (lines), model (circles)", fontsize=10)
    ax.grid(True, which="major", lw=0.4, color="0.85")
    ax.legend(fontsize=8, loc="upper left")
    _save(fig, path, made_at)


def main(argv: list[str] | None = None) -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=Path("docs"), help="docs folder")
    ap.add_argument("--samples", type=int, default=N_STUDY, help="samples a run")
    args = ap.parse_args(argv)
    made_at = commit()
    print(f"model study at commit {made_at}, {args.samples} samples a run", flush=True)
    measured = run_all(args.samples)
    stf = run_stf()

    # write the plots, then the page
    pics_dir = args.out / "model"
    pics_dir.mkdir(parents=True, exist_ok=True)
    pictures = []
    for levels in LEVELS:
        name = f"psd_{levels}level.png"
        plot(measured, levels, pics_dir / name, made_at)
        pictures.append(f"model/{name}")
    plot_stf(stf, pics_dir / "stf.png", made_at)
    text = report(measured, stf, args.samples, made_at, pictures)
    (args.out / "model.md").write_text(text)
    print(f"wrote {args.out / 'model.md'}, {len(pictures) + 1} plots in {pics_dir} "
          f"(commit {made_at})")


if __name__ == "__main__":
    main()
