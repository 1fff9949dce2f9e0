"""Synthetic integrator waveforms for the measure tests"""
from __future__ import annotations

from bisect import bisect_right
from pathlib import Path

VDD = 1.8
VCM = 0.9
EDGE = 0.2
HOLD = 21.2
GAP = 0.4
RESET = 3.0
DELAY = 0.5
EARLY = 0.2
STRETCH = 200.0
PHASE_NETS = ("p1e", "p1d", "p2e", "p2d", "dh", "dl")

# supply currents in mA
AVDD_MA = 0.6
AVDD_STRETCHED_MA = 3.0
DVDD_MA = 0.2
IBIAS_MA = 0.02
# DVDD draws only while P1 is high at its pin
SUPPLY_MA = AVDD_MA + DVDD_MA * HOLD / 50 + IBIAS_MA


def pulses(spans: list[tuple[float | None, float | None]], end: float,
           high: bool = True) -> list[tuple[float, float]]:
    """PWL points of a logic net with 0.2 ns edges centred on each span's ends (ns, V)."""
    on, off = (VDD, 0.0) if high else (0.0, VDD)
    points = [(0.0, on if spans and spans[0][0] is None else off)]
    for start, stop in spans:
        if start is not None:
            points += [(start - EDGE / 2, off), (start + EDGE / 2, on)]
        if stop is not None and stop + EDGE / 2 < end:
            points += [(stop - EDGE / 2, on), (stop + EDGE / 2, off)]
    return points


def value(points: list[tuple[float, float]], time: float) -> float:
    times = [point[0] for point in points]
    index = bisect_right(times, time) - 1
    if index < 0:
        return points[0][1]
    if index >= len(points) - 1:
        return points[-1][1]
    (earlier, low), (later, high) = points[index], points[index + 1]
    if later == earlier:
        return high
    return low + (high - low) * (time - earlier) / (later - earlier)


