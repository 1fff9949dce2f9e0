"""gm/ID tables of sky130's nfet_01v8 and pfet_01v8, from ngspice sweeps, and their lookup.

    python -m daelith.sizing.gmid --out data/gmid [--jobs 2]      (make gmid)

Each device and corner is one ngspice run (one thread): five instances, W = 1 um, nf = 1, at
L = 0.15, 0.3, 0.5, 1 and 2 um, drain and source areas as the kit's xschem symbol writes them;
|VGS| is swept by `dc`, |VDS| and |VSB| are stepped by `alter`. The operating point of each
instance is read inside the kit's subcircuit (@m.xl1.msky130_fd_pr__nfet_01v8[gm] and so on).
Capacitances are the intrinsic BSIM4 ones plus overlap and junction (checked against an ac run:
cgg + cgso + cgdo is the gate's, cdd + cgdo + capbd the drain's).

A table file (data/gmid/DEVICE_CORNER.tsv) holds, for each L, VSB, VDS and quantity, one row of
values over the VGS grid named in its header. `load` reads one; `Table.at` interpolates: along
VGS (monotone cubic; or at a gm/ID, solved on the strong-inversion side of the gm/ID peak), then
linearly between the neighbouring grid values of L, VSB and VDS, so that a point halfway between
two grid values reads the mean of the two. Voltages of a pfet are magnitudes (VSG, VSD, VBS).
"""
from __future__ import annotations

import argparse
import math
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

ROOT = Path(__file__).resolve().parents[2]
DATA_DIR = ROOT / "data" / "gmid"
COMMAND = "make gmid"
GENERATOR = "daelith.sizing.gmid"

DEVICES = {"nfet_01v8": "sky130_fd_pr__nfet_01v8", "pfet_01v8": "sky130_fd_pr__pfet_01v8"}


@dataclass(frozen=True)
class Corner:
    """A process corner of the kit's combined library and its temperature."""

    lib: str
    temp_c: float


CORNERS = {"tt": Corner("tt", 27.0), "ss": Corner("ss", 125.0), "ff": Corner("ff", -40.0)}

W_UM = 1.0
L_UM = (0.15, 0.3, 0.5, 1.0, 2.0)
VSB_V = (0.0, 0.1, 0.2, 0.3, 0.4)
VDS_V = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.3)
"""|VDS| steps: 0.1 to 0.9 V for the devices at the ends of the output swing (design review R10),
and 1.3 V for the input pair and the bias diodes, which sit above 0.9 V."""
VGS_START_V, VGS_STOP_V, VGS_STEP_V = 0.2, 1.8, 0.05

QUANTITIES = ("id_w_ua_um", "gm_id_per_v", "gm_gds", "gmb_gm", "ft_ghz",
              "cgg_ff_um", "cdd_ff_um", "css_ff_um")
"""What each table holds: drain current per um of width, gm/ID, intrinsic gain gm/gds, body
transconductance over gm, transit frequency gm / (2 pi cgg), and the gate's, drain's and source's
total capacitance per um of width (the folding node's pole needs the last two)."""
_DIGITS = {"id_w_ua_um": 4, "gm_id_per_v": 4, "gm_gds": 4}  # the rest: three significant digits

_LOG_QUANTITIES = ("id_w_ua_um", "ft_ghz")  # interpolated along VGS as logarithms
_OP = ("id", "gm", "gds", "gmbs", "cgg", "cgdo", "cgso", "cdd", "capbd", "css", "capbs")


class GmidError(ValueError):
    """A table is missing, garbled, or asked for a point outside its grid."""


def vgs_grid_v() -> np.ndarray:
    """The swept |VGS| values."""
    n = round((VGS_STOP_V - VGS_START_V) / VGS_STEP_V) + 1
    return np.round(VGS_START_V + VGS_STEP_V * np.arange(n), 4)


def table_path(device: str, corner: str, data_dir: Path = DATA_DIR) -> Path:
    """Where the table of one device at one corner lives."""
    return data_dir / f"{device}_{corner}.tsv"


# --- the sweep ------------------------------------------------------------------------------

def _op_name(index: int, device: str, param: str) -> str:
    return f"@m.xl{index}.m{DEVICES[device]}[{param}]"


