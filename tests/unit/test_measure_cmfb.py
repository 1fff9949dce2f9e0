"""CMFB step bench's figures on synthetic waveforms"""
from __future__ import annotations

import re

import pytest

from daelith.measure import cmfb
from measure_waves import HOLD, VCM, Bench, value

FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")
PHASES = 18
STEP_AT = 200.0


def bench(errors_mv: dict[int, float] | None = None, base_mv: float = 2.0,
          phases: int = PHASES, hold: float = HOLD, tail: float = 0.8,
          steps: tuple[tuple[float, float], ...] = ((STEP_AT, 0.1),),
          swing: float = 0.4, spike_mv: float = 0.0) -> Bench:
    """Pins from measure_waves.Bench; the outputs flat for 3 ns before each phase end at a
    common-mode error of errors_mv[phase] (else base_mv), at -swing after P1 and +swing after
    P2; the input common mode 0.9 V with steps (time in ns, volts). The run ends tail ns after
    the last phase."""
    made = Bench([hold] * phases, tail=hold + tail)
    errors = errors_mv or {}
    common, differential = [(0.0, base_mv * 1e-3)], [(0.0, 0.0)]
    for index, (pin, start, stop) in enumerate(made.phases):
        error = errors.get(index, base_mv) * 1e-3
        if spike_mv:
            middle, before = (start + stop) / 2, common[-1][1]
            common += [(middle - 1, before), (middle, spike_mv * 1e-3), (middle + 1, before)]
        common += [(stop - 3, error), (stop + 1, error)]
        level = -swing if pin == "p1" else swing
        differential += [(stop - 3, level), (stop + 1, level)]

    # put each output on the times of both
    times = sorted({time for time, _ in common + differential})
    for name, sign in (("v(outp)", 1), ("v(outn)", -1)):
        made.extra[name] = [(time, VCM + value(common, time) + sign * value(differential, time) / 2)
                            for time in times]

    # step the input common mode; the inputs carry no differential part
    points, level = [(0.0, VCM)], VCM
    for time, size in steps:
        points += [(time - 0.1, level), (time + 0.1, level + size)]
        level += size
    made.extra["v(inp)"] = points
    made.extra["v(inn)"] = list(points)
    made.extra["v(vcm)"] = [(0.0, VCM), (made.end, VCM)]
    return made


def measure(made: Bench, tmp_path, capsys, monkeypatch, drop=()) -> tuple[int, dict, str]:
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    path = made.write(tmp_path / "cmfb.txt", drop=drop)
    code = cmfb.main(["--file", str(path)])
    out, err = capsys.readouterr()
    return code, {name: float(number) for name, number in FIGURE.findall(out)}, out + err


# the largest error from 0.4 us on

@pytest.mark.parametrize("largest", [29.999, 30.001])
def test_error_just_under_and_just_past_30_mv(tmp_path, capsys, monkeypatch, largest):
    code, figures, text = measure(bench({17: largest}), tmp_path, capsys, monkeypatch)
    assert code == 0, text
    assert figures["cm_error_mv"] == pytest.approx(largest, abs=1e-6)
    assert "2 phase ends from 400.000 ns on; largest at 446.200 ns" in text


@pytest.mark.parametrize("p1,p2", [(12.0, -18.0), (-18.0, 12.0), (18.0, 12.0), (12.0, 18.0)])
def test_largest_magnitude_is_taken_in_either_order(tmp_path, capsys, monkeypatch, p1, p2):
    code, figures, text = measure(bench({16: p1, 17: p2}), tmp_path, capsys, monkeypatch)
    assert code == 0, text
    assert figures["cm_error_mv"] == pytest.approx(18.0, abs=1e-6)


def test_phase_ends_before_0p4_us_are_not_counted(tmp_path, capsys, monkeypatch):
    code, figures, text = measure(bench({15: 50.0, 16: 4.0}), tmp_path, capsys, monkeypatch)
    assert code == 0, text
    assert figures["cm_error_mv"] == pytest.approx(4.0, abs=1e-6)


def test_phase_ends_come_from_the_pins(tmp_path, capsys, monkeypatch):
    """Phases of 19 ns end at 406.6, 429.4 and 452.2 ns; the output spikes between them."""
    made = bench({17: 6.0, 18: -7.0, 19: 5.0}, phases=20, hold=19.0, spike_mv=40.0)
    code, figures, text = measure(made, tmp_path, capsys, monkeypatch)
    assert code == 0, text
    assert figures["cm_error_mv"] == pytest.approx(7.0, abs=1e-6)
    assert "P2 ends at 406.600 ns: common mode +6.000 mV" in text
    assert "P1 ends at 429.400 ns: common mode -7.000 mV" in text
    assert "3 phase ends from 400.000 ns on; largest at 429.400 ns" in text


