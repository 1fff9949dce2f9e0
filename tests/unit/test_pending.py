"""The pending list: one exact item a row, never a whole check (design review R7)."""
from __future__ import annotations

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def rows() -> list[tuple[str, str]]:
    out = []
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        out.append((key, reason.strip()))
    return out


def test_every_row_has_a_reason_of_three_words_or_more():
    for key, reason in rows():
        assert len(reason.split()) >= 3, key


def test_no_row_covers_a_whole_check_of_a_configuration():
    configs = {p.stem for p in (ROOT / "signoff").glob("*.toml")
               if not p.name.endswith(".limits.toml")}
    for key, _ in rows():
        parts = key.split(":")
        if parts[0] in configs and parts[1:] != ["*"]:   # NAME:* covers nothing by itself
            assert len(parts) == 3 and parts[2] not in ("", "*"), \
                f"{key} covers a whole check of {parts[0]}: name the item"


def test_signed_off_primitives_are_off_the_list():
    keys = {k for k, _ in rows()}
    for built in ("diff_pair", "cascode_mirror", "guard_ring", "mim_array", "pnp_array",
                  "res_array", "shielded_route"):
        assert f"daelith:primitive:{built}" not in keys
    assert "daelith:check:layout" not in keys
    assert "daelith:fault:primitive_intent" not in keys
    assert "primitives:*" not in keys
