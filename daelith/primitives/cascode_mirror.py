"""CascodeMirror: a 1:N current mirror with a cascode row above it, dummies at both ends.

The mirror row holds `ref_units` reference units and `ratio * ref_units` output units, placed as
a palindrome with the reference in the middle, so that both have their centroid at the row's
centre. The cascode row above repeats the pattern, each cascode over its mirror unit. The mirror
gates tie to IN, the reference cascode's drain (a low-voltage cascode mirror: IN = VGS, the
cascodes biased from VC). Ports: IN OUT VC S B.
"""
from __future__ import annotations

from dataclasses import dataclass

from daelith import tech
from daelith.magic import Tcl
from daelith.netlist import mos_line, subckt
from daelith.primitives.base import Primitive, check_kit, count, length_nm
from daelith.primitives.mos import MosShape, MosUnit, ParameterError
from daelith.primitives.rows import Drawn, Place, Row, draw_rows


def sequence(ref_units: int, out_units: int) -> list[str]:
    """A palindrome of 'ref' and 'out' with the reference units in the middle."""
    if ref_units % 2 and out_units % 2:
        raise ParameterError(f"ref_units = {ref_units} and out units = {out_units} are both odd: "
                             f"no order gives both the row's centre as centroid")
    half = ["out"] * (out_units // 2) + ["ref"] * (ref_units // 2)
    middle = ["ref"] if ref_units % 2 else (["out"] if out_units % 2 else [])
    return half + middle + half[::-1]


@dataclass(frozen=True)
class CascodeMirror(Primitive):
    """A cascoded 1:N mirror; see the module's text for its drawing."""

    cell: str
    device: str = "nfet_01v8"
    w_um: float = 2.0
    l_um: float = 1.0
    nf: int = 2
    ratio: int = 1
    ref_units: int = 0          # 0: the least count that gives a common centroid
    cascode_w_um: float = 2.0
    cascode_l_um: float = 0.5
    dummies_a_side: int = 1
    kit: str = tech.KIT

    def __post_init__(self) -> None:
        check_kit(self.kit)
        self.mirror_unit, self.cascode_unit  # check devices, widths, lengths, fingers
        count("ratio", self.ratio, 1)
        count("dummies_a_side", self.dummies_a_side, 1)
        if self.ref_units != 0:
            count("ref_units", self.ref_units, 1)
        sequence(self.refs, self.refs * self.ratio)

    @property
    def refs(self) -> int:
        """Reference units: as given, or 1 with an even ratio and 2 with an odd one."""
        if self.ref_units:
            return self.ref_units
        return 1 if self.ratio % 2 == 0 else 2

    @property
    def mirror_unit(self) -> MosUnit:
        return MosUnit(self.device, length_nm("w_um", self.w_um), length_nm("l_um", self.l_um),
                       self.nf)

    @property
    def cascode_unit(self) -> MosUnit:
        return MosUnit(self.device, length_nm("cascode_w_um", self.cascode_w_um),
                       length_nm("cascode_l_um", self.cascode_l_um), self.nf)

    @property
    def ports(self) -> list[str]:
        return ["IN", "OUT", "VC", "S", "B"]

    def _rows(self) -> tuple[list[Place], list[Place]]:
        dummy = Place("dummy", "B", "B", "B")
        mirror = {"ref": Place("ref", "S", "XREF", "IN"), "out": Place("out", "S", "XOUT", "IN")}
        cascode = {"ref": Place("ref", "XREF", "IN", "VC"), "out": Place("out", "XOUT", "OUT", "VC")}
        order = sequence(self.refs, self.refs * self.ratio)
        ends = [dummy] * self.dummies_a_side
        return (ends + [mirror[k] for k in order] + ends,
                ends + [cascode[k] for k in order] + ends)

    def units(self) -> list[MosUnit]:
        return [self.mirror_unit, self.cascode_unit]

    def layout(self, tcl: Tcl, shapes: dict[MosUnit, MosShape]) -> Drawn:
        ring = "ptap" if tech.DEVICES[self.device]["well"] == "p" else "ntap"
        mirror, cascode = self._rows()
        rows = [Row(self.mirror_unit, mirror), Row(self.cascode_unit, cascode)]
        return draw_rows(tcl, rows, shapes, "B", ring, self.ports)

    def spice(self) -> str:
        model = str(tech.DEVICES[self.device]["kit_name"])
        lines = []
        for row, prefix, w, l in ((0, "XM", self.w_um, self.l_um),
                                  (1, "XC", self.cascode_w_um, self.cascode_l_um)):
            seen: dict[str, int] = {}
            for p in self._rows()[row]:
                seen[p.role] = seen.get(p.role, 0) + 1
                name = f"{prefix}{p.role.upper()}{seen[p.role]}"
                lines.append(mos_line(name, p.drain, p.gate, p.source, "B", model, w, l, self.nf))
        about = (f"cascoded current mirror 1:{self.ratio}, {self.device}, mirror "
                 f"{self.nf} x {self.w_um:g}/{self.l_um:g} um, cascode {self.nf} x "
                 f"{self.cascode_w_um:g}/{self.cascode_l_um:g} um a unit, {self.refs} reference "
                 f"units, {self.dummies_a_side} dummies at each end of each row")
        return subckt(self.cell, self.ports, lines, about, "daelith.primitives.cascode_mirror")
