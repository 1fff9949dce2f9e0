"""Integrator schematics: xschem drawings of the cell and its subcells."""
from __future__ import annotations

import argparse
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
GENERATOR = "blocks/integrator/draw.py"
HEADER = ("v {{xschem version=3.4.7 file_version=1.2\n"
          "* Daelith: {about}\n"
          "* Written by {generator} (python3 {generator}); edit the generator, not this file.\n"
          "}}\n")

NFET, PFET, MIM = "nfet_01v8", "pfet_01v8", "cap_mim_m3_1"

# switch sizes in um at L = 0.15 um, each tgate or tgate_mid instance m units of TGATE
TGATE = {"wn": 6, "nfn": 2, "wp": 12, "nfp": 2}
TGATE_CM = {"wn": 1, "nfn": 1, "wp": 2, "nfp": 1}
M_INTEGRATE = 4
M_INPUT = 3
# The reset is a plate-to-plate switch, drawn as two halves the opposite way round so that both
# plates see the same junctions, and a small switch from each plate to VCM for the common mode.
M_RESET = 2
M_RESET_ACROSS = 6

# MiM units of 100 fF (6.92 um square) for Cs, Cf and Cdac, of 50 fF (4.85 um) for the CMFB
UNIT_MAIN = 6.92
UNIT_CM = 4.85
CS_UNITS, CF_UNITS, CDAC_UNITS = 10, 20, 10
CM_HELD_UNITS, CM_SWITCHED_UNITS = 3, 1

# clock logic, W in um at L = 0.15 um
INV = {"wn": 1, "wp": 2}
NAND2 = {"wn": 3, "wp": 4}
NOR2 = {"wn": 1, "wp": 3}
BUF_STAGES = (2, 4, 14)
BUF_PASS = 2
DELAY_LOAD = {"w": 7, "l": 0.5}

# VB replica: a unit of the OTA's IBIAS diode, a 1:2 p mirror and an nfet diode at the sinks' L.
# The diode is 7% narrower than a sink finger at 20 uA, since it sits at 0.7 V of VDS against the
# sinks' 0.3 V, which puts VB within 4 mV of the sinks' gate at every corner.
REPLICA_N = {"w": 4.005, "l": 1, "nf": 1}
REPLICA_P = {"w": 4, "l": 1, "nf": 1}
REPLICA_DIODE = {"w": 6.45, "l": 0.5, "nf": 1}

GATE_NETS = ["P1E", "P2E", "P1D", "P2D", "DH", "DL", "RS"]


def mos_attrs(name: str, model: str, w: float, l: float, nf: int = 1, mult: int = 1) -> str:
    """Attributes of a kit transistor, with the kit's junction-area expressions."""
    return (f"name={name}\nW={w:g}\nL={l:g}\nnf={nf}\nmult={mult}\n"
            "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
            "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
            "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
            "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
            f"sa=0 sb=0 sd=0\nmodel={model}\nspiceprefix=X\n")


