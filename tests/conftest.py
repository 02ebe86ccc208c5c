# Shared test setup

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Import the project's package from this checkout
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture
def cases():
    """Folder of the test inputs that the project writes itself."""
    return ROOT / "tests" / "cases"
