"""Integrator smoke run: a short ngspice transient of the cell's schematic at one corner."""
from __future__ import annotations

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from daelith.xschem import netlist  # noqa: E402

# the kit's models; PDK_ROOT must be set, as for every run of the project
if not os.environ.get("PDK_ROOT"):
    sys.exit("smoke: PDK_ROOT is not set")
KIT = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
CORNERS = {"tt": ("tt", 27, "typical", "typical"), "ss_hot": ("ss", 125, "high", "high"),
           "ff_cold": ("ff", -40, "low", "low")}
# where the process and temperature ranges cross outside the sign-off corners
CROSSINGS = {"ss_cold": ("ss", -40, "typical", "typical"),
             "tt_cold": ("tt", -40, "typical", "typical")}
VDD, VCM, FS = 1.8, 0.9, 0.8
# sim time = pin time + OFFSET: the run opens on a phase 2 that begins at 0.1 ns
OFFSET = 25.1
PERIOD = 50.0
HOLD = 200.0
GATES = ["P1E", "P1D", "P2E", "P2D", "DH", "DL", "RS"]
PROBES = (["OUTP", "OUTN", "VGP", "VGN", "VCMFB", "VB", "DACP_L", "DACP_R", "DACN_L", "DACN_R"]
          + [n + b for n in GATES for b in ("", "B")])


def header(corner: str) -> str:
    """The kit's models at a corner, as signoff includes them (res and cap corners too)."""
    process, temp, res, cap = {**CORNERS, **CROSSINGS}[corner]
    params = {"typical": "nom", "high": "high", "low": "low"}
    lines = [f"* corner {corner}: {process}, {temp} C, res {res}, cap {cap}",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1",
             "+ mismatch_factor=1"]
    for name in (f"parameters_fet_{process}", f"parameters_res_{params[res]}",
                 f"parameters_cap_{params[cap]}", "models_global", "models_fet", "models_bjt",
                 "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {KIT}/continuous/{name}.spice")
    lines += [f".include {KIT}/corners/{process}.spice",
              f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/res_{res}__cap_{cap}.spice",
              f".include {KIT}/rescap/res_{res}__cap_{cap}__lin.spice",
              f".temp {temp}"]
    return "\n".join(lines) + "\n"


def sources(hold: str) -> str:
    """Clocks, input and code: alternating steps, or one step up or down into a phase 1 held for
    200 ns (hold)."""
    if not hold:
        return f"""VP1 p1 0 PULSE(0 {VDD} 25.0n 0.2n 0.2n 21.0n 50n)
VP2 p2 0 PULSE(0 {VDD} 0 0.2n 0.2n 21.0n 50n)
VRST rst 0 PULSE(0 {VDD} 21.6n 0.2n 0.2n 2.8n 25n)
* input and code change mid-gap: +FS with D = 1, then -FS with D = 0
VINP inp 0 PULSE(1.3 0.5 23.1n 0.2n 0.2n 24.8n 50n)
VINN inn 0 PULSE(0.5 1.3 23.1n 0.2n 0.2n 24.8n 50n)
VD d 0 PULSE({VDD} 0 23.1n 0.2n 0.2n 24.8n 50n)
"""
    high, low = (1.3, 0.5) if hold == "up" else (0.5, 1.3)
    first, then = (VDD, 0) if hold == "up" else (0, VDD)
    return f"""VP1 p1 0 PULSE(0 {VDD} 25.0n 0.2n 0.2n {HOLD - 0.2:g}n 1u)
VP2 p2 0 PULSE(0 {VDD} 0 0.2n 0.2n 21.0n 1u)
VRST rst 0 PULSE(0 {VDD} 21.6n 0.2n 0.2n 2.8n 1u)
* the output goes to -0.4 V (up) or +0.4 V (down), then steps by 0.8 V in a held phase 1
VINP inp 0 {high}
VINN inn 0 {low}
VD d 0 PULSE({first} {then} 23.1n 0.2n 0.2n 1u 2u)
"""