@dataclass
class Symbol:
    """A box symbol: inputs on the left, outputs on the right, supplies on top and bottom."""

    cell: str
    about: str
    inputs: list[str]
    outputs: list[str]
    top: list[str]
    bottom: list[str]
    params: str = ""
    width: int = 160

    @property
    def height(self) -> int:
        return 40 * max(len(self.inputs), len(self.outputs), 1) + 40

    def pins(self) -> dict[str, tuple[int, int, str]]:
        """Each pin's offset from the origin and its direction, in port order."""
        half_w, half_h = self.width // 2, self.height // 2
        spots: dict[str, tuple[int, int, str]] = {}
        for k, name in enumerate(self.inputs):
            spots[name] = (-half_w - 20, -half_h + 40 + 40 * k, "in")
        for k, name in enumerate(self.outputs):
            spots[name] = (half_w + 20, -half_h + 40 + 40 * k, "out")
        for k, name in enumerate(self.top):
            spots[name] = (-half_w + 40 + 40 * k, -half_h - 20, "inout")
        for k, name in enumerate(self.bottom):
            spots[name] = (-half_w + 40 + 40 * k, half_h + 20, "inout")
        return spots

    def text(self) -> str:
        half_w, half_h = self.width // 2, self.height // 2
        fmt = "@name @pinlist @symname" + (" m=@m" if "m=" in self.params else "")
        out = [HEADER.format(about=self.about, generator=GENERATOR),
               "G {}\n", f'K {{type=subcircuit\nformat="{fmt}"\n',
               f'template="name=x1{" " + self.params if self.params else ""}"\n}}\n',
               "V {}\nS {}\nE {}\n"]
        out.append(f"L 4 {-half_w} {-half_h} {half_w} {-half_h} {{}}\n")
        out.append(f"L 4 {half_w} {-half_h} {half_w} {half_h} {{}}\n")
        out.append(f"L 4 {half_w} {half_h} {-half_w} {half_h} {{}}\n")
        out.append(f"L 4 {-half_w} {half_h} {-half_w} {-half_h} {{}}\n")
        for name, (x, y, direction) in self.pins().items():
            if abs(x) > half_w:
                inner = x + 20 if x < 0 else x - 20
                out.append(f"L 4 {x} {y} {inner} {y} {{}}\n")
            else:
                inner = y + 20 if y < 0 else y - 20
                out.append(f"L 4 {x} {y} {x} {inner} {{}}\n")
        for name, (x, y, direction) in self.pins().items():
            out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} "
                       f"{{name={name} dir={direction}}}\n")
        for name, (x, y, direction) in self.pins().items():
            if x < -half_w:
                out.append(f"T {{{name}}} {x + 24} {y - 6} 0 0 0.15 0.15 {{}}\n")
            elif x > half_w:
                out.append(f"T {{{name}}} {x - 24} {y - 6} 0 1 0.15 0.15 {{}}\n")
            elif y < 0:
                out.append(f"T {{{name}}} {x + 4} {y + 22} 0 0 0.15 0.15 {{}}\n")
            else:
                out.append(f"T {{{name}}} {x + 4} {y - 34} 0 0 0.15 0.15 {{}}\n")
        out.append(f"T {{@symname}} {-half_w + 10} {-8} 0 0 0.25 0.25 {{}}\n")
        out.append(f"T {{@name}} {-half_w} {-half_h - 44} 0 0 0.2 0.2 {{}}\n")
        return "".join(out)


