"""Report parsers: a report that is missing, empty, truncated, garbled or from a crash never passes."""
import json
import shutil

import pytest

from conftest import CASES
from ufcimlatch import CheckError, reports

NG = CASES / "netgen"


def _netgen(name):
    return reports.parse_netgen(NG / f"{name}.txt", NG / f"{name}.json", "comparator_wrap")


def test_lvs_match_passes():
    assert _netgen("match").match


def test_lvs_w_inside_tolerance_passes():
    assert _netgen("w_inside_tolerance").match


def test_lvs_w_past_tolerance_fails():
    assert not _netgen("w_past_tolerance").match


def test_lvs_ports_swapped_fails():
    assert not _netgen("ports_swapped").match


def _variant(tmp_path, edit_text=None, edit_json=None):
    t = (NG / "match.txt").read_text()
    j = json.loads((NG / "match.json").read_text())
    if edit_text:
        t = edit_text(t)
    if edit_json:
        edit_json(j)
    (tmp_path / "r.txt").write_text(t)
    (tmp_path / "r.json").write_text(json.dumps(j))
    return reports.parse_netgen(tmp_path / "r.txt", tmp_path / "r.json", "comparator_wrap")


def _top(j):
    return next(c for c in j if c.get("name") == ["comparator_wrap", "comparator_wrap"])


def _sub(j):
    return next(c for c in j if c.get("name") == ["comparator", "comparator"])


# One term of the verdict failing at a time, the rest as in a clean match.
@pytest.mark.parametrize("term", ["final", "property_text", "property_list", "pin_text", "badnets",
                                  "badelements", "properties_json", "top_pins"])
def test_lvs_single_term_fails(tmp_path, term):
    et = ej = None
    if term == "final":
        et = lambda t: t.replace("Final result: Circuits match uniquely.", "Final result: Netlists do not match.")
    elif term == "property_text":
        et = lambda t: t + "\nProperty errors were found.\n"
    elif term == "property_list":
        et = lambda t: t + "\nThe following cells had property errors:\n comparator\n"
    elif term == "pin_text":
        et = lambda t: t + "\nTop level cell failed pin matching.\n"
    elif term == "badnets":
        ej = lambda j: _sub(j).__setitem__("badnets", [["n1"]])
    elif term == "badelements":
        ej = lambda j: _sub(j).__setitem__("badelements", [["M1"]])
    elif term == "properties_json":
        ej = lambda j: _sub(j).__setitem__("properties", [["M1", [["W", "6.07"]]]])
    elif term == "top_pins":
        ej = lambda j: _top(j).__setitem__("pins", [["P1", "P2"], ["P2", "P1"]])
    assert not _variant(tmp_path, et, ej).match


@pytest.mark.parametrize("damage", ["missing_txt", "missing_json", "empty_txt", "truncated_txt", "two_finals",
                                    "garbled_json", "no_top", "bad_entry"])
def test_lvs_bad_input_raises(tmp_path, damage):
    shutil.copy(NG / "match.txt", tmp_path / "r.txt")
    shutil.copy(NG / "match.json", tmp_path / "r.json")
    t = (tmp_path / "r.txt").read_text()
    if damage == "missing_txt":
        (tmp_path / "r.txt").unlink()
    elif damage == "missing_json":
        (tmp_path / "r.json").unlink()
    elif damage == "empty_txt":
        (tmp_path / "r.txt").write_text("")
    elif damage == "truncated_txt":  # netgen killed before its verdict
        (tmp_path / "r.txt").write_text(t[: t.index("Final result")])
    elif damage == "two_finals":
        (tmp_path / "r.txt").write_text(t + "\nFinal result: Circuits match uniquely.\n")
    elif damage == "garbled_json":
        (tmp_path / "r.json").write_text("[{\"name\": ")
    elif damage == "no_top":
        j = [c for c in json.loads((NG / "match.json").read_text()) if c.get("name") != ["comparator_wrap"] * 2]
        (tmp_path / "r.json").write_text(json.dumps(j))
    elif damage == "bad_entry":
        (tmp_path / "r.json").write_text(json.dumps([{"name": ["comparator_wrap"] * 2}]))
    with pytest.raises(CheckError):
        reports.parse_netgen(tmp_path / "r.txt", tmp_path / "r.json", "comparator_wrap")
