"""The integrator's folded-cascode OTA, sized from the gm/ID tables to the settling budget.

    python -m daelith.sizing.ota [--doc docs/ota_sizing.md] [--spice build/sizing/ota.spice]
                                                                                (make sizing)

Topology (cell `ota`, pins INP INN OUTP OUTN VCMFB IBIAS AVDD AVSS): NMOS input pair M1/M2 on
tail M0; PMOS sources M3/M4 fold into PMOS cascodes M5/M6; NMOS cascodes M7/M8 on sinks M9/M10,
whose gates are the CMFB's (VCMFB). The bias network MB1..MB14 makes VBN, VBP, VCP and VCN from
the current into IBIAS: every branch and every OTA device is a whole number of fingers of one
unit current, so that the mirrors are ratios of fingers; VCP and VCN come from self-cascode
(Sooch) stacks whose top device is a finger of the cascode it biases, so that the bottom device's
VDS sets the VDS of the source or sink under that cascode.

Sizing (design review R10 and R11), at ss 125 C with the MiM caps high:
beta = Cf / (Cf + Cs + Cdac + Cin + Cp); CL,eff = CL + Cf (1 - beta) + Cout; the 0.8 V
differential step's error starts at 0.4 V / (1 - a beta) a side (a = Cf / (Cf + CL), Cf's
feed-through); slewing at ID1 = Itail / 2 a side (Itail / CL,eff differential) down to an error
of 1 / (beta gm/ID1), then linear settling with tau = CL,eff / (beta gm1) to 0.1% of the step;
t_slew + t_lin + 1.5 ns must fit in 20 ns, less the design margin. The smallest tail current in
steps of two unit currents that fits is taken. Each corner is then evaluated with the rounded
sizes: a DC solution from the tables (currents through the finger ratios, each device at its own
VDS and VSB), the gain at the output common mode and at both ends of the swing, the unity-gain
frequency with the integrating phase's load, the phase margin from the folding node's pole, the
slew rate, the settling time and the supply current.
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from daelith.netlist import subckt
from daelith.sizing import gmid
from daelith.sizing.gmid import GmidError

AVDD_V = 1.8
VCM_V = 0.9
GRID_UM = 0.005
W_MIN_UM = 0.42  # difftap.2: the least transistor width
PORTS = ["INP", "INN", "OUTP", "OUTN", "VCMFB", "IBIAS", "AVDD", "AVSS"]
CORNER_NAMES = {"tt": "tt 27 C", "ss": "ss 125 C, cap high", "ff": "ff -40 C, cap low"}
MIM_SCALE = {"tt": 1.0, "ss": 2.231 / 2.00, "ff": 1.778 / 2.00}
"""MiM capacitance against typical at each corner: camimc of the kit's rescap files (high
2.231, typical 2.00, low 1.778 fF/um2). Cs, Cf and Cdac are MiM; CL is the bench's ideal load."""


class SizingError(ValueError):
    """A specification that no size meets, or a value that makes no sense."""


@dataclass(frozen=True)
class Loads:
    """The capacitors of one side in the integrating phase, and the parasitics assumed."""

    cs_pf: float = 1.0
    cf_pf: float = 2.0
    cdac_pf: float = 1.0
    cl_pf: float = 0.5
    cp_ff: float = 100.0
    """Virtual ground to ground, besides the OTA's input: switch junctions, the MiM top plates'
    and the shielded route's capacitance (assumed)."""
    c_out_wire_ff: float = 30.0
    """Output node wiring to ground (assumed), besides the OTA's drains and the CMFB."""
    c_cmfb_sense_ff: float = 150.0
    """SC CMFB: the capacitor held between each output and VCMFB."""
    c_cmfb_switched_ff: float = 50.0
    """SC CMFB: each switched capacitor; one set is across output and VCMFB in each phase while
    the other is refreshed between VCM and the CMFB's bias, so each output carries both."""

    def check(self) -> None:
        for name, value in vars(self).items():
            if not isinstance(value, (int, float)) or not value > 0 or not math.isfinite(value):
                raise SizingError(f"capacitance {name} = {value!r} must be a positive number")

    def at(self, corner: str) -> Loads:
        """The loads at a corner: the MiM capacitors scaled, the rest as they are."""
        k = MIM_SCALE[corner]
        return replace(self, cs_pf=self.cs_pf * k, cf_pf=self.cf_pf * k,
                       cdac_pf=self.cdac_pf * k)

    @property
    def c_cmfb_load_ff(self) -> float:
        """What the SC CMFB puts on each output (VCMFB is a virtual ground for differential
        signals): the held capacitor and one switched one."""
        return self.c_cmfb_sense_ff + self.c_cmfb_switched_ff


@dataclass(frozen=True)
class Budget:
    """The settling budget of design review R11, and the gain and swing asked for."""

    step_diff_v: float = 0.8
    accuracy: float = 1e-3
    t_budget_ns: float = 20.0
    t_overhead_ns: float = 1.5
    """Clock buffer delay and switch RC, taken out of the phase."""
    t_margin_ns: float = 2.0
    """Kept free at ss 125 C with cap high when the tail current is chosen."""
    swing_v: float = 0.3
    """Each output's excursion from 0.9 V: 0.6 to 1.2 V, +-0.6 V differential."""
    gain_min_db: float = 55.0
    gain_margin_db: float = 2.0
    """Asked for at ss 125 C at both ends of the swing, over gain_min_db."""

    def check(self) -> None:
        for name in ("step_diff_v", "accuracy", "t_budget_ns", "swing_v"):
            if not getattr(self, name) > 0:
                raise SizingError(f"{name} = {getattr(self, name)!r} must be positive")
        if self.t_overhead_ns + self.t_margin_ns >= self.t_budget_ns:
            raise SizingError(f"no size meets the settling budget: {self.accuracy:.2%} in "
                              f"{self.t_budget_ns:g} ns leaves no time after the "
                              f"{self.t_overhead_ns:g} ns overhead and the {self.t_margin_ns:g} "
                              f"ns margin")


@dataclass(frozen=True)
class Choices:
    """The designer's choices: L and gm/ID of each role at ss 125 C, set points, currents."""

    l_pair_um: float = 0.3
    gm_id_pair: float = 16.0
    """Moderate inversion at ss 125 C (19 at tt, 22 at ff -40 C at the same current): a low VGS
    keeps the tail out of triode with the inputs at 0.9 V."""
    l_src_um: float = 0.5
    gm_id_src: float = 10.0
    """L = 1 um at gm/ID 11 gives 1.4 dB more gain at 2.75 times the width (1 mm a side)."""
    vsd_src_v: float = 0.3
    """VSD of the PMOS sources M3/M4, set by the VCP stack (MB6)."""
    l_pcas_um: float = 0.5
    gm_id_pcas: float = 10.0
    l_ncas_um: float = 0.5
    gm_id_ncas: float = 12.0
    l_sink_um: float = 0.5
    gm_id_sink: float = 12.0
    vds_sink_v: float = 0.3
    """VDS of the NMOS sinks M9/M10, set by the VCN stack (MB14)."""
    l_tail_um: float = 0.5
    gm_id_tail: float = 12.0
    l_mirror_um: float = 1.0
    gm_id_mirror: float = 10.0
    """The NMOS mirror from IBIAS (MB1, MB2, MB5)."""
    i_unit_ua: float = 10.0
    """Current of one finger of each mirror, and of each bias branch."""
    ibias_ua: float = 20.0
    src_over_tail: float = 1.1
    """Each source's current against the tail's: above 1, so the cascodes stay on while the
    pair slews."""
    wf_max_um: float = 8.0
    """Widest finger of a device that is not a unit of a mirror."""