def deck(corner: str, cell: Path, stop: float, data: Path, hold: str = "") -> str:
    cmfb_ic = " ".join(f"v(xdut.xcm.c{g}{s}_t)={VCM} v(xdut.xcm.c{g}{s}_b)=0.72"
                       for g in "12" for s in "pn")
    probes = " ".join(f"v(xdut.{n.lower()})" if n not in ("OUTP", "OUTN") else f"v({n.lower()})"
                      for n in PROBES)
    return f"""* integrator smoke run at {corner}
{header(corner)}.include {cell}
.option method=gear reltol=1e-4
VAVDD avdd 0 {VDD}
VDVDD dvdd 0 {VDD}
VAVSS avss 0 0
VDVSS dvss 0 0
VVCM vcm 0 {VCM}
VREFP vrefp 0 1.3
VREFN vrefn 0 0.5
IBIAS avdd ibias 20u
{sources(hold)}XDUT inp inn outp outn vcm vrefp vrefn ibias p1 p2 rst d avdd avss dvdd dvss
+ integrator
CLP outp 0 0.5p
CLN outn 0 0.5p
* nodes with no DC path start at VCM (VCMFB and VB at the replica's own level)
.ic v(outp)={VCM} v(outn)={VCM} v(xdut.vgp)={VCM} v(xdut.vgn)={VCM}
+ v(xdut.cspa_l)={VCM} v(xdut.cspa_r)={VCM} v(xdut.cspb_l)={VCM} v(xdut.cspb_r)={VCM}
+ v(xdut.csna_l)={VCM} v(xdut.csna_r)={VCM} v(xdut.csnb_l)={VCM} v(xdut.csnb_r)={VCM}
+ v(xdut.dacp_l)={VCM} v(xdut.dacp_r)={VCM} v(xdut.dacn_l)={VCM} v(xdut.dacn_r)={VCM}
+ v(xdut.vcmfb)=0.72 {cmfb_ic}
.control
set num_threads=1
option interp
tran 10p {stop}n
let iall = -i(vavdd) - i(vdvdd)
let iana = -i(vavdd)
wrdata {data} {probes} iall iana
.endc
.end
"""


def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool) -> np.ndarray:
    above = v > level
    idx = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def at(t: np.ndarray, v: np.ndarray, when: float) -> float:
    return float(np.interp(when, t, v))


