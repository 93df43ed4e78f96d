import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import pytest

from sizer.gmid import Tables

TABLES = ROOT / "build" / "gmid"


@pytest.fixture(scope="session")
def tables() -> Tables:
    # built by make tables; a missing table is an error here, never a skip
    return Tables.load(TABLES)
