"""The unmet list: generated from the specification, per kit and per block, it lists every binding
condition not met and every item not built; it fails when something once met is missed, when
something met is missing from the ledger, when a claim is not borne out by the tests that declare
they prove it, when a test was skipped, and when a results file is stale."""
import json

import pytest

from ufcimlatch import CheckError, provenance
from ufcimlatch import unmet as U
from ufcimlatch.spec import ALL, LAYOUT_BLOCKS, parse

SPEC = parse()
N_CONDITIONS = sum(1 for _ in U.row_conditions(SPEC))
NOW = provenance.stamp(SPEC.path)
ITEM = "sky130A/comparator: Faults: cross-coupled gate opened in layout: LVS"
ITEM_SG = "ihp-sg13g2/comparator: Faults: cross-coupled gate opened in layout: LVS"


def row(kit="sky130A", corner="tt", temp=27.0, view="schematic", passed=True, value=1e-9, key="delay", unit="s"):
    return {"row": key, "kit": kit, "corner": corner, "temp": temp, "view": view, "value": value,
            "unit": unit, "passed": passed, "limit": "≤ 3 ns"}


def results(tmp_path, rows=(), checks=(), errors=(), name="r.json", prov=None, stretch=None):
    p = tmp_path / name
    R = {"kit": "sky130A", "block": "comparator", "rows": list(rows), "checks": list(checks),
         "errors": list(errors), "provenance": NOW if prov is None else prov}
    if stretch is not None:
        R["stretch"] = stretch
    p.write_text(json.dumps(R))
    return p


def junit(tmp_path, cases=(("test_x", "passed", ()),), name="junit.xml"):
    """A JUnit report: (test name, outcome, items it proves) per case, module tests.test_faults."""
    body = {"passed": "", "failed": "<failure message='x'/>", "skipped": "<skipped message='no tool'/>"}
    xml = []
    for tname, outcome, proves in cases:
        props = "".join(f"<property name='proves' value=\"{p}\"/>" for p in proves)
        props = f"<properties>{props}</properties>" if props else ""
        xml.append(f"<testcase classname='tests.test_faults' name='{tname}'>{props}{body[outcome]}</testcase>")
    p = tmp_path / name
    p.write_text("<testsuites><testsuite>" + "".join(xml) + "</testsuite></testsuites>")
    return p


def run(tmp_path, res, ledger=None, coverage=None, report=None, spec_path=None):
    (tmp_path / "met.yaml").write_text(json.dumps(ledger or {"rows": [], "checks": []}))
    (tmp_path / "cov.yaml").write_text(json.dumps(coverage or {"items": []}))
    (tmp_path / "misses.yaml").write_text(json.dumps({"misses": []}))
    return U.main(res, tmp_path / "met.yaml", tmp_path / "cov.yaml", report or junit(tmp_path), spec_path,
                  misses=tmp_path / "misses.yaml")


def test_every_condition_of_every_row_is_enumerated():
    # rows x kits x corners x temperatures x views, the area row once per kit
    n_el = len(SPEC.rows) - 1
    assert N_CONDITIONS == n_el * len(SPEC.kits) * 3 * 3 * 2 + len(SPEC.kits)


def test_nothing_measured_lists_everything(tmp_path, capsys):
    assert run(tmp_path, []) == 0
    out = capsys.readouterr().out
    assert out.count(" not measured") == N_CONDITIONS + len(SPEC.stretch)
    assert out.count("not built") == len(SPEC.items)
    assert "release blocked" in out


