import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def built(root):
    """The folder that make builds into; the tests read it and never build it themselves."""
    path = os.path.join(root, "build")
    if not os.path.isfile(os.path.join(path, "backend.txt")):
        pytest.fail("build/backend.txt is missing: run make before the tests")
    return path
