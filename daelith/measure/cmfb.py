"""CMFB step bench: output common mode after an input common-mode step"""
from __future__ import annotations

import argparse
import sys
from array import array
from dataclasses import dataclass

from daelith.measure.script import measure, say
from daelith.measure.waveform import NS, Waveform, ns

BENCH = "cmfb"
FILE = "cmfb.txt"
PINS = ("v(p1)", "v(p2)")
INPUTS = ("v(inp)", "v(inn)")
OUTPUTS = ("v(outp)", "v(outn)")
VCM = "v(vcm)"
INPUT_CM = "input common mode"
COUNT_FROM = 400e-9
# Read 0.5 ns ahead of the falling pin's 50% point, as the settle bench reads its final value,
# because the 0.2 ns edge already starts 0.1 ns before it.
READ_LEAD = 0.5e-9
LEAST_CM_STEP = 0.09
# The bench steps the output by 0.8 V differential each phase. Ask for a span of 0.7 V and no
# level of either sign, because the open-loop integrator also integrates its own offset, which
# moves the middle of the swing by tens of mV in a mismatch sample.
LEAST_SWING = 0.7
SETTLE_BAND = 1e-3


@dataclass(frozen=True)
class Reading:
    """The outputs at the end of one integrating phase."""

    pin: str
    end: float
    error: float
    differential: float

    @property
    def time(self) -> float:
        return self.end - READ_LEAD

    def describe(self) -> str:
        return (f"{self.pin[2:-1].upper()} ends at {ns(self.end)}: common mode "
                f"{self.error * 1e3:+.3f} mV from VCM, differential {self.differential:+.4f} V")


def add_input_cm(wave: Waveform) -> None:
    """Add (INP + INN)/2 as a vector of its own, so that its crossings can be found."""
    positive, negative = (wave.vector(name) for name in INPUTS)
    wave.columns[INPUT_CM] = array("d", ((p + n) / 2 for p, n in zip(positive, negative)))


def step_time(wave: Waveform) -> float:
    """The 50% point of the single step of the input common mode."""
    levels = wave.vector(INPUT_CM)
    before, after = levels[0], levels[-1]
    step = after - before
    if abs(step) < LEAST_CM_STEP:
        raise wave.fail(f"the input common mode goes from {before:.4f} V to {after:.4f} V, a "
                        f"step of {step * 1e3:+.1f} mV, where the bench needs "
                        f"{LEAST_CM_STEP * 1e3:.0f} mV or more")
    found = wave.crossings(INPUT_CM, (before + after) / 2)
    if len(found) != 1:
        raise wave.fail(f"the input common mode crosses the middle of its step "
                        f"{len(found)} times, where the bench needs one step")
    return found[0][0]


def readings(wave: Waveform, level: float, after: float) -> list[Reading]:
    """The outputs 0.5 ns before each falling 50% point of P1 and P2 at the pins, from `after`
    on, in time order."""
    found = []
    for pin in PINS:
        for end, rising in wave.crossings(pin, level):
            time = end - READ_LEAD
            if rising or time < after:
                continue
            what = f"the phase end at {ns(end)}"
            positive = wave.value_at(OUTPUTS[0], time, what)
            negative = wave.value_at(OUTPUTS[1], time, what)
            error = (positive + negative) / 2 - wave.value_at(VCM, time, what)
            found.append(Reading(pin, end, error, positive - negative))
    return sorted(found, key=lambda reading: reading.end)


def counted(wave: Waveform, level: float) -> list[Reading]:
    """Phase ends read from 0.4 us on, after the input step, with the output swinging."""
    if wave.end < COUNT_FROM:
        raise wave.fail(f"the run ends at {ns(wave.end)}, before the {ns(COUNT_FROM)} from "
                        "which the common mode is read")
    found = readings(wave, level, COUNT_FROM)
    if not found:
        raise wave.fail(f"no phase ends between {ns(COUNT_FROM)} and the run's end at "
                        f"{ns(wave.end)}")
    step = step_time(wave)
    if step >= COUNT_FROM:
        raise wave.fail(f"the input common mode steps at {ns(step)}, not before the "
                        f"{ns(COUNT_FROM)} from which the common mode is read")
    highest = max(reading.differential for reading in found)
    lowest = min(reading.differential for reading in found)
    if highest - lowest < LEAST_SWING:
        raise wave.fail(f"the differential output at the phase ends spans {lowest:+.4f} to "
                        f"{highest:+.4f} V, {highest - lowest:.4f} V, where the bench needs "
                        f"{LEAST_SWING} V or more")
    return found


def cm_error(wave: Waveform, level: float) -> float:
    """Largest |(OUTP + OUTN)/2 - VCM| at the phase ends from 0.4 us on, in mV."""
    found = counted(wave, level)
    for reading in found:
        say(BENCH, reading.describe())
    worst = max(found, key=lambda reading: abs(reading.error))
    say(BENCH, f"{len(found)} phase ends from {ns(COUNT_FROM)} on; largest at {ns(worst.end)}")
    return abs(worst.error) * 1e3


def cm_settle(wave: Waveform, level: float) -> float:
    """Time from the input step to the first phase end from which on the common mode stays
    within 1 mV of the last reading of the same phase, in ns."""
    step = step_time(wave)
    found = readings(wave, level, step)
    if not found:
        raise wave.fail(f"no phase ends after the input common mode steps at {ns(step)}")
    for reading in found:
        say(BENCH, f"after the step: {reading.describe()}")
    final = {reading.pin: reading.error for reading in found}
    settled = found[-1]
    for reading in reversed(found):
        if abs(reading.error - final[reading.pin]) > SETTLE_BAND:
            break
        settled = reading
    say(BENCH, f"input common mode steps at {ns(step)}; {len(found)} phase ends after it; "
               f"within {SETTLE_BAND * 1e3:g} mV of the last from the one at {ns(settled.end)}")
    return (settled.end - step) / NS


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=f"python3 -m daelith.measure.{BENCH}")
    parser.add_argument("--file", default=FILE, help="waveform file in the run folder")
    parser.add_argument("--vdd", type=float, help="DVDD in volts (default $SIGNOFF_VDD, else 1.8)")
    args = parser.parse_args(argv)
    wanted = [*PINS, *INPUTS, *OUTPUTS, VCM]

    def figures(wave: Waveform, volts: float):
        add_input_cm(wave)
        level = volts / 2
        return [("cm_error_mv", lambda: cm_error(wave, level)),
                ("cm_settle_ns", lambda: cm_settle(wave, level))]

    return measure(BENCH, args.file, wanted, args.vdd, figures)


if __name__ == "__main__":
    sys.exit(main())
