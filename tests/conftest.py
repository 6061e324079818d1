import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))
CASES = REPO / "tests" / "cases"

import shutil  # noqa: E402

import pytest  # noqa: E402

SIGNOFF_OUT = REPO / "build" / "signoff" / "sky130A"


@pytest.fixture(scope="session")
def signoff_sky130():
    """The full sign-off of the comparator on sky130A, run once per test session, from scratch
    (the folder is emptied first, so no earlier run's files can stand in)."""
    from ufcimlatch.signoff import signoff, table
    shutil.rmtree(SIGNOFF_OUT, ignore_errors=True)
    R = signoff("sky130A", SIGNOFF_OUT)
    print(table(R))
    return R
