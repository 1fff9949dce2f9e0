"""Running a measure as a bench's post script"""
from __future__ import annotations

import os
import sys
from pathlib import Path
from typing import Callable

from daelith.measure.waveform import MeasureError, Waveform, ns, read

PROJECT_VDD = 1.8


def run_folder() -> Path:
    """$SIGNOFF_DIR when signoff runs the script, else the current directory."""
    told = os.environ.get("SIGNOFF_DIR", "")
    if not told:
        return Path.cwd()
    folder = Path(told)
    if not folder.is_dir():
        raise MeasureError(f"SIGNOFF_DIR names {told}, which is not a folder")
    return folder


def supply_volts(option: float | None) -> float:
    """DVDD: --vdd, else the corner's $SIGNOFF_VDD, else the project's 1.8 V."""
    if option is not None:
        volts, source = option, "--vdd"
    else:
        told = os.environ.get("SIGNOFF_VDD", "")
        if not told:
            return PROJECT_VDD
        try:
            volts, source = float(told), "SIGNOFF_VDD"
        except ValueError:
            raise MeasureError(f"SIGNOFF_VDD is {told!r}, not a number of volts") from None
    if not 0.5 <= volts <= 5:
        raise MeasureError(f"{source} gives DVDD as {volts:g} V, outside 0.5 to 5 V")
    return volts


def say(bench: str, text: str) -> None:
    print(f"{bench}: {text}", flush=True)


def report(bench: str, steps: list[tuple[str, Callable[[], float]]]) -> int:
    """Print each figure that can be measured as `name = number`; exit 1 if any can't be."""
    failed = []
    for name, compute in steps:
        try:
            value = compute()
        except MeasureError as error:
            failed.append(f"{bench}: {name} not measured: {error}")
            continue
        print(f"{name} = {value:.6g}", flush=True)
    for message in failed:
        print(message, file=sys.stderr, flush=True)
    return 1 if failed else 0


def measure(bench: str, file_name: str, wanted: list[str], vdd_option: float | None,
            figures: Callable[[Waveform, float], list[tuple[str, Callable[[], float]]]]) -> int:
    """Read the bench's waveform file from the run folder and print its figures."""
    try:
        volts = supply_volts(vdd_option)
        path = run_folder() / file_name
        say(bench, f"reading {path} (DVDD {volts:g} V)")
        wave = read(path, wanted)
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr, flush=True)
        return 1
    say(bench, f"{len(wave.times)} samples from {ns(wave.start)} to {ns(wave.end)}")
    return report(bench, figures(wave, volts))
