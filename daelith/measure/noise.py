"""Noise bench: input-referred noise in band"""
from __future__ import annotations

import argparse
import math
import sys

from daelith.measure.script import measure, say
from daelith.measure.waveform import MeasureError, Waveform, ns

BENCH = "noise"
FILE = "noise.txt"
PHASES = ("v(p1)", "v(p2)")
OUTPUTS = ("v(outp)", "v(outn)")
SAMPLE_RATE = 40e6
BAND = 2.5e6
GAIN = 0.5
SETTLE = 0.3e-6
LEAST_STEPS = 32
DAC_STEP = 0.4
DAC_TOLERANCE = 0.1
PHASE_SPACING = 25e-9
SPACING_TOLERANCE = 1e-9


def remove_mean_and_alternation(values: list[float]) -> tuple[list[float], float, float]:
    """Least-squares fit of a + b (-1)^k, subtracted; returns the rest, a and b."""
    count = len(values)
    signs = [1.0 if index % 2 == 0 else -1.0 for index in range(count)]
    sum_sign = sum(signs)
    sum_value = sum(values)
    sum_product = sum(sign * value for sign, value in zip(signs, values))
    determinant = count * count - sum_sign * sum_sign
    mean = (count * sum_value - sum_sign * sum_product) / determinant
    alternation = (count * sum_product - sum_sign * sum_value) / determinant
    rest = [value - mean - alternation * sign for value, sign in zip(values, signs)]
    return rest, mean, alternation


def inband_rms(values: list[float], rate: float = SAMPLE_RATE, band: float = BAND) -> float:
    """rms of a sampled sequence in 0 to band, from its Hann-windowed periodogram.

    The mean and the component at rate/2 are fitted and removed first. The in-band power is the
    mean one-sided density over the bins from the first above DC to the last at or below band,
    times band.
    """
    count = len(values)
    if count < LEAST_STEPS:
        raise MeasureError(f"{count} samples, fewer than the {LEAST_STEPS} the periodogram needs")
    bad = [index for index, value in enumerate(values) if not math.isfinite(value)]
    if bad:
        raise MeasureError(f"sample {bad[0]} is not finite (nan or inf)")
    rest, _, _ = remove_mean_and_alternation(values)

    # window and pick the bins in band
    window = [0.5 - 0.5 * math.cos(2 * math.pi * index / count) for index in range(count)]
    power = sum(weight * weight for weight in window)
    bins = [k for k in range(1, count // 2) if k * rate / count <= band]
    if len(bins) < 2:
        raise MeasureError(f"{len(bins)} bins in 0 to {band / 1e6:g} MHz with {count} samples; "
                           "the periodogram needs two or more")

    # take the one-sided density of each bin
    densities = []
    for k in bins:
        real = imaginary = 0.0
        for index, (weight, value) in enumerate(zip(window, rest)):
            angle = 2 * math.pi * k * index / count
            real += weight * value * math.cos(angle)
            imaginary -= weight * value * math.sin(angle)
        densities.append(2 * (real * real + imaginary * imaginary) / (rate * power))
    return math.sqrt(sum(densities) / len(densities) * band)


def phase_ends(wave: Waveform, volts: float, settle: float) -> list[float]:
    """Falling 50% points of P1 and P2 at the pins from settle on, checked to alternate."""
    ends = []
    for name in PHASES:
        ends += [(time, name) for time, rising in wave.crossings(name, volts / 2) if not rising]
    ends = sorted(end for end in ends if end[0] >= settle)
    for (earlier, first), (later, second) in zip(ends, ends[1:]):
        if first == second or abs(later - earlier - PHASE_SPACING) > SPACING_TOLERANCE:
            raise wave.fail(f"phase ends at {ns(earlier)} ({first}) and {ns(later)} ({second}) "
                            f"are not two phases {PHASE_SPACING / 1e-9:g} ns apart")
    return [time for time, _ in ends]


def inband_noise(wave: Waveform, volts: float, settle: float, gain: float) -> float:
    """Input-referred rms noise in 0 to 2.5 MHz, in uV."""
    times = phase_ends(wave, volts, settle)
    outputs = [wave.value_at(OUTPUTS[0], time) - wave.value_at(OUTPUTS[1], time)
               for time in times]
    steps = [later - earlier for earlier, later in zip(outputs, outputs[1:])]
    if len(steps) < LEAST_STEPS:
        raise wave.fail(f"{len(steps)} steps from {ns(settle)} on, fewer than the {LEAST_STEPS} "
                        "the periodogram needs (run too short)")
    say(BENCH, f"{len(times)} phase ends from {ns(times[0])} to {ns(times[-1])}")

    # check that the DAC steps the output both ways
    _, mean, alternation = remove_mean_and_alternation(steps)
    say(BENCH, f"steps: mean {mean * 1e6:.2f} uV, alternating {abs(alternation):.5f} V")
    if abs(abs(alternation) - DAC_STEP) > DAC_TOLERANCE:
        raise wave.fail(f"the output steps alternate by {abs(alternation):.4f} V, not "
                        f"{DAC_STEP} +- {DAC_TOLERANCE} V: the integrator is not running")

    # refer to the input and take the band
    referred = [step / gain for step in steps]
    rest, _, _ = remove_mean_and_alternation(referred)
    total = math.sqrt(sum(value * value for value in rest) / len(rest))
    say(BENCH, f"input-referred rms over 0 to {SAMPLE_RATE / 2e6:g} MHz: {total * 1e6:.2f} uV")
    return inband_rms(referred) * 1e6


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=f"python3 -m daelith.measure.{BENCH}")
    parser.add_argument("--file", default=FILE, help="waveform file in the run folder")
    parser.add_argument("--vdd", type=float, help="DVDD in volts (default $SIGNOFF_VDD, else 1.8)")
    parser.add_argument("--settle", type=float, default=SETTLE,
                        help="seconds skipped at the start (default 0.3 us)")
    parser.add_argument("--gain", type=float, default=GAIN, help="Cs/Cf (default 0.5)")
    args = parser.parse_args(argv)
    wanted = [*PHASES, *OUTPUTS]

    def figures(wave: Waveform, volts: float):
        return [("inband_noise_uv", lambda: inband_noise(wave, volts, args.settle, args.gain))]

    return measure(BENCH, args.file, wanted, args.vdd, figures)


if __name__ == "__main__":
    sys.exit(main())
