"""The one list of unmet figures.

Generated from the specification: every binding row at every kit, corner, temperature and view,
and every item of the milestones, faults, datasheets, kit rules, row conditions and CI paragraph,
per kit and per block (ufcimlatch.spec). It reads the sign-off results of this tree
(BUILD/signoff/<kit>/results.json, refused when made at another commit, tree state or
specification), the ledger of what was once met (records/met.yaml), the record of which items are
built (records/coverage.yaml) and the JUnit report of this run's tests (BUILD/test-report.xml),
in which each test names the items it proves (pytest marker `proves`).

A check of a results file (a datasheet limit that is not a row, an independent agreement) that fails
and was never met stands on the list with its detail and gates nothing; once it passes it must enter
the ledger, and from then on a failure fails CI.

It fails (exit 1) when a test failed that is not a listed miss (records/misses.yaml: a test case
that fails stays in, printed on the list, while it fails for its listed reason); when something
once met is now missed or not measured; when a row or check
passes that the ledger lacks (the line to add is printed); when a coverage claim is not borne out
by passing tests that prove it; when any test was skipped; when a step could not run; or when any
input cannot be read. Stretch rows are printed, measured or not, and gate nothing.
"""
from __future__ import annotations

import json
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import REPO, CheckError, provenance
from .spec import LAYOUT_ROWS, UNITS, Spec, parse

VIEWS = ("schematic", "extracted")
LEDGER = REPO / "records" / "met.yaml"
COVERAGE = REPO / "records" / "coverage.yaml"
MISSES = REPO / "records" / "misses.yaml"
BUILD = REPO / "build"
RESULTS_GLOB = "signoff/*/results.json"
JUNIT_NAME = "test-report.xml"
DEFAULT_BLOCK = "comparator"


@dataclass
class Entry:
    kind: str  # row, check, item, miss, stretch
    key: tuple
    status: str  # missed, failing, not measured, not built, partial, measured, listed miss
    detail: str = ""

    def line(self) -> str:
        k = " ".join("-" if x is None else (f"{x:g}" if isinstance(x, float) else str(x)) for x in self.key)
        return f"{self.kind:7} {k:60} {self.status}{': ' + self.detail if self.detail else ''}"


def row_conditions(spec: Spec):
    """Every (row, kit, corner, temp, view) the specification binds."""
    for row in spec.rows:
        for kit in spec.kits:
            if row.key in LAYOUT_ROWS:
                yield row, (row.key, kit.kit, None, None, "layout")
                continue
            for corner in spec.corners:
                for temp in spec.temperatures:
                    for view in VIEWS:
                        yield row, (row.key, kit.kit, corner, temp, view)


def _key(r: dict) -> tuple:
    try:
        t = r.get("temp")
        return (r["row"], r["kit"], r.get("corner"), None if t is None else float(t), r["view"])
    except (KeyError, TypeError, ValueError) as e:
        raise CheckError(f"unparsed row record {r}: {e}") from e


def _check_key(c: dict, block: str | None = None) -> tuple:
    try:
        return (c["check"], c["kit"], c.get("block") or block or DEFAULT_BLOCK)
    except (KeyError, TypeError) as e:
        raise CheckError(f"unparsed check record {c}: {e}") from e


def load_results(paths: list[Path], spec: Spec, now: dict | None = None) -> list[dict]:
    """Read results files; each must have been made at this commit, tree state and specification."""
    out = []
    for p in paths:
        try:
            R = json.loads(Path(p).read_text())
            for k in ("kit", "rows", "checks", "errors"):
                R[k]
        except (OSError, json.JSONDecodeError, KeyError, TypeError) as e:
            raise CheckError(f"results file {p} cannot be read: {e}") from e
        now = now or provenance.stamp(spec.path)
        provenance.check(R.get("provenance"), spec.path, f"results file {p}", now)
        out.append(R)
    return out


