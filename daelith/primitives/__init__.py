"""The primitives, by the names that tests/cases/primitives.toml uses."""
from daelith.primitives.cascode_mirror import CascodeMirror
from daelith.primitives.cascode_pair import CascodePair
from daelith.primitives.diff_pair import DiffPair
from daelith.primitives.guard_ring import GuardRing
from daelith.primitives.guard_ring_cell import GuardRingCell
from daelith.primitives.mim_array import MimArray
from daelith.primitives.pnp_array import PnpArray
from daelith.primitives.res_array import ResArray
from daelith.primitives.shielded_route import ShieldedRoute, ShieldedRouteCell

KINDS = {"DiffPair": DiffPair, "CascodeMirror": CascodeMirror, "CascodePair": CascodePair,
         "GuardRing": GuardRingCell, "MimArray": MimArray, "PnpArray": PnpArray,
         "ResArray": ResArray, "ShieldedRoute": ShieldedRouteCell}
"""Cell kinds a cases file may name."""

__all__ = ["CascodeMirror", "CascodePair", "DiffPair", "GuardRing", "GuardRingCell", "KINDS",
           "MimArray", "PnpArray", "ResArray", "ShieldedRoute", "ShieldedRouteCell"]
