# ------------------------------------------------------------------------------
# conftest.py    Shared paths for the tests
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def tables():
    from jalstimsizer.lookup import Tables
    return Tables(ROOT / "build" / "gmid")
