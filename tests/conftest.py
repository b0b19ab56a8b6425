# ==============================================================================
# conftest.py    Test set-up shared by the unit tests
# ==============================================================================
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))


@pytest.fixture
def case():
    def load(name):
        return json.loads((ROOT / "tests" / "cases" / name).read_text())
    return load