def load_yaml(path: Path, what: str):
    try:
        data = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as e:
        raise CheckError(f"{what} {path} cannot be read: {e}") from e
    if not isinstance(data, dict):
        raise CheckError(f"{what} {path} is not a mapping")
    return data


@dataclass
class TestReport:
    outcomes: dict[str, str]  # test id -> passed / failed / skipped
    proves: dict[str, list[str]]  # item ident -> test ids that declare they prove it
    skipped: dict[str, str]  # test id -> reason
    failures: dict[str, str] | None = None  # test id -> failure message and text


def junit_report(path: Path) -> TestReport:
    """Outcomes and `proves` properties per test id (file::name) from a pytest JUnit XML report."""
    if not Path(path).is_file():
        raise CheckError(f"no test report at {path}: run the tests first (make test)")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise CheckError(f"test report {path} is not valid XML: {e}") from e
    rep = TestReport({}, {}, {}, {})
    for tc in root.iter("testcase"):
        cls = tc.get("classname", "")
        name = tc.get("name", "")
        mod = cls.replace(".", "/") + ".py" if cls else ""
        tid = f"{mod}::{name}"
        kinds = {c.tag for c in tc}
        outcome = "failed" if kinds & {"failure", "error"} else "skipped" if "skipped" in kinds else "passed"
        rep.outcomes[tid] = outcome
        if outcome == "failed":
            f = tc.find("failure")
            if f is None:
                f = tc.find("error")
            rep.failures[tid] = ((f.get("message") or "") + "\n" + (f.text or "")) if f is not None else ""
        if outcome == "skipped":
            sk = tc.find("skipped")
            rep.skipped[tid] = (sk.get("message") or "") if sk is not None else ""
        for prop in tc.iter("property"):
            if prop.get("name") == "proves":
                rep.proves.setdefault(prop.get("value", ""), []).append(tid)
    if not rep.outcomes:
        raise CheckError(f"test report {path} holds no test")
    return rep


def _worst(spec: Spec, recs: list[dict]) -> dict:
    """The worst of several records of one row condition: greatest for '≤', least for '≥'."""
    op = spec.row(recs[0]["row"]).op
    for r in recs:
        if not isinstance(r.get("value"), (int, float)) or r["value"] != r["value"]:
            raise CheckError(f"row record without a value: {r}")
    pick = max if op == "<=" else min
    w = dict(pick(recs, key=lambda r: r["value"]))
    w["passed"] = all(bool(r.get("passed")) for r in recs)
    return w


def _figure(spec: Spec, r: dict) -> str:
    """A record's value in its row's unit, with the limit (records hold SI values, or the row's unit)."""
    row = spec.row(r["row"])
    unit = r.get("unit")
    if unit not in UNITS:
        raise CheckError(f"row record in unknown unit {unit!r}: {r}")
    si = r["value"] * UNITS[unit]
    return f"{si / UNITS[row.unit]:.4g} {row.unit} against {r.get('limit')}"


def read_misses(data: dict | None) -> dict[str, dict]:
    """The listed misses ({test id: entry}) of records/misses.yaml, each with its test, the text its
    failure must contain and why it stays in."""
    out: dict[str, dict] = {}
    for e in (data or {}).get("misses") or []:
        if not isinstance(e, dict) or not all(isinstance(e.get(k), str) and e.get(k).strip()
                                              for k in ("test", "fails_with", "why")):
            raise CheckError(f"unparsed listed miss {e!r}: needs test, fails_with and why")
        if e["test"] in out:
            raise CheckError(f"listed miss {e['test']!r} named twice")
        out[e["test"]] = e
    return out


