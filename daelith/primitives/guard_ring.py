"""GuardRing: a closed ring of taps, with contacts and metal 1, around a box.

A p-tap ring sits in the substrate; an n-tap ring sits in an n-well that also covers the box
inside it (the well of the p-channel devices it guards).
"""
from __future__ import annotations

from dataclasses import dataclass

from daelith import tech
from daelith.magic import Rect, Tcl
from daelith.primitives.mos import ParameterError

KINDS = {"ptap": ("psubdiff", "psubdiffcont"), "ntap": ("nsubdiff", "nsubdiffcont")}
WIDTH_MIN_NM = tech.LICON_NM + 2 * tech.TAP_ENC_LICON_NM  # licon.1 and licon.7 across the ring
METAL_WIDTH_MIN_NM = tech.VIA1_TILE_NM                    # a via1 tile lands on the ring's metal 1
STRIP_CONTACT_END_NM = 300   # a strip's contacts stop short of the ring's own (licon.2 inside)


@dataclass(frozen=True)
class GuardRing:
    """A closed tap ring of `width_nm` whose inner edge is `inside` (nm), tied to net `net`."""

    kind: str
    inside: Rect
    width_nm: int = 500
    net: str = "B"

    def __post_init__(self) -> None:
        if self.kind not in KINDS:
            raise ParameterError(f"kind = {self.kind!r} is unknown (known: ntap, ptap)")
        if self.inside.width <= 0 or self.inside.height <= 0:
            raise ParameterError(f"box = {self.inside} is empty: a guard ring needs a box with area")
        if self.width_nm < WIDTH_MIN_NM or not tech.on_grid(self.width_nm):
            raise ParameterError(f"width_um = {self.width_nm / 1000:g} is under "
                                 f"{WIDTH_MIN_NM / 1000:g} um or off the grid")
        for v in (self.inside.x0, self.inside.y0, self.inside.x1, self.inside.y1):
            if not tech.on_grid(v):
                raise ParameterError(f"box = {self.inside} is off the {tech.GRID_NM} nm grid")

    @property
    def outside(self) -> Rect:
        return self.inside.grown(self.width_nm)

    @property
    def well(self) -> Rect | None:
        """The n-well an n-tap ring sits in (over the ring and all inside it)."""
        if self.kind != "ntap":
            return None
        return self.outside.grown(tech.NWELL_ENC_NTAP_NM)

    def sides(self, inset_nm: int) -> list[Rect]:
        """The ring's four sides, each `inset_nm` in from both edges of the tap."""
        o, i, d = self.outside, self.inside, inset_nm
        return [Rect(o.x0 + d, o.y0 + d, o.x1 - d, i.y0 - d),   # bottom
                Rect(o.x0 + d, i.y1 + d, o.x1 - d, o.y1 - d),   # top
                Rect(o.x0 + d, i.y0 - d, i.x0 - d, i.y1 + d),   # left
                Rect(i.x1 + d, i.y0 - d, o.x1 - d, i.y1 + d)]   # right

    def metal_sides(self) -> list[Rect]:
        """Metal 1 of the four sides: bottom, top, left, right."""
        return self.sides(self._m1_inset())

    def _m1_inset(self) -> int:
        cont_inset = (self.width_nm - tech.LICON_NM) // 2
        return max(0, cont_inset - tech.M1_ENC_MCON_ADJ_NM)

    def layout(self, tcl: Tcl) -> None:
        """Draw the ring: tap, contacts, li1, mcon and metal 1, and the n-well of an n-tap ring."""
        tap, contact = KINDS[self.kind]
        tcl.comment(f"guard ring {self.kind} on {self.net}")
        if self.well is not None:
            tcl.paint("nwell", self.well)
        for side in self.sides(0):
            tcl.paint(tap, side)
        cont_inset = (self.width_nm - tech.LICON_NM) // 2
        cont_inset -= cont_inset % tech.GRID_NM
        li_inset = max(0, cont_inset - tech.LI_ENC_LICON_NM)
        for side in self.sides(cont_inset):
            tcl.paint(contact, side)
        for side in self.sides(li_inset):
            tcl.paint("locali", side)
        for side in self.sides(cont_inset):
            tcl.paint("viali", side)
        for side in self.metal_sides():
            tcl.paint("metal1", side)

    def strip(self, tcl: Tcl, y_nm: int) -> None:
        """A tap strip of the ring's width across its inside, centred on y, joined to both
        sides. It has contacts and li1 but no metal 1, so that metal 1 may cross it."""
        tap, contact = KINDS[self.kind]
        half = self.width_nm // 2
        y0 = y_nm - half
        y0 -= y0 % tech.GRID_NM
        band = Rect(self.inside.x0, y0, self.inside.x1, y0 + self.width_nm)
        if not (self.inside.y0 < band.y0 and band.y1 < self.inside.y1):
            raise ParameterError(f"a tap strip at y = {y_nm / 1000:g} um lies outside the ring")
        tcl.paint(tap, band)
        cont_inset = (self.width_nm - tech.LICON_NM) // 2
        cont_inset -= cont_inset % tech.GRID_NM
        li_inset = max(0, cont_inset - tech.LI_ENC_LICON_NM)
        end = STRIP_CONTACT_END_NM
        tcl.paint(contact, Rect(band.x0 + end, band.y0 + cont_inset, band.x1 - end,
                                band.y1 - cont_inset))
        tcl.paint("locali", Rect(band.x0 - cont_inset, band.y0 + li_inset,
                                 band.x1 + cont_inset, band.y1 - li_inset))

    def spice_lines(self) -> list[str]:
        """A ring is a wire: it adds no device to the schematic."""
        return []
