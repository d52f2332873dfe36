# ------------------------------------------------------------------------------
# conftest.py  shared fixtures of the katrace tests
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from katrace.kit import Kit

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def kit():
    return Kit()


@pytest.fixture
def cases():
    return CASES
