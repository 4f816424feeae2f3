import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# a bare pytest run from elsewhere still finds the package without an install
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"