def figures(data: Path, stop: float) -> dict:
    raw = np.loadtxt(data)
    t = raw[:, 0] * 1e9
    cols = {name: raw[:, 2 * k + 1] for k, name in enumerate(PROBES + ["IALL", "IANA"])}
    diff = cols["OUTP"] - cols["OUTN"]
    common = (cols["OUTP"] + cols["OUTN"]) / 2
    out: dict = {}

    # find each phase's start at the pins, in sim time
    starts = [s for s in np.arange(0.1, stop, 25.0) if s + 22 < stop]
    ends = [s + 21.2 for s in starts]
    rows = []
    for start, end in zip(starts[1:], ends[1:]):
        before = at(t, diff, start - 0.5)
        final = at(t, diff, end)
        step = final - before
        err = abs(at(t, diff, start + 20.0) - final) / abs(step) * 100
        t_settle = None
        band = 1e-3 * abs(step)
        inside = np.abs(diff - final) <= band
        window = (t > start) & (t < end)
        idx = np.nonzero(window)[0]
        outside = idx[~inside[idx]]
        if outside.size:
            t_settle = t[outside[-1]] - start
        rows.append({"start_ns": round(start - OFFSET, 1), "step_v": step,
                     "err_at_20ns_pct": err, "settle_0p1pct_ns": t_settle,
                     "cm_end_v": at(t, common, end)})
    out["phases"] = rows

    # measure the gate edges at 50% and RST's guards
    edges = {n: (crossings(t, cols[n], VDD / 2, True), crossings(t, cols[n], VDD / 2, False))
             for n in cols if n in [g + b for g in GATES for b in ("", "B")]}
    guards = []
    for rs_rise in edges["RS"][0]:
        fall_before = [edges[n][1][edges[n][1] < rs_rise].max() for n in GATES[:-1]
                       if (edges[n][1] < rs_rise).any()]
        rs_fall = edges["RS"][1][edges["RS"][1] > rs_rise]
        if not fall_before or not rs_fall.size:
            continue
        rise_after = [edges[n][0][edges[n][0] > rs_fall[0]].min() for n in GATES[:-1]
                      if (edges[n][0] > rs_fall[0]).any()]
        if len(rise_after) < 4:
            continue
        # the complements: RSB falls on, the phases' B nets rise off
        rsb_fall = edges["RSB"][1][edges["RSB"][1] > rs_rise - 1].min()
        rsb_rise = edges["RSB"][0][edges["RSB"][0] > rsb_fall].min()
        bar_off = [edges[n + "B"][0][edges[n + "B"][0] < rsb_fall].max() for n in GATES[:-1]
                   if (edges[n + "B"][0] < rsb_fall).any()]
        bar_on = [edges[n + "B"][1][edges[n + "B"][1] > rsb_rise].min() for n in GATES[:-1]
                  if (edges[n + "B"][1] > rsb_rise).any()]
        guards.append({"rs_rise_ns": rs_rise - OFFSET,
                       "guard_end_ns": rs_rise - max(fall_before),
                       "guard_start_ns": min(rise_after) - rs_fall[0],
                       "guard_end_bar_ns": rsb_fall - max(bar_off),
                       "guard_start_bar_ns": min(bar_on) - rsb_rise})
    out["guards"] = guards

    # list the edge times at the gates, one period in
    p1_rise, p1_fall = 50.0 + OFFSET, 71.2 + OFFSET
    delays = {}
    for n in [g + b for g in GATES for b in ("", "B")]:
        rises, falls = edges[n]
        delays[n] = {"rise": [float(x - OFFSET) for x in rises if 50 < x - OFFSET < 100],
                     "fall": [float(x - OFFSET) for x in falls if 50 < x - OFFSET < 100]}
    out["edges_50_100"] = delays
    out["early_lead_ns"] = {n: delays[n.replace("E", "D")]["fall"][0] - delays[n]["fall"][0]
                            for n in ("P1E", "P2E") if delays[n]["fall"]}
    out["p1_edge_ref"] = (p1_rise - OFFSET, p1_fall - OFFSET)

    # measure each gate net's rise time, 10 to 90%
    slopes = {}
    for n in GATES + [g + "B" for g in GATES]:
        r10 = crossings(t, cols[n], 0.1 * VDD, True)
        r90 = crossings(t, cols[n], 0.9 * VDD, True)
        if r10.size and r90.size:
            r90 = r90[r90 > r10[-1]] if (r90 > r10[-1]).any() else r90
            slopes[n] = float(r90[0] - r10[-1]) if r90[0] > r10[-1] else None
    out["rise_10_90_ns"] = slopes

    # read the Cdac plates around the end of each reset
    resets = []
    for rs_fall in edges["RS"][1]:
        before, after = rs_fall - 0.15, rs_fall + 0.2
        resets.append({"t_ns": rs_fall - OFFSET,
                       "dacp_lr_mv": 1e3 * (at(t, cols["DACP_L"], before)
                                            - at(t, cols["DACP_R"], before)),
                       "dacn_lr_mv": 1e3 * (at(t, cols["DACN_L"], before)
                                            - at(t, cols["DACN_R"], before)),
                       "dacp_l_minus_vcm_mv": 1e3 * (at(t, cols["DACP_L"], before) - VCM),
                       "open_residue_pct": 100 / FS * max(
                           abs(at(t, cols["DACP_L"], after) - at(t, cols["DACP_R"], after)),
                           abs(at(t, cols["DACN_L"], after) - at(t, cols["DACN_R"], after)))})
    out["resets"] = resets

    # average the supply current over the last two periods, with the 20 uA into IBIAS
    last = t >= t[-1] - 2 * PERIOD
    span = t[last][-1] - t[last][0]
    out["supply_ma"] = float(np.trapezoid(cols["IALL"][last], t[last])) / span * 1e3 + 0.020
    out["analog_ma"] = float(np.trapezoid(cols["IANA"][last], t[last])) / span * 1e3 + 0.020
    out["vcmfb_v"] = at(t, cols["VCMFB"], t[-1])
    out["vb_v"] = at(t, cols["VB"], t[-1])
    return out


