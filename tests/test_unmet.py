"""The unmet list: generated from the specification, it lists every binding condition not met and
every item not built; it fails when something once met is missed or a claim is not borne out."""
import json

import pytest

from ufcimlatch import CheckError
from ufcimlatch import unmet as U
from ufcimlatch.spec import parse

SPEC = parse()
N_CONDITIONS = sum(1 for _ in U.row_conditions(SPEC))


def row(kit="sky130A", corner="tt", temp=27.0, view="schematic", passed=True, value=1e-9, key="delay"):
    return {"row": key, "kit": kit, "corner": corner, "temp": temp, "view": view, "value": value,
            "unit": "s", "passed": passed, "limit": "≤ 3 ns"}


def results(tmp_path, rows=(), checks=(), errors=(), name="r.json"):
    p = tmp_path / name
    p.write_text(json.dumps({"kit": "sky130A", "rows": list(rows), "checks": list(checks), "errors": list(errors)}))
    return p


def files(tmp_path, ledger=None, coverage=None):
    (tmp_path / "met.yaml").write_text(json.dumps(ledger or {"rows": [], "checks": []}))
    (tmp_path / "cov.yaml").write_text(json.dumps(coverage or {"items": []}))
    return tmp_path / "met.yaml", tmp_path / "cov.yaml"


def run(tmp_path, res, ledger=None, coverage=None, junit=None):
    led, cov = files(tmp_path, ledger, coverage)
    return U.main(res, led, cov, junit or tmp_path / "absent.xml")


def test_every_condition_of_every_row_is_enumerated():
    # rows x kits x corners x temperatures x views, the area row once per kit
    n_el = len(SPEC.rows) - 1
    assert N_CONDITIONS == n_el * len(SPEC.kits) * 3 * 3 * 2 + len(SPEC.kits)


def test_nothing_measured_lists_everything(tmp_path, capsys):
    assert run(tmp_path, []) == 0
    out = capsys.readouterr().out
    assert out.count("not measured") == N_CONDITIONS
    assert out.count("not built") == len(SPEC.items)
    assert "release blocked" in out


def test_met_condition_leaves_the_list(tmp_path, capsys):
    assert run(tmp_path, [results(tmp_path, [row()])]) == 0
    out = capsys.readouterr().out
    assert out.count("not measured") == N_CONDITIONS - 1


def test_missed_condition_is_listed_as_missed(tmp_path, capsys):
    assert run(tmp_path, [results(tmp_path, [row(passed=False, value=3.1e-9)])]) == 0
    assert "missed: 3.1e-09 s" in capsys.readouterr().out


LEDGER = {"rows": [{"row": "delay", "kit": "sky130A", "corner": "tt", "temp": 27, "view": "schematic"}],
          "checks": [{"check": "drc", "kit": "sky130A"}]}
DRC_OK = {"check": "drc", "kit": "sky130A", "passed": True, "detail": "total 0"}


def test_ledger_met_passes(tmp_path):
    assert run(tmp_path, [results(tmp_path, [row()], [DRC_OK])], LEDGER) == 0


def test_ledger_row_missed_fails(tmp_path):
    assert run(tmp_path, [results(tmp_path, [row(passed=False)], [DRC_OK])], LEDGER) == 1


def test_ledger_row_not_measured_fails(tmp_path):
    assert run(tmp_path, [results(tmp_path, [], [DRC_OK])], LEDGER) == 1


def test_ledger_check_failing_fails(tmp_path):
    bad = dict(DRC_OK, passed=False)
    assert run(tmp_path, [results(tmp_path, [row()], [bad])], LEDGER) == 1


def test_ledger_check_not_run_fails(tmp_path):
    assert run(tmp_path, [results(tmp_path, [row()], [])], LEDGER) == 1


@pytest.mark.parametrize("order", [0, 1])
def test_two_runs_of_one_condition_the_worse_stands(tmp_path, order):
    a = results(tmp_path, [row(passed=True)], [DRC_OK], name="a.json")
    b = results(tmp_path, [row(passed=False)], [DRC_OK], name="b.json")
    assert run(tmp_path, [a, b] if order == 0 else [b, a], LEDGER) == 1


def test_step_error_fails(tmp_path):
    assert run(tmp_path, [results(tmp_path, [row()], [DRC_OK], [{"step": "lvs", "error": "netgen missing"}])]) == 1


@pytest.mark.parametrize("text", ["", "{", "[]", json.dumps({"kit": "sky130A"})])
def test_garbled_results_fail(tmp_path, text):
    p = tmp_path / "r.json"
    p.write_text(text)
    assert run(tmp_path, [p]) == 1


def test_missing_results_file_fails(tmp_path):
    assert run(tmp_path, [tmp_path / "absent.json"]) == 1


def test_result_outside_the_specification_fails(tmp_path):
    assert run(tmp_path, [results(tmp_path, [row(corner="sf")])]) == 1


ITEM = "Faults: cross-coupled gate opened in layout: LVS"


def _junit(tmp_path, outcome):
    body = {"passed": "", "failed": "<failure message='x'/>", "skipped": "<skipped message='x'/>"}[outcome]
    p = tmp_path / "junit.xml"
    p.write_text(f"<testsuites><testsuite><testcase classname='tests.test_faults' name='test_x'>{body}"
                 f"</testcase></testsuite></testsuites>")
    return p


@pytest.mark.parametrize("outcome,rc", [("passed", 0), ("failed", 1), ("skipped", 1)])
def test_coverage_claim_needs_its_test_passing(tmp_path, outcome, rc):
    cov = {"items": [{"item": ITEM, "status": "built", "tests": ["tests/test_faults.py::test_x"]}]}
    assert run(tmp_path, [], coverage=cov, junit=_junit(tmp_path, outcome)) == rc


def test_coverage_claim_without_report_fails(tmp_path):
    cov = {"items": [{"item": ITEM, "status": "built", "tests": ["tests/test_faults.py::test_x"]}]}
    assert run(tmp_path, [], coverage=cov) == 1


@pytest.mark.parametrize("entry", [
    {"item": "Faults: something the specification never asked", "status": "built", "tests": ["t::x"]},
    {"item": ITEM, "status": "done", "tests": ["t::x"]},
    {"item": ITEM, "status": "built"},
])
def test_bad_coverage_record_fails(tmp_path, entry):
    assert run(tmp_path, [], coverage={"items": [entry]}) == 1


def test_partial_item_stays_listed(tmp_path, capsys):
    cov = {"items": [{"item": ITEM, "status": "partial", "note": "half", "tests": ["tests/test_faults.py::test_x"]}]}
    assert run(tmp_path, [], coverage=cov, junit=_junit(tmp_path, "passed")) == 0
    assert "partial: half" in capsys.readouterr().out


def test_garbled_junit_fails(tmp_path):
    p = tmp_path / "junit.xml"
    p.write_text("<testsuites><testsuite>")
    cov = {"items": [{"item": ITEM, "status": "built", "tests": ["tests/test_faults.py::test_x"]}]}
    assert run(tmp_path, [], coverage=cov, junit=p) == 1
