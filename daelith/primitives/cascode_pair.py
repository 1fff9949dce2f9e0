"""CascodePair: two cascoded current sources matched in rows."""
from __future__ import annotations

from dataclasses import dataclass

from daelith import tech
from daelith.magic import Tcl
from daelith.netlist import mos_line, subckt
from daelith.primitives.base import Primitive, check_kit, count, length_nm
from daelith.primitives.mos import MosShape, MosUnit, ParameterError
from daelith.primitives.rows import Drawn, Place, Row, Twins, draw_rows


def pair_rows(a: Place, b: Place, units_a_side: int, rows: int,
              names: tuple[str, str] = ("units_a_side", "rows")) -> list[list[Place]]:
    """The cores of the rows, bottom to top: ABAB... in the first, BABA... in the next.
    `names` are the parameters' names for a refusal."""
    count(names[0], units_a_side, 1)
    count(names[1], rows, 2)
    if rows % 2:
        raise ParameterError(f"{names[1]} = {rows} is odd: rows go in pairs, ABAB... over "
                             f"BABA...")
    if units_a_side % rows:
        raise ParameterError(f"{names[0]} = {units_a_side} does not fill {names[1]} = {rows} "
                             f"equally")
    each = units_a_side // rows
    return [([a, b] if r % 2 == 0 else [b, a]) * each for r in range(rows)]


def framed(core: list[Place], dummy: Place, dummies_a_side: int,
           left: list[Place] = (), right: list[Place] = ()) -> list[Place]:
    """A row: dummies, `left`, the core, `right`, dummies."""
    ends = [dummy] * dummies_a_side
    return ends + list(left) + core + list(right) + ends


@dataclass(frozen=True)
class CascodePair(Primitive):
    """Two matched current sources, each with its cascode, in rows with dummies.

    Side A and side B each have `units_a_side` source units and `cascode_units_a_side` cascode
    units. The sources fill `rows` rows and the cascodes `cascode_rows` rows above them. Rows
    alternate ABAB... and BABA..., so both sides share the centroid of their rows, and every row
    is the mirror image of itself with A and B exchanged. Each row has `dummies_a_side`
    gated-off units at both ends, and a tap strip on B runs between every two rows. The nets
    between source and cascode (XA, XB) and the drains (DA, DB) are drawn as twins between body
    straps, so that both sides see the same wiring. Ports: DA DB XA XB G VC S B (G the source
    gates, VC the cascode gates, B the body: the guard ring, and every dummy's terminals).
    """

    cell: str
    device: str = "nfet_01v8"
    w_um: float = 2.0
    l_um: float = 1.0
    nf: int = 2
    units_a_side: int = 2
    rows: int = 2
    cascode_w_um: float = 2.0
    cascode_l_um: float = 0.5
    cascode_nf: int = 2
    cascode_units_a_side: int = 2
    cascode_rows: int = 2
    dummies_a_side: int = 1
    kit: str = tech.KIT

    def __post_init__(self) -> None:
        check_kit(self.kit)
        self.source_unit, self.cascode_unit  # check devices, widths, lengths, fingers
        count("dummies_a_side", self.dummies_a_side, 1)
        self._rows()

    @property
    def source_unit(self) -> MosUnit:
        return MosUnit(self.device, length_nm("w_um", self.w_um), length_nm("l_um", self.l_um),
                       self.nf)

    @property
    def cascode_unit(self) -> MosUnit:
        w_nm = length_nm("cascode_w_um", self.cascode_w_um)
        l_nm = length_nm("cascode_l_um", self.cascode_l_um)
        try:
            return MosUnit(self.device, w_nm, l_nm, self.cascode_nf)
        except ParameterError as exc:
            # the unit names its own parameters (w_um, l_um, nf)
            raise ParameterError(f"cascode_{exc}") from exc

    @property
    def ports(self) -> list[str]:
        return ["DA", "DB", "XA", "XB", "G", "VC", "S", "B"]

    def _rows(self) -> list[tuple[str, list[Place]]]:
        dummy = Place("dummy", "B", "B", "B")
        sources = pair_rows(Place("A", "S", "XA", "G"), Place("B", "S", "XB", "G"),
                            self.units_a_side, self.rows)
        cascodes = pair_rows(Place("A", "XA", "DA", "VC"), Place("B", "XB", "DB", "VC"),
                             self.cascode_units_a_side, self.cascode_rows,
                             ("cascode_units_a_side", "cascode_rows"))
        return ([("source", framed(core, dummy, self.dummies_a_side)) for core in sources]
                + [("cascode", framed(core, dummy, self.dummies_a_side)) for core in cascodes])

    def units(self) -> list[MosUnit]:
        return [self.source_unit, self.cascode_unit]

    def layout(self, tcl: Tcl, shapes: dict[MosUnit, MosShape]) -> Drawn:
        ring = "ptap" if tech.DEVICES[self.device]["well"] == "p" else "ntap"
        unit = {"source": self.source_unit, "cascode": self.cascode_unit}
        rows = [Row(unit[kind], places) for kind, places in self._rows()]
        twins = (Twins("XA", "XB", "B"), Twins("DA", "DB", "B"))
        return draw_rows(tcl, rows, shapes, "B", ring, self.ports, twins=twins, centred=True,
                         taps=True)

    def spice(self) -> str:
        model = str(tech.DEVICES[self.device]["kit_name"])
        size = {"source": (self.w_um, self.l_um, self.nf),
                "cascode": (self.cascode_w_um, self.cascode_l_um, self.cascode_nf)}
        lines = []
        seen: dict[str, int] = {}
        for kind, places in self._rows():
            w, l, nf = size[kind]
            for p in places:
                key = f"X{kind[0].upper()}{p.role.upper()}"
                seen[key] = seen.get(key, 0) + 1
                lines.append(mos_line(f"{key}{seen[key]}", p.drain, p.gate, p.source, "B", model,
                                      w, l, nf))
        about = (f"cascoded pair, {self.device}, {self.units_a_side} source units a side of "
                 f"{self.nf} x {self.w_um:g}/{self.l_um:g} um in {self.rows} rows, "
                 f"{self.cascode_units_a_side} cascode units a side of {self.cascode_nf} x "
                 f"{self.cascode_w_um:g}/{self.cascode_l_um:g} um in {self.cascode_rows} rows, "
                 f"{self.dummies_a_side} dummies at each end of each row")
        return subckt(self.cell, self.ports, lines, about, "daelith.primitives.cascode_pair")
