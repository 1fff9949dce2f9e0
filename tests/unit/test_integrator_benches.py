"""The integrator's settle, residue, dacstep, cmfb, tone and noise decks: sections in order, the
sources the post scripts count, every vector the post scripts read written by the deck, and
solver settings no looser than those chosen; the tone deck's two runs and the switch that make
turns for the DVDD tone."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from daelith.measure import cmfb, dacstep, gates, noise, residue, settle, tone
from daelith.xschem import netlist

ROOT = Path(__file__).resolve().parents[2]
SECTIONS = ["include", "options", "parameters", "initial conditions", "sources",
            "device under test", "measures"]
WANTED = {
    "settle": [*settle.PINS, *settle.OUTPUTS, *settle.SUPPLIES, *gates.gate_vectors()],
    "residue": [*gates.gate_vectors(), *(v for pair in residue.PLATES.values() for v in pair)],
    "dacstep": [*dacstep.PINS, *dacstep.OUTPUTS, *dacstep.CODES],
    "cmfb": [*cmfb.PINS, *cmfb.INPUTS, *cmfb.OUTPUTS, cmfb.VCM],
    "tone": [*tone.PINS, *tone.OUTPUTS, *tone.SUPPLIES.values()],
    "noise": [*noise.PHASES, *noise.OUTPUTS],
}
FILES = {"settle": ["settle.txt"], "residue": ["residue.txt"], "dacstep": ["dacstep.txt"],
         "cmfb": ["cmfb.txt"],
         "tone": list(tone.FILES), "noise": ["noise.txt"]}


@pytest.fixture(scope="module", params=["settle", "residue", "dacstep", "cmfb", "tone", "noise"])
def bench(request, tmp_path_factory):
    name = request.param
    sch = ROOT / "benches" / "integrator" / f"{name}.sch"
    return name, netlist(sch, tmp_path_factory.mktemp(name), cell=False).read_text()


def test_sections_in_order(bench):
    name, deck = bench
    found = [s for s in re.findall(r"^\* --- ([a-z ]+)", deck, re.M)]
    print(f"{name}: {found}")
    assert [s for s in found if s in SECTIONS] == SECTIONS


def test_every_vector_the_post_script_reads_is_written(bench):
    name, deck = bench
    for file in FILES[name]:
        line = re.search(rf"^wrdata {re.escape(file)} (.*)$", deck, re.M)
        assert line, f"{name}: no wrdata {file}"
        written = {v.lower() for v in line.group(1).split()}
        missing = [v for v in WANTED[name] if v.lower() not in written]
        assert not missing, f"{name}: the deck does not write {missing} into {file}"


def test_supplies_are_fed_from_vdd_and_metered_at_the_pins(bench):
    _, deck = bench
    # the tone bench's supplies are sines about vdd (below)
    assert re.search(r"^VAVDD avdd GND (sin\()?\{vdd\}", deck, re.M)
    assert re.search(r"^VDVDD dvdd GND (sin\()?\{vdd\}", deck, re.M)
    # the IBIAS current from its own vdd source, through a 0 V meter whose + side is the pin
    assert re.search(r"^VBSUP vbsup GND \{vdd\}", deck, re.M)
    assert re.search(r"^IBIAS vbsup ib_src \{ibias\}", deck, re.M)
    assert re.search(r"^VIBIAS ibias ib_src 0", deck, re.M)


def test_clock_levels_follow_vdd(bench):
    _, deck = bench
    for pin in ("p1", "p2", "rst", "d"):
        assert re.search(rf"^B{pin.upper()} {pin} GND V = 'vdd\*v\({pin}_unit\)'", deck, re.M), pin


# The longest step and reltol of each bench from docs/integrator.md (section Simulation cost). A
# looser setting read figures low: the residue bench at 0.04 ns reads mc300's sample 115 under
# its limit.
LONGEST_STEP_NS = {"settle": 0.2, "residue": 0.03, "dacstep": 0.2, "cmfb": 0.5, "tone": 0.2,
                   "noise": 0.2}
LOOSEST_RELTOL = 1e-3


def test_solver_settings_are_no_looser_than_the_cost_study(bench):
    name, deck = bench
    options = re.findall(r"^\.option (.*)$", deck, re.M)
    assert len(options) == 1, f"{name}: {options}"
    settings = dict(word.split("=", 1) for word in options[0].split())
    print(f"{name}: {settings}")
    assert settings["method"] == "gear"
    assert float(settings["reltol"]) <= LOOSEST_RELTOL

    # every tran of the deck, its fourth argument
    steps = re.findall(r"^tran \S+ \S+ \S+ (\S+)n$", deck, re.M)
    print(f"{name}: longest steps {steps} ns")
    assert steps and all(float(step) <= LONGEST_STEP_NS[name] for step in steps)


@pytest.fixture(scope="module")
def tone_deck(tmp_path_factory):
    sch = ROOT / "benches" / "integrator" / "tone.sch"
    return netlist(sch, tmp_path_factory.mktemp("tone"), cell=False).read_text()


def test_the_tone_sits_on_avdd_or_on_dvdd_by_one_switch(tone_deck):
    assert re.search(r"^VAVDD avdd GND sin\(\{vdd\} \{tone\*\(1-tone_on_dvdd\)\} \{ftone\}\)$",
                     tone_deck, re.M)
    assert re.search(r"^VDVDD dvdd GND sin\(\{vdd\} \{tone\*tone_on_dvdd\} \{ftone\}\)$",
                     tone_deck, re.M)
    assert re.search(r"^\.param .*\btone=50m ftone=1meg\b", tone_deck, re.M)
    # make writes tone_dvdd.spice by turning this one line
    assert len(re.findall(r"^\.param tone_on_dvdd=0$", tone_deck, re.M)) == 1


def test_the_tone_deck_runs_twice_with_the_tone_then_without(tone_deck):
    control = tone_deck[tone_deck.index(".control"):tone_deck.index(".endc")]
    steps = [line.split()[0] if not line.startswith("alterparam") else line
             for line in control.splitlines()[1:] if line.strip()]
    print(steps)
    assert [step for step in steps if step in ("tran", "wrdata", "reset")
            or step.startswith("alterparam")] == [
        "tran", "wrdata", "alterparam tone=0", "reset", "tran", "wrdata"]
    assert re.findall(r"^wrdata (\S+)", control, re.M) == list(tone.FILES)
    # both runs alike, 1.5 us: one tone period after 0.5 us
    runs = re.findall(r"^tran (.*)$", control, re.M)
    assert runs == ["0.1n 1.5u 0 0.2n"] * 2


def test_the_tone_benchs_inputs_sit_at_vcm_and_d_alternates_each_phase(tone_deck):
    assert re.search(r"^VINP inp GND \{vcm\}$", tone_deck, re.M)
    assert re.search(r"^VINN inn GND \{vcm\}$", tone_deck, re.M)
    # D: high 23.1 to 48.1 ns of every 50 ns, so it changes in the middle of every gap
    assert re.search(r"^VDU d_unit GND pulse\(0 1 23n 0.2n 0.2n 24.8n 50n\)$", tone_deck, re.M)


def test_noise_deck_keeps_its_run_and_its_clocks_off_the_sources_grid(tmp_path):
    sch = ROOT / "benches" / "integrator" / "noise.sch"
    deck = netlist(sch, tmp_path, cell=False).read_text()
    step = re.search(r"^\.param .*\bnt=(\d+)p", deck, re.M)
    assert step and re.search(rf"^let nt = {step.group(1)}p$", deck, re.M)
    period = int(step.group(1))
    sources = re.findall(r"trrandom\(2 \{nt\} 0 1 0\)", deck)
    assert "trnoise(" not in deck
    assert len(sources) == 4
    run = re.search(r"^tran (\S+)n (\S+)u 0 (\S+)n$", deck, re.M)
    assert run and float(run.group(2)) <= 2.0
    assert float(run.group(3)) * 1000 <= period

    # every pulse edge starts half-way between the sources' steps
    pulses = re.findall(
        r"^(V\w+U) \w+ \w+ pulse\(\S+ \S+ (\S+)n (\S+)n (\S+)n (\S+)n (\S+)n\)", deck, re.M)
    assert len(pulses) == 4
    for name, delay, rise, fall, width, repeat in pulses:
        edges = [float(delay), float(delay) + float(rise) + float(width)]
        for edge in edges:
            picoseconds = round(edge * 1000) % period
            print(f"{name}: edge at {edge} ns, {picoseconds} ps past the grid")
            assert picoseconds == period // 2, name
        assert round(float(repeat) * 1000) % period == 0, name


def test_noise_deck_instantiates_the_integrator_alone(tmp_path):
    sch = ROOT / "benches" / "integrator" / "noise.sch"
    deck = netlist(sch, tmp_path, cell=False).read_text()
    top = re.sub(r"(?ims)^\.subckt .*?^\.ends\b.*?$", "", deck)
    instances = re.findall(r"^X\w+ .* (\w+)$", top, re.M)
    print(f"noise deck: subcircuit instances at the top {instances}")
    assert instances == ["integrator"]

    # the frozen phases' sources sit in series with the P1 and RST pulses
    assert re.search(r"^VP1U p1_unit nz_p1 pulse", top, re.M)
    assert re.search(r"^VRSTU rst_unit nz_rst pulse", top, re.M)
    assert re.search(r"^VNZP1 nz_p1 GND 0$", top, re.M)
    assert re.search(r"^VNZRST nz_rst GND 0$", top, re.M)

    # back at 0 V, and the DC paths raised, before the transient
    control = top[top.index(".control"):]
    before = control[:control.index("\ntran ")]
    for name in ("vnzp1", "vnzrst"):
        settings = re.findall(rf"^alter {name} dc = (\S+)$", before, re.M)
        print(f"noise deck: {name} set to {settings}")
        assert settings[-1] == "0" and len(settings) == 2
    for name in ("rnzfp", "rnzfn", "rnzcm"):
        assert re.search(rf"^alter {name} = 1e15$", before, re.M)


def test_the_dacstep_benchs_inputs_sit_at_vcm_and_its_plates_start_reset(tmp_path):
    sch = ROOT / "benches" / "integrator" / "dacstep.sch"
    deck = netlist(sch, tmp_path, cell=False).read_text()
    assert re.search(r"^VINP inp GND \{vcm\}$", deck, re.M)
    assert re.search(r"^VINN inn GND \{vcm\}$", deck, re.M)
    for plate in ("dacp_l", "dacp_r", "dacn_l", "dacn_r"):
        assert re.search(rf"v\(xdut\.{plate}\)=0\.9\b", deck), plate
