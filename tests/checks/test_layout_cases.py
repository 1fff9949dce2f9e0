"""The layout check on its cases: each limit just inside and just outside, the worst picked in
both orders, and inputs that must fail (tests/cases/layout/cases.toml)."""
from __future__ import annotations

import pytest

from daelith.check.layout import check
from layout_cases import cases, intent_of

CASES = cases()


@pytest.mark.parametrize("case", CASES, ids=[c["name"] for c in CASES])
def test_case(case, case_gds):
    gds = case_gds(case)
    _, items = check(gds, intent_of(case))
    lines = "\n".join(i.line(case["base"]) for i in items)
    assert items, "the check printed no item"
    wanted = case["fails"]
    failed = [i for i in items if not i.ok]
    for i in failed:
        assert any(i.name.startswith(w) for w in wanted), f"unexpected fail:\n{lines}"
    for w in wanted:
        assert any(i.name.startswith(w) for i in failed), f"{w} did not fail:\n{lines}"
    for name, texts in case.get("says", {}).items():
        said = [i for i in items if i.name.startswith(name)]
        assert said, f"no item {name}:\n{lines}"
        for text in [texts] if isinstance(texts, str) else texts:
            assert any(text in i.text for i in said), f"{name} does not say {text!r}:\n{lines}"


def test_every_case_has_a_unique_name():
    names = [c["name"] for c in CASES]
    assert len(names) == len(set(names))