@dataclass
class Sheet:
    """A schematic whose every instance pin carries a short wire and a net label."""

    cell: str
    about: str
    texts: list[str] = field(default_factory=list)
    wires: list[str] = field(default_factory=list)
    parts: list[str] = field(default_factory=list)
    labels: int = 0

    def note(self, text: str, x: int, y: int, size: float = 0.4) -> None:
        self.texts.append(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}\n")

    def label(self, net: str, x: int, y: int, flip: bool) -> None:
        self.labels += 1
        self.parts.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {1 if flip else 0} "
                          f"{{name=l{self.labels} sig_type=std_logic lab={net}}}\n")

    def wire(self, x1: int, y1: int, x2: int, y2: int, net: str) -> None:
        self.wires.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}\n")

    def mos(self, name: str, model: str, d: str, g: str, s: str, b: str, x: int, y: int,
            w: float, l: float = 0.15, nf: int = 1, mult: int = 1) -> None:
        """A kit transistor at (x, y); for a pfet, S is the upper pin."""
        top, bottom = (s, d) if model == PFET else (d, s)
        self.parts.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 "
                          f"{{{mos_attrs(name, model, w, l, nf, mult)}}}\n")
        self.wire(x - 20, y, x - 70, y, g)
        self.label(g, x - 70, y, False)
        self.wire(x + 20, y, x + 90, y, b)
        self.label(b, x + 90, y, True)
        self.wire(x + 20, y - 30, x + 20, y - 50, top)
        self.wire(x + 20, y - 50, x + 90, y - 50, top)
        self.label(top, x + 90, y - 50, True)
        self.wire(x + 20, y + 30, x + 20, y + 50, bottom)
        self.wire(x + 20, y + 50, x + 90, y + 50, bottom)
        self.label(bottom, x + 90, y + 50, True)

    def cap(self, name: str, top: str, bottom: str, x: int, y: int, w: float,
            units: int) -> None:
        """A MiM capacitor of `units` squares of side w um in parallel."""
        self.parts.append(f"C {{sky130_fd_pr/{MIM}.sym}} {x} {y} 0 0 {{name={name} "
                          f"model={MIM} W={w:g} L={w:g} MF={units} spiceprefix=X}}\n")
        self.wire(x, y - 30, x, y - 60, top)
        self.label(top, x, y - 60, True)
        self.wire(x, y + 30, x, y + 60, bottom)
        self.label(bottom, x, y + 60, True)

    def inst(self, symbol: Symbol, name: str, nets: dict[str, str], x: int, y: int,
             mult: int = 0) -> None:
        """An instance of a project symbol, each pin labelled with its net."""
        pins = symbol.pins()
        assert set(nets) == set(pins), (symbol.cell, set(nets) ^ set(pins))
        attrs = f"name={name}" + (f" m={mult}" if mult else "")
        self.parts.append(f"C {{blocks/integrator/{symbol.cell}.sym}} {x} {y} 0 0 {{{attrs}}}\n")
        for pin, (dx, dy, _) in pins.items():
            px, py = x + dx, y + dy
            if dx < -symbol.width // 2:
                self.wire(px, py, px - 40, py, nets[pin])
                self.label(nets[pin], px - 40, py, False)
            elif dx > symbol.width // 2:
                self.wire(px, py, px + 40, py, nets[pin])
                self.label(nets[pin], px + 40, py, True)
            else:
                ey = py - 30 if dy < 0 else py + 30
                self.wire(px, py, px, ey, nets[pin])
                self.label(nets[pin], px, ey, True)

    def ports(self, symbol_pins: list[tuple[str, str]], x: int, y: int) -> None:
        """The cell's pins, one under the other, in port order."""
        kinds = {"in": "ipin", "out": "opin", "inout": "iopin"}
        for k, (name, direction) in enumerate(symbol_pins):
            self.parts.append(f"C {{devices/{kinds[direction]}.sym}} {x} {y + 40 * k} 0 0 "
                              f"{{name=p{k + 1} lab={name}}}\n")

    def text(self) -> str:
        return (HEADER.format(about=self.about, generator=GENERATOR)
                + "G {}\nK {}\nV {}\nS {}\nE {}\n"
                + "".join(self.texts) + "".join(self.wires) + "".join(self.parts))


# symbols of the subcells
SYM_INV = Symbol("inv", "inverter of the clock generator (cell inv)", ["A"], ["Y"],
                 ["DVDD"], ["DVSS"], params="m=1", width=120)
SYM_NAND2 = Symbol("nand2", "two-input NAND of the clock generator (cell nand2)", ["A", "B"],
                   ["Y"], ["DVDD"], ["DVSS"], width=120)
SYM_NOR2 = Symbol("nor2", "two-input NOR of the clock generator (cell nor2)", ["A", "B"],
                  ["Y"], ["DVDD"], ["DVSS"], width=120)
SYM_CLKBUF = Symbol("clkbuf", "tapered clock buffer with true and complement outputs "
                    "(cell clkbuf)", ["IN"], ["OUT", "OUTB"], ["DVDD"], ["DVSS"], width=160)
SYM_TGATE = Symbol("tgate", "transmission-gate switch unit (cell tgate)", ["A", "EN", "ENB"],
                   ["B"], ["AVDD"], ["AVSS"], params="m=1", width=120)
SYM_TGATE_MID = Symbol("tgate_mid", "transmission-gate switch unit for nets near VCM, its n-well "
                       "on a pin (cell tgate_mid)", ["A", "EN", "ENB"], ["B"], ["NW"], ["AVSS"],
                       params="m=1", width=120)
SYM_TGATE_CM = Symbol("tgate_cm", "small transmission gate of the CMFB (cell tgate_cm)",
                      ["A", "EN", "ENB"], ["B"], ["AVDD"], ["AVSS"], width=120)
SYM_CMFB = Symbol("cmfb", "switched-capacitor CMFB of the integrator (cell cmfb)",
                  ["VCM", "VB", "P1", "P1B", "P2", "P2B"], ["OUTP", "OUTN", "VCMFB"],
                  ["AVDD"], ["AVSS"], width=200)
