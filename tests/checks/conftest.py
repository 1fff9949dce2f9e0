"""Fixtures of the layout check's tests: the cases' GDS, made once a session (they need the
built test layouts: run `make layouts` first, as `make checks` does)."""
from __future__ import annotations

import pytest

from layout_cases import case_maker


@pytest.fixture(scope="session")
def case_gds():
    """case_gds(case): the path of the case's GDS, made on first use."""
    return case_maker(pytest.fail)
