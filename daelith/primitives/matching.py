"""Pelgrom estimates of a pair's offset from the kit's own mismatch coefficients.

The kit gives each transistor a threshold shift of sigma = vth0_slope / sqrt(W L) (um, V) in its
mismatch models. A pair of n parallel fingers a side, each W by L, then has an input offset of
sigma_os = sqrt(2) vth0_slope / sqrt(n W L). This counts the threshold term only; the kit's other
mismatch terms (mobility, voff) add to it, most in weak and moderate inversion.
"""
from __future__ import annotations

import math
import os
import re
from pathlib import Path

from daelith import tech
from daelith.primitives.mos import ParameterError


def mismatch_file(device: str) -> Path:
    """The kit's mismatch parameters of a device, under $PDK_ROOT."""
    if device not in tech.DEVICES:
        raise ParameterError(f"device = {device!r} is unknown")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ParameterError("PDK_ROOT is not set: the kit's mismatch file cannot be found")
    name = f"{tech.DEVICES[device]['kit_name']}__mismatch.corner.spice"
    return Path(root) / tech.KIT / "libs.ref" / "sky130_fd_pr" / "spice" / name


def vth0_slope_mv_um(device: str) -> float:
    """The kit's threshold mismatch coefficient of a device, in mV um."""
    path = mismatch_file(device)
    if not path.is_file():
        raise ParameterError(f"the kit's mismatch file {path} is missing")
    key = f"{tech.DEVICES[device]['kit_name']}__vth0_slope"
    match = re.search(rf"^\.param\s+{re.escape(key)}\s*=\s*([0-9.eE+-]+)\s*$",
                      path.read_text(), re.MULTILINE)
    if match is None:
        raise ParameterError(f"{path} gives no {key}")
    return float(match.group(1)) * 1000.0


def pair_offset_sigma_mv(device: str, w_um: float, l_um: float, fingers_a_side: int) -> float:
    """Threshold-only Pelgrom sigma of a pair's input offset, in mV."""
    if w_um <= 0 or l_um <= 0 or fingers_a_side < 1:
        raise ParameterError(f"w_um = {w_um}, l_um = {l_um}, fingers = {fingers_a_side}: "
                             f"a pair needs positive sizes and at least one finger a side")
    return math.sqrt(2.0) * vth0_slope_mv_um(device) / math.sqrt(fingers_a_side * w_um * l_um)
