import os
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))
CASES = REPO / "tests" / "cases"
# One build folder for the sign-off, the JUnit report and the unmet list (make test OUT=...).
BUILD = Path(os.environ.get("UFCIMLATCH_BUILD") or REPO / "build").resolve()

import shutil  # noqa: E402
import subprocess  # noqa: E402

import pytest  # noqa: E402

SIGNOFF_OUT = BUILD / "signoff" / "sky130A"


def pytest_configure(config):
    config.addinivalue_line(
        "markers", "proves(*items): the items of the specification this test proves, each as "
        "'<kit>/<block>: <section>: <text>'; recorded in the JUnit report, where the unmet list reads them")


def pytest_collection_modifyitems(config, items):
    for it in items:
        for m in it.iter_markers("proves"):
            for ident in m.args:
                it.user_properties.append(("proves", ident))


@pytest.fixture(scope="session")
def signoff_sky130():
    """The sign-off of the comparator on sky130A in its CI form (ufcimlatch.signoff.CI_FORM: every
    bench at every condition, the noise bench and the offset's independent check at tt 27 °C,
    ss -40 °C and ff 85 °C only; signoff.CI_FORM_CHECKS), run once per
    test session, from scratch (the folder is emptied first, so no earlier run's files can stand in)."""
    from ufcimlatch.signoff import signoff, table
    shutil.rmtree(SIGNOFF_OUT, ignore_errors=True)
    R = signoff("sky130A", SIGNOFF_OUT, form="ci")
    print(table(R))
    return R


FAULTS = REPO / "tests" / "faults"


def comparator_copy(root: Path, patch: str | None = None) -> Path:
    """A copy of comparator/ under `root`, with the planted fault tests/faults/<patch>.patch applied
    when given (its first lines must say that it is a deliberate test bug); returns the copy's
    datasheet. The one way the tests put a planted fault into a copy."""
    shutil.copytree(REPO / "comparator", root / "comparator", ignore=shutil.ignore_patterns("runs"))
    if patch:
        text = (FAULTS / f"{patch}.patch").read_text()
        assert "deliberate test bug" in "\n".join(text.splitlines()[:3]).lower(), patch
        p = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch"], input=text, cwd=root,
                           capture_output=True, text=True, timeout=60)
        assert p.returncode == 0, f"patch {patch} does not apply: {p.stdout}{p.stderr}"
    return root / "comparator" / "cace" / "comparator.yaml"
