# ------------------------------------------------------------------
# conftest.py   layouts shared by every test of a session
# ------------------------------------------------------------------
import pickle

import pytest

from layout_cases import side_by_side
from tapbank import ROOT, build
from tapbank.report import read_report

BUILD = ROOT / "build"


@pytest.fixture(scope="session")
def case_runs(tmp_path_factory):
    """Every generator case laid out once and every library cell built once more, side by side
    under the second hash seed."""
    folder = tmp_path_factory.mktemp("cases")
    return folder, side_by_side(folder, builds=build.CELLS)


@pytest.fixture(scope="session")
def again(case_runs):
    """The library cells built once more under the second hash seed."""
    folder, _ = case_runs
    return folder / "again"


@pytest.fixture(scope="session")
def case_layouts(case_runs):
    """The layout of every case, or the error that stopped it."""
    folder, _ = case_runs
    return {path.stem: pickle.loads(path.read_bytes()) for path in sorted(folder.glob("*.pickle"))}


@pytest.fixture(scope="session")
def made_report():
    """The generator report that make wrote for a cell; a missing or garbled one fails naming the file."""
    return lambda cell: read_report(BUILD / "generator" / f"{cell}.toml")
