"""Waveform files from ngspice's wrdata"""
from __future__ import annotations

import math
from array import array
from bisect import bisect_right
from pathlib import Path

NS = 1e-9


class MeasureError(Exception):
    """A waveform that can't be read, or a run that can't give the figure asked of it."""


def ns(seconds: float) -> str:
    return f"{seconds / NS:.3f} ns"


class Waveform:
    """The time column and the wanted vectors of one wrdata file (single scale, with names)."""

    def __init__(self, path: Path, times: array, columns: dict[str, array]):
        self.path = path
        self.times = times
        self.columns = columns

    @property
    def start(self) -> float:
        return self.times[0]

    @property
    def end(self) -> float:
        return self.times[-1]

    def fail(self, message: str) -> MeasureError:
        return MeasureError(f"{self.path}: {message}")

    def vector(self, name: str) -> array:
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise self.fail(f"vector {name} was not read") from None

    def check_span(self, time: float, what: str) -> None:
        if not self.start <= time <= self.end:
            raise self.fail(f"the run is too short: {what} needs the waveform at {ns(time)}, "
                            f"and the file covers {ns(self.start)} to {ns(self.end)}")

    def value_at(self, name: str, time: float, what: str = "a reading") -> float:
        self.check_span(time, what)
        values, times = self.vector(name), self.times
        index = bisect_right(times, time) - 1
        if index >= len(times) - 1 or times[index] == time:
            return values[index]
        share = (time - times[index]) / (times[index + 1] - times[index])
        return values[index] + share * (values[index + 1] - values[index])

    def crossings(self, name: str, level: float) -> list[tuple[float, bool]]:
        """Times at which the vector passes level, each with True for a rise."""
        values, times = self.vector(name), self.times
        found = []
        high = values[0] >= level
        for index in range(1, len(values)):
            now = values[index] >= level
            if now == high:
                continue
            before, after = values[index - 1], values[index]
            earlier, later = times[index - 1], times[index]
            found.append((earlier + (level - before) * (later - earlier) / (after - before), now))
            high = now
        return found

    def integral(self, name: str, start: float, end: float) -> float:
        """Trapezoidal integral of the vector from start to end, in its unit times seconds."""
        self.check_span(start, "an average")
        self.check_span(end, "an average")
        times = self.times
        first, last = bisect_right(times, start), bisect_right(times, end)
        points = [(start, self.value_at(name, start))]
        values = self.vector(name)
        points += [(times[index], values[index]) for index in range(first, last)
                   if start < times[index] < end]
        points.append((end, self.value_at(name, end)))
        return sum((later - earlier) * (low + high) / 2
                   for (earlier, low), (later, high) in zip(points, points[1:]))


def read(path: Path, wanted: list[str]) -> Waveform:
    """Read a wrdata file and keep the wanted vectors; names compare without case."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (the deck's wrdata writes it in the run "
                           "folder)")
    with open(path, encoding="ascii", errors="replace") as stream:
        lines = enumerate(stream, start=1)

        # read the header of names
        header = next(((number, line.split()) for number, line in lines if line.strip()), None)
        if header is None:
            raise MeasureError(f"{path}: the file is empty")
        header_line, names = header
        names = [name.lower() for name in names]
        if names[0] != "time":
            raise MeasureError(f"{path}: line {header_line} is not a header of vector names "
                               "starting with time (set wr_vecnames before wrdata)")
        if names.count("time") > 1:
            raise MeasureError(f"{path}: more than one time column (set wr_singlescale before "
                               "wrdata)")
        missing = [name for name in wanted if name.lower() not in names]
        if missing:
            raise MeasureError(f"{path}: no vector {', '.join(missing)} among "
                               f"{', '.join(names[1:])}")

        # read the rows of numbers
        keep = sorted({names.index(name.lower()) for name in wanted})
        times, columns = array("d"), {index: array("d") for index in keep}
        for number, line in lines:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(names):
                raise MeasureError(f"{path}: line {number} has {len(fields)} fields, "
                                   f"the header names {len(names)}")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}: line {number} holds something that is not a "
                                   f"number: {line.strip()[:80]}") from None
            bad = [names[index] for index, value in enumerate(row) if not math.isfinite(value)]
            if bad:
                raise MeasureError(f"{path}: line {number} has {', '.join(bad)} not finite "
                                   f"(nan or inf): the simulation broke down")
            if times and row[0] < times[-1]:
                raise MeasureError(f"{path}: line {number} goes back in time, to {ns(row[0])}")
            times.append(row[0])
            for index in keep:
                columns[index].append(row[index])

    if len(times) < 2:
        raise MeasureError(f"{path}: {len(times)} rows of numbers; a waveform needs two or more")
    return Waveform(path, times, {names[index]: column for index, column in columns.items()})