@dataclass
class Device:
    """One transistor of the cell, as the schematic draws it (W is the total width)."""

    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    wf_um: float
    l_um: float
    nf: int
    role: str
    m: int = 1

    @property
    def w_um(self) -> float:
        """W of one instance, as the xschem symbol takes it: nf fingers."""
        return round(self.wf_um * self.nf, 4)

    @property
    def w_total_um(self) -> float:
        """W of all m instances."""
        return round(self.wf_um * self.nf * self.m, 4)


def grid(x_um: float) -> float:
    """Rounded to the 5 nm grid."""
    return round(round(x_um / GRID_UM) * GRID_UM, 4)


# --- small-signal of one device ------------------------------------------------------------

@dataclass
class Op:
    """A device's operating point: current, voltages and small-signal values in SI units."""

    id_a: float
    vgs_v: float
    vds_v: float
    vsb_v: float
    gm_s: float
    gds_s: float
    gmb_s: float
    cgg_f: float
    cdd_f: float
    css_f: float
    ft_hz: float

    @property
    def gm_id(self) -> float:
        return self.gm_s / self.id_a


VDS_MAX_V = 1.3  # the tables' last VDS; a device above it (none in this design) is read there
C_FOLD_WIRE_F = 10e-15  # folding node wiring (assumed)


class Model:
    """The gm/ID tables of one corner, read as whole devices."""

    def __init__(self, corner: str, data_dir: Path = gmid.DATA_DIR) -> None:
        self.corner = corner
        self.tables = {d: gmid.load(d, corner, data_dir) for d in gmid.DEVICES}
        self.clamped: dict[str, float] = {}
        """Devices read at the tables' last VDS though they sit above it: name, VDS."""

    def op(self, dev: Device, vds_v: float, vsb_v: float, *, id_a: float | None = None,
           vgs_v: float | None = None, gm_id: float | None = None) -> Op:
        """The operating point of a device at its VDS and VSB, given its current, VGS or gm/ID."""
        t = self.tables[dev.model]
        vds = min(max(vds_v, 0.1), VDS_MAX_V)
        if vds_v > VDS_MAX_V + 1e-3:
            self.clamped[dev.name] = max(self.clamped.get(dev.name, 0.0), vds_v)
        if vds_v < 0.1 - 1e-9:
            raise SizingError(f"{dev.name} at corner {self.corner}: VDS = {vds_v:.3f} V is "
                              f"below 0.1 V (the device is in triode; no table reaches it)")
        w = dev.w_total_um
        if id_a is not None:
            p = t.at(dev.l_um, vds, vsb_v, id_w_ua_um=id_a * 1e6 / w)
        elif vgs_v is not None:
            p = t.at(dev.l_um, vds, vsb_v, vgs_v=vgs_v)
        else:
            p = t.at(dev.l_um, vds, vsb_v, gm_id=gm_id)
        ident = p["id_w_ua_um"] * w * 1e-6
        gm = p["gm_id_per_v"] * ident
        return Op(ident, p["vgs_v"], vds_v, vsb_v, gm, gm / p["gm_gds"], gm * p["gmb_gm"],
                  p["cgg_ff_um"] * w * 1e-15, p["cdd_ff_um"] * w * 1e-15,
                  p["css_ff_um"] * w * 1e-15, p["ft_ghz"] * 1e9)

    def diode(self, dev: Device, id_a: float, vsb_v: float = 0.0) -> Op:
        """A diode-connected device (VDS = VGS) at a current."""
        vds = 0.7
        for _ in range(30):
            op = self.op(dev, vds, vsb_v, id_a=id_a)
            if abs(op.vgs_v - vds) < 1e-5:
                break
            vds = op.vgs_v
        return op

    def per_width(self, model: str, l_um: float, vds_v: float, vsb_v: float,
                  gm_id: float) -> dict[str, float]:
        """Table values per um of width at a gm/ID (for sizing)."""
        return self.tables[model].at(l_um, min(vds_v, VDS_MAX_V), vsb_v, gm_id=gm_id)


def _bisect(f, lo: float, hi: float, what: str, tol: float = 1e-6) -> float:
    """The root of f between lo and hi (f changes sign there), to tol."""
    flo, fhi = f(lo), f(hi)
    if flo * fhi > 0:
        raise SizingError(f"no solution for {what} between {lo:g} and {hi:g}")
    for _ in range(math.ceil(math.log2((hi - lo) / tol))):
        mid = (lo + hi) / 2
        fm = f(mid)
        if (fm < 0) == (flo < 0):
            lo, flo = mid, fm
        else:
            hi = mid
    return (lo + hi) / 2


# --- the design ------------------------------------------------------------------------------

@dataclass
class Design:
    """Every device of the cell, the choices they came from, and the unit current."""

    devices: dict[str, Device]
    choices: Choices
    itail_ua: float
    isrc_ua: float

    @property
    def icasc_ua(self) -> float:
        return self.isrc_ua - self.itail_ua / 2


def _fingers(w_um: float, wf_max_um: float, even: bool = False) -> tuple[float, int]:
    nf = max(1, math.ceil(w_um / wf_max_um - 1e-9))
    if even and nf % 2:
        nf += 1
    return max(grid(w_um / nf), W_MIN_UM), nf