SYM_CLKGEN = Symbol("clkgen", "clock generator of the integrator (cell clkgen)",
                    ["P1", "P2", "RST", "D"],
                    ["P1E", "P1EB", "P1D", "P1DB", "P2E", "P2EB", "P2D", "P2DB", "RS", "RSB",
                     "DH", "DHB", "DL", "DLB"], ["DVDD"], ["DVSS"], width=200)
SYM_OTA_PINS = ["INP", "INN", "OUTP", "OUTN", "VCMFB", "IBIAS", "AVDD", "AVSS"]
INTEGRATOR_PINS = [("INP", "in"), ("INN", "in"), ("OUTP", "out"), ("OUTN", "out"),
                   ("VCM", "in"), ("VREFP", "in"), ("VREFN", "in"), ("IBIAS", "in"),
                   ("P1", "in"), ("P2", "in"), ("RST", "in"), ("D", "in"),
                   ("AVDD", "inout"), ("AVSS", "inout"), ("DVDD", "inout"), ("DVSS", "inout")]


def cell_pins(symbol: Symbol) -> list[tuple[str, str]]:
    return [(name, direction) for name, (_, _, direction) in symbol.pins().items()]


def draw_inv() -> Sheet:
    sheet = Sheet("inv", "inverter of the clock generator (cell inv)")
    sheet.mos("MP", PFET, "Y", "A", "DVDD", "DVDD", 0, -100, INV["wp"])
    sheet.mos("MN", NFET, "Y", "A", "DVSS", "DVSS", 0, 100, INV["wn"])
    sheet.ports(cell_pins(SYM_INV), -400, -100)
    return sheet


def draw_nand2() -> Sheet:
    sheet = Sheet("nand2", "two-input NAND of the clock generator (cell nand2)")
    sheet.note("A drives the nfet next to Y", -400, -300)
    sheet.mos("MPA", PFET, "Y", "A", "DVDD", "DVDD", 0, -150, NAND2["wp"])
    sheet.mos("MPB", PFET, "Y", "B", "DVDD", "DVDD", 250, -150, NAND2["wp"])
    sheet.mos("MNA", NFET, "Y", "A", "NS", "DVSS", 0, 50, NAND2["wn"])
    sheet.mos("MNB", NFET, "NS", "B", "DVSS", "DVSS", 0, 200, NAND2["wn"])
    sheet.ports(cell_pins(SYM_NAND2), -400, -150)
    return sheet


def draw_nor2() -> Sheet:
    sheet = Sheet("nor2", "two-input NOR of the clock generator (cell nor2)")
    sheet.note("Two pull-up stacks in opposite order, so that A and B see the same gate", -400,
               -340)
    sheet.mos("MPA1", PFET, "NS1", "A", "DVDD", "DVDD", 0, -200, NOR2["wp"])
    sheet.mos("MPB1", PFET, "Y", "B", "NS1", "DVDD", 0, -50, NOR2["wp"])
    sheet.mos("MPB2", PFET, "NS2", "B", "DVDD", "DVDD", 250, -200, NOR2["wp"])
    sheet.mos("MPA2", PFET, "Y", "A", "NS2", "DVDD", 250, -50, NOR2["wp"])
    sheet.mos("MNA", NFET, "Y", "A", "DVSS", "DVSS", 0, 150, NOR2["wn"])
    sheet.mos("MNB", NFET, "Y", "B", "DVSS", "DVSS", 250, 150, NOR2["wn"])
    sheet.ports(cell_pins(SYM_NOR2), -400, -150)
    return sheet


def draw_tgate(symbol: Symbol, sizes: dict) -> Sheet:
    sheet = Sheet(symbol.cell, symbol.about)
    sheet.note("A is each device's drain (the smaller junction)", -400, -260)
    well = symbol.top[0]
    if well != "AVDD":
        sheet.note("The n-well sits at VCM in the top, so that the pfet keeps its drive near VCM",
                   -400, -300)
    sheet.mos("MN", NFET, "A", "EN", "B", "AVSS", 0, -120, sizes["wn"], nf=sizes["nfn"])
    sheet.mos("MP", PFET, "A", "ENB", "B", well, 0, 120, sizes["wp"], nf=sizes["nfp"])
    sheet.ports(cell_pins(symbol), -400, -120)
    return sheet


