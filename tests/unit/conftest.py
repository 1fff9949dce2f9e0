"""Shared fixtures: the kit's shapes of the units the tests draw, probed once a session."""
from __future__ import annotations

from pathlib import Path

import pytest

from daelith.primitives.mos import probe

ROOT = Path(__file__).resolve().parents[2]


@pytest.fixture(scope="session")
def probe_dir(tmp_path_factory) -> Path:
    """One probe cache for the session: each unit is drawn by the kit's generator once."""
    return tmp_path_factory.mktemp("probe")


@pytest.fixture(scope="session")
def shapes_of(probe_dir):
    """shapes_of(primitive): the generator's shapes of the primitive's units."""
    def get(prim):
        return probe(prim.units(), probe_dir)
    return get