# ----------------------------------------------------------------- item 7: per kit and per block
def test_items_are_per_kit_and_block():
    idents = {i.ident for i in SPEC.items}
    for kit in ("sky130A", "ihp-sg13g2"):
        for block in LAYOUT_BLOCKS:
            for text in ("zero errors on the kit's full DRC deck",
                         "matches its schematic in LVS with pins and device sizes (no property errors, "
                         "no black box of own cells)",
                         "meets its figures after parasitic extraction"):
                assert f"{kit}/{block}: CI: {text}" in idents
        assert f"{kit}/comparator: Kit rule: " + ("SKY130 at 1.2 V: only nfet_01v8_lvt and pfet_01v8_lvt, "
                                                  "with L ≥ 0.35 µm" if kit == "sky130A" else
                                                  "SG13G2 at 0.9 V: only sg13_lv_nmos and sg13_lv_pmos") in idents
        for cond in ("offset: from a 40-sample fixed-seed Monte Carlo", "energy: at 50 MHz",
                     "kickback: onto a 1 pF input node", "delay: at 5 mV input"):
            assert f"{kit}/comparator: Row condition: {cond}" in idents
        for b in ("comparator", "bitcell8t", "column", "sar", "sar_logic"):
            assert f"{kit}/{b}: Datasheet: a CACE datasheet that drives its xschem benches" in idents
        for text in ("the short form of every test bench runs in CI",
                     "each measured figure held against the specification's table at typical and at least two "
                     "extreme corners", "a short fixed-seed Monte Carlo where matching matters",
                     "the central block laid out whole", "every reported figure compared with an independent "
                     "simulation"):
            assert f"{kit}/comparator: CI: {text}" in idents
    for text in ("a row out of reach stays printed as unmet with the best figure of three recorded attempts",
                 "CI ends within 60 minutes"):
        assert f"{ALL}/{ALL}: CI: {text}" in idents
    assert {s.kit for s in SPEC.stretch} == {"sky130A", "ihp-sg13g2"}


def test_building_an_item_on_one_kit_leaves_the_other_listed(tmp_path, capsys):
    cov = {"items": [{"item": ITEM, "status": "built"}]}
    rep = junit(tmp_path, [("test_x", "passed", (ITEM,))])
    assert run(tmp_path, [], coverage=cov, report=rep) == 0
    out = capsys.readouterr().out
    assert f"{ITEM} " not in out and f"{ITEM_SG}" in out


def test_stretch_rows_printed_measured_or_not_and_gate_nothing(tmp_path, capsys):
    s = SPEC.stretch[0]
    res = results(tmp_path, stretch=[{"item": s.ident, "detail": "code error 2 LSB in 10 % of samples"}])
    assert run(tmp_path, [res]) == 0
    out = capsys.readouterr().out.split("STRETCH ROWS")[1]
    assert f"{s.ident}" in out and "measured: code error 2 LSB" in out
    assert out.count("not measured") == len(SPEC.stretch) - 1


# ----------------------------------------------------------------- rows
def test_met_condition_leaves_the_list(tmp_path, capsys):
    led = {"rows": [{"row": "delay", "kit": "sky130A", "corner": "tt", "temp": 27, "view": "schematic"}]}
    assert run(tmp_path, [results(tmp_path, [row()])], led) == 0
    out = capsys.readouterr().out
    assert out.count(" not measured") == N_CONDITIONS - 1 + len(SPEC.stretch)


def test_missed_condition_is_listed_with_its_figure_in_the_rows_unit(tmp_path, capsys):
    assert run(tmp_path, [results(tmp_path, [row(passed=False, value=3.1e-9)])]) == 0
    assert "missed: 3.1 ns against ≤ 3 ns" in capsys.readouterr().out


# item 4: the figure printed for a missed row is the worst, in both orders
@pytest.mark.parametrize("order", [0, 1])
def test_missed_figure_is_the_greatest_of_a_le_row(tmp_path, capsys, order):
    a = results(tmp_path, [row(passed=False, value=3.1e-9)], name="a.json")
    b = results(tmp_path, [row(passed=False, value=3.5e-9)], name="b.json")
    assert run(tmp_path, [a, b] if order == 0 else [b, a]) == 0
    out = capsys.readouterr().out
    assert "missed: 3.5 ns" in out and "3.1 ns" not in out


