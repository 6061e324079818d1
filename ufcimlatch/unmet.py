"""The one list of unmet figures.

Generated from the specification (every binding row at every kit, corner, temperature and view;
every item of the milestones, faults and CI paragraph), the results of this run's sign-off
(build/signoff/<kit>/results.json), the ledger of what was once met (records/met.yaml) and the
record of what is built (records/coverage.yaml, whose claims are held against the test report).

It fails (exit 1) when something once met is now missed or was not measured, when a coverage
claim is not borne out by a passing test, or when any input cannot be read.
"""
from __future__ import annotations

import json
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import REPO, CheckError
from .spec import LAYOUT_ROWS, Spec, parse

VIEWS = ("schematic", "extracted")
SIGNOFF_CHECKS = ("drc", "lvs")
LEDGER = REPO / "records" / "met.yaml"
COVERAGE = REPO / "records" / "coverage.yaml"
RESULTS_GLOB = "build/signoff/*/results.json"
JUNIT = REPO / "build" / "test-report.xml"


@dataclass
class Entry:
    kind: str  # row, check, item
    key: tuple
    status: str  # met, missed, not measured, not built, partial, built
    detail: str = ""

    def line(self) -> str:
        k = " ".join("-" if x is None else (f"{x:g}" if isinstance(x, float) else str(x)) for x in self.key)
        return f"{self.kind:5} {k:60} {self.status}{': ' + self.detail if self.detail else ''}"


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
    t = r.get("temp")
    return (r["row"], r["kit"], r.get("corner"), None if t is None else float(t), r["view"])


def load_results(paths: list[Path]) -> list[dict]:
    out = []
    for p in paths:
        try:
            R = json.loads(Path(p).read_text())
            for k in ("kit", "rows", "checks", "errors"):
                R[k]
        except (OSError, json.JSONDecodeError, KeyError, TypeError) as e:
            raise CheckError(f"results file {p} cannot be read: {e}") from e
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


def junit_outcomes(path: Path) -> dict[str, str] | None:
    """Outcome per test id (file::name) from a pytest JUnit XML report, or None when absent."""
    if not Path(path).is_file():
        return None
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise CheckError(f"test report {path} is not valid XML: {e}") from e
    res = {}
    for tc in root.iter("testcase"):
        cls = tc.get("classname", "")
        name = tc.get("name", "")
        mod = cls.replace(".", "/") + ".py" if cls else ""
        tid = f"{mod}::{name}"
        kinds = {c.tag for c in tc}
        res[tid] = ("failed" if kinds & {"failure", "error"} else "skipped" if "skipped" in kinds else "passed")
    return res


def build_list(spec: Spec, results: list[dict], ledger: dict, coverage: dict,
               outcomes: dict[str, str] | None) -> tuple[list[Entry], list[str]]:
    """(entries not met or not built, faults that fail CI)."""
    unmet: list[Entry] = []
    faults: list[str] = []
    measured: dict[tuple, dict] = {}
    for R in results:
        for r in R["rows"]:
            k = _key(r)
            if k in measured:  # two runs of the same condition: the worse one stands
                if measured[k]["passed"] and not r["passed"]:
                    measured[k] = r
            else:
                measured[k] = r
    checks: dict[tuple, dict] = {}
    for R in results:
        for c in R["checks"]:
            checks[(c["check"], c["kit"])] = c
    known = {k for _, k in row_conditions(spec)}

    for row, key in row_conditions(spec):
        r = measured.get(key)
        if r is None:
            unmet.append(Entry("row", key, "not measured"))
        elif not r["passed"]:
            unmet.append(Entry("row", key, "missed", f"{r['value']:.4g} {r['unit']} against {r['limit']}"))
    for k in measured:
        if k not in known:
            raise CheckError(f"a result names a condition the specification does not bind: {k}")
    for kit in spec.kits:
        for name in SIGNOFF_CHECKS:
            c = checks.get((name, kit.kit))
            if c is None:
                unmet.append(Entry("check", (name, kit.kit, "comparator"), "not run"))
            elif not c["passed"]:
                unmet.append(Entry("check", (name, kit.kit, "comparator"), "failed", c["detail"]))

    # Ledger: once met, always met.
    for r in ledger.get("rows") or []:
        k = _key(r)
        if k not in known:
            raise CheckError(f"ledger row {r} is not a condition of the specification")
        m = measured.get(k)
        if m is None:
            faults.append(f"once met, now not measured: row {k}")
        elif not m["passed"]:
            faults.append(f"once met, now missed: row {k}: {m['value']:.4g} {m['unit']} against {m['limit']}")
    for c in ledger.get("checks") or []:
        got = checks.get((c["check"], c["kit"]))
        if got is None:
            faults.append(f"once passed, now not run: check {c['check']} on {c['kit']}")
        elif not got["passed"]:
            faults.append(f"once passed, now failing: check {c['check']} on {c['kit']}: {got['detail']}")

    # Items of the specification.
    idents = {i.ident for i in spec.items}
    cov = {e["item"]: e for e in coverage.get("items") or []}
    for ident in cov:
        if ident not in idents:
            raise CheckError(f"coverage record names an item the specification does not have: {ident!r}")
    for item in spec.items:
        e = cov.get(item.ident)
        if e is None:
            unmet.append(Entry("item", (item.ident,), "not built"))
            continue
        status = e.get("status")
        if status not in ("built", "partial"):
            raise CheckError(f"coverage status {status!r} of {item.ident!r} is neither built nor partial")
        for tid in e.get("tests") or []:
            if outcomes is None:
                faults.append(f"no test report ({JUNIT}) to bear out: {item.ident}")
                break
            got = outcomes.get(tid)
            if got != "passed":
                faults.append(f"{item.ident}: its test {tid} {got or 'did not run'}")
        if status == "built" and not e.get("tests"):
            raise CheckError(f"coverage claims {item.ident!r} built without naming a test")
        if status == "partial":
            unmet.append(Entry("item", (item.ident,), "partial", e.get("note", "")))
    for R in results:
        for err in R["errors"]:
            faults.append(f"{R['kit']}: step {err['step']} could not run: {err['error']}")
    return unmet, faults


def main(result_paths: list[Path] | None = None, ledger: Path = LEDGER, coverage: Path = COVERAGE,
         junit: Path = JUNIT, spec_path: Path | None = None) -> int:
    try:
        spec = parse(spec_path)
        if result_paths is None:
            result_paths = sorted(REPO.glob(RESULTS_GLOB))
        results = load_results(result_paths)
        unmet, faults = build_list(spec, results, load_yaml(ledger, "ledger"),
                                   load_yaml(coverage, "coverage record"), junit_outcomes(junit))
    except CheckError as e:
        print(f"UNMET LIST: cannot be built: {e}")
        return 1
    print(f"UNMET LIST (specification {spec.path}; results: {', '.join(map(str, result_paths)) or 'none'})")
    for e in unmet:
        print("  " + e.line())
    n_rows = sum(1 for e in unmet if e.kind == "row")
    print(f"UNMET LIST: {len(unmet)} entries ({n_rows} binding-row conditions); "
          f"release {'blocked' if unmet else 'allowed'}")
    if faults:
        print("UNMET LIST FAULTS (fail CI):")
        for f in faults:
            print("  " + f)
        return 1
    return 0
