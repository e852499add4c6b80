import os
from pathlib import Path

import pytest

from wevolt import build
from wevolt.library import CELLS as LIBRARY

CELLS = Path(__file__).resolve().parents[1] / "cells"


def pytest_xdist_auto_num_workers(config):
    """One worker for each core this run may use, as nproc counts them."""
    return len(os.sched_getaffinity(0))


@pytest.fixture(scope="session")
def drawn_library(tmp_path_factory):
    """Every cell drawn once for the whole test run from the shipped schematics, and written as
    python -m wevolt.build writes it."""
    folder = tmp_path_factory.mktemp("library")
    return folder, build.build(list(LIBRARY), CELLS, folder)


@pytest.fixture(scope="session")
def canvases(drawn_library):
    return drawn_library[1]


@pytest.fixture(scope="session")
def library_gds(drawn_library):
    """A folder holding CELL.gds for every drawn cell."""
    return drawn_library[0]