def draw_clkbuf() -> Sheet:
    sheet = Sheet("clkbuf", "tapered clock buffer with true and complement outputs "
                  "(cell clkbuf)")
    first, middle, last = BUF_STAGES
    sheet.note("OUT: three inverters; OUTB: a pass gate, then two inverters twice as wide, "
               "since OUTB drives the p gates", -500, -420, 0.35)
    supply = {"DVDD": "DVDD", "DVSS": "DVSS"}
    sheet.inst(SYM_INV, "XA", {"A": "IN", "Y": "N1", **supply}, 0, -250, mult=first)
    sheet.inst(SYM_INV, "XB", {"A": "N1", "Y": "N2", **supply}, 300, -250, mult=middle)
    sheet.inst(SYM_INV, "XC", {"A": "N2", "Y": "OUT", **supply}, 600, -250, mult=last)
    sheet.note("pass gate, always on, in place of an inverter's delay", -120, -30, 0.3)
    sheet.mos("MPN", NFET, "K1", "DVDD", "IN", "DVSS", 0, 80, INV["wn"] * BUF_PASS)
    sheet.mos("MPP", PFET, "IN", "DVSS", "K1", "DVDD", 0, 250, INV["wp"] * BUF_PASS)
    sheet.inst(SYM_INV, "XBB", {"A": "K1", "Y": "K2", **supply}, 300, 150, mult=2 * middle)
    sheet.inst(SYM_INV, "XCB", {"A": "K2", "Y": "OUTB", **supply}, 600, 150, mult=2 * last)
    sheet.ports(cell_pins(SYM_CLKBUF), -500, -250)
    return sheet


def draw_clkgen() -> Sheet:
    sheet = Sheet("clkgen", "clock generator of the integrator (cell clkgen)")
    supply = {"DVDD": "DVDD", "DVSS": "DVSS"}
    sheet.note("Every delayed output is a delay line, a NAND and a clkbuf alike, so that RS keeps "
               "the pins' guard to the phases.", -700, -1400, 0.4)
    sheet.note("Early phases: NAND of the pin and its late copy, so they rise with the delayed "
               "ones and fall one delay line earlier.", -700, -1360, 0.4)

    # build each delay line from a NOR with one input low, a gate load and an inverter
    sheet.note("delay lines", -700, -1250)
    lines = [("XL1", "P1", "DVSS", "L1N", "P1L"), ("XL2", "DVSS", "P2", "L2N", "P2L"),
             ("XLR", "RST", "DVSS", "LRN", "RSTL"), ("XLH", "P1", "P2", "LHN", "PHL")]
    for k, (name, a, b, mid, late) in enumerate(lines):
        y = -1100 + 300 * k
        sheet.inst(SYM_NOR2, f"{name}A", {"A": a, "B": b, "Y": mid, **supply}, -500, y)
        sheet.mos(f"MC{name[1:]}", NFET, "DVSS", mid, "DVSS", "DVSS", -200, y + 100,
                  DELAY_LOAD["w"], DELAY_LOAD["l"])
        sheet.inst(SYM_INV, f"{name}B", {"A": mid, "Y": late, **supply}, 100, y, mult=1)

    # buffer and invert the code
    sheet.note("code", -700, -20)
    sheet.inst(SYM_INV, "XD1", {"A": "D", "Y": "DN", **supply}, -500, 100, mult=1)
    sheet.inst(SYM_INV, "XD2", {"A": "DN", "Y": "DI", **supply}, -200, 100, mult=1)

    # drive each gate net through a NAND and a clkbuf. XNX loads RSTL as two gates load each
    # of the other late nets.
    sheet.note("gates and buffers", 500, -1250)
    chains = [("1D", "P1L", "DVDD", "P1D"), ("1E", "P1L", "P1", "P1E"),
              ("2D", "P2L", "DVDD", "P2D"), ("2E", "P2L", "P2", "P2E"),
              ("RS", "RSTL", "DVDD", "RS"), ("DH", "PHL", "DI", "DH"),
              ("DL", "PHL", "DN", "DL")]
    for k, (name, a, b, out) in enumerate(chains):
        y = -1100 + 250 * k
        sheet.inst(SYM_NAND2, f"XN{name}", {"A": a, "B": b, "Y": f"N{name}", **supply}, 700, y)
        sheet.inst(SYM_CLKBUF, f"XB{name}", {"IN": f"N{name}", "OUT": out, "OUTB": f"{out}B",
                                             **supply}, 1100, y)
    sheet.inst(SYM_NAND2, "XNX", {"A": "RSTL", "B": "DVDD", "Y": "NX", **supply}, 700, 700)
    sheet.ports(cell_pins(SYM_CLKGEN), -700, 400)
    return sheet