@pytest.mark.parametrize("order", [0, 1])
def test_missed_figure_is_the_least_of_a_ge_row(tmp_path, capsys, order):
    # A copy of the specification in which the noise row is a '≥' row: the least value is the worst.
    text = SPEC.path.read_text(encoding="utf-8").replace("noise σ ≤ 1.5 mV", "noise σ ≥ 1.5 mV")
    sp = tmp_path / "spec.md"
    sp.write_text(text, encoding="utf-8")
    prov = provenance.stamp(sp)
    r = lambda v: dict(row(key="noise", value=v, unit="V", passed=False), limit="≥ 1.5 mV")  # noqa: E731
    a = results(tmp_path, [r(1.2e-3)], name="a.json", prov=prov)
    b = results(tmp_path, [r(1.4e-3)], name="b.json", prov=prov)
    assert run(tmp_path, [a, b] if order == 0 else [b, a], spec_path=sp) == 0
    out = capsys.readouterr().out
    assert "missed: 1.2 mV" in out and "1.4 mV" not in out


@pytest.mark.parametrize("order", [0, 1])
def test_two_runs_of_one_condition_the_miss_stands(tmp_path, order):
    led = {"rows": [{"row": "delay", "kit": "sky130A", "corner": "tt", "temp": 27, "view": "schematic"}]}
    a = results(tmp_path, [row(passed=True)], name="a.json")
    b = results(tmp_path, [row(passed=False, value=3.2e-9)], name="b.json")
    assert run(tmp_path, [a, b] if order == 0 else [b, a], led) == 1


# ----------------------------------------------------------------- ledger
LEDGER = {"rows": [{"row": "delay", "kit": "sky130A", "corner": "tt", "temp": 27, "view": "schematic"}],
          "checks": [{"check": "drc", "kit": "sky130A", "block": "comparator"}]}
DRC_OK = {"check": "drc", "kit": "sky130A", "passed": True, "detail": "total 0"}
DRC_BAD = {"check": "drc", "kit": "sky130A", "passed": False, "detail": "total 1"}


def test_ledger_met_passes(tmp_path):
    assert run(tmp_path, [results(tmp_path, [row()], [DRC_OK])], LEDGER) == 0


def test_ledger_row_missed_fails(tmp_path, capsys):
    assert run(tmp_path, [results(tmp_path, [row(passed=False, value=3.01e-9)], [DRC_OK])], LEDGER) == 1
    assert "once met, now missed: row ('delay', 'sky130A', 'tt', 27.0, 'schematic'): 3.01 ns" in capsys.readouterr().out


def test_ledger_row_not_measured_fails(tmp_path):
    assert run(tmp_path, [results(tmp_path, [], [DRC_OK])], LEDGER) == 1


def test_ledger_check_failing_fails(tmp_path):
    assert run(tmp_path, [results(tmp_path, [row()], [DRC_BAD])], LEDGER) == 1


def test_ledger_check_not_run_fails(tmp_path):
    assert run(tmp_path, [results(tmp_path, [row()], [])], LEDGER) == 1


# item 3: a failing check stands against a passing one, in both orders
@pytest.mark.parametrize("order", [0, 1])
def test_two_runs_of_one_check_the_failure_stands(tmp_path, capsys, order):
    a = results(tmp_path, [row()], [DRC_OK], name="a.json")
    b = results(tmp_path, [row()], [DRC_BAD], name="b.json")
    assert run(tmp_path, [a, b] if order == 0 else [b, a], LEDGER) == 1
    assert "once passed, now failing: check drc on sky130A comparator: total 1" in capsys.readouterr().out


# item 5: what is met now must be in the ledger
def test_row_met_but_not_in_the_ledger_fails_with_the_line_to_add(tmp_path, capsys):
    extra = row(corner="ss", temp=-40.0)
    assert run(tmp_path, [results(tmp_path, [row(), extra], [DRC_OK])], LEDGER) == 1
    assert "- {row: delay, kit: sky130A, corner: ss, temp: -40, view: schematic}" in capsys.readouterr().out


