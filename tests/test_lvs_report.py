"""LVS verdict on the block's own cell: a black box (a layout cell with ports and no devices) and
unequal device counts fail even where netgen's final line says the circuits match."""
import json

import pytest

from conftest import CASES
from ufcimlatch import CheckError, reports

NG = CASES / "netgen"
LVS = ("sky130A/comparator: CI: matches its schematic in LVS with pins and device sizes "
       "(no property errors, no black box of own cells)")


def _v(name, cell="comparator", txt=None, js=None):
    return reports.parse_netgen(txt or NG / f"{name}.txt", js or NG / f"{name}.json", "comparator_wrap", cell=cell)


@pytest.mark.proves(LVS)
def test_black_box_fails_although_netgen_says_match():
    # tests/cases/netgen/black_box.*: netgen 1.5.321 on a layout netlist holding only
    # `.subckt comparator <9 ports>` / `.ends` against comparator/netlist/comparator.spice
    assert "Final result: Circuits match uniquely." in (NG / "black_box.txt").read_text()
    v = _v("black_box")
    assert not v.match
    assert any("black box, no devices compared" in r for r in v.reasons)


def test_black_box_passes_the_old_verdict_without_the_cell():
    # what the verdict was before issue 5: the wrapper alone decided
    assert _v("black_box", cell=None).match


def test_clean_match_with_the_cell_passes():
    assert _v("match").match


def _edit(tmp_path, edit):
    j = json.loads((NG / "match.json").read_text())
    cell = next(c for c in j if c.get("name") == ["comparator", "comparator"])
    edit(cell)
    (tmp_path / "r.json").write_text(json.dumps(j))
    return _v("match", js=tmp_path / "r.json")


@pytest.mark.proves(LVS)
@pytest.mark.parametrize("side", [0, 1])
def test_one_device_fewer_on_either_side_fails(tmp_path, side):
    def edit(c):
        c["devices"][side] = [["sky130_fd_pr__nfet_01v8_lvt", 6], ["sky130_fd_pr__pfet_01v8_lvt", 8]]
    v = _edit(tmp_path, edit)
    assert not v.match and any("device counts differ" in r for r in v.reasons)


@pytest.mark.parametrize("side", [0, 1])
def test_no_devices_on_either_side_fails(tmp_path, side):
    def edit(c):
        c["devices"][side] = []
        c["devices"][1 - side] = []
    v = _edit(tmp_path, edit)
    assert not v.match and any("no devices on one side" in r for r in v.reasons)


@pytest.mark.parametrize("bad", [None, "x", [[["nfet", "seven"]], [["nfet", 7]]], [[["nfet", 7]]]])
def test_unparsed_device_counts_raise(tmp_path, bad):
    def edit(c):
        c["devices"] = bad
    with pytest.raises(CheckError):
        _edit(tmp_path, edit)


def test_contains_no_devices_text_fails(tmp_path):
    t = (NG / "match.txt").read_text() + "\nCircuit comparator contains no devices.\n"
    (tmp_path / "r.txt").write_text(t)
    v = _v("match", txt=tmp_path / "r.txt")
    assert not v.match and any("contains no devices" in r for r in v.reasons)


def test_real_one_device_missing_run_fails():
    # tests/cases/netgen/minus_one.*: netgen on a copy of the schematic netlist without XM14 against it
    v = _v("minus_one")
    assert not v.match
    assert any("device counts differ: layout {'sky130_fd_pr__nfet_01v8_lvt': 6" in r for r in v.reasons)