def held(data: Path) -> dict:
    """Error of the held phase 1 after 15, 18 and 20 ns against its value 200 ns in."""
    raw = np.loadtxt(data)
    t = raw[:, 0] * 1e9
    diff = raw[:, 1] - raw[:, 3]
    start, final = OFFSET, at(t, diff, OFFSET + HOLD - 0.5)
    step = final - at(t, diff, start - 0.5)
    out = {"step_v": step, "final_v": final}
    for after in (15.0, 18.0, 20.0):
        out[f"err_{after:g}ns_pct"] = abs(at(t, diff, start + after) - final) / abs(step) * 100
    return out


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--stop", type=float, default=300.0, help="ns")
    parser.add_argument("--out", type=Path, default=ROOT / "build/smoke")
    parser.add_argument("--hold", choices=["up", "down"],
                        help="one 0.8 V step into a phase 1 held for 200 ns, for the final value")
    args = parser.parse_args()
    if args.hold:
        args.stop = OFFSET + HOLD
    work = args.out.resolve() / (args.corner + (f"_{args.hold}" if args.hold else ""))
    work.mkdir(parents=True, exist_ok=True)

    # netlist the cell, write the deck, run ngspice with one thread
    print(f"smoke {args.corner}: netlisting the integrator", flush=True)
    cell = netlist(ROOT / "blocks/integrator/integrator.sch", work, cell=True)
    data = work / "smoke.dat"
    # the kit's W is the width of all fingers only in ngspice's HSPICE mode, as signoff runs it
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (work / "smoke.sp").write_text(deck(args.corner, cell, args.stop, data, args.hold or ""))
    print(f"smoke {args.corner}: ngspice, {args.stop:g} ns", flush=True)
    begun = time.monotonic()
    done = subprocess.run(["ngspice", "-b", "smoke.sp"], cwd=work, capture_output=True,
                          text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    wall = time.monotonic() - begun
    (work / "smoke.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not data.is_file():
        sys.exit(f"smoke {args.corner}: ngspice failed, see {work / 'smoke.log'}")

    # print the figures
    print(f"smoke {args.corner}: {wall:.1f} s wall, {args.stop / wall:.2f} ns simulated a second")
    if args.hold:
        print("held phase", {k: round(v, 4) for k, v in held(data).items()})
        return
    found = figures(data, args.stop)
    for row in found["phases"]:
        print("phase", {k: (round(v, 4) if isinstance(v, float) else v) for k, v in row.items()})
    for row in found["guards"]:
        print("guard", {k: round(v, 3) for k, v in row.items()})
    for row in found["resets"]:
        print("reset", {k: round(v, 3) for k, v in row.items()})
    for name, row in found["edges_50_100"].items():
        print(f"edge {name}: rise {[round(x, 3) for x in row['rise']]} "
              f"fall {[round(x, 3) for x in row['fall']]}")
    print("early phases fall ahead of the delayed ones (ns)",
          {k: round(v, 3) for k, v in found["early_lead_ns"].items()})
    print("rise 10-90 ns", {k: round(v, 3) for k, v in found["rise_10_90_ns"].items() if v})
    print(f"supply {found['supply_ma']:.3f} mA (analog {found['analog_ma']:.3f} mA), "
          f"VCMFB {found['vcmfb_v']:.4f} V, VB {found['vb_v']:.4f} V")


if __name__ == "__main__":
    main()
