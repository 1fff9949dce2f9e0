"""OTA layout from the primitives."""
from __future__ import annotations

import argparse
import sys
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from daelith import tech  # noqa: E402
from daelith.magic import MagicError, Moved, Rect, Tcl, cell_outputs, render_into  # noqa: E402
from daelith.netlist import NetlistError, read_subckt  # noqa: E402
from daelith.primitives import DiffPair  # noqa: E402
from daelith.primitives.cascode_pair import framed, pair_rows  # noqa: E402
from daelith.primitives.mos import MosUnit, ParameterError, probe  # noqa: E402
from daelith.primitives.rows import Drawn, Place, Row, Twins, draw_rows  # noqa: E402

CELL = "ota"
MODELS = {"sky130_fd_pr__nfet_01v8": "nfet_01v8", "sky130_fd_pr__pfet_01v8": "pfet_01v8"}
PLACED = ("M0", "M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10", "MB1", "MB2", "MB3",
          "MB4", "MB5", "MB6", "MB7", "MB8", "MB9", "MB10", "MB11", "MB12", "MB13", "MB14")

# layout choices, not sizes: how the schematic's devices are cut into units and rows
PAIR_UNITS_A_SIDE = 2       # M1 and M2 each as two units of nf/2 fingers, ABBA
SINK_UNITS_A_SIDE = 2       # M9 and M10 each as two units of nf/2 fingers
SOURCE_ROWS = 4             # M3, M4 and their bias units
CASCODE_ROWS = 2            # M5, M6, M7, M8 and their bias units
TAIL_ROWS = 2               # M0 and MB10

GROUP_GAP_NM = 2000         # ring to ring (and to the p rows' n-well)
WIRE_NM = 400               # the block's own metal 3 and metal 4 wires
VIA2_NM = 280               # Magic's via2 and via3 tiles (tech.py, and the kit's via3.1 + via3.4)
VIA3_NM = 320
WIRE_END_NM = 50            # metal 3 past a via tile (met3.4 asks 0.025 um)
TIE_NM = 2000               # metal 1 ties between the n-channel groups' rings


class LayoutError(ValueError):
    """The schematic does not hold what the layout places, or the placement can't be drawn."""