def deck(device: str, corner: str, pdk_root: str, out_dir: Path) -> str:
    """The ngspice deck of one device at one corner; it writes one file per (VSB, VDS)."""
    c = CORNERS[corner]
    sign = 1 if device.startswith("n") else -1
    lines = [f"* gm/ID sweep of {DEVICES[device]}, corner {corner}, {c.temp_c:g} C "
             f"(written by {GENERATOR})",
             f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {c.lib}",
             f".temp {c.temp_c:g}",
             ".option numdgt=8",
             "vg g 0 0", "vd d 0 0", "vb b 0 0"]
    ad = 0.29 * W_UM
    pd = 2 * (W_UM + 0.29)
    for i, l_um in enumerate(L_UM, start=1):
        lines.append(f"xl{i} d g 0 b {DEVICES[device]} L={l_um:g} W={W_UM:g} nf=1 ad={ad:g} "
                     f"as={ad:g} pd={pd:g} ps={pd:g} nrd={0.29 / W_UM:g} nrs={0.29 / W_UM:g} "
                     f"sa=0 sb=0 sd=0 mult=1 m=1")
    saved = [_op_name(i, device, p) for i in range(1, len(L_UM) + 1) for p in _OP]
    for k in range(0, len(saved), 6):
        lines.append(".save " + " ".join(saved[k:k + 6]))
    lines.append(".save v(g)")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=8"]
    vgs = vgs_grid_v()
    for a, vsb in enumerate(VSB_V):
        lines.append(f"alter vb dc = {-sign * vsb:g}")
        for b, vds in enumerate(VDS_V):
            lines.append(f"alter vd dc = {sign * vds:g}")
            lines.append(f"dc vg {sign * vgs[0]:g} {sign * vgs[-1]:g} {sign * VGS_STEP_V:g}")
            names = " ".join(saved)
            lines.append(f"wrdata {out_dir}/sweep_{a}_{b}.txt {names}")
            lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


