"""xhigh_po resistor segments drawn by the kit's generator, and what the arrays need of their shape.

The kit's generator (sky130::sky130_fd_pr__res_xhigh_po_WpWW through magic::gencell, no guard ring
of its own) draws each segment: a vertical body with a contact head at each end. Its shape is not
computed here: daelith.primitives.mos.probe asks Magic to draw each segment once, and
`shape_from_mag` reads the body and the heads from the cell Magic wrote.
"""
from __future__ import annotations

from dataclasses import dataclass

from daelith import tech
from daelith.magic import MagicError, Rect
from daelith.primitives.mos import ParameterError


def width_tag(w_nm: int) -> str:
    """The kit's spelling of a width in a device name: 350 nm -> '0p35'."""
    whole, frac = divmod(w_nm, 1000)
    return f"{whole}p{frac // 10:02d}"


def check_width(name: str, w_nm: int) -> None:
    """Refuse a width that xhigh_po does not have, or one the project does not use."""
    um = ", ".join(f"{w / 1000:g}" for w in tech.XHIGH_PO_WIDTHS_NM)
    if w_nm not in tech.XHIGH_PO_KIT_WIDTHS_NM:
        raise ParameterError(f"{name} = {w_nm / 1000:g} is not a width that xhigh_po has "
                             f"(the project uses {um} um)")
    if w_nm not in tech.XHIGH_PO_WIDTHS_NM:
        raise ParameterError(f"{name} = {w_nm / 1000:g} is a kit width that the project does "
                             f"not use (it uses {um} um)")


@dataclass(frozen=True)
class ResUnit:
    """One call of the kit's xhigh_po generator: one segment of width w and length l."""

    w_nm: int
    l_nm: int

    def __post_init__(self) -> None:
        check_width("width_um", self.w_nm)
        if not isinstance(self.l_nm, int) or self.l_nm < tech.XHIGH_PO_L_MIN_NM:
            raise ParameterError(f"unit_l_um = {self.l_nm / 1000:g} is under the kit's least "
                                 f"length {tech.XHIGH_PO_L_MIN_NM / 1000:g} um")
        if self.l_nm % (2 * tech.GRID_NM):
            # the generator centres the body on its origin: half of it must lie on the grid
            raise ParameterError(f"unit_l_um = {self.l_nm / 1000:g} is not a multiple of "
                                 f"{2 * tech.GRID_NM / 1000:g} um")

    @property
    def kit_name(self) -> str:
        return f"sky130_fd_pr__res_xhigh_po_{width_tag(self.w_nm)}"

    @property
    def key(self) -> str:
        return f"res_xhigh_po_w{self.w_nm}_l{self.l_nm}"

    def gencell_params(self) -> dict[str, object]:
        """The generator's parameters: one segment, no guard ring of its own."""
        return {"w": f"{self.w_nm / 1000:g}", "l": f"{self.l_nm / 1000:g}", "m": 1, "nx": 1,
                "guard": 0}

    def read_shape(self, layers: dict[str, list[Rect]]) -> "ResShape":
        return shape_from_mag(layers, self)

    @staticmethod
    def shape_from_json(data: dict) -> "ResShape":
        return ResShape.from_json(data)


@dataclass(frozen=True)
class ResShape:
    """The generator's drawing of a segment, in nm relative to the segment cell's own origin.

    body: the resistor body (xpolyres); bottom, top: the contact heads at its ends.
    """

    bbox: Rect
    body: Rect
    bottom: Rect
    top: Rect

    def to_json(self) -> dict:
        return {k: [r.x0, r.y0, r.x1, r.y1] for k, r in
                (("bbox", self.bbox), ("body", self.body), ("bottom", self.bottom),
                 ("top", self.top))}

    @staticmethod
    def from_json(data: dict) -> "ResShape":
        return ResShape(*(Rect(*data[k]) for k in ("bbox", "body", "bottom", "top")))


def _union(rects: list[Rect]) -> Rect:
    out = rects[0]
    for r in rects[1:]:
        out = out.union(r)
    return out


def shape_from_mag(layers: dict[str, list[Rect]], unit: ResUnit) -> ResShape:
    """Read the body and the two heads out of the generator's cell, and check them."""
    drawn = [r for name, rects in layers.items() if name != "checkpaint" for r in rects]
    if not drawn or "xpolyres" not in layers or "xpolycontact" not in layers:
        raise MagicError(f"the generator's cell for {unit.key} lacks xpolyres or xpolycontact")
    body = _union(layers["xpolyres"])
    below = [r for r in layers["xpolycontact"] if r.y1 <= body.y0]
    above = [r for r in layers["xpolycontact"] if r.y0 >= body.y1]
    if not below or not above or len(below) + len(above) != len(layers["xpolycontact"]):
        raise MagicError(f"the generator's cell for {unit.key} has no contact head at each end "
                         f"of its body")
    if body.width != unit.w_nm:
        raise MagicError(f"the generator drew {unit.key} {body.width} nm wide, "
                         f"not {unit.w_nm} nm")
    return ResShape(_union(drawn), body, _union(below), _union(above))