def test_check_passed_but_not_in_the_ledger_fails_with_the_line_to_add(tmp_path, capsys):
    lvs = {"check": "lvs", "kit": "sky130A", "passed": True, "detail": "match"}
    assert run(tmp_path, [results(tmp_path, [row()], [DRC_OK, lvs])], LEDGER) == 1
    assert "- {check: lvs, kit: sky130A, block: comparator}" in capsys.readouterr().out


def test_missed_row_not_in_the_ledger_is_not_asked_for(tmp_path, capsys):
    assert run(tmp_path, [results(tmp_path, [row(), row(corner="ss", passed=False, value=4e-9)], [DRC_OK])],
               LEDGER) == 0
    assert "add under rows" not in capsys.readouterr().out


def test_failing_check_never_met_is_listed_with_its_detail_and_gates_nothing(tmp_path, capsys):
    bad = {"check": "dd_step extracted", "kit": "sky130A", "passed": False,
           "detail": "30 values, limit ≤ 3; 1 past it, worst 3.2 at ss -40"}
    assert run(tmp_path, [results(tmp_path, [row()], [DRC_OK, bad])], LEDGER) == 0
    out = capsys.readouterr().out
    assert "check   dd_step extracted sky130A comparator" in out
    assert "failing: 30 values, limit ≤ 3; 1 past it, worst 3.2 at ss -40" in out
    # once in the ledger, the same failure fails CI
    led = {"rows": LEDGER["rows"], "checks": LEDGER["checks"] + [{"check": "dd_step extracted", "kit": "sky130A",
                                                                   "block": "comparator"}]}
    assert run(tmp_path, [results(tmp_path, [row()], [DRC_OK, bad])], led) == 1
    assert "once passed, now failing: check dd_step extracted" in capsys.readouterr().out


def test_ledger_row_outside_the_specification_fails(tmp_path):
    led = {"rows": [{"row": "delay", "kit": "sky130A", "corner": "sf", "temp": 27, "view": "schematic"}]}
    assert run(tmp_path, [], led) == 1


# ----------------------------------------------------------------- item 6: stale results
@pytest.mark.parametrize("field", ["commit", "tree", "spec_sha256"])
def test_stale_results_are_refused(tmp_path, capsys, field):
    prov = dict(NOW, **{field: "0" * 40})
    assert run(tmp_path, [results(tmp_path, [row()], [DRC_OK], prov=prov)], LEDGER) == 1
    assert "stale, refused" in capsys.readouterr().out


def test_results_without_provenance_are_refused(tmp_path, capsys):
    p = results(tmp_path, [row()], [DRC_OK])
    R = json.loads(p.read_text())
    del R["provenance"]
    p.write_text(json.dumps(R))
    assert run(tmp_path, [p], LEDGER) == 1
    assert "carries no provenance" in capsys.readouterr().out


def test_an_uncommitted_change_makes_results_stale(tmp_path, monkeypatch):
    # the tree digest changes with an edit that git sees (an untracked file here, in a scratch repo)
    import subprocess
    repo = tmp_path / "repo"
    repo.mkdir()
    for cmd in (["git", "init", "-q"], ["git", "-c", "user.email=a@b", "-c", "user.name=t", "commit", "-q",
                                         "--allow-empty", "-m", "x"]):
        subprocess.run(cmd, cwd=repo, check=True, capture_output=True)
    monkeypatch.setattr(provenance, "REPO", repo)
    before = provenance.stamp(SPEC.path)
    (repo / "new.py").write_text("x = 1\n")
    with pytest.raises(provenance.StaleResults):
        provenance.check(before, SPEC.path, "r.json")
    (repo / "new.py").unlink()
    provenance.check(before, SPEC.path, "r.json")  # the edit undone: the same tree again


def test_step_error_fails(tmp_path):
    assert run(tmp_path, [results(tmp_path, [row()], [DRC_OK], [{"step": "lvs", "error": "netgen missing"}])],
               LEDGER) == 1


