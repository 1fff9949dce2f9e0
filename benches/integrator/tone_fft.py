"""Second computation of the tone bench's rejection: an FFT of the same difference.

The post script (daelith.measure.tone) fits a sine, a cosine, an offset and a line at 1 MHz to
the difference of the two runs' differential outputs, read at the end of each integrating phase
over one tone period from 0.5 us. This script takes the same readings and fits nothing. It takes
the change of the difference from each reading to the next, over the same 40 readings (the first
change starts from the reading before 0.5 us), and reads the 1 MHz bin of its FFT. The change of a
line is a constant, which falls in bin 0, the change of an offset is nothing, and the change of a
1 MHz sine of amplitude A is a 1 MHz sine of amplitude 2 A sin(pi f T), T = 25 ns, which this
divides out; a tone that the alternating DAC carries up to 19 to 21 MHz falls in bins of its own.
An FFT of the difference itself takes the line into bin 1 (on the runs of 2026-12-20, 2.7 dB off
at ff_cold and 7.6 dB with the DVDD tone at ss_hot), and one of the whole waveform also takes in
the transitions between the readings, which the next stage never samples (docs/integrator.md,
Supply tone).

It prints both rejections and exits 1 when they differ by more than 2 dB and their amplitudes by
more than 10 uV. The second bound is the deck's numerical spread: at tt the same figure reads
23.0 to 32.6 uV with longest steps up to 0.25 ns, and the fit left 10 to 19 uV rms in every run
of 2026-12-20. Near the row's 158 uV, 2 dB is 41 uV and governs.

    .venv/bin/python benches/integrator/tone_fft.py RUN_FOLDER [--supply avdd|dvdd]

RUN_FOLDER holds tone.txt and tone_off.txt, as the sign-off leaves them in
build/signoff/integrator/spec/tone/tt; `make tone-fft` runs it on the tt runs of both tones.
"""
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from daelith.measure import tone
from daelith.measure.waveform import MeasureError, Waveform, read

AGREE_DB = 2.0
NOISE_V = 10e-6


def reading_times(wave: Waveform, level: float) -> list[float]:
    """Every reading from the last one before the window to the last one in it."""
    times = sorted(time + tone.READ_AFTER for pin in tone.PINS
                   for time, rising in wave.crossings(pin, level) if rising)
    end = tone.FIT_FROM + 1 / tone.TONE_HZ
    before = [time for time in times if time < tone.FIT_FROM]
    inside = [time for time in times if tone.FIT_FROM <= time < end]
    if not before or not inside:
        raise wave.fail("no reading before 0.5 us or none in the tone period after it")
    return [before[-1], *inside]


def fft_amplitude(tone_run: Waveform, quiet_run: Waveform, level: float) -> float:
    """Amplitude at 1 MHz of the difference, from the FFT of its change a reading."""
    times = reading_times(tone_run, level)
    difference = (np.array(tone.differential(tone_run, times))
                  - np.array(tone.differential(quiet_run, times)))
    changes = np.diff(difference)
    spacing = (times[-1] - times[0]) / len(changes)
    spectrum = np.fft.rfft(changes)
    # bin 1 is 1 MHz when the changes span one tone period
    if abs(len(changes) * spacing * tone.TONE_HZ - 1) > 1e-6:
        raise tone_run.fail(f"{len(changes)} changes of {spacing * 1e9:.3f} ns do not span one "
                            "tone period")
    return 2 * abs(spectrum[1]) / len(changes) / (2 * math.sin(math.pi * tone.TONE_HZ * spacing))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("folder", type=Path, help="a tone run's folder")
    parser.add_argument("--supply", choices=sorted(tone.SUPPLIES), default="avdd")
    parser.add_argument("--vdd", type=float, default=1.8, help="clock pins' high level")
    args = parser.parse_args(argv)
    wanted = [*tone.PINS, *tone.OUTPUTS, *tone.SUPPLIES.values()]
    level = args.vdd / 2
    try:
        tone_run, quiet_run = (read(args.folder / name, wanted) for name in tone.FILES)
        fitted = tone.supply_rejection(tone_run, quiet_run, level, args.supply)
        fitted_amplitude = tone.TONE_V / 10 ** (fitted / 20)
        amplitude = fft_amplitude(tone_run, quiet_run, level)
        by_fft = tone.rejection_db(amplitude)
    except MeasureError as error:
        print(f"tone_fft: {error}", file=sys.stderr)
        return 1
    apart = by_fft - fitted
    print(f"tone_fft: {args.folder}: fit {fitted_amplitude * 1e6:.3f} uV, {fitted:.2f} dB; "
          f"FFT of the change a reading {amplitude * 1e6:.3f} uV, {by_fft:.2f} dB; apart "
          f"{apart:+.2f} dB")
    if abs(apart) > AGREE_DB and abs(amplitude - fitted_amplitude) > NOISE_V:
        print(f"tone_fft: the two computations differ by more than {AGREE_DB:g} dB and "
              f"{NOISE_V * 1e6:g} uV", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
