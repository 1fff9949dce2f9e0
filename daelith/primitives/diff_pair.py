"""DiffPair: a matched transistor pair in one row, dummies at both ends, in a guard ring.

Sides A and B each have `units_a_side` generator units of `nf` fingers of `w_um` by `l_um`. The
row is the pattern (ABBA for a common centroid, ABAB interdigitated) with `dummies_a_side`
gated-off units at each end. Under the row the drain straps DA and DB lie side by side between two
source straps (S, DA, DB, S, then the body B); above it the gate straps GA and GB lie between two
body straps (B, GA, GB, B). Every strap spans the whole row, and each drain's drops and each gate's
risers run as far as the farther of the two, so that the two sides see the same wiring.
Ports: DA DB GA GB S B (B is the body: the guard ring, and every dummy's terminals).
"""
from __future__ import annotations

from dataclasses import dataclass

from daelith import tech
from daelith.magic import Tcl
from daelith.netlist import mos_line, subckt
from daelith.primitives.base import Primitive, check_kit, count, length_nm
from daelith.primitives.mos import MosShape, MosUnit, ParameterError
from daelith.primitives.rows import Drawn, Place, Row, Twins, draw_rows

PATTERNS = ("ABBA", "ABAB")
TWINS = (Twins("DA", "DB", "S"), Twins("GA", "GB", "B"))


def sequence(pattern: str, units_a_side: int) -> list[str]:
    """The order of the A and B units in the row, dummies not included."""
    if pattern == "ABBA":
        return list("ABBA" * (units_a_side // 2))
    return list("AB" * units_a_side)


@dataclass(frozen=True)
class DiffPair(Primitive):
    """A differential pair with dummies; see the module's text for its drawing."""

    cell: str
    device: str = "nfet_01v8"
    w_um: float = 1.0
    l_um: float = 0.5
    nf: int = 2
    units_a_side: int = 2
    dummies_a_side: int = 1
    pattern: str = "ABBA"
    kit: str = tech.KIT

    def __post_init__(self) -> None:
        check_kit(self.kit)
        self.unit  # checks device, w, l, nf
        count("units_a_side", self.units_a_side, 1)
        count("dummies_a_side", self.dummies_a_side, 1)
        if self.pattern not in PATTERNS:
            raise ParameterError(f"pattern = {self.pattern!r} is unknown (known: ABBA, ABAB)")
        if self.pattern == "ABBA" and self.units_a_side % 2:
            raise ParameterError(f"units_a_side = {self.units_a_side} is odd: the ABBA pattern "
                                 f"needs an even count a side")

    @property
    def unit(self) -> MosUnit:
        return MosUnit(self.device, length_nm("w_um", self.w_um), length_nm("l_um", self.l_um),
                       self.nf)

    @property
    def ports(self) -> list[str]:
        return ["DA", "DB", "GA", "GB", "S", "B"]

    def places(self) -> list[Place]:
        """The row, left to right: dummies, the pattern, dummies."""
        dummy = Place("dummy", "B", "B", "B")
        side = {"A": Place("A", "S", "DA", "GA"), "B": Place("B", "S", "DB", "GB")}
        core = [side[k] for k in sequence(self.pattern, self.units_a_side)]
        return [dummy] * self.dummies_a_side + core + [dummy] * self.dummies_a_side

    def units(self) -> list[MosUnit]:
        return [self.unit]

    def layout(self, tcl: Tcl, shapes: dict[MosUnit, MosShape]) -> Drawn:
        ring = "ptap" if tech.DEVICES[self.device]["well"] == "p" else "ntap"
        return draw_rows(tcl, [Row(self.unit, self.places())], shapes, "B", ring, self.ports,
                         twins=TWINS)

    def spice(self) -> str:
        model = str(tech.DEVICES[self.device]["kit_name"])
        lines = []
        counters = {"A": 0, "B": 0, "dummy": 0}
        for p in self.places():
            counters[p.role] += 1
            name = {"A": "XA", "B": "XB", "dummy": "XDUM"}[p.role] + str(counters[p.role])
            lines.append(mos_line(name, p.drain, p.gate, p.source, "B", model, self.w_um,
                                  self.l_um, self.nf))
        about = (f"differential pair, {self.device}, {self.units_a_side} units a side of "
                 f"{self.nf} x {self.w_um:g}/{self.l_um:g} um, {self.pattern}, "
                 f"{self.dummies_a_side} dummies at each end")
        return subckt(self.cell, self.ports, lines, about, "daelith.primitives.diff_pair")

