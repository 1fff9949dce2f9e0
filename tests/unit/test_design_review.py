"""The design review table: every finding has a row with six fields, and an answered row names
tests and targets that exist."""
from __future__ import annotations

from pathlib import Path

import pytest

from daelith import review

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "review"
FINDINGS = [f"R{n}" for n in range(1, 30)] + ["S1", "S2"]


def test_the_review_table_answers_every_finding():
    found = review.problems(ROOT / "doc" / "design_review.rst", FINDINGS, ROOT)
    assert found == [], "\n".join(found)


def test_the_old_review_file_is_gone():
    assert not (ROOT / "docs" / "review.md").exists()


def test_a_well_formed_case_passes():
    assert review.problems(CASES / "good.rst", ["R1", "R2"], ROOT) == []


@pytest.mark.parametrize("case, says", [
    ("row_missing", "R2: no row"),
    ("duplicate_row", "R1: 2 rows"),
    ("unknown_finding", "R9: not a finding"),
    ("field_empty", "R2: fix or reason for none is empty"),
    ("test_file_missing", "test_no_such_file.py, which does not exist"),
    ("test_name_missing", "test_no_such_test, which tests/unit/test_netlist.py does not define"),
    ("make_target_missing", "make no-such-target, which the Makefile does not define"),
    ("answered_names_nothing", "names no test file and no make target"),
    ("unknown_state", "state 'done'"),
    ("unknown_severity", "severity 'severe'"),
])
def test_a_faulty_row_fails(case, says):
    found = review.problems(CASES / f"{case}.rst", ["R1", "R2"], ROOT)
    print(f"{case}: {found}")
    assert len(found) == 1 and says in found[0], found


@pytest.mark.parametrize("case, says", [
    ("garbled", "row 3 does not contain the same number of items"),
    ("broken_directive", "not well-formed"),
    ("wrong_header", "the header must be"),
    ("no_table", "0 tables"),
    ("no_such_file", "no such file"),
])
def test_an_unreadable_table_fails(case, says):
    with pytest.raises(review.ReviewError, match=says):
        review.problems(CASES / f"{case}.rst", ["R1", "R2"], ROOT)


def test_references_skip_built_files_and_read_test_names():
    files, targets = review.references(
        "tests/unit/test_x.py::test_y, build/signoff/loop/report.json, `make checks`")
    assert files == [("tests/unit/test_x.py", "test_y")]
    assert targets == ["checks"]
