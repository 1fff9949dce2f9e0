"""GuardRingCell: a guard ring's test cell, one transistor inside a ring of the matching kind."""
from __future__ import annotations

from dataclasses import dataclass

from daelith import tech
from daelith.magic import Tcl
from daelith.netlist import mos_line, subckt
from daelith.primitives.base import check_kit, length_nm
from daelith.primitives.guard_ring import KINDS
from daelith.primitives.mos import MosShape, MosUnit, ParameterError
from daelith.primitives.rows import Drawn, Place, Row, draw_rows

RING_FOR_WELL = {"p": "ptap", "n": "ntap"}


@dataclass(frozen=True)
class GuardRingCell:
    """A test cell: a guard ring (`ring`: ptap or ntap) of inner size `w_um` by `h_um` around
    one transistor of the matching kind; ports D G S B, B being the ring."""

    cell: str
    ring: str = "ptap"
    w_um: float = 4.0
    h_um: float = 3.0
    width_um: float = 0.5
    device: str = "nfet_01v8"
    device_w_um: float = 1.0
    device_l_um: float = 0.5
    kit: str = tech.KIT

    def __post_init__(self) -> None:
        check_kit(self.kit)
        if self.ring not in KINDS:
            raise ParameterError(f"ring = {self.ring!r} is unknown (known: ntap, ptap)")
        w = length_nm("w_um", self.w_um)
        h = length_nm("h_um", self.h_um)
        if w <= 0 or h <= 0:
            raise ParameterError(f"box = {self.w_um:g} x {self.h_um:g} um is empty: a guard ring "
                                 f"needs a box with area")
        length_nm("width_um", self.width_um)
        well = tech.DEVICES[self.unit.device]["well"]
        if RING_FOR_WELL[well] != self.ring:
            raise ParameterError(f"ring = {self.ring!r} can't guard device = {self.device!r}: "
                                 f"it takes a {RING_FOR_WELL[well]} ring")

    @property
    def unit(self) -> MosUnit:
        return MosUnit(self.device, length_nm("device_w_um", self.device_w_um),
                       length_nm("device_l_um", self.device_l_um), 1)

    @property
    def ports(self) -> list[str]:
        return ["D", "G", "S", "B"]

    def units(self) -> list[MosUnit]:
        return [self.unit]

    def layout(self, tcl: Tcl, shapes: dict[MosUnit, MosShape]) -> Drawn:
        row = Row(self.unit, [Place("M", "S", "D", "G")])
        return draw_rows(tcl, [row], shapes, "B", self.ring, self.ports,
                         length_nm("width_um", self.width_um),
                         (length_nm("w_um", self.w_um), length_nm("h_um", self.h_um)))

    def spice(self) -> str:
        model = str(tech.DEVICES[self.device]["kit_name"])
        line = mos_line("XM", "D", "G", "S", "B", model, self.device_w_um, self.device_l_um, 1)
        about = (f"{self.ring} guard ring, inside {self.w_um:g} x {self.h_um:g} um, "
                 f"{self.width_um:g} um wide, around one {self.device} "
                 f"{self.device_w_um:g}/{self.device_l_um:g} um")
        return subckt(self.cell, self.ports, [line], about, "daelith.primitives.guard_ring")
