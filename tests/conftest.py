"""Shared test setup"""

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session", autouse=True)
def repo_root():
    # run from the repo root
    before = Path.cwd()
    os.chdir(ROOT)
    yield ROOT
    os.chdir(before)
