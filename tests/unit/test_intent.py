"""Intent files of the layout check: one for every library cell, and every fault refused."""
from __future__ import annotations

import tomllib
from pathlib import Path

import pytest

from daelith.check.intent import IntentError, read_intent

ROOT = Path(__file__).resolve().parents[2]
PAIR = '''cell = "pair"
[devices]
A = { kind = "mos", gate = "GA", sd = ["S", "DA"] }
B = { kind = "mos", gate = "GB", sd = ["S", "DB"] }
'''
MATCHED = '''[[matched]]
name = "pair"
devices = ["A", "B"]
ring = "B"
off = ["B"]
'''


def library_cells() -> list[str]:
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    return config["library"]["cells"]


@pytest.mark.parametrize("cell", library_cells())
def test_every_library_cell_has_an_intent_that_reads(cell):
    intent = read_intent(ROOT / "tests" / "cases" / "intent" / f"{cell}.toml")
    assert intent.cell == cell
    assert intent.matched or intent.guarded


def test_a_good_intent_reads(tmp_path):
    path = tmp_path / "i.toml"
    path.write_text(PAIR + MATCHED + '[[centroid]]\ndevices = ["A", "B"]\n[supplies]\nAVSS = "B"\n')
    intent = read_intent(path)
    assert intent.devices["A"].nets == {"gate": ("GA",), "sd": ("S", "DA")}
    assert intent.matched[0].off == ("B",)
    assert intent.net_names() == ["GA", "S", "DA", "GB", "DB", "B"]


@pytest.mark.parametrize("text,message", [
    ('cell = "pair\n', "not TOML"),
    ('cell = "pair"\n', "names nothing to check"),
    (PAIR, "names nothing to check"),
    ('[supplies]\nAVSS = "B"\n', "lacks the key 'cell'"),
    (PAIR + MATCHED + 'extra = 1\n', "unknown key 'extra'"),
    (PAIR + MATCHED.replace('ring = "B"', 'rings = "B"'), "unknown key 'rings'"),
    (PAIR + MATCHED.replace('off = ["B"]\n', ''), "lacks the key 'off'"),
    (PAIR + MATCHED.replace('off = ["B"]', 'off = []'), "not a list of at least 1"),
    (PAIR + MATCHED.replace('["A", "B"]', '["A", "C"]'), "no device set 'C'"),
    (PAIR + MATCHED.replace('["A", "B"]', '["A", "A"]'), "names one thing twice"),
    (PAIR + MATCHED + MATCHED, "used twice"),
    (PAIR.replace('kind = "mos", gate', 'kind = "jfet", gate'), "kind = 'jfet' is unknown"),
    (PAIR.replace('gate = "GA"', 'emitter = "GA"'), "unknown key 'emitter'"),
    (PAIR.replace('gate = "GA", sd = ["S", "DA"]', 'gate = ""') + MATCHED, "not a net"),
    ('cell = "x"\n[devices]\nA = { kind = "mos" }\n[supplies]\nAVSS = "B"\n',
     "names no terminal net"),
    (PAIR + 'C = { kind = "mim", top = "T" }\n' + MATCHED.replace('"A", "B"', '"A", "C"'),
     "mixes device kinds"),
    (PAIR + '[[centroid]]\ndevices = ["A"]\n', "not a list of at least 2"),
    (PAIR + '[[centroid]]\ndevices = ["A", "B"]\nlimit_nm = 10\n', "unknown key 'limit_nm'"),
    ('cell = "w"\n[[shield]]\nnet = "SIG"\nby = "VSS"\nlayer = "metal2"\nspacing_um = 0.5\n',
     "'metal2' is not one of"),
    ('cell = "w"\n[[shield]]\nnet = "SIG"\nby = "VSS"\nlayer = "met2"\nspacing_um = 0\n',
     "not a length above 0"),
    ('cell = "w"\n[[shield]]\nnet = "SIG"\nby = "VSS"\nlayer = "met2"\nspacing_um = true\n',
     "not a length above 0"),
    ('cell = "w"\n[[shield]]\nnet = "SIG"\nby = "SIG"\nlayer = "met2"\nspacing_um = 0.5\n',
     "net and by are both"),
    ('cell = "w"\n[[shield]]\nnet = "SIG"\nby = "VSS"\nlayer = "met2"\nspacing_um = 0.5\n'
     'cover_pct = 90\n', "unknown key 'cover_pct'"),
    ('cell = "s"\n[supplies]\nAVSS = "VSS"\nDVSS = "VSS"\n', "must be separate nets"),
    ('cell = "s"\n[supplies]\nVSS = "VSS"\n', "unknown key 'VSS'"),
    ('cell = "s"\nsupplies = 3\n', "is not a table"),
    ('cell = "s"\nmatched = 3\n', "array of tables"),
])
def test_a_faulty_intent_is_refused(tmp_path, text, message):
    path = tmp_path / "i.toml"
    path.write_text(text)
    with pytest.raises(IntentError, match=message.replace("[", r"\[").replace("(", r"\(")):
        read_intent(path)


def test_a_missing_intent_is_refused(tmp_path):
    with pytest.raises(IntentError, match="missing"):
        read_intent(tmp_path / "none.toml")
