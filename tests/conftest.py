import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import pathlib

import pytest


@pytest.fixture
def tests_dir():
    return pathlib.Path(__file__).parent