@dataclass(frozen=True)
class Device:
    """One instance of the schematic: its nets and size as the netlist gives them."""

    name: str
    device: str
    drain: str
    gate: str
    source: str
    body: str
    w_nm: int       # all fingers of one unit
    l_nm: int
    nf: int
    m: int

    def unit(self, split: int = 1) -> MosUnit:
        """The kit's unit of this device, or of one of `split` equal parts of it."""
        if self.nf % split:
            raise LayoutError(f"{self.name}: nf = {self.nf} does not split into {split} units")
        nf = self.nf // split
        if self.w_nm % self.nf or not tech.on_grid(self.w_nm // self.nf):
            raise LayoutError(f"{self.name}: W = {self.w_nm / 1000:g} um over nf = {self.nf} "
                              f"is off the {tech.GRID_NM} nm grid")
        return MosUnit(self.device, self.w_nm // self.nf, self.l_nm, nf)

    def place(self) -> Place:
        return Place(self.name, self.source, self.drain, self.gate)


def _number(inst, key: str) -> float:
    try:
        return float(inst.params[key])
    except (KeyError, ValueError) as exc:
        raise LayoutError(f"{inst.name}: no readable {key} in the netlist") from exc


def read_devices(netlist: Path) -> tuple[list[str], dict[str, Device]]:
    """The OTA's ports and its devices by instance name (X dropped: M3, MB11)."""
    try:
        sub = read_subckt(netlist, CELL)
    except NetlistError as exc:
        raise LayoutError(str(exc)) from exc
    devices = {}
    for inst in sub.instances:
        if inst.model not in MODELS or len(inst.nodes) != 4:
            raise LayoutError(f"{inst.name}: {inst.model} with {len(inst.nodes)} nodes is not a "
                              f"transistor the layout places")
        name = inst.name[1:] if inst.name.upper().startswith("X") else inst.name
        m = _number(inst, "m")
        nf = _number(inst, "nf")
        if m != int(m) or nf != int(nf) or m < 1 or nf < 1:
            raise LayoutError(f"{inst.name}: m = {m:g} and nf = {nf:g} must be whole numbers")
        w_um, l_um = _number(inst, "w"), _number(inst, "l")
        try:
            w_nm, l_nm = tech.nm(w_um), tech.nm(l_um)
        except ValueError as exc:
            raise LayoutError(f"{inst.name}: {exc}") from exc
        d, g, s, b = inst.nodes
        devices[name] = Device(name, MODELS[inst.model], d, g, s, b, w_nm, l_nm, int(nf), int(m))
    return sub.ports, devices


def _one_unit(devices: dict[str, Device], names: list[str]) -> MosUnit:
    """The unit that all the named devices share; they must be units of one device."""
    units = {n: devices[n].unit() for n in names}
    first = units[names[0]]
    for name, unit in units.items():
        if unit != first:
            raise LayoutError(f"{name} ({unit.key}) is placed in the rows of {names[0]} "
                              f"({first.key}) but is not a unit of the same device")
    return first


def _units(devices: dict[str, Device], name: str) -> list[Place]:
    return [devices[name].place()] * devices[name].m


def _pair_of(devices: dict[str, Device], a: str, b: str, split: int = 1) -> int:
    """Units a side of a matched pair: m each, or one device cut into `split` units."""
    first, second = devices[a], devices[b]
    if (first.m, first.nf, first.w_nm, first.l_nm) != (second.m, second.nf, second.w_nm,
                                                        second.l_nm):
        raise LayoutError(f"{a} and {b} are placed as a matched pair but differ in size")
    if split > 1 and first.m != 1:
        raise LayoutError(f"{a}: m = {first.m}; only a single device is cut into units")
    return first.m * split


@dataclass
class Group:
    """One guard-ringed part of the OTA: what draws it, and where it went."""

    name: str
    draw: Callable[[object], Drawn]     # draws into a Tcl (or a Moved), at the origin
    drawn: Drawn | None = None

    def size(self) -> Rect:
        return self.draw(Tcl(f"measure_{self.name}")).ring.outside


def _dummy(body: str) -> Place:
    """A gated-off unit: every terminal on the body."""
    return Place("dummy", body, body, body)


def p_rows(devices: dict[str, Device]) -> list[Row]:
    """The p-channel sources M3, M4, their cascodes M5, M6 and the bias units of each size."""
    dummy = _dummy(devices["M3"].body)
    source = _one_unit(devices, ["M3", "M4", "MB3", "MB8", "MB11"])
    cascode = _one_unit(devices, ["M5", "M6", "MB4", "MB7", "MB9", "MB12"])
    sources = pair_rows(devices["M3"].place(), devices["M4"].place(), _pair_of(devices, "M3", "M4"),
                        SOURCE_ROWS)
    cascodes = pair_rows(devices["M5"].place(), devices["M6"].place(),
                         _pair_of(devices, "M5", "M6"), CASCODE_ROWS)
    # Bias units sit at the ends of the first and third source rows, fillers elsewhere, so that
    # every core is centred and the second and fourth rows have channels of one height: the
    # rows' centres then lie symmetric in y, which the common centroid needs.
    ends = [("MB3", "MB8"), (None, None), ("MB11", None), (None, None)]
    bias = {None: dummy, **{n: devices[n].place() for n in ("MB3", "MB8", "MB11")}}
    rows = [Row(cascode, framed(cascodes[0], dummy, 1, [devices["MB4"].place()],
                                [devices["MB7"].place()])),
            Row(cascode, framed(cascodes[1], dummy, 1, [devices["MB9"].place()],
                                [devices["MB12"].place()]))]
    rows += [Row(source, framed(core, dummy, 1, [bias[left]], [bias[right]]))
             for core, (left, right) in zip(sources, ends)]
    rows.append(Row(devices["MB6"].unit(), framed([devices["MB6"].place()], dummy, 1)))
    return rows


def n_rows(devices: dict[str, Device]) -> list[Row]:
    """The sinks M9, M10, the n-channel cascodes M7, M8 with MB13, and MB14 below them."""
    dummy = _dummy(devices["M0"].body)
    sink = devices["M9"].unit(SINK_UNITS_A_SIDE)
    cascode = _one_unit(devices, ["M7", "M8", "MB13"])
    sinks = pair_rows(devices["M9"].place(), devices["M10"].place(),
                      _pair_of(devices, "M9", "M10", SINK_UNITS_A_SIDE), 2)
    cascodes = pair_rows(devices["M7"].place(), devices["M8"].place(),
                         _pair_of(devices, "M7", "M8"), CASCODE_ROWS)
    rows = [Row(devices["MB14"].unit(), framed([devices["MB14"].place()], dummy, 1))]
    rows += [Row(sink, framed(core, dummy, 1)) for core in sinks]
    rows.append(Row(cascode, framed(cascodes[0], dummy, 1, [devices["MB13"].place()], [dummy])))
    rows.append(Row(cascode, framed(cascodes[1], dummy, 1, [dummy], [dummy])))
    return rows


def tail_rows(devices: dict[str, Device]) -> list[Row]:
    """The IBIAS mirror's units (MB1, MB2, MB5), and the tail M0 with its mirror MB10."""
    dummy = _dummy(devices["M0"].body)
    bias = _one_unit(devices, ["MB1", "MB2", "MB5"])
    tail = _one_unit(devices, ["M0", "MB10"])
    tails = _units(devices, "M0")
    if len(tails) % (2 * TAIL_ROWS):
        raise LayoutError(f"M0: m = {len(tails)} does not fill {TAIL_ROWS} rows on both sides "
                          f"of MB10")
    half = len(tails) // (2 * TAIL_ROWS)
    first = tails[:half] + [devices["MB10"].place()] + tails[:half]
    rows = [Row(bias, framed(_units(devices, "MB2") + _units(devices, "MB1")
                             + _units(devices, "MB5"), dummy, 1)),
            Row(tail, framed(first, dummy, 1))]
    rows += [Row(tail, framed(tails[:2 * half], dummy, 1)) for _ in range(TAIL_ROWS - 1)]
    return rows


def pair(devices: dict[str, Device]) -> DiffPair:
    """The input pair M1, M2 as a DiffPair: DA, DB, GA, GB, S, B on M1's and M2's nets."""
    m1 = devices["M1"]
    units = _pair_of(devices, "M1", "M2", PAIR_UNITS_A_SIDE)
    unit = m1.unit(PAIR_UNITS_A_SIDE)
    return DiffPair(f"{CELL}_pair", m1.device, unit.w_nm / 1000, unit.l_nm / 1000, unit.nf,
                    units, 1, "ABBA")


def pair_nets(devices: dict[str, Device]) -> dict[str, str]:
    m1, m2 = devices["M1"], devices["M2"]
    if m1.source != m2.source or m1.body != m2.body:
        raise LayoutError("M1 and M2 do not share source and body")
    return {"DA": m1.drain, "DB": m2.drain, "GA": m1.gate, "GB": m2.gate, "S": m1.source,
            "B": m1.body}


def groups(devices: dict[str, Device], shapes: dict) -> dict[str, Group]:
    """The OTA's four guard-ringed groups, bottom to top: n rows, tail, input pair, p rows."""
    low_rows, middle_rows, high_rows = n_rows(devices), tail_rows(devices), p_rows(devices)
    diff_pair = pair(devices)
    net = nets(devices)
    avss, avdd = net["avss"], net["avdd"]
    # N side first: its straps nearest the rows, its jumpers on the left (FOLDN, OUTN, SN)
    n_twins = (Twins(net["sn"], net["sp"], avss), Twins(net["out_n"], net["out_p"], avss))
    p_twins = (Twins(net["fold_n"], net["fold_p"], avdd), Twins(net["out_n"], net["out_p"], avdd))
    return {
        "n": Group("n", lambda tcl: draw_rows(tcl, low_rows, shapes, avss, "ptap", [],
                                              twins=n_twins, centred=True, taps=True)),
        "tail": Group("tail", lambda tcl: draw_rows(tcl, middle_rows, shapes, avss, "ptap", [],
                                                    centred=True, taps=True)),
        "pair": Group("pair", lambda tcl: diff_pair.layout(tcl, shapes)),
        "p": Group("p", lambda tcl: draw_rows(tcl, high_rows, shapes, avdd, "ntap", [],
                                              twins=p_twins, centred=True, taps=True)),
    }


def units_of(devices: dict[str, Device]) -> list[MosUnit]:
    """Every kit unit the layout draws (for the probe)."""
    rows = n_rows(devices) + tail_rows(devices) + p_rows(devices)
    return list(dict.fromkeys([row.unit for row in rows] + pair(devices).units()))


def check_placed(devices: dict[str, Device]) -> None:
    """Refuse a schematic that lacks a device the layout places, or has one it doesn't."""
    missing = [n for n in PLACED if n not in devices]
    if missing:
        raise LayoutError(f"the schematic has no {missing[0]}, which the layout places")
    rows = n_rows(devices) + tail_rows(devices) + p_rows(devices)
    roles = {place.role for row in rows for place in row.places} | {"M1", "M2"}
    unplaced = sorted(set(devices) - roles)
    if unplaced:
        raise LayoutError(f"{unplaced[0]} of the schematic has no place in the layout")


def _snap(value_nm: int) -> int:
    return value_nm - value_nm % tech.GRID_NM


def _mid(rect: Rect) -> int:
    return _snap((rect.y0 + rect.y1) // 2)


def place(tcl: Tcl, parts: dict[str, Group]) -> None:
    """Stack the groups bottom to top, each centred on x = 0, and draw them."""
    y = 0
    for name, group in parts.items():
        box = group.size()
        well = tech.NWELL_ENC_NTAP_NM if name == "p" else 0
        dx = -_snap((box.x0 + box.x1) // 2)
        dy = y + well - box.y0
        tcl.comment(f"group {name}")
        group.drawn = group.draw(Moved(tcl, dx, dy, f"{name}_")).moved(dx, dy)
        y = group.drawn.ring.outside.y1 + well + GROUP_GAP_NM


class Wires:
    """The block's own routing: metal 3 up and down, metal 4 across, vias onto the straps."""

    def __init__(self, tcl: Tcl) -> None:
        self.tcl = tcl

    def via2(self, x: int, y: int) -> None:
        h = VIA2_NM // 2
        self.tcl.paint("via2", Rect(x - h, y - h, x + h, y + h))

    def via3(self, x: int, y: int) -> None:
        h = VIA3_NM // 2
        self.tcl.paint("via3", Rect(x - h, y - h, x + h, y + h))

    def metal3(self, x: int, y_a: int, y_b: int) -> Rect:
        """A metal 3 wire at x from a via at y_a to a via at y_b."""
        end = VIA3_NM // 2 + WIRE_END_NM
        rect = Rect(x - WIRE_NM // 2, min(y_a, y_b) - end, x + WIRE_NM // 2, max(y_a, y_b) + end)
        self.tcl.paint("metal3", rect)
        return rect

    def metal4(self, y: int, x_a: int, x_b: int, edge: bool = False) -> Rect:
        """A metal 4 wire at y from a via at x_a to one at x_b, or to the cell's edge at x_b."""
        end = VIA3_NM // 2 + WIRE_END_NM
        x0 = min(x_a, x_b) - (0 if edge and x_b < x_a else end)
        x1 = max(x_a, x_b) + (0 if edge and x_b > x_a else end)
        rect = Rect(x0, y - WIRE_NM // 2, x1, y + WIRE_NM // 2)
        self.tcl.paint("metal4", rect)
        return rect

    def riser(self, x: int, low: Rect, high: Rect) -> Rect:
        """Metal 3 at x from one metal 2 strap to another, with a via2 on each."""
        self.via2(x, _mid(low))
        self.via2(x, _mid(high))
        return self.metal3(x, _mid(low), _mid(high))

    def jog(self, x_a: int, strap_a: Rect, y: int, x_b: int, strap_b: Rect) -> list[Rect]:
        """From a strap up or down at x_a to y, across on metal 4 to x_b, and on to a strap."""
        self.via2(x_a, _mid(strap_a))
        self.via2(x_b, _mid(strap_b))
        self.via3(x_a, y)
        self.via3(x_b, y)
        return [self.metal3(x_a, _mid(strap_a), y), self.metal4(y, x_a, x_b),
                self.metal3(x_b, y, _mid(strap_b))]


def _strap(drawn: Drawn, net: str, lowest: bool = True) -> Rect:
    if net not in drawn.straps:
        raise LayoutError(f"no strap of {net} in the group")
    return (min if lowest else max)(drawn.straps[net], key=lambda r: r.y0)


def _strap_at(drawn: Drawn, net: str, x: int, lowest: bool = True) -> Rect:
    """A strap of the net that reaches x with room for a via."""
    rects = [r for r in drawn.straps.get(net, []) if r.x0 + 300 <= x <= r.x1 - 300]
    if not rects:
        raise LayoutError(f"no strap of {net} reaches x = {x / 1000:g} um")
    return (min if lowest else max)(rects, key=lambda r: r.y0)


# metal 3 tracks of the block's own routing, as distances from the axis
X_FOLD_NM = 4000            # FOLDN left, FOLDP right
X_BIAS_NM = 8000            # VBP left, VCP right
X_BIAS2_NM = 11000          # VBN left, VCN right
X_INPUT_NM = 14000          # INP left, INN right: stubs up to metal 4
X_OUT_LOW_NM = 15000        # OUTN left, OUTP right, where they reach the n rows
X_IBIAS_NM = 3000           # IBIAS left: a stub up to metal 4
OUT_CLEARANCE_NM = 2000     # OUTN and OUTP outside the pair's and the tail's rings
STUB_NM = 600               # via2 to via3 on a stub


def nets(devices: dict[str, Device]) -> dict[str, str]:
    """The nets the routing joins, by their role, named as the schematic names them."""
    dev = devices
    return {"fold_n": dev["M1"].drain, "fold_p": dev["M2"].drain, "out_n": dev["M5"].drain,
            "out_p": dev["M6"].drain, "tail": dev["M1"].source, "vbp": dev["M3"].gate,
            "vcp": dev["M5"].gate, "vbn": dev["M0"].gate, "vcn": dev["M7"].gate,
            "ibias": dev["MB1"].gate, "vcmfb": dev["M9"].gate, "inp": dev["M1"].gate,
            "inn": dev["M2"].gate, "avdd": dev["M3"].source, "avss": dev["M0"].source,
            "sn": dev["M9"].drain, "sp": dev["M10"].drain, "nb3": dev["MB3"].drain,
            "nb6": dev["MB6"].drain, "nb8": dev["MB8"].drain, "nb11": dev["MB11"].drain,
            "nb13": dev["MB14"].drain}


def route(tcl: Tcl, parts: dict[str, Group], net: dict[str, str],
          ports: list[str]) -> tuple[Rect, dict[str, list[Rect]]]:
    """Join the groups, label the inner nets and make the ports; return the cell's box and the
    metal 3 and 4 wires of the fold nodes and the outputs."""
    wires = Wires(tcl)
    low, middle, duo, high = (parts[k].drawn for k in ("n", "tail", "pair", "p"))
    well = high.ring.well
    cell = Rect(well.x0, low.ring.outside.y0, well.x1, well.y1)
    for part in (low, middle, duo):
        cell = cell.union(part.ring.outside)
    seen: dict[str, Rect] = {}

    # join the fold nodes
    tcl.comment("fold nodes")
    for side, drain, name in ((-1, "DA", "fold_n"), (1, "DB", "fold_p")):
        x = side * X_FOLD_NM
        seen[name] = wires.riser(x, _strap(duo, drain), _strap_at(high, net[name], x))

    # join the tail
    tcl.comment("tail")
    seen["tail"] = wires.riser(0, _strap(middle, net["tail"], lowest=False), _strap(duo, "S"))

    # run the outputs past the pair and the tail, across above the n rows and down into them
    tcl.comment("outputs")
    x_out = max(duo.ring.outside.x1, middle.ring.outside.x1, -duo.ring.outside.x0,
                -middle.ring.outside.x0) + OUT_CLEARANCE_NM
    x_out = _snap(x_out + 9) // 10 * 10
    y_jog = _snap((low.ring.outside.y1 + middle.ring.outside.y0) // 2)
    routes: dict[str, list[Rect]] = {}
    for side, name in ((-1, "out_n"), (1, "out_p")):
        upper = _strap_at(high, net[name], side * x_out)
        lower = _strap_at(low, net[name], side * X_OUT_LOW_NM, lowest=False)
        routes[name] = wires.jog(side * x_out, upper, y_jog, side * X_OUT_LOW_NM, lower)
        seen[name] = routes[name][0]

    # join the bias lines
    tcl.comment("bias lines")
    seen["vbp"] = wires.riser(-X_BIAS_NM, _strap(middle, net["vbp"]), _strap(high, net["vbp"]))
    seen["vcp"] = wires.riser(X_BIAS_NM, _strap(middle, net["vcp"]), _strap(high, net["vcp"]))
    seen["vbn"] = wires.riser(-X_BIAS2_NM, _strap(middle, net["vbn"], lowest=False),
                              _strap(high, net["vbn"]))
    seen["vcn"] = wires.riser(X_BIAS2_NM, _strap(low, net["vcn"], lowest=False),
                              _strap(high, net["vcn"]))

    # bring the inputs and IBIAS out to the sides
    tcl.comment("inputs and IBIAS")
    pins: dict[str, tuple[str, Rect]] = {}
    stubs = ((-X_INPUT_NM, _strap(duo, "GA"), "inp", cell.x0),
             (X_INPUT_NM, _strap(duo, "GB"), "inn", cell.x1),
             (-X_IBIAS_NM, _strap(middle, net["ibias"]), "ibias", cell.x0))
    for x, strap, name, edge in stubs:
        y = _mid(strap)
        wires.via2(x, y)
        wires.via3(x, y + STUB_NM)
        wires.metal3(x, y, y + STUB_NM)
        pins[name] = ("metal4", _end(wires.metal4(y + STUB_NM, x, edge, edge=True), edge))

    # bring VCMFB down to the bottom edge
    y = _mid(_strap(low, net["vcmfb"]))
    wires.via2(0, y)
    down = Rect(-WIRE_NM // 2, cell.y0, WIRE_NM // 2, y + VIA2_NM // 2 + WIRE_END_NM)
    tcl.paint("metal3", down)
    pins["vcmfb"] = ("metal3", Rect(down.x0, down.y0, down.x1, down.y0 + WIRE_NM))

    # tie the n-channel rings
    tcl.comment("AVSS ties")
    for below, above in ((low, middle), (middle, duo)):
        top, bottom = below.ring.metal_sides()[1], above.ring.metal_sides()[0]
        for xc in (-11000, -5000, 5000, 11000):
            tcl.paint("metal1", Rect(xc - TIE_NM // 2, top.y0, xc + TIE_NM // 2, bottom.y1))
    pins["avdd"] = ("metal1", high.ring.metal_sides()[1])
    pins["avss"] = ("metal1", low.ring.metal_sides()[0])
    for name in ("out_n", "out_p"):
        wire = seen[name]
        pins[name] = ("metal3", Rect(wire.x0, wire.y0, wire.x1, wire.y0 + WIRE_NM))

    # make the ports in the schematic's order
    by_net = {net[k]: v for k, v in pins.items()}
    for port in ports:
        if port not in by_net:
            raise LayoutError(f"the schematic's port {port} has no pin in the layout")
        tcl.port(port, *by_net[port])

    # label the inner nets
    for name in ("fold_n", "fold_p", "tail", "vbp", "vcp", "vbn", "vcn"):
        wire = seen[name]
        y = _snap((wire.y0 + wire.y1) // 2)
        tcl.label(net[name], "metal3", Rect(wire.x0, y, wire.x1, y + WIRE_NM))
    for part, names in ((low, ("sn", "sp", "nb13")), (high, ("nb3", "nb6", "nb8", "nb11"))):
        for name in names:
            tcl.label(net[name], "metal2", _strap(part, net[name]))
    routes.update({name: [seen[name]] for name in ("fold_n", "fold_p")})
    return cell, routes


def _end(line: Rect, edge: int) -> Rect:
    """The last 0.4 um of a horizontal wire at the cell's edge, for a pin."""
    if edge <= line.x0:
        return Rect(line.x0, line.y0, line.x0 + WIRE_NM, line.y1)
    return Rect(line.x1 - WIRE_NM, line.y0, line.x1, line.y1)


def draw(devices: dict[str, Device], ports: list[str],
         probe_dir: Path) -> tuple[Tcl, dict[str, Group], dict[str, list[Rect]]]:
    """The OTA's Tcl, its groups as placed, and the wires of its twin nets."""
    check_placed(devices)
    net = nets(devices)
    wanted = {"DA": net["fold_n"], "DB": net["fold_p"], "GA": net["inp"], "GB": net["inn"],
              "S": net["tail"], "B": net["avss"]}
    if pair_nets(devices) != wanted:
        raise LayoutError(f"the input pair's nets {pair_nets(devices)} are not the ones the "
                          f"routing joins ({wanted})")
    shapes = probe(units_of(devices), probe_dir)
    parts = groups(devices, shapes)
    tcl = Tcl(CELL)
    place(tcl, parts)
    _, routes = route(tcl, parts, net, ports)
    return tcl, parts, routes


def build(netlist: Path, out: Path) -> dict[str, Path]:
    """Write build/tcl/ota.tcl, build/gds/ota.gds and build/mag/ota/ from the schematic's sizes;
    nothing is left behind when a step fails."""
    ports, devices = read_devices(netlist)
    print(f"ota_layout: {len(devices)} devices and {len(ports)} ports read from {netlist}")
    tcl, parts, _ = draw(devices, ports, out / "probe")
    print(f"ota_layout: {len(parts)} groups placed and routed; Magic draws the cell")
    if tcl.ports != ports:
        raise LayoutError(f"the layout's ports {tcl.ports} are not the schematic's {ports}")
    final = cell_outputs(out, CELL)
    render_into(tcl, out, final)
    return final


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="the OTA's layout from the schematic's sizes")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build/netlist/ota.spice")
    parser.add_argument("--out", type=Path, default=ROOT / "build")
    args = parser.parse_args(argv)
    try:
        written = build(args.netlist, args.out)
    except (LayoutError, ParameterError, MagicError) as exc:
        print(f"ota_layout: {exc}", file=sys.stderr)
        return 1
    print(f"built {CELL}: {written['gds']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