def test_reading_is_half_a_nanosecond_before_the_pin_edge(tmp_path, capsys, monkeypatch):
    """OUTP jumps by 20 mV from 446.0 ns, before the pin's 50% point at 446.2 ns."""
    made = bench({17: 9.0})
    outp = made.extra["v(outp)"]
    made.extra["v(outp)"] = ([point for point in outp if point[0] < 445.8]
                             + [(445.8, value(outp, 445.8)), (446.0, value(outp, 446.0) + 0.02),
                                (446.4, value(outp, 446.4) + 0.02), (446.6, value(outp, 446.6))]
                             + [point for point in outp if point[0] > 446.6])
    code, figures, text = measure(made, tmp_path, capsys, monkeypatch)
    assert code == 0, text
    assert figures["cm_error_mv"] == pytest.approx(9.0, abs=1e-6)


# conditions of the row

def test_run_ending_before_0p4_us_fails(tmp_path, capsys, monkeypatch):
    code, figures, text = measure(bench(phases=15), tmp_path, capsys, monkeypatch)
    assert code == 1
    assert "cm_error_mv" not in figures
    assert "the run ends at 372.000 ns, before the 400.000 ns" in text


def test_run_with_no_phase_end_after_0p4_us_fails(tmp_path, capsys, monkeypatch):
    code, figures, text = measure(bench(phases=16, tail=10.0), tmp_path, capsys, monkeypatch)
    assert code == 1
    assert "cm_error_mv" not in figures
    assert "no phase ends between 400.000 ns and the run's end at 406.200 ns" in text


def test_run_ending_inside_the_first_phase_after_0p4_us_fails(tmp_path, capsys, monkeypatch):
    code, figures, text = measure(bench(phases=17, tail=-10.0), tmp_path, capsys, monkeypatch)
    assert code == 1
    assert "no phase ends between 400.000 ns and the run's end at 411.200 ns" in text


@pytest.mark.parametrize("swing,passes", [(0.3499, False), (0.35, True)])
def test_output_swing_under_0p7_v_fails(tmp_path, capsys, monkeypatch, swing, passes):
    code, figures, text = measure(bench(swing=swing), tmp_path, capsys, monkeypatch)
    assert ("cm_error_mv" in figures) is passes, text
    if not passes:
        assert code == 1
        assert "spans -0.3499 to +0.3499 V, 0.6998 V, where the bench needs 0.7 V or more" in text


@pytest.mark.parametrize("shift", [0.06, -0.06])
def test_swing_off_centre_passes(tmp_path, capsys, monkeypatch, shift):
    """An integrated offset moves the middle of the swing: -0.46 and +0.34 V, or the reverse."""
    made = bench({16: 3.0, 17: 4.0})
    for name, sign in (("v(outp)", 1), ("v(outn)", -1)):
        made.extra[name] = [(time, volts + sign * shift / 2) for time, volts in made.extra[name]]
    code, figures, text = measure(made, tmp_path, capsys, monkeypatch)
    assert code == 0, text
    assert figures["cm_error_mv"] == pytest.approx(4.0, abs=1e-6)


def test_run_with_one_phase_end_after_0p4_us_lacks_the_swing(tmp_path, capsys, monkeypatch):
    code, figures, text = measure(bench(phases=17), tmp_path, capsys, monkeypatch)
    assert code == 1
    assert "cm_error_mv" not in figures
    assert "spans -0.4000 to -0.4000 V, 0.0000 V" in text


@pytest.mark.parametrize("steps,message", [
    ((), "a step of +0.0 mV, where the bench needs 90 mV or more"),
    (((STEP_AT, 0.0899),), "a step of +89.9 mV"),
    (((STEP_AT, 0.1), (250.0, -0.1), (300.0, 0.1)), "crosses the middle of its step 3 times"),
], ids=["none", "89.9-mv", "three"])
def test_input_without_one_step_of_90_mv_fails(tmp_path, capsys, monkeypatch, steps, message):
    code, figures, text = measure(bench(steps=steps), tmp_path, capsys, monkeypatch)
    assert code == 1
    assert not figures
    assert message in text


@pytest.mark.parametrize("size", [0.0901, -0.1])
def test_step_past_90_mv_or_a_step_down_passes(tmp_path, capsys, monkeypatch, size):
    code, figures, text = measure(bench(steps=((STEP_AT, size),)), tmp_path, capsys, monkeypatch)
    assert code == 0, text
    assert figures["cm_settle_ns"] == pytest.approx(21.2, abs=1e-6)


@pytest.mark.parametrize("at,passes", [(399.0, True), (401.0, False)])
def test_step_at_or_after_0p4_us_fails(tmp_path, capsys, monkeypatch, at, passes):
    code, figures, text = measure(bench(steps=((at, 0.1),)), tmp_path, capsys, monkeypatch)
    assert ("cm_error_mv" in figures) is passes, text
    if not passes:
        assert code == 1
        assert "steps at 401.000 ns, not before the 400.000 ns" in text