class Bench:
    """A clock of phases at the pins (P1 first, from 0 ns), its gates and the probed nets.

    holds: each phase's length at its pin. codes: 1 selects DH in that phase, 0 DL.
    shifts: {(net, index, "on" or "off"): ns} moves one gate edge; index counts phases for the
    phase nets and resets for rs, and a net ending in b is the complement.
    """

    def __init__(self, holds: list[float], codes: list[int] | None = None,
                 shifts: dict | None = None, tail: float = 10.0):
        self.phases, self.resets = [], []
        time = 0.0
        for index, hold in enumerate(holds):
            self.phases.append(("p1" if index % 2 == 0 else "p2", time, time + hold))
            reset = time + hold + GAP
            self.resets.append((reset, reset + RESET))
            time = reset + RESET + GAP
        self.resets.pop()
        self.end = self.phases[-1][1] + tail
        self.codes = codes or [(1, 1, 0, 0)[index % 4] for index in range(len(holds))]
        self.shifts = shifts or {}
        self.extra: dict[str, list[tuple[float, float]]] = {}

    def stretched(self) -> list[tuple[str, float, float]]:
        return [phase for phase in self.phases if phase[2] - phase[1] > 50]

    def shifted(self, net: str, index: int, on: float | None, off: float) -> tuple:
        on = None if on is None else on + self.shifts.get((net, index, "on"), 0.0)
        return on, off + self.shifts.get((net, index, "off"), 0.0)

    def gate_spans(self, net: str) -> list[tuple]:
        """50% on and off times of a gate net; None for an edge before the run."""
        true = net.removesuffix("b")
        spans = []
        if true == "rs":
            for index, (start, stop) in enumerate(self.resets):
                spans.append(self.shifted(net, index, start + DELAY, stop + DELAY))
            return spans
        for index, (pin, start, stop) in enumerate(self.phases):
            if true in ("dh", "dl"):
                if self.codes[index] != (1 if true == "dh" else 0):
                    continue
            elif not true.startswith(pin):
                continue
            off = stop + DELAY - (EARLY if true.endswith("e") else 0.0)
            spans.append(self.shifted(net, index, start + DELAY if start > 0 else None, off))
        return spans

    def gates(self) -> dict[str, list[tuple[float, float]]]:
        traces = {}
        for net in (*PHASE_NETS, "rs"):
            traces[f"v(xdut.{net})"] = pulses(self.gate_spans(net), self.end)
            traces[f"v(xdut.{net}b)"] = pulses(self.gate_spans(net + "b"), self.end, high=False)
        for pin in ("p1", "p2"):
            spans = [(start if start > 0 else None, stop)
                     for name, start, stop in self.phases if name == pin]
            traces[f"v({pin})"] = pulses(spans, self.end)
        return traces

    def with_outputs(self, errors_pct: tuple[float, ...], steps: tuple[float, ...]) -> "Bench":
        """Differential output that steps in each stretched phase and is off by the given
        share of its step 20 ns after the rising pin edge; flat around every reading."""
        level, points = -0.4, [(0.0, -0.4)]
        for (_, start, stop), error, step in zip(self.stretched(), errors_pct, steps):
            final = level + step
            late = final - step * error / 100
            points += [(start, level), (start + 19.5, late), (start + 20.5, late),
                       (start + 60.0, final), (stop, final)]
            level = final
        points.append((self.end, level))
        self.extra["v(outp)"] = [(time, VCM + volts / 2) for time, volts in points]
        self.extra["v(outn)"] = [(time, VCM - volts / 2) for time, volts in points]
        return self

    def with_supplies(self) -> "Bench":
        """Branch currents of the sources, negative while they feed the cell."""
        avdd = [(0.0, -AVDD_MA * 1e-3)]
        for _, start, stop in self.stretched():
            avdd += [(start + 1.0, -AVDD_MA * 1e-3), (start + 1.2, -AVDD_STRETCHED_MA * 1e-3),
                     (stop - 0.2, -AVDD_STRETCHED_MA * 1e-3), (stop, -AVDD_MA * 1e-3)]
        self.extra["i(vavdd)"] = avdd
        p1 = self.gates()["v(p1)"]
        self.extra["i(vdvdd)"] = [(time, -DVDD_MA * 1e-3 * volts / VDD) for time, volts in p1]
        self.extra["i(vibias)"] = [(0.0, -IBIAS_MA * 1e-3)]
        return self

    def with_plates(self, dacp_pct: list[float], dacn_pct: list[float]) -> "Bench":
        """Cdac plates: a reference during a phase, then VCM plus half the residue each."""
        for name, shares in (("dacp", dacp_pct), ("dacn", dacn_pct)):
            left, right = [(0.0, 1.3)], [(0.0, VCM)]
            for index, ((start, _), share) in enumerate(zip(self.resets, shares)):
                half = 0.8 * share / 100 / 2
                level = 1.3 if self.codes[index + 1] else 0.5
                begin, end = start + DELAY + 0.2, self.phases[index + 1][1] + DELAY
                left += [(begin - 0.3, left[-1][1]), (begin, VCM + half),
                         (end - 0.1, VCM + half), (end + 0.1, level)]
                right += [(begin - 0.3, VCM), (begin, VCM - half), (end - 0.1, VCM - half),
                          (end + 0.1, VCM)]
            self.extra[f"v(xdut.{name}_l)"] = left
            self.extra[f"v(xdut.{name}_r)"] = right
        return self

    def write(self, path: Path, drop: tuple[str, ...] = ()) -> Path:
        """Write the nets as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
        traces = {**self.gates(), **self.extra}
        for name in drop:
            traces.pop(name)
        times = {float(step) for step in range(int(self.end) + 1)}
        times |= {round(time, 6) for points in traces.values() for time, _ in points
                  if 0 <= time <= self.end}
        lines = [" " + "".join(f"{name:<15}" for name in ("time", *traces))]
        for time in sorted(times):
            row = [time * 1e-9, *(value(points, time) for points in traces.values())]
            lines.append(" " + "".join(f"{number:.7e}".rjust(14) + " " for number in row))
        path.write_text("\n".join(lines) + "\n")
        return path