def draw_cmfb() -> Sheet:
    sheet = Sheet("cmfb", "switched-capacitor CMFB of the integrator (cell cmfb)")
    sheet.note("Held capacitors from each output to VCMFB; two switched sets a side, each across "
               "output and VCMFB in one phase", -900, -1000, 0.4)
    sheet.note("and across VCM and VB in the other, so VCMFB is refreshed in both phases.",
               -900, -960, 0.4)
    sheet.cap("CHP", "OUTP", "VCMFB", -700, -800, UNIT_CM, CM_HELD_UNITS)
    sheet.cap("CHN", "OUTN", "VCMFB", -500, -800, UNIT_CM, CM_HELD_UNITS)
    analog = {"AVDD": "AVDD", "AVSS": "AVSS"}
    phase = {1: ("P1", "P1B"), 2: ("P2", "P2B")}
    y = -600
    for side, out in (("P", "OUTP"), ("N", "OUTN")):
        for group, (to_out, to_ref) in ((1, (1, 2)), (2, (2, 1))):
            top, bottom = f"C{group}{side}_T", f"C{group}{side}_B"
            sheet.note(f"set {group} of side {side}: across {out} and VCMFB in phase {to_out}",
                       -900, y - 80, 0.3)
            sheet.cap(f"C{group}{side}", top, bottom, -700, y + 60, UNIT_CM, CM_SWITCHED_UNITS)
            for k, (a, b, ph) in enumerate(((top, out, to_out), (bottom, "VCMFB", to_out),
                                            (top, "VCM", to_ref), (bottom, "VB", to_ref))):
                en, enb = phase[ph]
                sheet.inst(SYM_TGATE_CM, f"XS{group}{side}{k + 1}",
                           {"A": a, "B": b, "EN": en, "ENB": enb, **analog},
                           -300 + 330 * k, y + 60)
            y += 300
    sheet.ports(cell_pins(SYM_CMFB), -1300, -800)
    return sheet


def switches() -> list[tuple[str, str, str, str, int, Symbol]]:
    """Every switch of the top: instance, the net on A, the net on B, gate net, units, cell.
    Switches whose nets both stay near VCM are tgate_mid, their n-well on VCM."""
    rows = []
    for side, inp, vg, ref_h, ref_l in (("P", "INP", "VGP", "VREFP", "VREFN"),
                                        ("N", "INN", "VGN", "VREFN", "VREFP")):
        for branch, sample, integrate in (("A", "2", "1"), ("B", "1", "2")):
            left, right = f"CS{side}{branch}_L", f"CS{side}{branch}_R"
            rows += [(f"XS{side}{branch}1", left, inp, f"P{sample}D", M_INPUT, SYM_TGATE),
                     (f"XS{side}{branch}2", right, "VCM", f"P{sample}E", M_INTEGRATE,
                      SYM_TGATE_MID),
                     (f"XS{side}{branch}3", left, "VCM", f"P{integrate}D", M_INTEGRATE,
                      SYM_TGATE),
                     (f"XS{side}{branch}4", vg, right, f"P{integrate}E", M_INTEGRATE,
                      SYM_TGATE_MID)]
        left, right = f"DAC{side}_L", f"DAC{side}_R"
        # each Cdac plate sees the same junctions: A, the smaller, on VG and on the references'
        # switches' other side, B on the plate; the reset puts A of one switch to VCM and A of
        # one plate-to-plate half on each plate
        rows += [(f"XS{side}D1", ref_h, left, "DH", M_INTEGRATE, SYM_TGATE),
                 (f"XS{side}D2", ref_l, left, "DL", M_INTEGRATE, SYM_TGATE),
                 (f"XS{side}D3", vg, right, "P1E", M_INTEGRATE, SYM_TGATE),
                 (f"XS{side}D4", vg, right, "P2E", M_INTEGRATE, SYM_TGATE),
                 (f"XS{side}R1", left, "VCM", "RS", M_RESET, SYM_TGATE_MID),
                 (f"XS{side}R2", right, "VCM", "RS", M_RESET, SYM_TGATE_MID),
                 (f"XS{side}R3", left, right, "RS", M_RESET_ACROSS, SYM_TGATE_MID),
                 (f"XS{side}R4", right, left, "RS", M_RESET_ACROSS, SYM_TGATE_MID)]
    return rows


