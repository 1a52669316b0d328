# ------------------------------------------------------------------
# conftest.py   generator cases shared by every test of a session
# ------------------------------------------------------------------
import pickle
import sys
from pathlib import Path

import pytest

from layout_cases import SEEDS, under_each_seed

TESTS = Path(__file__).parent


@pytest.fixture(scope="session")
def case_runs(tmp_path_factory):
    """Every generator case laid out once under each hash seed, the two processes side by side."""
    folder = tmp_path_factory.mktemp("cases")
    digests = under_each_seed(lambda seed: [sys.executable, str(TESTS / "layout_cases.py"), str(folder / seed)])
    return folder, digests


@pytest.fixture(scope="session")
def case_layouts(case_runs):
    """The layout of every case, or the error that stopped it, from the first seed's process."""
    folder, _ = case_runs
    return {path.stem: pickle.loads(path.read_bytes()) for path in sorted((folder / SEEDS[0]).glob("*.pickle"))}
