from pathlib import Path

import pytest

from wevolt import build

CELLS = Path(__file__).resolve().parents[1] / "cells"


@pytest.fixture(scope="session")
def canvases():
    """Every drawn cell, drawn once for the whole test run from the shipped schematics."""
    return {name: build.draw(name, CELLS) for name in build.GENERATORS}


@pytest.fixture(scope="session")
def library_gds(canvases, tmp_path_factory):
    """A folder holding CELL.gds for every drawn cell, as python -m wevolt.build writes it."""
    folder = tmp_path_factory.mktemp("library")
    for name, canvas in canvases.items():
        build.write(canvas, folder / f"{name}.gds")
    return folder
