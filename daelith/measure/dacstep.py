"""DAC step bench: the output's step a phase from the DAC alone, after each code"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass

from daelith.measure.gates import gate, spans
from daelith.measure.script import measure, say
from daelith.measure.waveform import Waveform, ns

BENCH = "dacstep"
FILE = "dacstep.txt"
PINS = ("v(p1)", "v(p2)")
OUTPUTS = ("v(outp)", "v(outn)")
CODES = (gate("dh"), gate("dl"))
FULL_SCALE = 0.8
# Read each phase's end 0.5 ns ahead of its falling pin's 50% point, as the settle bench does.
FINAL_LEAD = 0.5e-9
# The first steps carry the deck's initial conditions and the CMFB's start-up, so they are left out.
SKIPPED_STEPS = 4
LEAST_STEPS = 8
LEAST_STEP = 0.2


@dataclass(frozen=True)
class Step:
    """One phase's step of the differential output: its size, its code, the code of the phase
    before, and where it starts in whole steps of the DAC (the codes since the run began, D = 0
    up and D = 1 down), which names the transition whatever the steps' sizes."""

    end: float
    volts: float
    code: int
    previous: int
    start_steps: int


def phase_ends(wave: Waveform, level: float) -> list[float]:
    """The reading time at the end of every phase that falls at its pin inside the run."""
    ends = [span.end - FINAL_LEAD for pin in PINS for span in spans(wave, pin, level)
            if not math.isinf(span.end)]
    return sorted(ends)


def code_at(wave: Waveform, time: float, level: float) -> int:
    """1 where DH is on, 0 where DL is on; a phase with both or neither on fails."""
    high = wave.value_at(CODES[0], time) > level
    low = wave.value_at(CODES[1], time) > level
    if high == low:
        raise wave.fail(f"DH and DL are both {'on' if high else 'off'} at {ns(time)}: "
                        f"no single code in the phase")
    return 1 if high else 0


def dac_steps(wave: Waveform, volts: float) -> list[Step]:
    """The steps after the first SKIPPED_STEPS; D = 1 must step down and D = 0 up."""
    level = volts / 2
    readings = [(time, wave.value_at(OUTPUTS[0], time) - wave.value_at(OUTPUTS[1], time),
                 code_at(wave, time, level)) for time in phase_ends(wave, level)]
    steps, level_steps = [], 1 - 2 * readings[0][2]
    for (_, before, previous), (end, after, code) in zip(readings, readings[1:]):
        step = Step(end, after - before, code, previous, level_steps)
        level_steps += 1 - 2 * code
        if len(steps) < SKIPPED_STEPS:
            steps.append(step)
            continue
        if step.volts * (-1 if code else 1) < LEAST_STEP:
            raise wave.fail(f"the phase ending at {ns(end)} steps the output by "
                            f"{step.volts:+.4f} V with D = {code}; the DAC alone must move it "
                            f"{'down' if code else 'up'} by {LEAST_STEP} V or more")
        say(BENCH, f"phase ending at {ns(end)}: D = {code} after D = {previous}, from "
                   f"{step.start_steps:+d} steps ({before:+.4f} V), step {step.volts:+.5f} V")
        steps.append(step)
    steps = steps[SKIPPED_STEPS:]
    if len(steps) < LEAST_STEPS:
        raise wave.fail(f"{len(steps)} steps read after the first {SKIPPED_STEPS}, fewer than "
                        f"the {LEAST_STEPS} the bench needs")
    return steps


def pairs(wave: Waveform, steps: list[Step]) -> list[tuple[Step, Step]]:
    """Each step after the same code with every step of the same transition (the same code
    from the same level) after the other code."""
    found = [(same, other) for same in steps if same.code == same.previous
             for other in steps if other.code == same.code and other.previous != other.code
             and other.start_steps == same.start_steps]
    for code in (0, 1):
        if not any(same.code == code for same, _ in found):
            raise wave.fail(f"no step with D = {code} makes the same transition after both "
                            f"codes: the bench's code pattern must give one")
    return found


def memory(wave: Waveform, steps: list[Step]) -> float:
    """Largest difference in size between the same transition after the same code and after
    the other code, in % of FS."""
    largest = 0.0
    for same, other in pairs(wave, steps):
        difference = abs(abs(other.volts) - abs(same.volts)) / FULL_SCALE * 100
        if difference > largest:
            largest = difference
            say(BENCH, f"largest so far: D = {same.code} from {same.start_steps:+d} steps, "
                       f"{abs(same.volts):.5f} V after the same code at {ns(same.end)}, "
                       f"{abs(other.volts):.5f} V after the other at {ns(other.end)}")
    return largest


def mean_size(steps: list[Step]) -> float:
    return sum(abs(step.volts) for step in steps) / len(steps)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=f"python3 -m daelith.measure.{BENCH}")
    parser.add_argument("--file", default=FILE, help="waveform file in the run folder")
    parser.add_argument("--vdd", type=float, help="DVDD in volts (default $SIGNOFF_VDD, else 1.8)")
    args = parser.parse_args(argv)

    def figures(wave: Waveform, volts: float):
        read: list[list[Step]] = []

        def steps() -> list[Step]:
            if not read:
                read.append(dac_steps(wave, volts))
            return read[0]

        def paired(after_same: bool) -> float:
            ends = {(same if after_same else other).end for same, other in pairs(wave, steps())}
            return mean_size([step for step in steps() if step.end in ends])

        return [("dac_memory_pct", lambda: memory(wave, steps())),
                ("dac_step_v", lambda: mean_size(steps())),
                ("dac_step_same_v", lambda: paired(True)),
                ("dac_step_other_v", lambda: paired(False))]

    return measure(BENCH, args.file, [*PINS, *OUTPUTS, *CODES], args.vdd, figures)


if __name__ == "__main__":
    sys.exit(main())