def gate_loads() -> dict[str, float]:
    """nfet gate width (um) on each true gate net, the CMFB's switches included."""
    loads = {net: 0.0 for net in GATE_NETS}
    for _, _, _, gate, units, _ in switches():
        loads[gate] += units * TGATE["wn"]
    for net in ("P1D", "P2D"):
        loads[net] += 8 * TGATE_CM["wn"]
    return loads


def draw_integrator() -> Sheet:
    sheet = Sheet("integrator", "the double-sampled integrator (cell integrator)")
    sheet.note("integrator: double-sampled SC integrator with a capacitor-reset DAC; side P "
               "integrates into VGP (the OTA's INN), side N into VGN", -1800, -2000, 0.5)
    sheet.note("Branch A samples in phase 2 and integrates in phase 1, branch B the other way "
               "round; early phases (E) switch the virtual-ground side.", -1800, -1950, 0.4)
    sheet.note("RS ties both plates of each Cdac to each other and to VCM in the gaps. Switch "
               "sizes: docs/integrator.md", -1800, -1910, 0.4)
    analog = {"AVDD": "AVDD", "AVSS": "AVSS"}

    # place the OTA, the feedback capacitors and the CMFB
    sheet.note("OTA, Cf, CMFB", -1800, -1750)
    sheet.parts.append("C {blocks/integrator/ota.sym} -1300 -1500 0 0 {name=XOTA}\n")
    ota_pins = {"INP": (-100, -40, "VGN"), "INN": (-100, 40, "VGP"), "OUTP": (100, -10, "OUTP"),
                "OUTN": (100, 10, "OUTN"), "VCMFB": (-100, -60, "VCMFB"),
                "IBIAS": (-100, 60, "IBIAS"), "AVDD": (0, -110, "AVDD"),
                "AVSS": (0, 110, "AVSS")}
    for pin, (dx, dy, net) in ota_pins.items():
        px, py = -1300 + dx, -1500 + dy
        if dx < 0:
            sheet.wire(px, py, px - 60, py, net)
            sheet.label(net, px - 60, py, False)
        elif dx > 0:
            sheet.wire(px, py, px + 60, py, net)
            sheet.label(net, px + 60, py, True)
        else:
            ey = py - 30 if dy < 0 else py + 30
            sheet.wire(px, py, px, ey, net)
            sheet.label(net, px, ey, True)
    sheet.cap("CFP", "VGP", "OUTP", -900, -1500, UNIT_MAIN, CF_UNITS)
    sheet.cap("CFN", "VGN", "OUTN", -750, -1500, UNIT_MAIN, CF_UNITS)
    sheet.inst(SYM_CMFB, "XCM", {"OUTP": "OUTP", "OUTN": "OUTN", "VCMFB": "VCMFB",
                                 "VCM": "VCM", "VB": "VB", "P1": "P1D", "P1B": "P1DB",
                                 "P2": "P2D", "P2B": "P2DB", **analog}, -250, -1500)

    # make VB in a replica of the sinks
    sheet.note("VB: 10 uA from a unit of the OTA's IBIAS diode, 1:2 p mirror, an nfet diode at "
               "the sinks' L (30 uA in all)", 300, -1750, 0.35)
    sheet.mos("MV1", NFET, "NV1", "IBIAS", "AVSS", "AVSS", 400, -1450, REPLICA_N["w"],
              REPLICA_N["l"], REPLICA_N["nf"])
    sheet.mos("MV2", PFET, "NV1", "NV1", "AVDD", "AVDD", 400, -1600, REPLICA_P["w"],
              REPLICA_P["l"], REPLICA_P["nf"])
    sheet.mos("MV3", PFET, "VB", "NV1", "AVDD", "AVDD", 700, -1600, REPLICA_P["w"],
              REPLICA_P["l"], REPLICA_P["nf"], mult=2)
    sheet.mos("MV4", NFET, "VB", "VB", "AVSS", "AVSS", 700, -1450, REPLICA_DIODE["w"],
              REPLICA_DIODE["l"], REPLICA_DIODE["nf"])

    # place each capacitor in a row with its switches
    sheet.note("Cs, Cdac and their switches (tgate, tgate_mid: A on the first net)", -1800,
               -1250)
    rows = switches()
    caps = [(f"CS{side}{branch}", f"CS{side}{branch}_R", f"CS{side}{branch}_L", CS_UNITS)
            for side in "PN" for branch in "AB"]
    caps[2:2] = [("CDACP", "DACP_R", "DACP_L", CDAC_UNITS)]
    caps.append(("CDACN", "DACN_R", "DACN_L", CDAC_UNITS))
    y = -1050
    for name, top, bottom, units in caps:
        sheet.cap(name, top, bottom, -1600, y, UNIT_MAIN, units)
        mine = [row for row in rows if top in row[1:3] or bottom in row[1:3]]
        for k, (inst, a, b, gate, mult, symbol) in enumerate(mine):
            well = {"NW": "VCM"} if symbol is SYM_TGATE_MID else {"AVDD": "AVDD"}
            sheet.inst(symbol, inst, {"A": a, "B": b, "EN": gate, "ENB": f"{gate}B",
                                      "AVSS": "AVSS", **well}, -1250 + 380 * k, y, mult=mult)
        y += 300

    # add the clock generator and the gate nets' dummy loads
    sheet.note("clock generator; dummy gate loads bring each gate net to RS's load", 1000, -1250)
    sheet.inst(SYM_CLKGEN, "XCLK", {**{p: p for p in SYM_CLKGEN.inputs + SYM_CLKGEN.outputs},
                                    "DVDD": "DVDD", "DVSS": "DVSS"}, 1300, -800)
    loads = gate_loads()
    top_load = max(loads.values())
    y = -1050
    for net in GATE_NETS:
        extra = top_load - loads[net]
        if extra <= 0:
            continue
        fingers = max(1, round(extra / TGATE["wn"]))
        sheet.mos(f"MDN{net}", NFET, "DVSS", net, "DVSS", "DVSS", 1900, y, extra, nf=fingers)
        sheet.mos(f"MDP{net}", PFET, "DVDD", f"{net}B", "DVDD", "DVDD", 2200, y,
                  extra * TGATE["wp"] / TGATE["wn"], nf=fingers)
        y += 200
    sheet.ports(INTEGRATOR_PINS, -1800, 1100)
    return sheet


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=HERE)
    out = parser.parse_args().out
    out.mkdir(parents=True, exist_ok=True)
    sheets = [draw_inv(), draw_nand2(), draw_nor2(), draw_tgate(SYM_TGATE, TGATE),
              draw_tgate(SYM_TGATE_MID, TGATE), draw_tgate(SYM_TGATE_CM, TGATE_CM),
              draw_clkbuf(), draw_clkgen(), draw_cmfb(), draw_integrator()]
    symbols = [SYM_INV, SYM_NAND2, SYM_NOR2, SYM_TGATE, SYM_TGATE_MID, SYM_TGATE_CM, SYM_CLKBUF,
               SYM_CLKGEN, SYM_CMFB]
    for sheet in sheets:
        (out / f"{sheet.cell}.sch").write_text(sheet.text())
        print(f"wrote {out / sheet.cell}.sch")
    for symbol in symbols:
        (out / f"{symbol.cell}.sym").write_text(symbol.text())
        print(f"wrote {out / symbol.cell}.sym")


if __name__ == "__main__":
    main()
