"""Switch gates and their phases"""
from __future__ import annotations

import math
from dataclasses import dataclass

from daelith.measure.waveform import NS, Waveform, ns

PAIRS = ("p1e", "p1d", "p2e", "p2d", "dh", "dl")
RESET = "rs"


def gate(net: str) -> str:
    return f"v(xdut.{net})"


def gate_vectors() -> list[str]:
    nets = [*PAIRS, RESET]
    return [gate(net) for net in nets] + [gate(net + "b") for net in nets]


@dataclass(frozen=True)
class Span:
    """A time span; an end that lies outside the run is infinite."""

    start: float
    end: float


def spans(wave: Waveform, vector: str, level: float, high: bool = True) -> list[Span]:
    """Spans in which the vector is at or above level (high) or below it."""
    found = wave.crossings(vector, level)
    if not found:
        raise wave.fail(f"{vector} never crosses {level:.3g} V")
    result, start = [], None
    if found[0][1] != high:
        start = -math.inf
    for time, rising in found:
        if rising == high:
            start = time
        else:
            result.append(Span(start, time))
            start = None
    if start is not None:
        result.append(Span(start, math.inf))
    return result


def union(*groups: list[Span]) -> list[Span]:
    merged: list[Span] = []
    for span in sorted((span for group in groups for span in group), key=lambda span: span.start):
        if merged and span.start <= merged[-1].end:
            merged[-1] = Span(merged[-1].start, max(merged[-1].end, span.end))
        else:
            merged.append(span)
    return merged


def pair_spans(wave: Waveform, net: str, level: float) -> list[Span]:
    """A pair conducts from the earlier of X rising and XB falling to the later of X falling
    and XB rising."""
    return union(spans(wave, gate(net), level), spans(wave, gate(net + "b"), level, high=False))


def reset_pulses(wave: Waveform, level: float) -> list[Span]:
    pulses = pair_spans(wave, RESET, level)
    for pulse in pulses:
        if math.isinf(pulse.start):
            raise wave.fail(f"the run starts inside a reset (RS or RSB asserted at "
                            f"{ns(wave.start)})")
        if math.isinf(pulse.end):
            raise wave.fail(f"the run ends inside the reset that begins at {ns(pulse.start)}")
    return pulses


@dataclass(frozen=True)
class Guard:
    net: str
    side: str
    reset: Span
    value: float

    def describe(self) -> str:
        edge = "off edge before" if self.side == "before" else "on edge after"
        return (f"{self.net.upper()} {edge} the reset at {ns(self.reset.start)} to "
                f"{ns(self.reset.end)}: {self.value / NS:.3f} ns")


def guards(wave: Waveform, level: float) -> list[Guard]:
    """The guard of every pair next to every reset pulse, on both sides."""
    pulses = reset_pulses(wave, level)
    phases = {net: pair_spans(wave, net, level) for net in PAIRS}
    result = []
    for index, pulse in enumerate(pulses):
        after_previous = pulses[index - 1].end if index else -math.inf
        before_next = pulses[index + 1].start if index + 1 < len(pulses) else math.inf
        sides = {"before": [], "after": []}
        for net, conducting in phases.items():
            # take the last span of the pair that is on between the previous reset and this one
            earlier = [span for span in conducting
                       if span.start < pulse.start and span.end > after_previous]
            if earlier:
                end = min(earlier[-1].end, wave.end)
                sides["before"].append(Guard(net, "before", pulse, pulse.start - end))

            # take the first span of the pair that is on between this reset and the next one
            later = [span for span in conducting
                     if span.end > pulse.end and span.start < before_next]
            if later:
                start = max(later[0].start, wave.start)
                sides["after"].append(Guard(net, "after", pulse, start - pulse.end))

        for side, found in sides.items():
            if not found:
                raise wave.fail(f"no phase gate has an edge {side} the reset at "
                                f"{ns(pulse.start)} to {ns(pulse.end)}")
            result += found
    return result