def build_list(spec: Spec, results: list[dict], ledger: dict, coverage: dict,
               tests: TestReport, misses: dict | None = None) -> tuple[list[Entry], list[str], list[Entry]]:
    """(entries not met or not built, faults that fail CI, stretch rows as measured or not)."""
    unmet: list[Entry] = []
    faults: list[str] = []

    # Failed tests: a test case that fails stays in as a listed miss (records/misses.yaml), printed
    # here and not failing CI, but only while it fails for its listed reason; any other failure fails CI.
    listed = read_misses(misses)
    failures = tests.failures or {}
    for tid, outcome in tests.outcomes.items():
        if outcome != "failed":
            continue
        e = listed.get(tid)
        if e is None:
            faults.append(f"test {tid} failed")
        elif e["fails_with"] not in failures.get(tid, ""):
            faults.append(f"listed miss {tid} failed, but not with {e['fails_with']!r}: "
                          f"{' '.join(failures.get(tid, '').split())[:300]}")
        else:
            msg = " ".join(failures.get(tid, "").split())
            i = msg.find(e["fails_with"])
            unmet.append(Entry("miss", (tid,), "listed miss", f"{' '.join(e['why'].split())} "
                               f"[failure: {msg[i:i + 240]}]"))
    for tid, e in listed.items():
        if tests.outcomes.get(tid) is None:
            faults.append(f"listed miss {tid} did not run")
        elif tests.outcomes[tid] == "passed":
            faults.append(f"listed miss {tid} passes now: remove it from records/misses.yaml")

    # Rows: every record of a condition counts; the worst figure stands, and one miss is a miss.
    recs: dict[tuple, list[dict]] = {}
    for R in results:
        for r in R["rows"]:
            recs.setdefault(_key(r), []).append(r)
    known = {k for _, k in row_conditions(spec)}
    for k in recs:
        if k not in known:
            raise CheckError(f"a result names a condition the specification does not bind: {k}")
    measured = {k: _worst(spec, v) for k, v in recs.items()}
    for row, key in row_conditions(spec):
        r = measured.get(key)
        if r is None:
            unmet.append(Entry("row", key, "not measured"))
        elif not r["passed"]:
            unmet.append(Entry("row", key, "missed", _figure(spec, r)))

    # Checks: a failure in any results file stands, whatever the order of the files.
    checks: dict[tuple, dict] = {}
    for R in results:
        for c in R["checks"]:
            k = _check_key(c, R.get("block"))
            if k not in checks or (checks[k]["passed"] and not c["passed"]):
                checks[k] = c

    # Ledger: once met, always met; and everything met now is in it.
    led_rows = set()
    for r in ledger.get("rows") or []:
        k = _key(r)
        if k not in known:
            raise CheckError(f"ledger row {r} is not a condition of the specification")
        led_rows.add(k)
        m = measured.get(k)
        if m is None:
            faults.append(f"once met, now not measured: row {k}")
        elif not m["passed"]:
            faults.append(f"once met, now missed: row {k}: {_figure(spec, m)}")
    led_checks = set()
    for c in ledger.get("checks") or []:
        k = _check_key(c)
        led_checks.add(k)
        got = checks.get(k)
        if got is None:
            faults.append(f"once passed, now not run: check {k[0]} on {k[1]} {k[2]}")
        elif not got["passed"]:
            faults.append(f"once passed, now failing: check {k[0]} on {k[1]} {k[2]}: {got.get('detail')}")
    for k, m in measured.items():
        if m["passed"] and k not in led_rows:
            faults.append("met now but not in the ledger records/met.yaml; add under rows: "
                          f"- {{row: {k[0]}, kit: {k[1]}"
                          + (f", corner: {k[2]}, temp: {k[3]:g}" if k[2] is not None else "")
                          + f", view: {k[4]}}}")
    for k, c in checks.items():
        if c["passed"] and k not in led_checks:
            faults.append("passed now but not in the ledger records/met.yaml; add under checks: "
                          f"- {{check: {k[0]}, kit: {k[1]}, block: {k[2]}}}")
        elif not c["passed"] and k not in led_checks:
            # never met: printed with its figure, gating nothing until it passes and enters the ledger
            unmet.append(Entry("check", k, "failing", " ".join(str(c.get("detail", "")).split())[:400]))

    # Items: the coverage record's claims, borne out by the tests that declare they prove them.
    idents = {i.ident for i in spec.items}
    cov: dict[str, dict] = {}
    for e in coverage.get("items") or []:
        if not isinstance(e, dict) or "item" not in e:
            raise CheckError(f"unparsed coverage entry {e!r}")
        if e["item"] not in idents:
            raise CheckError(f"coverage record names an item the specification does not have: {e['item']!r}")
        if e["item"] in cov:
            raise CheckError(f"coverage record names {e['item']!r} twice")
        if e.get("status") not in ("built", "partial"):
            raise CheckError(f"coverage status {e.get('status')!r} of {e['item']!r} is neither built nor partial")
        cov[e["item"]] = e
    for ident, tids in tests.proves.items():
        if ident not in idents:
            raise CheckError(f"tests {tids} declare they prove {ident!r}, which is not an item of the specification")
        if ident not in cov:
            faults.append(f"tests {tids} prove {ident!r}, which records/coverage.yaml does not list")
    for item in spec.items:
        e = cov.get(item.ident)
        if e is None:
            unmet.append(Entry("item", (item.ident,), "not built"))
            continue
        tids = tests.proves.get(item.ident, [])
        if e["status"] == "built" and not tids:
            faults.append(f"{item.ident}: claimed built, but no test in the report declares it proves it")
        for tid in tids:
            if tests.outcomes.get(tid) != "passed":
                faults.append(f"{item.ident}: its test {tid} {tests.outcomes.get(tid) or 'did not run'}")
        if e["status"] == "partial":
            unmet.append(Entry("item", (item.ident,), "partial", " ".join(str(e.get("note", "")).split())))

    # Nothing may be skipped.
    for tid, why in tests.skipped.items():
        faults.append(f"test {tid} was skipped ({why}): nothing may be skipped")
    for R in results:
        for err in R["errors"]:
            faults.append(f"{R['kit']}: step {err['step']} could not run: {err['error']}")

    # Stretch rows: measured and printed; they gate nothing.
    got_stretch = {s.get("item"): s for R in results for s in R.get("stretch") or []}
    stretch = []
    for s in spec.stretch:
        m = got_stretch.get(s.ident)
        stretch.append(Entry("stretch", (s.ident,), "measured" if m else "not measured",
                             m.get("detail", "") if m else ""))
    return unmet, faults, stretch


