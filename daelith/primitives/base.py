"""What every primitive shares: the kit check, and the cell it builds."""
from __future__ import annotations

from daelith import tech
from daelith.magic import Tcl
from daelith.primitives.mos import MosShape, MosUnit, ParameterError


def check_kit(kit: str) -> None:
    """Refuse any kit but the one the library draws for."""
    if kit != tech.KIT:
        raise ParameterError(f"kit = {kit!r} is not one this library draws for (only {tech.KIT})")


class Primitive:
    """A primitive: typed parameters checked on construction, a layout and a schematic.

    Subclasses are frozen dataclasses with `cell`, `kit` and their own parameters; they give
    `ports`, `units()` (the generator calls whose shapes the layout needs), `layout(tcl, shapes)`
    and `spice()`. The schematic is written from the parameters, never from the drawing.
    """

    cell: str
    kit: str

    @property
    def ports(self) -> list[str]:
        raise NotImplementedError

    def units(self) -> list[MosUnit]:
        return []

    def layout(self, tcl: Tcl, shapes: dict[MosUnit, MosShape]):
        """Draw into `tcl`; return what was drawn where (daelith.primitives.rows.Drawn)."""
        raise NotImplementedError

    def spice(self) -> str:
        raise NotImplementedError


def count(name: str, value: int, least: int) -> None:
    """Refuse a count under its least value."""
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise ParameterError(f"{name} = {value!r} must be a whole number of at least {least}")


def length_nm(name: str, value_um: float) -> int:
    """A length parameter in nm; refuses one that is not a number on the grid."""
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)):
        raise ParameterError(f"{name} = {value_um!r} is not a length in um")
    try:
        return tech.nm(float(value_um))
    except ValueError as exc:
        raise ParameterError(f"{name} = {value_um!r} is not on the {tech.GRID_NM} nm grid") from exc