def make_design(ch: Choices, itail_ua: float, model: Model) -> Design:
    """Size every device at the design corner for a tail current (a whole number of units)."""
    u = ch.i_unit_ua
    n_tail = round(itail_ua / u)
    if n_tail < 2 or n_tail % 2 or abs(n_tail * u - itail_ua) > 1e-6:
        raise SizingError(f"tail current {itail_ua:g} uA is not an even number of "
                          f"{u:g} uA units")
    n_src = max(n_tail // 2 + 1, round(ch.src_over_tail * itail_ua / u))
    isrc = n_src * u
    n_cas = n_src - n_tail // 2
    i_u = u * 1e-6
    vtail = 0.2                       # first guess of the tail node
    vfold = AVDD_V - ch.vsd_src_v
    # one unit of each mirror family carries u; it is k fingers of wf (wf at most wf_max_um),
    # and a device of n units is that unit with m = n, so that finger widths match in a mirror
    pf = model.per_width
    src = _fingers(u / pf("pfet_01v8", ch.l_src_um, ch.vsd_src_v, 0.0,
                          ch.gm_id_src)["id_w_ua_um"], ch.wf_max_um)
    pcas = _fingers(u / pf("pfet_01v8", ch.l_pcas_um, vfold - VCM_V, ch.vsd_src_v,
                           ch.gm_id_pcas)["id_w_ua_um"], ch.wf_max_um)
    ncas = _fingers(u / pf("nfet_01v8", ch.l_ncas_um, VCM_V - ch.vds_sink_v, ch.vds_sink_v,
                           ch.gm_id_ncas)["id_w_ua_um"], ch.wf_max_um)
    tail = _fingers(u / pf("nfet_01v8", ch.l_tail_um, vtail, 0.0, ch.gm_id_tail)["id_w_ua_um"],
                    ch.wf_max_um)
    mir = _fingers(u / pf("nfet_01v8", ch.l_mirror_um, 0.7, 0.0, ch.gm_id_mirror)["id_w_ua_um"],
                   ch.wf_max_um)
    w_pair = (itail_ua / 2) / pf("nfet_01v8", ch.l_pair_um, vfold - vtail, vtail,
                                 ch.gm_id_pair)["id_w_ua_um"]
    w_sink = (n_cas * u) / pf("nfet_01v8", ch.l_sink_um, ch.vds_sink_v, 0.0,
                              ch.gm_id_sink)["id_w_ua_um"]
    pair = _fingers(w_pair, ch.wf_max_um, even=True)
    sink = _fingers(w_sink, ch.wf_max_um, even=True)
    n_bias = round(ch.ibias_ua / u)
    if n_bias < 1 or abs(n_bias * u - ch.ibias_ua) > 1e-6:
        raise SizingError(f"IBIAS = {ch.ibias_ua:g} uA is not a whole number of {u:g} uA units")

    N, P = "nfet_01v8", "pfet_01v8"
    L = {"pair": ch.l_pair_um, "tail": ch.l_tail_um, "src": ch.l_src_um, "pcas": ch.l_pcas_um,
         "ncas": ch.l_ncas_um, "sink": ch.l_sink_um, "mir": ch.l_mirror_um}

    def dev(name, model, d, g, s_, b, unit, l_key, role, m=1):
        return Device(name, model, d, g, s_, b, unit[0], L[l_key], unit[1], role, m)

    devs = [
        dev("M1", N, "FOLDN", "INP", "TAIL", "AVSS", pair, "pair", "input pair"),
        dev("M2", N, "FOLDP", "INN", "TAIL", "AVSS", pair, "pair", "input pair"),
        dev("M0", N, "TAIL", "VBN", "AVSS", "AVSS", tail, "tail", "tail", n_tail),
        dev("M3", P, "FOLDN", "VBP", "AVDD", "AVDD", src, "src", "top source", n_src),
        dev("M4", P, "FOLDP", "VBP", "AVDD", "AVDD", src, "src", "top source", n_src),
        dev("M5", P, "OUTN", "VCP", "FOLDN", "AVDD", pcas, "pcas", "p cascode", n_cas),
        dev("M6", P, "OUTP", "VCP", "FOLDP", "AVDD", pcas, "pcas", "p cascode", n_cas),
        dev("M7", N, "OUTN", "VCN", "SN", "AVSS", ncas, "ncas", "n cascode", n_cas),
        dev("M8", N, "OUTP", "VCN", "SP", "AVSS", ncas, "ncas", "n cascode", n_cas),
        dev("M9", N, "SN", "VCMFB", "AVSS", "AVSS", sink, "sink", "sink (CMFB)"),
        dev("M10", N, "SP", "VCMFB", "AVSS", "AVSS", sink, "sink", "sink (CMFB)"),
        dev("MB1", N, "IBIAS", "IBIAS", "AVSS", "AVSS", mir, "mir", "bias: IBIAS diode", n_bias),
        dev("MB2", N, "VBP", "IBIAS", "AVSS", "AVSS", mir, "mir", "bias: VBP sink"),
        dev("MB3", P, "NB3", "VBP", "AVDD", "AVDD", src, "src", "bias: VBP diode (M3 unit)"),
        dev("MB4", P, "VBP", "VCP", "NB3", "AVDD", pcas, "pcas", "bias: VBP cascode (M5 unit)"),
        dev("MB5", N, "VCP", "IBIAS", "AVSS", "AVSS", mir, "mir", "bias: VCP sink"),
        dev("MB6", P, "NB6", "VCP", "AVDD", "AVDD", (1.0, 1), "src", "bias: VCP stack bottom"),
        dev("MB7", P, "VCP", "VCP", "NB6", "AVDD", pcas, "pcas", "bias: VCP stack top (M5 unit)"),
        dev("MB8", P, "NB8", "VBP", "AVDD", "AVDD", src, "src", "bias: VBN source (M3 unit)"),
        dev("MB9", P, "VBN", "VCP", "NB8", "AVDD", pcas, "pcas", "bias: VBN cascode (M5 unit)"),
        dev("MB10", N, "VBN", "VBN", "AVSS", "AVSS", tail, "tail", "bias: VBN diode (M0 unit)"),
        dev("MB11", P, "NB11", "VBP", "AVDD", "AVDD", src, "src", "bias: VCN source (M3 unit)"),
        dev("MB12", P, "VCN", "VCP", "NB11", "AVDD", pcas, "pcas", "bias: VCN cascode (M5 unit)"),
        dev("MB13", N, "VCN", "VCN", "NB13", "AVSS", ncas, "ncas", "bias: VCN stack top (M7 unit)"),
        dev("MB14", N, "NB13", "VCN", "AVSS", "AVSS", (1.0, 1), "sink", "bias: VCN stack bottom"),
    ]
    d = {dev.name: dev for dev in devs}
    # the self-cascode bottoms: their VDS at the unit current is the set point
    top = model.diode(d["MB7"], i_u, vsb_v=ch.vsd_src_v)
    _stack_bottom(model, d["MB6"], top.vgs_v + ch.vsd_src_v, ch.vsd_src_v, i_u)
    top = model.diode(d["MB13"], i_u, vsb_v=ch.vds_sink_v)
    _stack_bottom(model, d["MB14"], top.vgs_v + ch.vds_sink_v, ch.vds_sink_v, i_u)
    for one in d.values():
        if one.wf_um > ch.wf_max_um and one.nf == 1:
            one.wf_um, one.nf = _fingers(one.wf_um, ch.wf_max_um)
        if one.wf_um < W_MIN_UM:
            raise SizingError(f"{one.name}: a finger of {one.wf_um:g} um is under the kit's "
                              f"least width, {W_MIN_UM:g} um")
    return Design(d, ch, itail_ua, isrc)


def _stack_bottom(model: Model, dev: Device, vgs_v: float, vds_v: float, id_a: float) -> None:
    """Size a self-cascode stack's bottom device: at id_a and vgs_v its VDS is vds_v. Its L is
    the one chosen, or the next longer of the tables' if the width would be under the kit's
    least (0.42 um)."""
    for l_um in [dev.l_um] + [x for x in gmid.L_UM if x > dev.l_um]:
        unit = replace(dev, wf_um=1.0, nf=1, m=1, l_um=l_um)
        w = grid(id_a / model.op(unit, vds_v, 0.0, vgs_v=vgs_v).id_a)
        if w >= W_MIN_UM:
            dev.wf_um, dev.l_um = w, l_um
            return
    raise SizingError(f"{dev.name}: no L up to {gmid.L_UM[-1]:g} um gives a width of "
                      f"{W_MIN_UM:g} um or more")


# --- the DC solution and the figures of one corner --------------------------------------------

@dataclass
class Corner:
    """One corner's DC solution and predicted figures (a side, unless named differential)."""

    corner: str
    nodes_v: dict[str, float]
    currents_ua: dict[str, float]
    ops: dict[str, Op]
    loads: Loads
    cin_ff: float
    cout_ff: float
    cfold_ff: float
    beta: float
    cl_eff_pf: float
    gain_cm_db: float
    gain_ends_db: float
    gain_lo_db: float
    gain_hi_db: float
    rout_up_kohm: float
    rout_down_kohm: float
    ugf_mhz: float
    ugf_bench_mhz: float
    loop_ugf_mhz: float
    phase_margin_deg: float
    fold_pole_mhz: float
    slew_v_us: float
    e0_v: float
    e_lin_v: float
    t_slew_ns: float
    t_lin_ns: float
    tau_ns: float
    t_settle_ns: float
    supply_ua: float
    swing_v: tuple[float, float]


def solve(design: Design, corner: str, loads: Loads, budget: Budget,
          data_dir: Path = gmid.DATA_DIR, model: Model | None = None) -> Corner:
    """The DC solution of the cell at a corner from the tables, and its predicted figures."""
    loads.check()
    model = model or Model(corner, data_dir)
    d = design.devices
    ch = design.choices
    ib = ch.ibias_ua * 1e-6
    ops: dict[str, Op] = {}
    ops["MB1"] = model.diode(d["MB1"], ib)
    v_ibias = ops["MB1"].vgs_v

    def sink(name: str, v_drain: float) -> Op:
        return model.op(d[name], v_drain, 0.0, vgs_v=v_ibias)

    # VCP: MB5 sinks from the stack MB6 (bottom) + MB7 (top, diode)
    vcp = 0.5
    for _ in range(20):
        ops["MB5"] = sink("MB5", vcp)
        i = ops["MB5"].id_a

        def miss(vsd6: float) -> float:
            t = model.diode(d["MB7"], i, vsb_v=vsd6)
            return model.op(d["MB6"], vsd6, 0.0, vgs_v=t.vgs_v + vsd6).id_a - i
        vsd6 = _bisect(miss, 0.1, 0.4, f"VSD of MB6 at corner {corner}")
        ops["MB7"] = model.diode(d["MB7"], i, vsb_v=vsd6)
        ops["MB6"] = model.op(d["MB6"], vsd6, 0.0, id_a=i)
        new = AVDD_V - vsd6 - ops["MB7"].vgs_v
        if abs(new - vcp) < 1e-5:
            break
        vcp = new

    def cascoded_source(src: str, cas: str, i_a: float | None, vsg_src: float | None,
                        v_drain: float) -> tuple[float, Op, Op]:
        """A p source under a p cascode on VCP: its VSD and both operating points."""
        vsd = 0.3
        for _ in range(40):
            if i_a is None:
                s_op = model.op(d[src], vsd, 0.0, vgs_v=vsg_src)
            else:
                s_op = model.op(d[src], vsd, 0.0, id_a=i_a)
            c_op = model.op(d[cas], max(AVDD_V - vsd - v_drain, 0.1), vsd, id_a=s_op.id_a)
            new = AVDD_V - (vcp + c_op.vgs_v)
            if abs(new - vsd) < 1e-6:
                break
            vsd = 0.5 * (vsd + new)
        return vsd, s_op, c_op

    # VBP: MB2 sinks from MB3 (diode through the cascode MB4)
    vbp = 0.7
    for _ in range(30):
        ops["MB2"] = sink("MB2", vbp)
        vsd3b, ops["MB3"], ops["MB4"] = cascoded_source("MB3", "MB4", ops["MB2"].id_a, None, vbp)
        new = AVDD_V - ops["MB3"].vgs_v
        if abs(new - vbp) < 1e-6:
            break
        vbp = 0.5 * (vbp + new)
    vsg_p = AVDD_V - vbp
    # VBN: MB8 + MB9 into the diode MB10
    vbn = 0.6
    for _ in range(30):
        _, ops["MB8"], ops["MB9"] = cascoded_source("MB8", "MB9", None, vsg_p, vbn)
        ops["MB10"] = model.diode(d["MB10"], ops["MB8"].id_a)
        if abs(ops["MB10"].vgs_v - vbn) < 1e-6:
            break
        vbn = ops["MB10"].vgs_v
    # VCN: MB11 + MB12 into the stack MB13 (top, diode) + MB14 (bottom)
    vcn = 0.9
    for _ in range(30):
        _, ops["MB11"], ops["MB12"] = cascoded_source("MB11", "MB12", None, vsg_p, vcn)
        i = ops["MB11"].id_a

        def miss_n(vds14: float) -> float:
            t = model.diode(d["MB13"], i, vsb_v=vds14)
            return model.op(d["MB14"], vds14, 0.0, vgs_v=t.vgs_v + vds14).id_a - i
        vds14 = _bisect(miss_n, 0.1, 0.4, f"VDS of MB14 at corner {corner}")
        ops["MB13"] = model.diode(d["MB13"], i, vsb_v=vds14)
        ops["MB14"] = model.op(d["MB14"], vds14, 0.0, id_a=i)
        new = vds14 + ops["MB13"].vgs_v
        if abs(new - vcn) < 1e-6:
            break
        vcn = new

    def core(vout: float) -> dict[str, object]:
        """The core at one output voltage (both sides alike), currents from the mirrors."""
        vtail, vsd3, vsn = 0.2, 0.3, 0.25
        for _ in range(80):
            vfold = AVDD_V - vsd3
            m0 = model.op(d["M0"], vtail, 0.0, vgs_v=vbn)
            id1 = m0.id_a / 2
            m1 = model.op(d["M1"], vfold - vtail, vtail, id_a=id1)
            m3 = model.op(d["M3"], vsd3, 0.0, vgs_v=vsg_p)
            icas = m3.id_a - id1
            if icas <= 0:
                raise SizingError(f"corner {corner}: the sources carry less than the pair")
            m5 = model.op(d["M5"], max(vfold - vout, 0.1), vsd3, id_a=icas)
            m7 = model.op(d["M7"], max(vout - vsn, 0.1), vsn, id_a=icas)
            new_tail = VCM_V - m1.vgs_v
            new_vsd3 = AVDD_V - (vcp + m5.vgs_v)
            new_vsn = vcn - m7.vgs_v
            step = max(abs(new_tail - vtail), abs(new_vsd3 - vsd3), abs(new_vsn - vsn))
            vtail = 0.5 * (vtail + new_tail)
            vsd3 = 0.5 * (vsd3 + new_vsd3)
            vsn = 0.5 * (vsn + new_vsn)
            if step < 1e-6:
                break
        m9 = model.op(d["M9"], vsn, 0.0, id_a=icas)
        if vfold - vout < 0.1 or vout - vsn < 0.1:
            raise SizingError(f"corner {corner}: a cascode is in triode at the output "
                              f"{vout:.2f} V")
        r_src = 1 / (m1.gds_s + m3.gds_s)
        r_up = 1 / m5.gds_s + r_src + (m5.gm_s + m5.gmb_s) / m5.gds_s * r_src
        r_dn = 1 / m7.gds_s + 1 / m9.gds_s + (m7.gm_s + m7.gmb_s) / m7.gds_s / m9.gds_s
        rout = r_up * r_dn / (r_up + r_dn)
        return {"M0": m0, "M1": m1, "M3": m3, "M5": m5, "M7": m7, "M9": m9, "rout": rout,
                "r_up": r_up, "r_dn": r_dn, "vtail": vtail, "vfold": vfold, "vsn": vsn}

    mid = core(VCM_V)
    lo = core(VCM_V - budget.swing_v)
    hi = core(VCM_V + budget.swing_v)
    for name, twin in (("M0", None), ("M1", "M2"), ("M3", "M4"), ("M5", "M6"), ("M7", "M8"),
                       ("M9", "M10")):
        ops[name] = mid[name]
        if twin:
            ops[twin] = mid[name]
    m0, m1, m3, m5, m7, m9 = (mid[k] for k in ("M0", "M1", "M3", "M5", "M7", "M9"))
    gm1 = m1.gm_s
    gain_cm = gm1 * mid["rout"]
    # differential gain with one output at each end: the mean of the two sides' resistances
    gain_ends = gm1 * (lo["rout"] + hi["rout"]) / 2

    ld = loads.at(corner)
    cin = m1.cgg_f
    cs, cf, cdac, cl = (x * 1e-12 for x in (ld.cs_pf, ld.cf_pf, ld.cdac_pf, ld.cl_pf))
    cp = ld.cp_ff * 1e-15
    cout = m5.cdd_f + m7.cdd_f + (ld.c_cmfb_load_ff + ld.c_out_wire_ff) * 1e-15
    beta = cf / (cf + cs + cdac + cin + cp)
    cl_eff = cl + cf * (1 - beta) + cout
    cfold = m1.cdd_f + m3.cdd_f + m5.css_f + C_FOLD_WIRE_F
    p_fold = (m5.gm_s + m5.gmb_s) / cfold
    p_out = 1 / (mid["rout"] * cl_eff)
    loop_w = _unity(beta * gain_cm, p_out, p_fold)
    pm = 180 - math.degrees(math.atan(loop_w / p_out) + math.atan(loop_w / p_fold))
    ugf_w = _unity(gain_cm, p_out, p_fold)
    c_bench = cl + cf * (cs + cdac + cp) / (cf + cs + cdac + cp) + cout
    ugf_bench_w = _unity(gain_cm, 1 / (mid["rout"] * c_bench), p_fold)
    # settling: Cf's feed-through, slewing at ID1 a side, then linear settling
    tau = cl_eff / (beta * gm1)
    a = cf / (cf + cl)
    step_side = budget.step_diff_v / 2
    e0 = step_side / (1 - a * beta)
    e_lin = min(1 / (beta * m1.gm_id), e0)
    t_slew = (e0 - e_lin) * cl_eff / (m0.id_a / 2)
    t_lin = tau * math.log(e_lin / (budget.accuracy * step_side))
    t_settle = t_slew + t_lin + budget.t_overhead_ns * 1e-9
    branches = ops["MB3"].id_a + ops["MB6"].id_a + ops["MB8"].id_a + ops["MB11"].id_a
    supply = 2 * m3.id_a + branches + ib
    swing = (mid["vsn"] + 2 / m7.gm_id, mid["vfold"] - 2 / m5.gm_id)
    nodes = {"IBIAS": v_ibias, "VBP": vbp, "VCP": vcp, "VBN": vbn, "VCN": vcn,
             "TAIL": mid["vtail"], "FOLDN/FOLDP": mid["vfold"], "SN/SP": mid["vsn"],
             "VCMFB": m9.vgs_v, "NB3": AVDD_V - vsd3b}
    currents = {"tail M0": m0.id_a * 1e6, "pair M1, M2 (each)": m1.id_a * 1e6,
                "sources M3, M4 (each)": m3.id_a * 1e6,
                "cascodes M5..M8 (each)": m5.id_a * 1e6, "IBIAS": ib * 1e6,
                "bias branches MB3, MB6, MB8, MB11": branches * 1e6}
    return Corner(
        corner=corner, nodes_v=nodes, currents_ua=currents, ops=ops, loads=ld,
        cin_ff=cin * 1e15, cout_ff=cout * 1e15, cfold_ff=cfold * 1e15, beta=beta,
        cl_eff_pf=cl_eff * 1e12, gain_cm_db=_db(gain_cm), gain_ends_db=_db(gain_ends),
        gain_lo_db=_db(gm1 * lo["rout"]), gain_hi_db=_db(gm1 * hi["rout"]),
        rout_up_kohm=mid["r_up"] / 1e3, rout_down_kohm=mid["r_dn"] / 1e3,
        ugf_mhz=ugf_w / (2 * math.pi) / 1e6, ugf_bench_mhz=ugf_bench_w / (2 * math.pi) / 1e6,
        loop_ugf_mhz=loop_w / (2 * math.pi) / 1e6, phase_margin_deg=pm,
        fold_pole_mhz=p_fold / (2 * math.pi) / 1e6, slew_v_us=m0.id_a / cl_eff * 1e-6,
        e0_v=e0, e_lin_v=e_lin, t_slew_ns=t_slew * 1e9, t_lin_ns=t_lin * 1e9, tau_ns=tau * 1e9,
        t_settle_ns=t_settle * 1e9, supply_ua=supply * 1e6, swing_v=swing)


def _db(x: float) -> float:
    return 20 * math.log10(x)


def _unity(a0: float, p1: float, p2: float) -> float:
    """The angular frequency where a0 / ((1 + s/p1)(1 + s/p2)) has magnitude 1."""
    def mag(w: float) -> float:
        return a0 / math.sqrt((1 + (w / p1) ** 2) * (1 + (w / p2) ** 2)) - 1
    return math.exp(_bisect(lambda lw: mag(math.exp(lw)), math.log(p1), math.log(p2 * 100),
                            "the unity-gain frequency"))


# --- sizing to the budget ---------------------------------------------------------------------

@dataclass
class Sized:
    """The design and its figures at each corner."""

    design: Design
    corners: dict[str, Corner]
    loads: Loads
    budget: Budget
    clamped: dict[str, float]


def size(choices: Choices = Choices(), loads: Loads = Loads(), budget: Budget = Budget(),
         data_dir: Path = gmid.DATA_DIR) -> Sized:
    """The smallest tail current (in steps of two units) whose settling at ss 125 C with cap
    high fits the budget less its margin; then the figures at every corner."""
    loads.check()
    budget.check()
    models = {c: Model(c, data_dir) for c in CORNER_NAMES}
    step = 2 * choices.i_unit_ua
    t_goal = budget.t_budget_ns - budget.t_margin_ns

    def t_at(n: int) -> tuple[float, Design, Corner]:
        design = make_design(choices, n * step, models["ss"])
        got = solve(design, "ss", loads, budget, model=models["ss"])
        return got.t_settle_ns, design, got

    tried: list[tuple[int, float]] = []
    n, hit = 4, None
    while n <= 128:                       # 80 uA to 2.56 mA of tail, doubling
        t, _, _ = t_at(n)
        tried.append((n, t))
        if t <= t_goal:
            hit = n
            break
        n *= 2
    if hit is None:
        best_n, best_t = min(tried, key=lambda x: x[1])
        raise SizingError(f"no size meets the settling budget: {budget.accuracy:.2%} of a "
                          f"{budget.step_diff_v:g} V step in {budget.t_budget_ns:g} ns "
                          f"({t_goal:g} ns with the margin) at ss 125 C; the fastest tried, "
                          f"a tail of {best_n * step:g} uA, takes {best_t:.1f} ns")
    lo_n = tried[-2][0] if len(tried) > 1 else 1
    hi_n = hit
    while hi_n - lo_n > 1:                # t falls as the tail grows, here
        mid = (lo_n + hi_n) // 2
        if t_at(mid)[0] <= t_goal:
            hi_n = mid
        else:
            lo_n = mid
    _, design, _ = t_at(hi_n)
    corners = {c: solve(design, c, loads, budget, model=models[c]) for c in CORNER_NAMES}
    check_gain(corners["ss"], budget)
    clamped: dict[str, float] = {}
    for m in models.values():
        for name, v in m.clamped.items():
            clamped[name] = max(clamped.get(name, 0.0), v)
    return Sized(design, corners, loads, budget, clamped)


def check_gain(ss: Corner, budget: Budget) -> None:
    """The gain at the swing ends at ss 125 C must reach the floor plus its margin."""
    floor = budget.gain_min_db + budget.gain_margin_db
    if ss.gain_ends_db < floor:
        raise SizingError(f"the gain at the swing ends at ss 125 C, {ss.gain_ends_db:.2f} dB, "
                          f"is under {budget.gain_min_db:g} dB plus the {budget.gain_margin_db:g} "
                          f"dB margin; choose longer cascodes, sources or sinks")


# --- views: the subcircuit, the device table, the report --------------------------------------

KIT_NAME = {"nfet_01v8": "sky130_fd_pr__nfet_01v8", "pfet_01v8": "sky130_fd_pr__pfet_01v8"}


def device_line(dev: Device) -> str:
    """One instance as the kit's xschem symbol writes it (W total; ad, as, pd, ps from nf)."""
    w, nf = dev.w_um, dev.nf
    ad = int((nf + 1) / 2) * w / nf * 0.29
    as_ = int((nf + 2) / 2) * w / nf * 0.29
    pd = 2 * int((nf + 1) / 2) * (w / nf + 0.29)
    ps = 2 * int((nf + 2) / 2) * (w / nf + 0.29)
    return (f"X{dev.name} {dev.d} {dev.g} {dev.s} {dev.b} {KIT_NAME[dev.model]} L={dev.l_um:g} "
            f"W={w:g} nf={nf} ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g} "
            f"nrd={0.29 / w:.6g} nrs={0.29 / w:.6g} sa=0 sb=0 sd=0 mult={dev.m} m={dev.m}")


def spice(design: Design) -> str:
    """The sized OTA as the subcircuit `ota` (pins INP INN OUTP OUTN VCMFB IBIAS AVDD AVSS)."""
    lines = [device_line(dev) for dev in design.devices.values()]
    return subckt("ota", PORTS, lines,
                  about=f"folded-cascode OTA, IBIAS = {design.choices.ibias_ua:g} uA into the pin",
                  generator="daelith.sizing.ota, make sizing")


def device_table(design: Design) -> list[str]:
    """The device table in markdown: what the schematic must match."""
    out = ["| device | model | D | G | S | B | W (um) | L (um) | nf | m | W x m (um) | "
           "W/finger (um) | role |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for dev in design.devices.values():
        out.append(f"| {dev.name} | {dev.model} | {dev.d} | {dev.g} | {dev.s} | {dev.b} | "
                   f"{dev.w_um:g} | {dev.l_um:g} | {dev.nf} | {dev.m} | {dev.w_total_um:g} | "
                   f"{dev.wf_um:g} | {dev.role} |")
    return out


def _row(name: str, corners: dict[str, Corner], value, fmt: str) -> str:
    return f"| {name} | " + " | ".join(format(value(c), fmt) for c in corners.values()) + " |"


def figures_table(sized: Sized) -> list[str]:
    """The predicted figures at each corner, as a markdown table."""
    cs = sized.corners
    head = "| figure | " + " | ".join(CORNER_NAMES[c] for c in cs) + " |"
    out = [head, "|---" * (len(cs) + 1) + "|"]
    rows = [
        ("supply current, IBIAS included (uA)", lambda c: c.supply_ua, ".0f"),
        ("tail current M0 (uA)", lambda c: c.currents_ua["tail M0"], ".1f"),
        ("source current M3, M4, each (uA)",
         lambda c: c.currents_ua["sources M3, M4 (each)"], ".1f"),
        ("cascode current M5..M8, each (uA)",
         lambda c: c.currents_ua["cascodes M5..M8 (each)"], ".1f"),
        ("DC gain, outputs at 0.9 V (dB)", lambda c: c.gain_cm_db, ".1f"),
        ("DC gain, outputs at the swing ends (dB)", lambda c: c.gain_ends_db, ".1f"),
        ("  one side at the low end, 0.6 V (dB)", lambda c: c.gain_lo_db, ".1f"),
        ("  one side at the high end, 1.2 V (dB)", lambda c: c.gain_hi_db, ".1f"),
        ("output resistance, up / down (kohm)",
         lambda c: f"{c.rout_up_kohm:.0f} / {c.rout_down_kohm:.0f}", ""),
        ("unity-gain frequency, load CL,eff (MHz)", lambda c: c.ugf_mhz, ".0f"),
        ("unity-gain frequency, bench load (MHz)", lambda c: c.ugf_bench_mhz, ".0f"),
        ("loop unity-gain frequency, beta A (MHz)", lambda c: c.loop_ugf_mhz, ".0f"),
        ("folding-node pole (MHz)", lambda c: c.fold_pole_mhz, ".0f"),
        ("phase margin estimate (deg)", lambda c: c.phase_margin_deg, ".0f"),
        ("slew rate, differential, Itail / CL,eff (V/us)", lambda c: c.slew_v_us, ".0f"),
        ("feedback factor beta", lambda c: c.beta, ".3f"),
        ("Cin, Cout, Cfold (fF)",
         lambda c: f"{c.cin_ff:.0f}, {c.cout_ff:.0f}, {c.cfold_ff:.0f}", ""),
        ("CL,eff (pF)", lambda c: c.cl_eff_pf, ".2f"),
        ("error after feed-through e0, a side (V)", lambda c: c.e0_v, ".3f"),
        ("error where slewing ends, 1/(beta gm/ID) (V)", lambda c: c.e_lin_v, ".3f"),
        ("t_slew (ns)", lambda c: c.t_slew_ns, ".2f"),
        ("tau (ns)", lambda c: c.tau_ns, ".2f"),
        ("t_lin to 0.1% (ns)", lambda c: c.t_lin_ns, ".2f"),
        ("t_slew + t_lin + 1.5 ns (ns; budget 20)", lambda c: c.t_settle_ns, ".2f"),
        ("output swing a side, Vdsat = 2/(gm/ID) (V)",
         lambda c: f"{c.swing_v[0]:.2f} to {c.swing_v[1]:.2f}", ""),
        ("gm/ID of the pair (1/V)", lambda c: c.ops["M1"].gm_id, ".1f"),
    ]
    for name, value, fmt in rows:
        out.append(_row(name, cs, value, fmt))
    for node in next(iter(cs.values())).nodes_v:
        out.append(_row(f"V({node}) (V)", cs, lambda c, n=node: c.nodes_v[n], ".3f"))
    return out


def operating_table(corner: Corner) -> list[str]:
    """Each device's operating point at one corner."""
    out = ["| device | ID (uA) | VGS (V) | VDS (V) | VSB (V) | gm/ID (1/V) | gm/gds | fT (GHz) |",
           "|---|---|---|---|---|---|---|---|"]
    for name, op in corner.ops.items():
        out.append(f"| {name} | {op.id_a * 1e6:.1f} | {op.vgs_v:.3f} | {op.vds_v:.3f} | "
                   f"{op.vsb_v:.3f} | {op.gm_id:.1f} | {op.gm_s / op.gds_s:.0f} | "
                   f"{op.ft_hz / 1e9:.2f} |")
    return out


def hand_check(c: Corner, budget: Budget) -> list[str]:
    """Slew and settling at one corner, written out with rounded numbers a reader can redo."""
    ld = c.loads
    gm1_ms = c.ops["M1"].gm_s * 1e3
    gm_id = c.ops["M1"].gm_id
    id1_ua = c.ops["M1"].id_a * 1e6
    cin_pf, cp_pf, cout_pf = round(c.cin_ff) / 1e3, ld.cp_ff / 1e3, round(c.cout_ff) / 1e3
    den = ld.cf_pf + ld.cs_pf + ld.cdac_pf + cin_pf + cp_pf
    beta = ld.cf_pf / den
    cl_eff = ld.cl_pf + ld.cf_pf * (1 - beta) + cout_pf
    a = ld.cf_pf / (ld.cf_pf + ld.cl_pf)
    e0 = 0.4 / (1 - a * beta)
    e_lin = 1 / (beta * gm_id)
    sr_side = id1_ua / cl_eff / 1e3            # V/ns: uA / pF = V/us
    t_slew = (e0 - e_lin) / sr_side
    tau = cl_eff / (beta * gm1_ms)            # pF / mS = ns
    t_lin = tau * math.log(e_lin / 0.0004)
    total = t_slew + t_lin + budget.t_overhead_ns
    return [
        f"At {CORNER_NAMES[c.corner]}, from the operating point of M1 (ID1 = {id1_ua:.1f} uA, "
        f"gm1 = {gm1_ms:.3f} mS, gm/ID = {gm_id:.2f} /V), Cin = {cin_pf * 1e3:.0f} fF and "
        f"Cout = {cout_pf * 1e3:.0f} fF, with the MiM capacitors at this corner (Cs = "
        f"{ld.cs_pf:.3f}, Cf = {ld.cf_pf:.3f}, Cdac = {ld.cdac_pf:.3f} pF), CL = {ld.cl_pf:g} pF "
        f"and Cp = {cp_pf * 1e3:.0f} fF:",
        "",
        f"    beta   = Cf / (Cf + Cs + Cdac + Cin + Cp) = {ld.cf_pf:.3f} / {den:.3f} = {beta:.3f}",
        f"    CL,eff = CL + Cf (1 - beta) + Cout = {ld.cl_pf:g} + {ld.cf_pf:.3f} x {1 - beta:.3f} "
        f"+ {cout_pf:.3f} = {cl_eff:.3f} pF",
        f"    a      = Cf / (Cf + CL) = {a:.3f};  e0 = 0.4 V / (1 - a beta) = {e0:.3f} V",
        f"    e_lin  = 1 / (beta gm/ID) = 1 / ({beta:.3f} x {gm_id:.2f}) = {e_lin:.3f} V",
        f"    slew a side = ID1 / CL,eff = {id1_ua:.1f} uA / {cl_eff:.3f} pF = "
        f"{sr_side * 1e3:.1f} V/us;  t_slew = ({e0:.3f} - {e_lin:.3f}) / {sr_side:.4f} V/ns "
        f"= {t_slew:.2f} ns",
        f"    tau    = CL,eff / (beta gm1) = {cl_eff:.3f} / ({beta:.3f} x {gm1_ms:.3f}) = "
        f"{tau:.3f} ns;  t_lin = tau ln({e_lin:.3f} / 0.4 mV) = {t_lin:.2f} ns",
        f"    total  = {t_slew:.2f} + {t_lin:.2f} + {budget.t_overhead_ns:g} = {total:.2f} ns "
        f"(the sizing code: {c.t_settle_ns:.2f} ns; budget {budget.t_budget_ns:g} ns)",
    ]


def report(sized: Sized) -> str:
    """docs/ota_sizing.md: the device table first, then the figures at each corner."""
    d, ld, bud = sized.design, sized.loads, sized.budget
    ch = d.choices
    ss = sized.corners["ss"]
    lines = [
        "# OTA sizing: the integrator's folded-cascode OTA",
        "",
        "Generated by daelith.sizing.ota with `make sizing`, from the gm/ID tables in data/gmid "
        "(`make gmid`); do not edit. Cell `ota`, pins INP INN OUTP OUTN VCMFB IBIAS AVDD AVSS.",
        "",
        f"IBIAS: **{ch.ibias_ua:g} uA into the pin** (from an ideal source in the benches; it "
        f"counts in the supply current). Unit current of every mirror finger and bias branch: "
        f"{ch.i_unit_ua:g} uA. Tail {d.itail_ua:g} uA, sources {d.isrc_ua:g} uA each, cascodes "
        f"{d.icasc_ua:g} uA each (nominal finger ratios; the solved currents below differ by "
        f"the mirrors' VDS).",
        "",
        "## Devices",
        "",
        "Instances are written `X<name>` in SPICE (the kit's devices are subcircuits). W is the "
        "width of one instance of nf fingers, as the kit's xschem symbol takes it (every finger "
        "on the 5 nm grid); m instances in parallel (mult = m). A mirror's devices are m units "
        "of the same nf fingers, so that their finger widths match.",
        "",
        *device_table(d),
        "",
        "Internal nets: TAIL, FOLDN, FOLDP, SN, SP; bias VBN, VBP, VCP, VCN and the stacks' "
        "middle nodes NB3, NB6, NB8, NB11, NB13.",
        "",
        "## Predicted figures",
        "",
        f"Outputs at 0.9 V common mode, inputs at 0.9 V; the swing is {bud.swing_v:g} V a side "
        f"({VCM_V - bud.swing_v:.1f} to {VCM_V + bud.swing_v:.1f} V, +-{2 * bud.swing_v:.1f} V "
        "differential). Gain from gm1 and each device's gm/gds at its own VDS and VSB (design "
        "review R10); at the swing ends it is the differential gain with one output at each end "
        "(the mean of the two sides' output resistances). Settling as design review R11: the "
        "0.8 V differential step, Cf's feed-through, slewing, then linear settling to 0.1%.",
        "",
        *figures_table(sized),
        "",
        f"Sized at ss 125 C with cap high: the smallest tail (in steps of "
        f"{2 * ch.i_unit_ua:g} uA) whose settling fits {bud.t_budget_ns - bud.t_margin_ns:g} ns "
        f"({bud.t_margin_ns:g} ns of margin in the {bud.t_budget_ns:g} ns budget). The gain "
        f"asked for at ss 125 C at the swing ends: {bud.gain_min_db:g} dB plus "
        f"{bud.gain_margin_db:g} dB of margin; predicted {ss.gain_ends_db:.1f} dB.",
        "",
        "## Loads and parasitics assumed (a side)",
        "",
        "| item | value | note |",
        "|---|---|---|",
        f"| Cs, Cf, Cdac | {ld.cs_pf:g}, {ld.cf_pf:g}, {ld.cdac_pf:g} pF | MiM: "
        f"x{MIM_SCALE['ss']:.4f} at ss (cap high), x{MIM_SCALE['ff']:.4f} at ff (cap low), "
        "from the kit's camimc |",
        f"| CL | {ld.cl_pf:g} pF | the bench's load, ideal, not scaled |",
        f"| Cp | {ld.cp_ff:g} fF | virtual ground: switch junctions, top plates, shielded route |",
        "| Cin | from the tables | M1's gate capacitance (cgg) |",
        f"| output wiring | {ld.c_out_wire_ff:g} fF | |",
        f"| SC CMFB, held capacitor | {ld.c_cmfb_sense_ff:g} fF | output to VCMFB |",
        f"| SC CMFB, switched capacitor | {ld.c_cmfb_switched_ff:g} fF | two sets a side; one "
        "set across output and VCMFB in each phase |",
        f"| SC CMFB load on each output | {ld.c_cmfb_load_ff:g} fF | VCMFB is a virtual ground "
        "for differential signals |",
        f"| folding node wiring | {C_FOLD_WIRE_F * 1e15:g} fF | |",
        "| Cout | from the tables | drains of M5 and M7 (cdd), plus the CMFB and wiring |",
        "",
        f"The SC CMFB's VCMFB node carries the gates of M9 and M10, "
        f"{2 * ss.ops['M9'].cgg_f * 1e15:.0f} fF at ss 125 C: the held capacitors divide a "
        f"common-mode change by 2 x {ld.c_cmfb_sense_ff:g} / (2 x {ld.c_cmfb_sense_ff:g} + "
        f"{2 * ss.ops['M9'].cgg_f * 1e15:.0f}) = "
        f"{2 * ld.c_cmfb_sense_ff / (2 * ld.c_cmfb_sense_ff + 2 * ss.ops['M9'].cgg_f * 1e15):.2f}"
        f" on its way to the sinks. The CMFB's bias reference is VCMFB at the corner "
        "(" + ", ".join(f"{c}: {x.nodes_v['VCMFB']:.3f} V" for c, x in sized.corners.items())
        + ").",
        "",
        "## Hand check of slew and settling",
        "",
        *hand_check(ss, bud),
        "",
        "## Operating points at ss 125 C",
        "",
        *operating_table(ss),
        "",
        "## Checks of these figures",
        "",
        "| figure | checked by | bound |",
        "|---|---|---|",
        "| DC gain at 0.9 V, unity-gain frequency (bench load), supply current | ngspice, tt 27 C "
        "and ss 125 C, ideal bench: tests/sim/test_ota_ngspice.py (`make sim`) | 2 dB, "
        "25%, 25% |",
        "| phase margin; V(TAIL), V(FOLDN), V(SN), on which the swing rests | the same runs | "
        "10 deg; 50 mV |",
        "| slew rate, slewing and settling times | the hand check above | |",
        "| the tables' lookup between grid points | ngspice, one nfet off every grid line: "
        "tests/sim/test_gmid_point.py | 10% ID/W, 5% gm/ID, 15% gm/gds |",
        "",
        "## What this does not cover",
        "",
        "- Narrow-width and layout effects: the tables are of one 1 um finger; the devices "
        "scale them by width. The ngspice comparison (tests/sim) measures what this misses.",
        "- The slew and settling figures are from the formulas above (hand check here), not from "
        "a transient simulation; the settle bench of the integrator measures them.",
        "- The loop's phase margin is an estimate from the output pole and the folding node's "
        "pole only (the n-cascodes' source node and the CMFB are left out).",
    ]
    if sized.clamped:
        lines.append("- Read at the tables' last VDS (1.3 V) though above it: " + ", ".join(
            f"{k} at {v:.2f} V" for k, v in sized.clamped.items()) + ".")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    """Size the OTA, print the report, write the doc and the subcircuit."""
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--doc", type=Path)
    parser.add_argument("--spice", type=Path)
    args = parser.parse_args(argv)
    try:
        sized = size()
    except (SizingError, GmidError) as exc:
        print(f"ota: {exc}", file=sys.stderr)
        return 1
    text = report(sized)
    print(text)
    if args.doc:
        args.doc.parent.mkdir(parents=True, exist_ok=True)
        args.doc.write_text(text)
    if args.spice:
        args.spice.parent.mkdir(parents=True, exist_ok=True)
        args.spice.write_text(spice(sized.design))
    return 0


if __name__ == "__main__":
    sys.exit(main())