@pytest.mark.parametrize("text", ["", "{", "[]", json.dumps({"kit": "sky130A"})])
def test_garbled_results_fail(tmp_path, text):
    p = tmp_path / "r.json"
    p.write_text(text)
    assert run(tmp_path, [p]) == 1


def test_missing_results_file_fails(tmp_path):
    assert run(tmp_path, [tmp_path / "absent.json"]) == 1


def test_result_outside_the_specification_fails(tmp_path):
    assert run(tmp_path, [results(tmp_path, [row(corner="sf")])]) == 1


# ----------------------------------------------------------------- item 8: coverage borne out by declared tests
@pytest.mark.parametrize("outcome,rc", [("passed", 0), ("failed", 1)])
def test_coverage_claim_needs_its_declared_test_passing(tmp_path, outcome, rc):
    cov = {"items": [{"item": ITEM, "status": "built"}]}
    assert run(tmp_path, [], coverage=cov, report=junit(tmp_path, [("test_x", outcome, (ITEM,))])) == rc


def test_a_passing_test_that_does_not_declare_the_item_bears_out_nothing(tmp_path, capsys):
    cov = {"items": [{"item": ITEM, "status": "built"}]}
    assert run(tmp_path, [], coverage=cov, report=junit(tmp_path, [("test_x", "passed", ())])) == 1
    assert "no test in the report declares it proves it" in capsys.readouterr().out


def test_one_of_two_declared_tests_failing_fails(tmp_path):
    cov = {"items": [{"item": ITEM, "status": "built"}]}
    rep = junit(tmp_path, [("test_a", "passed", (ITEM,)), ("test_b", "failed", (ITEM,))])
    assert run(tmp_path, [], coverage=cov, report=rep) == 1


def test_declared_item_missing_from_the_coverage_record_fails(tmp_path, capsys):
    assert run(tmp_path, [], report=junit(tmp_path, [("test_x", "passed", (ITEM,))])) == 1
    assert "which records/coverage.yaml does not list" in capsys.readouterr().out


def test_declared_item_outside_the_specification_fails(tmp_path):
    rep = junit(tmp_path, [("test_x", "passed", ("sky130A/comparator: Faults: something never asked",))])
    assert run(tmp_path, [], report=rep) == 1


def test_coverage_claim_without_report_fails(tmp_path):
    cov = {"items": [{"item": ITEM, "status": "built"}]}
    assert run(tmp_path, [], coverage=cov, report=tmp_path / "absent.xml") == 1


@pytest.mark.parametrize("entry", [
    {"item": "sky130A/comparator: Faults: something the specification never asked", "status": "built"},
    {"item": ITEM, "status": "done"},
    {"status": "built"},
])
def test_bad_coverage_record_fails(tmp_path, entry):
    assert run(tmp_path, [], coverage={"items": [entry]}) == 1


def test_partial_item_stays_listed(tmp_path, capsys):
    cov = {"items": [{"item": ITEM, "status": "partial", "note": "half"}]}
    assert run(tmp_path, [], coverage=cov, report=junit(tmp_path, [("test_x", "passed", (ITEM,))])) == 0
    assert "partial: half" in capsys.readouterr().out


def test_garbled_junit_fails(tmp_path):
    p = tmp_path / "junit.xml"
    p.write_text("<testsuites><testsuite>")
    assert run(tmp_path, [], report=p) == 1


def test_junit_with_no_test_fails(tmp_path):
    p = tmp_path / "junit.xml"
    p.write_text("<testsuites><testsuite></testsuite></testsuites>")
    assert run(tmp_path, [], report=p) == 1


# ----------------------------------------------------------------- item 9: nothing may be skipped
def test_a_skipped_test_fails_the_list(tmp_path, capsys):
    rep = junit(tmp_path, [("test_a", "passed", ()), ("test_b", "skipped", ())])
    assert run(tmp_path, [], report=rep) == 1
    assert "test tests/test_faults.py::test_b was skipped (no tool)" in capsys.readouterr().out