@dataclass
class Table:
    """One device at one corner: values[q] has axes (L, VSB, VDS, VGS)."""

    device: str
    corner: str
    l_um: np.ndarray
    vsb_v: np.ndarray
    vds_v: np.ndarray
    vgs_v: np.ndarray
    values: dict[str, np.ndarray]

    def at(self, l_um: float, vds_v: float, vsb_v: float = 0.0, *, gm_id: float | None = None,
           vgs_v: float | None = None, id_w_ua_um: float | None = None) -> dict[str, float]:
        """Interpolated quantities and vgs_v at one point, given one of gm/ID, VGS or ID/W."""
        given = {"gm_id_per_v": gm_id, "vgs_v": vgs_v, "id_w_ua_um": id_w_ua_um}
        given = {k: v for k, v in given.items() if v is not None}
        if len(given) != 1:
            raise GmidError("give exactly one of gm_id, vgs_v and id_w_ua_um")
        (by, value), = given.items()
        out: dict[str, float] = {}
        for (i, j, k), weight in _corners(((self.l_um, l_um, "L (um)"),
                                           (self.vsb_v, vsb_v, "VSB (V)"),
                                           (self.vds_v, vds_v, "VDS (V)")), self._what()):
            point = self._along_vgs(i, j, k, by, value)
            for name, got in point.items():
                out[name] = out.get(name, 0.0) + weight * got
        out[by] = value
        return {name: float(got) for name, got in out.items()}

    def _what(self) -> str:
        return f"{self.device} at corner {self.corner}"

    def _where(self, i: int, j: int, k: int) -> str:
        return (f"L = {self.l_um[i]:g} um, VSB = {self.vsb_v[j]:g} V, "
                f"VDS = {self.vds_v[k]:g} V")

    def _curve(self, key: tuple) -> PchipInterpolator:
        """A monotone cubic along VGS (or its inverse), built once per grid point."""
        cache = self.__dict__.setdefault("_cache", {})
        got = cache.get(key)
        if got is None:
            kind, name, i, j, k = key
            vgs = self.vgs_v
            curve = self.values[name][i, j, k] if name else None
            if kind == "of_vgs":   # every quantity at once, logarithms where they span decades
                y = np.stack([np.log(self.values[q][i, j, k]) if q in _LOG_QUANTITIES
                              else self.values[q][i, j, k] for q in self.values], axis=1)
                got = PchipInterpolator(vgs, y, axis=0)
            elif kind == "vgs_of_gm_id":
                first, = _branch(curve)
                got = PchipInterpolator(curve[first:][::-1], vgs[first:][::-1])
            else:  # vgs_of_log_id
                got = PchipInterpolator(np.log(curve), vgs)
            cache[key] = got
        return got

    def _along_vgs(self, i: int, j: int, k: int, by: str, value: float) -> dict[str, float]:
        vgs = self.vgs_v
        if by == "gm_id_per_v":
            curve = self.values["gm_id_per_v"][i, j, k]
            first, = _branch(curve)
            lo, hi = curve[-1], curve[first]
            if not lo <= value <= hi:
                raise GmidError(f"{self._what()}: gm/ID = {value:g} /V is outside "
                                f"{lo:.3g} to {hi:.3g} /V (strong-inversion side) at "
                                f"{self._where(i, j, k)}")
            vgs_v = float(self._curve(("vgs_of_gm_id", "gm_id_per_v", i, j, k))(value))
        elif by == "id_w_ua_um":
            curve = self.values["id_w_ua_um"][i, j, k]
            if not np.all(np.diff(curve) > 0):
                raise GmidError(f"{self._what()}: ID/W does not rise with VGS at "
                                f"{self._where(i, j, k)}")
            if not curve[0] <= value <= curve[-1]:
                raise GmidError(f"{self._what()}: ID/W = {value:g} uA/um is outside "
                                f"{curve[0]:.3g} to {curve[-1]:.4g} uA/um at "
                                f"{self._where(i, j, k)}")
            vgs_v = float(self._curve(("vgs_of_log_id", "id_w_ua_um", i, j, k))(math.log(value)))
        else:
            vgs_v = value
            if not vgs[0] <= vgs_v <= vgs[-1]:
                raise GmidError(f"{self._what()}: VGS = {vgs_v:g} V is outside the table's "
                                f"{vgs[0]:g} to {vgs[-1]:g} V")
        out = {"vgs_v": vgs_v}
        row = self._curve(("of_vgs", None, i, j, k))(vgs_v)
        for name, got in zip(self.values, row):
            out[name] = math.exp(got) if name in _LOG_QUANTITIES else float(got)
        return out


def _branch(gm_id: np.ndarray) -> tuple[int]:
    """The first VGS index of the strong-inversion side: from the highest VGS down, gm/ID rises
    until this index (pfet_01v8 has a second hump in weak inversion, below it)."""
    first = len(gm_id) - 1
    while first > 0 and gm_id[first - 1] > gm_id[first]:
        first -= 1
    return (first,)


def _corners(axes, what: str) -> list[tuple[tuple[int, ...], float]]:
    """Grid neighbours and weights of a point, for linear interpolation on each axis."""
    per_axis = []
    for grid, value, label in axes:
        if not grid[0] - 1e-9 <= value <= grid[-1] + 1e-9:
            raise GmidError(f"{what}: {label} = {value:g} is outside the table's "
                            f"{grid[0]:g} to {grid[-1]:g}")
        hi = int(np.searchsorted(grid, value - 1e-9))
        if hi == 0 or abs(grid[hi] - value) < 1e-9:
            per_axis.append([(min(hi, len(grid) - 1), 1.0)])
            continue
        lo = hi - 1
        t = (value - grid[lo]) / (grid[hi] - grid[lo])
        per_axis.append([(lo, 1.0 - t), (hi, t)])
    out = [((), 1.0)]
    for options in per_axis:
        out = [(idx + (n,), w * wn) for idx, w in out for n, wn in options if wn > 0]
    return out


def _read_wrdata(path: Path) -> dict[str, np.ndarray]:
    """The columns of an ngspice wrdata file, by vector name."""
    lines = path.read_text().split("\n")
    head = lines[0].split()
    rows = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    return {name: rows[:, n] for n, name in enumerate(head)}