def main(result_paths: list[Path] | None = None, ledger: Path = LEDGER, coverage: Path = COVERAGE,
         junit: Path | None = None, spec_path: Path | None = None, build: Path | None = None,
         misses: Path = MISSES) -> int:
    build = Path(build) if build is not None else BUILD
    junit = Path(junit) if junit is not None else build / JUNIT_NAME
    try:
        spec = parse(spec_path)
        if result_paths is None:
            result_paths = sorted(build.glob(RESULTS_GLOB))
        results = load_results(result_paths, spec)
        unmet, faults, stretch = build_list(spec, results, load_yaml(ledger, "ledger"),
                                            load_yaml(coverage, "coverage record"), junit_report(junit),
                                            load_yaml(misses, "list of misses"))
    except CheckError as e:
        print(f"UNMET LIST: cannot be built: {e}")
        return 1
    print(f"UNMET LIST (specification {spec.path}; results: {', '.join(map(str, result_paths)) or 'none'}; "
          f"tests: {junit})")
    for e in unmet:
        print("  " + e.line())
    n_rows = sum(1 for e in unmet if e.kind == "row")
    print(f"UNMET LIST: {len(unmet)} entries ({n_rows} binding-row conditions); "
          f"release {'blocked' if unmet else 'allowed'}")
    print("STRETCH ROWS (measured and printed; they gate nothing):")
    for e in stretch:
        print("  " + e.line())
    if faults:
        print("UNMET LIST FAULTS (fail CI):")
        for f in faults:
            print("  " + f)
        return 1
    return 0
