"""Tone bench: supply rejection from a run with a supply tone minus the same run without it

The differential output (OUTP - OUTN) is read at the end of each integrating phase, 20 ns after
its rising pin edge, in both runs. A sine and a cosine at the tone's frequency, an offset and a
line are fitted to the difference of the two runs over one whole tone period from 0.5 us, and
rejection = 20 log10(50 mV / the fitted amplitude). The difference is what is fitted because the
alternating DAC leaves 0.2 V (-1)^n in each run's own output, which the line does not take out
(design review R1).
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass

from daelith.measure.script import PROJECT_VDD, report, run_folder, say, supply_volts
from daelith.measure.waveform import MeasureError, Waveform, ns, read

BENCH = "tone"
FILES = ("tone.txt", "tone_off.txt")
PINS = ("v(p1)", "v(p2)")
OUTPUTS = ("v(outp)", "v(outn)")
SUPPLIES = {"avdd": "v(avdd)", "dvdd": "v(dvdd)"}
FIGURES = {"avdd": "rejection_db", "dvdd": "rejection_dvdd_db"}
TONE_V = 0.05
TONE_HZ = 1e6
FIT_FROM = 0.5e-6
READ_AFTER = 20e-9
# four unknowns; the bench has 40 readings a tone period
LEAST_READINGS = 8
# the tone run's supply must carry 50 mV within this share; every other supply less than it
TONE_SHARE = 0.01
# two runs' readings further apart than this are not the same clock
SAME_CLOCK = 1e-12


@dataclass(frozen=True)
class Fit:
    """value(t) = sine sin(w t) + cosine cos(w t) + offset + slope (t - middle)"""

    sine: float
    cosine: float
    offset: float
    slope: float
    middle: float
    residual: float

    @property
    def amplitude(self) -> float:
        return math.hypot(self.sine, self.cosine)


def solve(matrix: list[list[float]], right: list[float]) -> list[float]:
    """Gaussian elimination with partial pivoting; MeasureError on a singular matrix."""
    size = len(right)
    rows = [list(row) + [value] for row, value in zip(matrix, right)]
    scale = max(abs(value) for row in matrix for value in row) or 1.0
    for column in range(size):
        pivot = max(range(column, size), key=lambda index: abs(rows[index][column]))
        if abs(rows[pivot][column]) <= 1e-12 * scale:
            raise MeasureError("the readings can't tell the sine, the cosine, the offset and "
                               "the line apart")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for index in range(column + 1, size):
            share = rows[index][column] / rows[column][column]
            for other in range(column, size + 1):
                rows[index][other] -= share * rows[column][other]
    result = [0.0] * size
    for column in reversed(range(size)):
        known = sum(rows[column][other] * result[other] for other in range(column + 1, size))
        result[column] = (rows[column][size] - known) / rows[column][column]
    return result


def fit_tone(times: list[float], values: list[float], hertz: float = TONE_HZ) -> Fit:
    """Least-squares fit of a sine and a cosine at hertz, an offset and a line."""
    if len(times) != len(values):
        raise MeasureError(f"{len(times)} times against {len(values)} values")
    if len(times) < LEAST_READINGS:
        raise MeasureError(f"{len(times)} readings, fewer than the {LEAST_READINGS} a fit of "
                           "a sine, a cosine, an offset and a line needs")
    for time, value in zip(times, values):
        if not (math.isfinite(time) and math.isfinite(value)):
            raise MeasureError(f"the reading at {ns(time)} is {value!r}, not a finite number")

    # the line in periods from the middle, so that every column is of order one
    middle = (times[0] + times[-1]) / 2
    omega = 2 * math.pi * hertz
    columns = [[math.sin(omega * time) for time in times],
               [math.cos(omega * time) for time in times],
               [1.0] * len(times),
               [(time - middle) * hertz for time in times]]
    normal = [[math.fsum(a * b for a, b in zip(left, right)) for right in columns]
              for left in columns]
    projections = [math.fsum(a * b for a, b in zip(column, values)) for column in columns]
    sine, cosine, offset, slope = solve(normal, projections)
    errors = [value - (sine * s + cosine * c + offset + slope * u)
              for value, s, c, u in zip(values, *columns[:2], columns[3])]
    residual = math.sqrt(math.fsum(error * error for error in errors) / len(errors))
    return Fit(sine, cosine, offset, slope * hertz, middle, residual)


def rejection_db(amplitude: float, tone: float = TONE_V) -> float:
    if not math.isfinite(amplitude):
        raise MeasureError(f"the fitted amplitude is {amplitude!r}")
    if amplitude <= 0:
        raise MeasureError("the fitted amplitude is exactly 0: the two runs agree at every "
                           "reading, so the tone never reached the block")
    return 20 * math.log10(tone / amplitude)


def readings(wave: Waveform, level: float, start: float = FIT_FROM,
             period: float = 1 / TONE_HZ) -> list[float]:
    """Times READ_AFTER each rising pin edge of P1 or P2, from start over one whole period."""
    end = start + period
    if wave.end < end:
        raise wave.fail(f"the run ends at {ns(wave.end)}, before one whole tone period after "
                        f"{ns(start)} ({ns(end)})")
    times = sorted(time + READ_AFTER for pin in PINS
                   for time, rising in wave.crossings(pin, level) if rising)
    chosen = [time for time in times if start <= time < end]
    if len(chosen) < LEAST_READINGS:
        raise wave.fail(f"{len(chosen)} integrating phases end from {ns(start)} to {ns(end)}, "
                        f"fewer than the {LEAST_READINGS} a fit over one tone period needs")
    return chosen


def differential(wave: Waveform, times: list[float]) -> list[float]:
    return [wave.value_at(OUTPUTS[0], time, "a reading") - wave.value_at(OUTPUTS[1], time,
                                                                          "a reading")
            for time in times]


def check_supplies(tone_run: Waveform, quiet_run: Waveform, supply: str,
                   times: list[float]) -> None:
    """The tone on the named supply in the tone run, and on no other supply or run."""
    for name, vector in SUPPLIES.items():
        for wave, run in ((tone_run, "the tone run"), (quiet_run, "the run without the tone")):
            values = [wave.value_at(vector, time, "a supply reading") for time in times]
            found = fit_tone(times, values).amplitude
            wanted = TONE_V if (name == supply and wave is tone_run) else 0.0
            say(BENCH, f"{run}: {found * 1e3:.4f} mV at 1 MHz on {name.upper()}")
            if abs(found - wanted) > TONE_SHARE * TONE_V:
                raise wave.fail(f"{found * 1e3:.4f} mV at 1 MHz on {name.upper()} in {run}, "
                                f"where the bench puts {wanted * 1e3:g} mV")


def supply_rejection(tone_run: Waveform, quiet_run: Waveform, level: float,
                     supply: str = "avdd") -> float:
    """Rejection of the tone on the supply in dB, from the difference of the two runs."""
    times = readings(tone_run, level)
    others = readings(quiet_run, level)
    if len(others) != len(times) or any(abs(a - b) > SAME_CLOCK for a, b in zip(times, others)):
        raise quiet_run.fail("the run without the tone is clocked unlike the tone run: "
                             f"{len(others)} readings against {len(times)}")
    check_supplies(tone_run, quiet_run, supply, times)

    # fit the difference of the two runs' differential outputs
    difference = [a - b for a, b in zip(differential(tone_run, times),
                                        differential(quiet_run, times))]
    fit = fit_tone(times, difference)
    say(BENCH, f"{len(times)} readings from {ns(times[0])} to {ns(times[-1])}")
    say(BENCH, f"difference at 1 MHz: sine {fit.sine * 1e6:+.3f} uV, cosine "
               f"{fit.cosine * 1e6:+.3f} uV, amplitude {fit.amplitude * 1e6:.3f} uV; offset "
               f"{fit.offset * 1e6:+.3f} uV, line {fit.slope:+.3f} uV/us, "
               f"rms residual {fit.residual * 1e6:.3f} uV")
    single = fit_tone(times, differential(tone_run, times))
    say(BENCH, f"the tone run alone would read {single.amplitude * 1e3:.4f} mV at 1 MHz "
               f"({rejection_db(single.amplitude):.2f} dB)")
    return rejection_db(fit.amplitude)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=f"python3 -m daelith.measure.{BENCH}")
    parser.add_argument("--supply", choices=sorted(SUPPLIES), default="avdd",
                        help="the supply that carries the tone (default avdd; dvdd prints "
                             f"{FIGURES['dvdd']})")
    parser.add_argument("--files", nargs=2, default=list(FILES), metavar=("TONE", "QUIET"),
                        help="waveform files of the run with the tone and the run without, in "
                             "the run folder")
    parser.add_argument("--vdd", type=float,
                        help=f"clock pins' high level in volts (default $SIGNOFF_VDD, else "
                             f"{PROJECT_VDD})")
    args = parser.parse_args(argv)
    wanted = [*PINS, *OUTPUTS, *SUPPLIES.values()]
    try:
        volts = supply_volts(args.vdd)
        folder = run_folder()
        say(BENCH, f"reading {', '.join(str(folder / name) for name in args.files)} (tone on "
                   f"{args.supply.upper()}, pins at {volts:g} V)")
        tone_run, quiet_run = (read(folder / name, wanted) for name in args.files)
    except MeasureError as error:
        print(f"{BENCH}: {error}", file=sys.stderr, flush=True)
        return 1
    level = volts / 2
    return report(BENCH, [(FIGURES[args.supply],
                           lambda: supply_rejection(tone_run, quiet_run, level, args.supply))])


if __name__ == "__main__":
    sys.exit(main())