def sweep(device: str, corner: str, pdk_root: str, work: Path) -> Table:
    """Run ngspice for one device at one corner and gather the table."""
    work.mkdir(parents=True, exist_ok=True)
    path = work / f"{device}_{corner}.sp"
    path.write_text(deck(device, corner, pdk_root, work))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=work, capture_output=True,
                          text=True, env=env, stdin=subprocess.DEVNULL)
    (work / f"{device}_{corner}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise GmidError(f"ngspice failed on {path} (log: {work / (device + '_' + corner)}.log)")
    vgs = vgs_grid_v()
    shape = (len(L_UM), len(VSB_V), len(VDS_V), len(vgs))
    values = {q: np.zeros(shape) for q in QUANTITIES}
    for a in range(len(VSB_V)):
        for b in range(len(VDS_V)):
            got = _read_wrdata(work / f"sweep_{a}_{b}.txt")
            order = np.argsort(np.abs(got["v-sweep"]))
            if not np.allclose(np.abs(got["v-sweep"])[order], vgs, atol=1e-6):
                raise GmidError(f"{device} {corner}: the VGS points of sweep {a},{b} are not "
                                f"the grid")
            for i in range(1, len(L_UM) + 1):
                op = {p: got[_op_name(i, device, p)][order] for p in _OP}
                ident = np.abs(op["id"])
                gm = np.abs(op["gm"])
                cgg = op["cgg"] + op["cgdo"] + op["cgso"]
                v = values
                v["id_w_ua_um"][i - 1, a, b] = ident / W_UM * 1e6
                v["gm_id_per_v"][i - 1, a, b] = gm / ident
                v["gm_gds"][i - 1, a, b] = gm / np.abs(op["gds"])
                v["gmb_gm"][i - 1, a, b] = np.abs(op["gmbs"]) / gm
                v["ft_ghz"][i - 1, a, b] = gm / (2 * math.pi * cgg) * 1e-9
                v["cgg_ff_um"][i - 1, a, b] = cgg / W_UM * 1e15
                v["cdd_ff_um"][i - 1, a, b] = (op["cdd"] + op["cgdo"] + op["capbd"]) / W_UM * 1e15
                v["css_ff_um"][i - 1, a, b] = (op["css"] + op["cgso"] + op["capbs"]) / W_UM * 1e15
    return Table(device, corner, np.array(L_UM), np.array(VSB_V), np.array(VDS_V), vgs, values)


# --- table files ----------------------------------------------------------------------------

def header(device: str, corner: str, vgs_v: np.ndarray) -> list[str]:
    """The comment lines that open a table file: generator, command, conditions, columns."""
    c = CORNERS[corner]
    return [
        f"# gm/ID table of {DEVICES[device]}, corner {corner} ({c.lib}, {c.temp_c:g} C)",
        f"# generated by {GENERATOR} with `{COMMAND}`; do not edit",
        f"# models: .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {c.lib}; ngspice, "
        f"one thread",
        f"# device: W = {W_UM:g} um, nf = 1, ad/as/pd/ps as the kit's xschem symbol; voltages "
        f"are magnitudes (a pfet's VSG, VSD, VBS)",
        "# quantities: " + " ".join(QUANTITIES),
        "# one row per L, VSB, VDS and quantity; its values at the vgs_v of the columns",
        "l_um\tvsb_v\tvds_v\tquantity\t" + "\t".join(f"{v:g}" for v in vgs_v),
    ]


def write_table(table: Table, path: Path) -> None:
    """Write a table file: four significant digits for current, gm/ID and gm/gds, three else."""
    lines = header(table.device, table.corner, table.vgs_v)
    for i, l_um in enumerate(table.l_um):
        for j, vsb in enumerate(table.vsb_v):
            for k, vds in enumerate(table.vds_v):
                for q in QUANTITIES:
                    digits = _DIGITS.get(q, 3)
                    vals = "\t".join(f"{x:.{digits}g}" for x in table.values[q][i, j, k])
                    lines.append(f"{l_um:g}\t{vsb:g}\t{vds:g}\t{q}\t{vals}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def read_table(path: Path, device: str, corner: str) -> Table:
    """Read a table file; fail, naming the file and line, on anything that is not a table."""
    if not path.is_file():
        raise GmidError(f"no gm/ID table for {device} at corner {corner}: {path} is missing "
                        f"(`{COMMAND}` writes it)")
    lines = path.read_text().splitlines()
    body = [(n, line) for n, line in enumerate(lines, start=1)
            if line.strip() and not line.startswith("#")]
    if not body or not body[0][1].startswith("l_um\tvsb_v\tvds_v\tquantity\t"):
        raise GmidError(f"{path}: garbled: no column line 'l_um vsb_v vds_v quantity VGS...'")
    try:
        vgs = np.array([float(x) for x in body[0][1].split("\t")[4:]])
    except ValueError as exc:
        raise GmidError(f"{path}:{body[0][0]}: garbled VGS column names: {exc}") from exc
    if len(vgs) < 4 or not np.all(np.diff(vgs) > 0):
        raise GmidError(f"{path}:{body[0][0]}: garbled: the VGS columns must rise, four or more")
    rows: dict[tuple[float, float, float, str], np.ndarray] = {}
    for n, line in body[1:]:
        cells = line.split("\t")
        if len(cells) != 4 + len(vgs):
            raise GmidError(f"{path}:{n}: garbled: {len(cells)} cells where the columns need "
                            f"{4 + len(vgs)}")
        if cells[3] not in QUANTITIES:
            raise GmidError(f"{path}:{n}: garbled: unknown quantity {cells[3]!r}")
        try:
            key = (float(cells[0]), float(cells[1]), float(cells[2]), cells[3])
            vals = np.array([float(x) for x in cells[4:]])
        except ValueError as exc:
            raise GmidError(f"{path}:{n}: garbled: {exc}") from exc
        if not np.all(np.isfinite(vals)):
            raise GmidError(f"{path}:{n}: garbled: a value is not finite")
        if key in rows:
            raise GmidError(f"{path}:{n}: garbled: L {key[0]:g}, VSB {key[1]:g}, VDS {key[2]:g}, "
                            f"{key[3]} appears twice")
        rows[key] = vals
    l_um = np.array(sorted({k[0] for k in rows}))
    vsb = np.array(sorted({k[1] for k in rows}))
    vds = np.array(sorted({k[2] for k in rows}))
    values = {q: np.zeros((len(l_um), len(vsb), len(vds), len(vgs))) for q in QUANTITIES}
    for i, a in enumerate(l_um):
        for j, b in enumerate(vsb):
            for k, c in enumerate(vds):
                for q in QUANTITIES:
                    got = rows.get((a, b, c, q))
                    if got is None:
                        raise GmidError(f"{path}: garbled: no row for L {a:g} um, VSB {b:g} V, "
                                        f"VDS {c:g} V, {q}")
                    values[q][i, j, k] = got
    for q in _LOG_QUANTITIES + ("gm_id_per_v",):
        if np.any(values[q] <= 0):
            raise GmidError(f"{path}: garbled: {q} has a value of zero or less")
    return Table(device, corner, l_um, vsb, vds, vgs, values)


def load(device: str, corner: str, data_dir: Path = DATA_DIR) -> Table:
    """The table of one device at one corner, read from data_dir."""
    if device not in DEVICES:
        raise GmidError(f"device {device!r} is unknown (known: {', '.join(DEVICES)})")
    if corner not in CORNERS:
        raise GmidError(f"corner {corner!r} is unknown (known: {', '.join(CORNERS)})")
    return read_table(table_path(device, corner, data_dir), device, corner)


def main(argv: list[str] | None = None) -> int:
    """Sweep every device at every corner and write the tables."""
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", type=Path, default=DATA_DIR)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (at most 2)")
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("gmid: PDK_ROOT is not set", file=sys.stderr)
        return 1
    jobs = max(1, min(args.jobs, 2))
    runs = [(d, c) for d in DEVICES for c in CORNERS]
    with tempfile.TemporaryDirectory(prefix="gmid-") as tmp:
        def one(run: tuple[str, str]) -> Path:
            device, corner = run
            table = sweep(device, corner, pdk_root, Path(tmp) / f"{device}_{corner}")
            path = table_path(device, corner, args.out)
            write_table(table, path)
            print(f"gmid: wrote {path}", flush=True)
            return path
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            list(pool.map(one, runs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
