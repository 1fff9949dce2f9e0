"""VB replica check: VB against the sinks' gate voltage that puts the OTA's outputs at VCM."""
from __future__ import annotations

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(Path(__file__).resolve().parent)]

from smoke import CORNERS, VCM, VDD, header  # noqa: E402
from daelith.xschem import netlist  # noqa: E402


def cells(path: Path) -> str:
    """The OTA's subcircuit, and the replica's devices (MV*) of the integrator as one."""
    text = path.read_text()
    start = text.index(".subckt ota ")
    ota = text[start:text.index(".ends", start) + 5]
    top = text[text.index(".subckt integrator "):]
    top = top[:top.index(".ends")]
    top = top.replace("\n+", " ")
    replica = [line for line in top.splitlines() if line.upper().startswith("XMV")]
    return f"{ota}\n.subckt replica IBIAS VB AVDD AVSS\n" + "\n".join(replica) + "\n.ends\n"


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build/vb_replica")
    work = parser.parse_args().out.resolve()
    work.mkdir(parents=True, exist_ok=True)
    print("vb_replica: netlisting the integrator", flush=True)
    subckts = cells(netlist(ROOT / "blocks/integrator/integrator.sch", work, cell=True))
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")

    # run the OTA with both inputs at VCM and an ideal CM loop on VCMFB, the replica beside it
    print("| corner | VCMFB for outputs at VCM (V) | VB (V) | VCMFB - VB (mV) |")
    print("|---|---|---|---|")
    for corner in CORNERS:
        deck = (f"* VB replica at {corner}\n{header(corner)}{subckts}"
                f"VDD avdd 0 {VDD}\nIOTA avdd ibias 20u\nIREP avdd ibias_rep 20u\n"
                f"VIN in 0 {VCM}\n"
                "XOTA in in outp outn vcmfb ibias avdd 0 ota\n"
                f"ECM vcmfb 0 value={{0.7 + 100 * ((v(outp) + v(outn)) / 2 - {VCM})}}\n"
                "XREP ibias_rep vb avdd 0 replica\n"
                "XDIODE ibias_rep ibias_rep 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4.005 nf=1 m=2\n"
                ".control\nop\necho VALUES $&v(vcmfb) $&v(vb)\n.endc\n.end\n")
        (work / f"{corner}.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", f"{corner}.sp"], cwd=work, capture_output=True,
                              text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
        values = [line.split()[1:] for line in done.stdout.splitlines()
                  if line.startswith("VALUES")]
        if not values:
            sys.exit(f"vb_replica {corner}: ngspice failed\n{done.stdout[-1500:]}")
        vcmfb, vb = map(float, values[0])
        print(f"| {corner} | {vcmfb:.4f} | {vb:.4f} | {1e3 * (vcmfb - vb):+.1f} |")


if __name__ == "__main__":
    main()
