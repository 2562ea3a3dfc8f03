"""One spine run per test session: ngspice on the fixed sample (four hd cells,
schematic and extracted netlists, plus the planted fault), models written afresh
into this session's own cache."""
from __future__ import annotations

import os

import pytest


@pytest.fixture(scope="session")
def spine_result(tmp_path_factory):
    os.environ["ASTEL_CACHE"] = str(tmp_path_factory.mktemp("cache"))   # models afresh
    os.environ["ASTEL_WORK"] = str(tmp_path_factory.mktemp("runs"))
    from astel import spine
    return spine.run(tmp_path_factory.mktemp("spine"))
