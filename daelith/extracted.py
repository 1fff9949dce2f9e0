"""Wiring capacitance of each net in an extracted netlist, and how two twin nets compare."""
from __future__ import annotations

import re
from pathlib import Path

_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ExtractedError(ValueError):
    """The netlist lacks the cell, holds a capacitor it can't read, or lacks a net asked for."""


def farads(text: str) -> float:
    """A SPICE value in farads: 6.5e-13, 650f, 0.65p."""
    match = _NUMBER.match(text)
    unit = match.group(2).lower() if match else ""
    if match is None or unit[:1] not in _SCALE or (unit[1:] and unit[1:] != "f"):
        raise ExtractedError(f"cannot read the capacitance {text!r}")
    return float(match.group(1)) * _SCALE[unit[:1]]


def net_capacitance_f(path: Path, cell: str) -> dict[str, float]:
    """The sum of every capacitor on each net of `.subckt cell`, by net name in capitals (SPICE
    names are not case sensitive). A capacitor between two nets counts on both."""
    if not path.is_file():
        raise ExtractedError(f"{path} does not exist")
    total: dict[str, float] = {}
    inside = done = False
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if head == ".ends" and inside:
            done = True
            break
        if not inside or not head.startswith("c"):
            continue
        if len(words) < 4:
            raise ExtractedError(f"{path}:{number}: a capacitor without two nets and a value")
        value = farads(words[3])
        if value < 0:
            raise ExtractedError(f"{path}:{number}: a negative capacitance {words[3]}")
        for net in {words[1].upper(), words[2].upper()}:
            total[net] = total.get(net, 0.0) + value
    if not done:
        raise ExtractedError(f"{path} has no complete .subckt {cell}")
    return total


def mismatch_pct(caps: dict[str, float], first: str, second: str) -> float:
    """How far two nets' capacitances differ, as a share of the larger, in percent."""
    missing = [n for n in (first, second) if n.upper() not in caps]
    if missing:
        raise ExtractedError(f"no capacitance on {missing[0]} in the extracted netlist")
    a, b = caps[first.upper()], caps[second.upper()]
    if max(a, b) <= 0:
        raise ExtractedError(f"{first} and {second} carry no capacitance")
    return 100.0 * abs(a - b) / max(a, b)
