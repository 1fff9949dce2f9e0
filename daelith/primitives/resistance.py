"""Resistance of xhigh_po resistors from their devices' sizes and the kit's sheet resistance.

Each segment's body counts rs L / W, with rs the kit's nominal sheet resistance of xhigh_po
(sw_sky130_fd_pr__res_xhigh_po_rs in the kit's nominal resistor parameters under $PDK_ROOT). The
heads and the kit's width correction are left out: for segments of one size they scale A and B
alike, so the ratio R_B / R_A, the figure a ratioed pair is built for, does not see them.
"""
from __future__ import annotations

import os
import re
from pathlib import Path

from daelith import tech
from daelith.primitives.mos import ParameterError

KIT_PREFIX = "sky130_fd_pr__res_xhigh_po_"
RATIO_TOL = 0.01
"""How far R_B / R_A may lie from the segment-count ratio, as a fraction of it."""


def sheet_file() -> Path:
    """The kit's nominal resistor parameters, under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ParameterError("PDK_ROOT is not set: the kit's resistor parameters cannot be found")
    return (Path(root) / tech.KIT / "libs.tech" / "combined" / "continuous"
            / "parameters_res_nom.spice")


def xhigh_po_sheet_ohm() -> float:
    """The kit's nominal sheet resistance of xhigh_po, in ohm per square.

    The kit writes it as {NOMINAL+corner_factor*SHIFT}; every section of its library sets
    corner_factor to 1 (SHIFT is 0 in the nominal file). The Monte Carlo term is off outside
    the kit's mc section.
    """
    path = sheet_file()
    if not path.is_file():
        raise ParameterError(f"the kit's resistor parameters {path} are missing")
    key = "sw_sky130_fd_pr__res_xhigh_po_rs"
    num = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"
    form = rf"^\.param\s+{key}\s*=\s*\{{\s*{num}\s*\+\s*corner_factor\s*\*\s*{num}\s*\}}"
    match = re.search(form, path.read_text(), re.MULTILINE)
    if match is None:
        raise ParameterError(f"{path} gives no {key}")
    rs = float(match.group(1)) + float(match.group(2))
    if rs <= 0:
        raise ParameterError(f"{path} gives {key} = {rs:g}, not a positive sheet resistance")
    return rs


def width_um(model: str, params: dict[str, float]) -> float:
    """A device's width: its w, or the one its kit name carries (..._0p69 is 0.69 um)."""
    if "w" in params:
        return params["w"]
    tag = model.removeprefix(KIT_PREFIX)
    match = re.fullmatch(r"(\d+)p(\d+)", tag)
    if not model.startswith(KIT_PREFIX) or match is None:
        raise ParameterError(f"device model {model!r} is no xhigh_po of a fixed width")
    return float(f"{match.group(1)}.{match.group(2)}")


def segment_ohm(model: str, params: dict[str, float], sheet_ohm: float) -> float:
    """One segment's body: rs L / W."""
    if "l" not in params:
        raise ParameterError(f"device {model} has no length l")
    w = width_um(model, params)
    if params["l"] <= 0 or w <= 0:
        raise ParameterError(f"device {model} has l = {params['l']:g}, w = {w:g}: not positive")
    return sheet_ohm * params["l"] / w


Device = tuple[str, list[str], str, dict[str, float]]
"""An extracted device: name, nodes (r0 r1 substrate), model, sizes."""


def chain_ohm(devices: list[Device], start: str, end: str,
              sheet_ohm: float) -> tuple[float, int]:
    """Walk from net `start` to net `end` through xhigh_po segments in series; return the sum
    of their bodies and their count. Net names compare without case. Fails on a branch (a net
    inside the chain that joins more than two segments) or a break."""
    key = str.lower
    ends = [(d, key(d[1][0]), key(d[1][1])) for d in devices
            if d[2].startswith(KIT_PREFIX) and len(d[1]) >= 2 and key(d[1][0]) != key(d[1][1])]
    here, goal = key(start), key(end)
    used: set[str] = set()
    total, count = 0.0, 0
    while here != goal:
        nxt = [(d, a, b) for d, a, b in ends if d[0] not in used and here in (a, b)]
        if len(nxt) != 1:
            what = "no segment" if not nxt else f"{len(nxt)} segments"
            raise ParameterError(f"net {here} joins {what} on the way from {start} to {end}")
        d, a, b = nxt[0]
        used.add(d[0])
        total += segment_ohm(d[2], d[3], sheet_ohm)
        count += 1
        here = b if here == a else a
    if count == 0:
        raise ParameterError(f"{start} and {end} are one net: no chain between them")
    return total, count


def ratio_error(r_a_ohm: float, r_b_ohm: float, ratio: int) -> float:
    """(R_B / R_A) / ratio - 1."""
    if r_a_ohm <= 0 or r_b_ohm <= 0 or ratio < 1:
        raise ParameterError(f"R_A = {r_a_ohm:g}, R_B = {r_b_ohm:g}, ratio = {ratio}: "
                             f"a ratio needs positive resistances and a ratio of at least 1")
    return r_b_ohm / r_a_ohm / ratio - 1.0


def check_ratio(r_a_ohm: float, r_b_ohm: float, ratio: int, tol: float = RATIO_TOL) -> float:
    """The ratio error; a ParameterError when it lies beyond `tol`."""
    err = ratio_error(r_a_ohm, r_b_ohm, ratio)
    if abs(err) > tol:
        raise ParameterError(f"R_B / R_A = {r_b_ohm / r_a_ohm:.5g} lies {100 * err:+.3f}% from "
                             f"the ratio {ratio}, beyond {100 * tol:g}%")
    return err
