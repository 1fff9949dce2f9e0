"""Plate parasitics of a MiM array, from its extracted netlist."""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

_NUMBER = re.compile(r"^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$")


class PlateError(ValueError):
    """The extracted netlist is missing, garbled, or lacks what is asked of it."""


@dataclass(frozen=True)
class Plates:
    """One group's plates: capacitance to the ground nets and to every net but its own other
    plate, each in fF."""

    group: str
    top_ground_ff: float
    bottom_ground_ff: float
    top_total_ff: float
    bottom_total_ff: float

    @property
    def smaller(self) -> str:
        """The plate with the smaller total parasitic: "top" or "bottom"."""
        return "top" if self.top_total_ff < self.bottom_total_ff else "bottom"


def read_wiring(path: Path, cell: str) -> dict[frozenset[str], float]:
    """The wiring capacitors (Cw lines) of `.subckt cell`, in fF by pair of nets."""
    if not path.is_file():
        raise PlateError(f"{path} does not exist: run `signoff extract` first")
    wiring: dict[frozenset[str], float] = {}
    inside = done = False
    for raw in path.read_text().splitlines():
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0] == ".ends" and inside:
            done = True
            break
        elif inside and words[0].startswith("Cw"):
            if len(words) != 4 or not _NUMBER.match(words[3]):
                raise PlateError(f"{path}: cannot read the line {raw.strip()!r}")
            pair = frozenset(words[1:3])
            wiring[pair] = wiring.get(pair, 0.0) + float(words[3]) * 1e15
    if not done:
        raise PlateError(f"{path} has no complete .subckt {cell}")
    return wiring


def groups_of(wiring: dict[frozenset[str], float]) -> list[str]:
    """Groups whose top (G_T) and bottom (G_B) nets both appear in the wiring."""
    nets = {net for pair in wiring for net in pair}
    groups = sorted(net[:-2] for net in nets if net.endswith("_T") and f"{net[:-2]}_B" in nets)
    if not groups:
        raise PlateError("no group has both a _T and a _B net in the wiring")
    return groups


def plates(wiring: dict[frozenset[str], float], group: str, grounds: tuple[str, ...]) -> Plates:
    """The group's plate figures; the capacitance between its own two plates is left out."""
    top, bottom = f"{group}_T", f"{group}_B"
    own = frozenset((top, bottom))

    def total(net: str, only: tuple[str, ...] | None) -> float:
        return sum(c for pair, c in wiring.items() if net in pair and pair != own
                   and (only is None or pair & set(only)))
    return Plates(group, total(top, grounds), total(bottom, grounds), total(top, None),
                  total(bottom, None))


def largest_top_coupling(wiring: dict[frozenset[str], float]) -> tuple[float, tuple[str, str]]:
    """The largest capacitance between two different groups' top plates, and the pair."""
    found = [(c, tuple(sorted(pair))) for pair, c in wiring.items()
             if len(pair) == 2 and all(net.endswith("_T") for net in pair)]
    if not found:
        raise PlateError("no two top plates are coupled in the wiring")
    return max(found)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="build/extracted/CELL.spice")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--ground", nargs="+", default=["SUB", "DUM"],
                        help="nets held at AC ground (the ring, the dummies, the shield)")
    args = parser.parse_args(argv)
    try:
        wiring = read_wiring(args.netlist, args.cell)
        print(f"{args.cell}: plate parasitics in fF (ground = {' '.join(args.ground)})")
        print("| group | top to ground | bottom to ground | top, all | bottom, all | smaller |")
        print("|---|---|---|---|---|---|")
        for group in groups_of(wiring):
            p = plates(wiring, group, tuple(args.ground))
            print(f"| {group} | {p.top_ground_ff:.1f} | {p.bottom_ground_ff:.1f} | "
                  f"{p.top_total_ff:.1f} | {p.bottom_total_ff:.1f} | {p.smaller} |")
        c_ff, pair = largest_top_coupling(wiring)
        print(f"largest coupling between two top plates: {c_ff:.2f} fF ({pair[0]}, {pair[1]})")
    except PlateError as exc:
        print(f"plates.py: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
