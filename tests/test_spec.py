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
                        "CI planted fault", "CI damaged copy", "CI memory test", "CI", "Kit rule",
                        "Row condition", "Datasheet"}


def test_repository_copy_equals_shared():
    # CI and the developers' clean-clone command put ../shared beside the checkout; without it the
    # specification's copy cannot be held against the user's text, and that fails (nothing is skipped).
    assert SHARED.is_file(), (f"no {SHARED}: clone the repository beside shared/ "
                              f"(cp -r shared $d/ && git clone . $d/p), then run the tests again")
    assert COPY.read_bytes() == SHARED.read_bytes(), "spec/specification.md differs from shared/: copy it again"


def test_environment_cannot_replace_the_specification(tmp_path, monkeypatch):
    other = tmp_path / "s.md"
    other.write_text(COPY.read_text(encoding="utf-8").replace("≤ 3 ns", "≤ 30 ns"), encoding="utf-8")
    monkeypatch.setenv("UFCIMLATCH_SPEC", str(other))
    assert S.parse().row("delay").limit_si == pytest.approx(3e-9)
    assert S.locate() in (SHARED, COPY)


def test_specification_not_utf8_is_a_clear_error(tmp_path):
    p = tmp_path / "s.md"
    p.write_bytes(COPY.read_bytes().replace("≤ 3 ns".encode(), b"\xa3 3 ns"))
    with pytest.raises(S.SpecError, match="not UTF-8"):
        S.parse(p)


def test_kit_devices_and_minimum_length():
    s = S.parse()
    sky = s.kit("sky130A")
    assert sky.devices == ("nfet_01v8_lvt", "pfet_01v8_lvt") and sky.min_l_um == 0.35
    sg = s.kit("ihp-sg13g2")
    assert sg.devices == ("sg13_lv_nmos", "sg13_lv_pmos") and sg.min_l_um is None


def test_stretch_rows_are_read():
    texts = {i.text for i in S.parse().stretch}
    assert texts == {"multiply-accumulate code error ≤ 1 LSB in 95 % of Monte Carlo samples at low supply",
                     "a 16-input pattern test at transistor level"}


@pytest.mark.parametrize("edit", [
    ("decision delay at 5 mV input ≤ 3 ns", "decision delay at 5 mV input is at most 3 ns"),
    ("≤ 800 µm²", "≤ 800 square microns"),
    ("Binding rows.", "Rows."),
    ("at −40, 27 and 85 °C", "over temperature"),
    ("- SKY130 at 1.2 V:", "- SKY130 at low voltage:"),
    ("CI also plants faults (", "CI also plants faults: ("),
    ("Faults, each applied to a copy, that must fail:", "Faults that must fail:\n"),
    ("- 4-bit SAR read-out that uses the comparator.", "- A read-out that uses the comparator."),
    ("ends within 60 minutes", "ends soon"),
    ("Stretch rows: ", "Other rows: "),
    ("the report says which path ran", "the report says nothing"),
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