# settling after the step

def test_settled_at_the_first_phase_end_after_the_step(tmp_path, capsys, monkeypatch):
    code, figures, text = measure(bench(), tmp_path, capsys, monkeypatch)
    assert code == 0, text
    assert figures["cm_settle_ns"] == pytest.approx(21.2, abs=1e-6)
    assert "input common mode steps at 200.000 ns; 10 phase ends after it" in text


@pytest.mark.parametrize("outside,settled", [(13, 171.2), (12, 146.2)], ids=["P2", "P1"])
def test_last_phase_end_outside_the_band_on_either_phase(tmp_path, capsys, monkeypatch,
                                                        outside, settled):
    code, figures, text = measure(bench({outside: 3.5, 9: 10.0}), tmp_path, capsys, monkeypatch)
    assert code == 0, text
    assert figures["cm_settle_ns"] == pytest.approx(settled, abs=1e-6)


@pytest.mark.parametrize("off_mv,settled", [(0.999, 21.2), (1.001, 171.2)])
def test_band_of_1_mv(tmp_path, capsys, monkeypatch, off_mv, settled):
    code, figures, text = measure(bench({13: 2.0 + off_mv}), tmp_path, capsys, monkeypatch)
    assert code == 0, text
    assert figures["cm_settle_ns"] == pytest.approx(settled, abs=1e-6)


def test_each_phase_is_held_to_its_own_final_value(tmp_path, capsys, monkeypatch):
    errors = {index: (5.0 if index % 2 else 2.0) for index in range(PHASES)}
    errors[10] = 0.0
    code, figures, text = measure(bench(errors), tmp_path, capsys, monkeypatch)
    assert code == 0, text
    assert figures["cm_settle_ns"] == pytest.approx(96.2, abs=1e-6)
    assert figures["cm_error_mv"] == pytest.approx(5.0, abs=1e-6)


def test_decay_after_the_step(tmp_path, capsys, monkeypatch):
    """An error falling by a quarter a phase, held to each phase's last reading: the P2 end at
    346.2 ns is 8 (0.75^5 - 0.75^9) = 1.30 mV off, the P1 end at 371.2 ns 0.62 mV."""
    errors = {8 + index: 2.0 + 8.0 * 0.75 ** index for index in range(10)}
    code, figures, text = measure(bench(errors), tmp_path, capsys, monkeypatch)
    assert code == 0, text
    assert figures["cm_settle_ns"] == pytest.approx(171.2, abs=1e-6)
    assert figures["cm_error_mv"] == pytest.approx(2.0 + 8.0 * 0.75 ** 8, abs=1e-4)


# files that can't be read

def test_missing_file_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = cmfb.main(["--file", str(tmp_path / "nothing.txt")])
    out, err = capsys.readouterr()
    assert code == 1 and " = " not in out
    assert f"{tmp_path / 'nothing.txt'}: no such file" in err


@pytest.mark.parametrize("vector", ["v(vcm)", "v(inn)", "v(outp)", "v(p2)"])
def test_missing_vector_fails(tmp_path, capsys, monkeypatch, vector):
    code, figures, text = measure(bench(), tmp_path, capsys, monkeypatch, drop=(vector,))
    assert code == 1 and not figures
    assert f"no vector {vector} among" in text


@pytest.mark.parametrize("edit,message", [
    (lambda line: line.rsplit(" ", 2)[0], "fields, the header names"),
    (lambda line: line.replace("e-0", "x-0", 1), "holds something that is not a number"),
    (lambda line: " ".join(["nan", *line.split()[1:]]), "not finite (nan or inf)"),
    (lambda line: line.replace(line.split()[3], "nan", 1), "not finite (nan or inf)"),
], ids=["short-row", "garbled", "nan-time", "nan-value"])
def test_bad_row_fails(tmp_path, capsys, monkeypatch, edit, message):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    path = bench().write(tmp_path / "cmfb.txt")
    lines = path.read_text().splitlines()
    row = len(lines) // 2
    lines[row] = edit(lines[row])
    path.write_text("\n".join(lines) + "\n")
    code = cmfb.main(["--file", str(path)])
    out, err = capsys.readouterr()
    assert code == 1 and " = " not in out
    assert message in err and f"line {row + 1} " in err


def test_reads_the_run_folder_that_signoff_names(tmp_path, capsys, monkeypatch):
    bench({16: 11.0}).write(tmp_path / "cmfb.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    code = cmfb.main([])
    out, _ = capsys.readouterr()
    assert code == 0
    assert "cm_error_mv = 11\n" in out
