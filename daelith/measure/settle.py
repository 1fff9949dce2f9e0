"""Settle bench: settling error, supply current and clock guard"""
from __future__ import annotations

import argparse
import math
import sys

from daelith.measure.gates import Span, gate_vectors, guards, spans
from daelith.measure.script import measure, say
from daelith.measure.waveform import NS, Waveform, ns

BENCH = "settle"
FILE = "settle.txt"
PINS = ("v(p1)", "v(p2)")
OUTPUTS = ("v(outp)", "v(outn)")
SUPPLIES = ("i(vavdd)", "i(vdvdd)", "i(vibias)")
PERIOD = 50e-9
READ_AFTER = 20e-9
# Read the final value 0.5 ns ahead of the falling pin's 50% point, because the 0.2 ns edge
# already starts 0.1 ns before it.
FINAL_LEAD = 0.5e-9
LEAST_STEP = 0.5


def phase_name(pin: str) -> str:
    return pin[2:-1].upper()


def stretched_phases(wave: Waveform, level: float) -> list[tuple[str, Span]]:
    """Pin phases held longer than a period, in time order."""
    found = []
    for pin in PINS:
        for span in spans(wave, pin, level):
            held = min(span.end, wave.end) - max(span.start, wave.start)
            if held <= PERIOD:
                continue
            if math.isinf(span.start):
                raise wave.fail(f"{phase_name(pin)} is high from the start of the run for "
                                f"{ns(held)}: a stretched phase must rise inside the run")
            if math.isinf(span.end):
                raise wave.fail(f"the run ends inside the stretched {phase_name(pin)} phase "
                                f"that rises at {ns(span.start)}")
            found.append((pin, span))
    return sorted(found, key=lambda item: item[1].start)


def differential(wave: Waveform, time: float, what: str) -> float:
    return wave.value_at(OUTPUTS[0], time, what) - wave.value_at(OUTPUTS[1], time, what)


def settle_error(wave: Waveform, level: float) -> float:
    """Largest error 20 ns into either stretched phase, in % of its step."""
    phases = stretched_phases(wave, level)
    if len(phases) != 2:
        listed = ", ".join(f"{phase_name(pin)} at {ns(span.start)}" for pin, span in phases)
        raise wave.fail(f"{len(phases)} stretched phases ({listed or 'none'}), where the bench "
                        f"needs exactly two held longer than {ns(PERIOD)}")
    errors = []
    for pin, span in phases:
        name = f"the stretched {phase_name(pin)} phase at {ns(span.start)}"
        reading, final_time = span.start + READ_AFTER, span.end - FINAL_LEAD
        if reading >= final_time:
            raise wave.fail(f"{name} falls at {ns(span.end)}, before its reading at "
                            f"{ns(reading)}")

        # read the output at the rising edge, 20 ns on and just before the falling edge
        start = differential(wave, span.start, name)
        final = differential(wave, final_time, name)
        step = final - start
        if abs(step) < LEAST_STEP:
            raise wave.fail(f"{name} steps the differential output by {step:+.4f} V, "
                            f"less than the {LEAST_STEP} V the bench needs")
        error = abs(differential(wave, reading, name) - final) / abs(step) * 100
        say(BENCH, f"{name}: step {step:+.4f} V, error {error:.4f}% at {ns(reading)}")
        errors.append(error)
    return max(errors)


def ordinary_periods(wave: Waveform, level: float) -> list[Span]:
    """Periods from one P1 rise at the pin to the next, with no stretched phase in them."""
    stretched = [span for _, span in stretched_phases(wave, level)]
    rises = [span.start for span in spans(wave, PINS[0], level) if not math.isinf(span.start)]
    return [Span(start, end) for start, end in zip(rises, rises[1:])
            if not any(span.start < end and span.end > start for span in stretched)]


def supply_current(wave: Waveform, level: float, supplies: list[str]) -> float:
    """Average current into the cell over the ordinary periods, in mA."""
    periods = ordinary_periods(wave, level)
    if not periods:
        raise wave.fail("no whole ordinary period (P1 rise to P1 rise at the pin) to average")
    length = sum(period.end - period.start for period in periods)

    # negate each source's branch current, which ngspice counts into its + terminal
    charge = sum(-wave.integral(vector, period.start, period.end)
                 for vector in supplies for period in periods)
    say(BENCH, f"{len(periods)} ordinary periods, {ns(length)} in all, from "
               f"{', '.join(supplies)}")
    return charge / length * 1e3


def clock_guard(wave: Waveform, level: float) -> float:
    """Least guard between a reset and a phase gate pair, in ns."""
    found = guards(wave, level)
    least = min(found, key=lambda guard: guard.value)
    pulses = len({guard.reset for guard in found})
    say(BENCH, f"{len(found)} guards at {pulses} resets; least: {least.describe()}")
    if least.value < 0:
        say(BENCH, f"{least.net.upper()} overlaps the reset at {ns(least.reset.start)}")
    return least.value / NS


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=f"python3 -m daelith.measure.{BENCH}")
    parser.add_argument("--file", default=FILE, help="waveform file in the run folder")
    parser.add_argument("--supply", action="append", metavar="VECTOR",
                        help="branch current of a source whose + terminal is a cell pin "
                             f"(repeat it; default {' '.join(SUPPLIES)})")
    parser.add_argument("--vdd", type=float, help="DVDD in volts (default $SIGNOFF_VDD, else 1.8)")
    args = parser.parse_args(argv)
    supplies = args.supply or list(SUPPLIES)
    wanted = [*PINS, *OUTPUTS, *supplies, *gate_vectors()]

    def figures(wave: Waveform, volts: float):
        level = volts / 2
        return [("settle_err_pct", lambda: settle_error(wave, level)),
                ("supply_ma", lambda: supply_current(wave, level, supplies)),
                ("guard_ns", lambda: clock_guard(wave, level))]

    return measure(BENCH, args.file, wanted, args.vdd, figures)


if __name__ == "__main__":
    sys.exit(main())
