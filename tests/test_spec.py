"""The specification reader: its rows, conditions and items, and its failures on a changed text."""
import subprocess
import sys

import pytest

from conftest import REPO
from ufcimlatch import spec as S

SHARED = REPO.parent / "shared" / "spec" / "specification.md"
COPY = REPO / "spec" / "specification.md"


def test_rows_and_conditions():
    s = S.parse()
    assert [r.key for r in s.rows] == ["offset", "noise", "delay", "energy", "kickback", "area"]
    assert s.corners == ["tt", "ss", "ff"] and s.temperatures == [-40.0, 27.0, 85.0]
    assert {k.kit: k.supply for k in s.kits} == {"sky130A": 1.2, "ihp-sg13g2": 0.9}
    assert s.row("delay").limit_si == pytest.approx(3e-9)
    assert s.row("area").value == 800 and s.row("area").unit == "µm²"


def test_items_include_milestones_faults_and_ci_paragraph():
    sections = {i.section for i in S.parse().items}
    assert sections == {"Milestone 1", "Milestone 2", "Milestone 3", "Faults", "Next release",
                        "CI planted fault", "CI damaged copy", "CI memory test"}


@pytest.mark.skipif(not SHARED.is_file(), reason="no shared/ beside this checkout: only the repository copy exists")
def test_repository_copy_equals_shared():
    assert COPY.read_bytes() == SHARED.read_bytes(), "spec/specification.md differs from shared/: copy it again"


@pytest.mark.parametrize("edit", [
    ("decision delay at 5 mV input ≤ 3 ns", "decision delay at 5 mV input is at most 3 ns"),
    ("≤ 800 µm²", "≤ 800 square microns"),
    ("Binding rows.", "Rows."),
    ("at −40, 27 and 85 °C", "over temperature"),
    ("- SKY130 at 1.2 V:", "- SKY130 at low voltage:"),
    ("CI also plants faults (", "CI also plants faults: ("),
    ("Faults, each applied to a copy, that must fail:", "Faults that must fail:\n"),
])
def test_changed_specification_raises(tmp_path, edit):
    text = COPY.read_text(encoding="utf-8")
    assert edit[0] in text
    (tmp_path / "s.md").write_text(text.replace(edit[0], edit[1]), encoding="utf-8")
    with pytest.raises(S.SpecError):
        S.parse(tmp_path / "s.md")


def test_missing_specification_raises(tmp_path):
    with pytest.raises(S.SpecError):
        S.parse(tmp_path / "absent.md")


def test_unknown_kit_is_a_clear_error():
    p = subprocess.run([sys.executable, "-m", "ufcimlatch", "characterise", "--kit", "nokit"],
                       cwd=REPO, capture_output=True, text=True, timeout=120)
    assert p.returncode == 2
    assert "unknown kit 'nokit'" in p.stderr and "sky130A" in p.stderr


def test_block_not_built_on_kit_is_a_clear_error():
    p = subprocess.run([sys.executable, "-m", "ufcimlatch", "signoff", "--kit", "ihp-sg13g2",
                        "--out", "build/test-not-built"], cwd=REPO, capture_output=True, text=True, timeout=120)
    assert p.returncode == 2 and "not built on kit ihp-sg13g2" in p.stderr
