"""Residue bench: charge left on the DAC capacitors after reset"""
from __future__ import annotations

import argparse
import sys

from daelith.measure.gates import PAIRS, RESET, gate
from daelith.measure.script import measure, say
from daelith.measure.waveform import Waveform, ns

BENCH = "residue"
FILE = "residue.txt"
PLATES = {"DACP": ("v(xdut.dacp_l)", "v(xdut.dacp_r)"),
          "DACN": ("v(xdut.dacn_l)", "v(xdut.dacn_r)")}
FULL_SCALE = 0.8
READ_AFTER = 0.2e-9
LEAST_RESETS = 8
GATE_OFF_SHARE = 0.1


def reset_residue(wave: Waveform, volts: float) -> float:
    """Largest |V(top) - V(bottom)| of either Cdac after each reset, in % of full scale."""
    edges = wave.crossings(gate(RESET), volts / 2)
    falls = [time for time, rising in edges if not rising]
    rises = [time for time, rising in edges if rising]
    if rises and (not falls or rises[-1] > falls[-1]):
        raise wave.fail(f"the run ends inside the reset that begins at {ns(rises[-1])}")
    largest = 0.0
    for fall in falls:
        reading = fall + READ_AFTER
        what = f"the reset that ends at {ns(fall)}"
        wave.check_span(reading, what)

        # refuse a reading that the next phase has already disturbed
        for net in PAIRS:
            value = wave.value_at(gate(net), reading, what)
            if value > GATE_OFF_SHARE * volts:
                raise wave.fail(f"{net.upper()} is at {value:.3f} V at {ns(reading)}, above "
                                f"{GATE_OFF_SHARE:.0%} of DVDD: a phase gate is on before the "
                                f"residue of {what} is read")

        # read both capacitors
        for side, (top, bottom) in PLATES.items():
            residue = abs(wave.value_at(top, reading, what) - wave.value_at(bottom, reading, what))
            share = residue / FULL_SCALE * 100
            say(BENCH, f"{side} at {ns(reading)}: {residue * 1e3:.4f} mV, {share:.4f}% of FS")
            largest = max(largest, share)

    if len(falls) < LEAST_RESETS:
        raise wave.fail(f"{len(falls)} resets read, fewer than the {LEAST_RESETS} the bench needs")
    say(BENCH, f"{len(falls)} resets read")
    return largest


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=f"python3 -m daelith.measure.{BENCH}")
    parser.add_argument("--file", default=FILE, help="waveform file in the run folder")
    parser.add_argument("--vdd", type=float, help="DVDD in volts (default $SIGNOFF_VDD, else 1.8)")
    args = parser.parse_args(argv)
    wanted = [gate(RESET), *(gate(net) for net in PAIRS),
              *(vector for plates in PLATES.values() for vector in plates)]

    def figures(wave: Waveform, volts: float):
        return [("residue_pct", lambda: reset_residue(wave, volts))]

    return measure(BENCH, args.file, wanted, args.vdd, figures)


if __name__ == "__main__":
    sys.exit(main())
