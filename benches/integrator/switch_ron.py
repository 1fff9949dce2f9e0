"""Integrator switches: on-resistance of each switch size at its operating voltages."""
from __future__ import annotations

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(Path(__file__).resolve().parent)]

from smoke import VCM, VDD, header  # noqa: E402
from daelith.xschem import netlist  # noqa: E402

# switch kinds: subcircuit, units (m), the voltages it works at; tgate_mid's n-well on VCM
KINDS = [("reset, Cdac plate to plate", "tgate_mid", 12, [0.9, 1.3, 0.5]),
         ("reset, Cdac plate to VCM", "tgate_mid", 2, [0.9, 1.3, 0.5]),
         ("integrating path at VCM (Cs to VCM and to the virtual ground)", "tgate_mid", 4, [0.9]),
         ("integrating path (Cs to VCM, Cdac to the virtual ground, references)", "tgate", 4,
          [0.9, 1.3, 0.5]),
         ("input sampling", "tgate", 3, [0.5, 0.7, 0.9, 1.1, 1.3]),
         ("CMFB", "tgate_cm", 1, [0.7, 0.9, 0.5, 1.3])]
ORDER = ["ss_hot", "tt", "ff_cold", "ss_cold", "tt_cold"]
TITLES = ["ss 125 C", "tt 27 C", "ff -40 C", "ss -40 C", "tt -40 C"]
SWEEP = [round(0.5 + 0.05 * k, 2) for k in range(17)]
STEP = 1e-3


def subckts(path: Path, names: list[str]) -> str:
    text = path.read_text()
    found = []
    for name in names:
        start = text.index(f".subckt {name} ")
        found.append(text[start:text.index(".ends", start) + 5])
    return "\n".join(found) + "\n"


def run(corner: str, cells: str, work: Path) -> dict[tuple[str, int, float], float]:
    """Resistance of each kind at each voltage of the sweep: 1 mV across, gate fully on."""
    lines = [f"* switch on-resistance at {corner}", header(corner), cells,
             f"VDD vdd 0 {VDD}", f"VVCM vcm 0 {VCM}"]
    for k, (_, cell, units, _) in enumerate(KINDS):
        well = "vcm" if cell == "tgate_mid" else "vdd"
        lines += [f"VA{k} a{k} 0 0.9", f"VB{k} b{k} a{k} {STEP}",
                  f"X{k} a{k} vdd 0 b{k} {well} 0 {cell} m={units}"]
    lines += [".control", "set num_threads=1", f"foreach v {' '.join(map(str, SWEEP))}"]
    lines += [f" alter VA{k} dc=$v" for k in range(len(KINDS))]
    lines += [" op", " echo RON $v " + " ".join(f"$&i(VB{k})" for k in range(len(KINDS))),
              "end", ".endc", ".end"]
    (work / "ron.sp").write_text("\n".join(lines) + "\n")
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", "ron.sp"], cwd=work, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    found = {}
    for line in done.stdout.splitlines():
        if line.startswith("RON "):
            words = line.split()
            for k, current in enumerate(words[2:]):
                found[(KINDS[k][1], KINDS[k][2], float(words[1]))] = STEP / abs(float(current))
    if len(found) != len(SWEEP) * len(KINDS):
        sys.exit(f"switch_ron {corner}: ngspice failed\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return found


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build/switch_ron")
    work = parser.parse_args().out
    work.mkdir(parents=True, exist_ok=True)

    # take the switch cells from the integrator's netlist
    print("switch_ron: netlisting the integrator", flush=True)
    path = netlist(ROOT / "blocks/integrator/integrator.sch", work, cell=True)
    cells = subckts(path, ["tgate", "tgate_mid", "tgate_cm"])

    # run each corner and each crossing
    results = {}
    for corner in ORDER:
        print(f"switch_ron: {corner}", flush=True)
        results[corner] = run(corner, cells, work)

    # print a table of ohms
    order = ORDER
    print("| switch | units | V | " + " | ".join(TITLES) + " |")
    print("|---|---|---|" + "---|" * len(TITLES))
    for about, cell, units, volts in KINDS:
        for v in volts:
            ohms = [results[c][(cell, units, v)] for c in order]
            print(f"| {about} | {cell} x{units} | {v:g} | "
                  + " | ".join(f"{r:.0f}" for r in ohms) + " |")
        worst = [max(results[c][(cell, units, v)] for v in SWEEP if min(volts) <= v <= max(volts))
                 for c in order]
        print(f"| {about} | {cell} x{units} | worst {min(volts):g} to {max(volts):g} | "
              + " | ".join(f"{r:.0f}" for r in worst) + " |")


if __name__ == "__main__":
    main()