def test_the_marker_reaches_the_junit_report(tmp_path):
    # pytest run on a small case file: the conftest hook writes each `proves` item into the report
    import subprocess
    import sys
    from conftest import CASES, REPO
    rep = tmp_path / "j.xml"
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", f"--junitxml={rep}",
                        str(CASES / "junit" / "marker_case.py")], cwd=REPO, capture_output=True, text=True,
                       timeout=300)
    assert p.returncode == 0, p.stdout + p.stderr
    got = U.junit_report(rep)
    tid = "tests/cases/junit/marker_case.py::test_declares_one_item"
    assert got.proves == {ITEM: [tid]}
    assert got.outcomes[tid] == "passed" and len(got.outcomes) == 2


# Listed misses: a failing test case stays in, printed, and fails CI only when it fails otherwise,
# passes, or does not run.
def _junit_failed(tmp_path, message, name="test_x"):
    p = tmp_path / "junit_miss.xml"
    p.write_text("<testsuites><testsuite><testcase classname='tests.test_faults' name='ok'/>"
                 f"<testcase classname='tests.test_faults' name='{name}'><failure message=\"{message}\"/>"
                 "</testcase></testsuite></testsuites>")
    return p


def _run_misses(tmp_path, report, misses):
    (tmp_path / "met.yaml").write_text(json.dumps({"rows": [], "checks": []}))
    (tmp_path / "cov.yaml").write_text(json.dumps({"items": []}))
    (tmp_path / "misses.yaml").write_text(json.dumps(misses))
    return U.main([results(tmp_path)], tmp_path / "met.yaml", tmp_path / "cov.yaml", report,
                  misses=tmp_path / "misses.yaml")


MISS = {"test": "tests/test_faults.py::test_x", "fails_with": "delay row at ss not missed",
        "why": "the planted fault is not caught by this sizing"}


def test_an_unlisted_failed_test_fails_the_list(tmp_path, capsys):
    assert _run_misses(tmp_path, _junit_failed(tmp_path, "boom"), {"misses": []}) == 1
    assert "test tests/test_faults.py::test_x failed" in capsys.readouterr().out


def test_a_listed_miss_failing_for_its_reason_is_printed_and_passes(tmp_path, capsys):
    rep = _junit_failed(tmp_path, "AssertionError: delay row at ss not missed: worst 1.65 ns")
    assert _run_misses(tmp_path, rep, {"misses": [MISS]}) == 0
    out = capsys.readouterr().out
    assert "listed miss" in out and "worst 1.65 ns" in out and "not caught by this sizing" in out


def test_a_listed_miss_failing_otherwise_fails(tmp_path, capsys):
    rep = _junit_failed(tmp_path, "BenchError: ngspice exited 1")
    assert _run_misses(tmp_path, rep, {"misses": [MISS]}) == 1
    assert "but not with 'delay row at ss not missed'" in capsys.readouterr().out


def test_a_listed_miss_that_passes_fails(tmp_path, capsys):
    assert _run_misses(tmp_path, junit(tmp_path), {"misses": [MISS]}) == 1
    assert "passes now" in capsys.readouterr().out


def test_a_listed_miss_that_did_not_run_fails(tmp_path, capsys):
    rep = junit(tmp_path, cases=(("other", "passed", ()),))
    assert _run_misses(tmp_path, rep, {"misses": [MISS]}) == 1
    assert "did not run" in capsys.readouterr().out


@pytest.mark.parametrize("entry", [{"test": "t"}, {"test": "t", "fails_with": "", "why": "w"}, "t"])
def test_a_garbled_listed_miss_fails(tmp_path, capsys, entry):
    assert _run_misses(tmp_path, junit(tmp_path), {"misses": [entry]}) == 1
    assert "cannot be built" in capsys.readouterr().out
