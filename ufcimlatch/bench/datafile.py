"""Reading what the benches and CACE write: a bench's data file (one line per measured
decision) and the records made from it, a parameter's post-processing script run on those
values (CACE 2.13's `postprocess`) and its records, CACE's summary.md status table, and CACE's
simulation_summary.csv, whose shown values are held against the data files and the script's."""

from __future__ import annotations

import csv
import math
import numbers
import re
from pathlib import Path
from typing import Any

from .datasheet import RESERVED, as_number, unit_factor
from .result import BenchError

# CACE 2.13 shows at most this many values of a run in simulation_summary.csv, then "…".
CACE_SHOWN = 3


def finite(text: str, what: str) -> float:
    """A finite number from a data or summary file; `what` names the place in the error."""
    try:
        num = float(text)
    except ValueError as exc:
        raise BenchError(f"{what} is not a number") from exc
    if not math.isfinite(num):
        raise BenchError(f"{what} is not finite")
    return num


# --------------------------------------------------------------------------
# bench data files and records
# --------------------------------------------------------------------------

def read_data_file(path: Path, variables: list[str | None]) -> list[dict[str, float]]:
    """One {variable: value} per line of a bench data file, columns as CACE 2.13 reads them
    (split on single spaces; column k is variables[k]; null columns are read and dropped).

    Every non-blank line must have exactly one column per entry of `variables`, none empty
    before the last (CACE would count an empty field as a column and shift the rest); a
    missing file, a file without a line, a short or long line and a value that is not a
    finite number raise BenchError naming the file and line."""
    if not path.is_file():
        raise BenchError(f"result file missing: {path}")
    lines: list[dict[str, float]] = []
    with open(path, newline="") as fh:
        reader = csv.reader(fh, delimiter=" ", skipinitialspace=True)
        for row in reader:
            where = f"{path}:{reader.line_num}"
            filled = [i for i, e in enumerate(row) if e != ""]
            if not filled:
                continue
            if filled != list(range(len(filled))):
                raise BenchError(f"{where}: an empty field among the columns (a quoted \"\"); "
                                 f"CACE would read the columns shifted")
            if len(filled) != len(variables):
                raise BenchError(f"{where}: {len(filled)} columns, the datasheet names "
                                 f"{len(variables)} ({variables})")
            line = {}
            for idx, name in enumerate(variables):
                if name:
                    line[name] = finite(row[idx], f"{where}: value {row[idx]!r} of {name}")
            lines.append(line)
    if not lines:
        raise BenchError(f"{path}: no data line")
    return lines


def public_conditions(cset: dict[str, Any]) -> dict[str, Any]:
    """A run's conditions without CACE's reserved names, numbers as floats."""
    return {k: as_number(v) for k, v in cset.items() if k not in RESERVED and v is not None}


def records(parameter: str, lines: list[dict[str, float]], run_conditions: dict[str, Any],
            units: dict[str, str]) -> list[dict[str, Any]]:
    """BenchResult records of one run of `parameter`: for each data-file line, one record per
    result variable (`units`: {result: spec unit}); a line's other columns are conditions
    (e.g. its signed vid) and replace the run's value of that condition. Values in SI in
    the file, in the spec's unit in the record; nothing is read into a value but the number."""
    out = []
    for line in lines:
        conds = dict(run_conditions)
        conds.update({k: v for k, v in line.items() if k not in units})
        for var, unit in units.items():
            out.append({"param": var, "parameter": parameter, "conditions": dict(conds),
                        "value": line[var] / unit_factor(unit), "unit": unit})
    return out


# --------------------------------------------------------------------------
# post-processing scripts (CACE 2.13's tool config `script` + `script_variables`)
# --------------------------------------------------------------------------

def collated(lines: list[dict[str, float]], variables: list[str | None]) -> dict[str, list[float]]:
    """The `collated_values` CACE 2.13 gives a script for one simulation: {named variable:
    [its value on each data-file line, in file order]} (condition columns included)."""
    return {v: [ln[v] for ln in lines] for v in variables if v}


def run_script(script: Path, collated_values: dict[str, list[float]], conditions: dict[str, Any],
               script_variables: list[str], where: str, log: Path | None = None) -> dict[str, float]:
    """Call `postprocess(collated_values, conditions)` of `script` as CACE 2.13 does (the file
    loaded afresh as a module, called once per simulation; `conditions` is the simulation's
    condition set as its template got it: CACE's text of each value, the reserved names filled)
    and return {script variable: value in SI}.

    One value per script variable and simulation: the script returns {name: [value]}. A file
    that does not load, no callable postprocess, an exception in it, a result that is not a
    mapping, a script variable missing from it, a returned name that is not a script variable
    (CACE would put it over a column's values in its summary), a list of another length than 1,
    and a value that is not a finite number raise BenchError naming `where` and the script.
    What the script prints goes to `log` (when given)."""
    import contextlib
    import importlib.util
    import io
    import traceback

    def fail(msg: str, exc: BaseException | None = None) -> BenchError:
        if exc is not None:
            frames = [f for f in traceback.extract_tb(exc.__traceback__) if f.filename == str(script)]
            line = exc.lineno if isinstance(exc, SyntaxError) else (frames[-1].lineno if frames else None)
            at = f" (line {line})" if line else ""
            msg = f"{msg}{at}: {type(exc).__name__}: {exc}"
        return BenchError(f"{where}: script {script}: {msg}")

    out = io.StringIO()
    try:
        spec = importlib.util.spec_from_file_location("cace_user_script", script)
        if spec is None or spec.loader is None:
            raise fail("cannot be loaded as a Python module")
        module = importlib.util.module_from_spec(spec)
        with contextlib.redirect_stdout(out):
            try:
                spec.loader.exec_module(module)
            except Exception as exc:  # a garbled or failing script
                raise fail("does not load", exc) from exc
            post = getattr(module, "postprocess", None)
            if not callable(post):
                raise fail("defines no postprocess(collated_values, condition_set)")
            try:
                got = post({k: list(v) for k, v in collated_values.items()}, dict(conditions))
            except Exception as exc:
                raise fail("postprocess raised", exc) from exc
    finally:
        if log is not None:
            log.write_text(out.getvalue())
    if not isinstance(got, dict):
        raise fail(f"postprocess returned {type(got).__name__}, not a dict of lists")
    extra = sorted(str(k) for k in got if k not in script_variables)
    if extra:
        raise fail(f"returned {extra}, which are not among its script_variables {script_variables}")
    values: dict[str, float] = {}
    for var in script_variables:
        if var not in got:
            raise fail(f"script variable {var} not in its results ({sorted(map(str, got))})")
        val = got[var]
        if isinstance(val, (str, bytes, dict)) or not hasattr(val, "__len__"):
            raise fail(f"{var} is {val!r}, not a list of one value")
        if len(val) != 1:
            raise fail(f"{var} has {len(val)} values; a script gives one value per simulation")
        item = val[0]
        if isinstance(item, bool) or not isinstance(item, numbers.Real):
            raise fail(f"{var} value {item!r} is not a number")
        num = float(item)
        if not math.isfinite(num):
            raise fail(f"{var} value {num!r} is not finite")
        values[var] = num
    return values


def script_records(parameter: str, values: dict[str, float], run_conditions: dict[str, Any],
                   units: dict[str, str]) -> list[dict[str, Any]]:
    """Records of a script's values for one simulation (run_script): one per script variable,
    with the simulation's conditions, the value (SI) in the spec's unit."""
    return [{"param": var, "parameter": parameter, "conditions": dict(run_conditions),
             "value": values[var] / unit_factor(unit), "unit": unit} for var, unit in units.items()]


# --------------------------------------------------------------------------
# CACE's summary.md
# --------------------------------------------------------------------------

# Status words of CACE 2.13's ResultType (parameter.py), as summary.md prints them.
CACE_STATUS = ("Pass", "Fail", "Error", "Unknown", "Skip", "Cancel")
_SUMMARY_HEADER = ["Parameter", "Tool", "Result", "Min Limit", "Min Value", "Typ Target",
                   "Typ Value", "Max Limit", "Max Value", "Status"]


def _cells(line: str) -> list[str] | None:
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|") and len(line) > 1):
        return None
    return [c.strip().replace("\u200b", "") for c in line[1:-1].split("|")]


def parse_cace_summary(path: Path, required: tuple[str, ...] | list[str] = ()) -> dict[str, str]:
    """{result: status word} from CACE's summary.md table (CACE 2.13: one header, one alignment
    line, then one row of 10 cells per spec'd result). A missing or empty file, a table without
    CACE's header, a row of another shape, an unknown status word or a result of `required`
    without its row raises BenchError, naming the file and line."""
    if not path.is_file():
        raise BenchError(f"CACE summary missing: {path}")
    lines = path.read_text(encoding="utf-8", errors="replace").splitlines()
    head = None
    for i, line in enumerate(lines):
        cells = _cells(line)
        if cells is not None and cells and cells[0] == "Parameter":
            head = i
            if cells != _SUMMARY_HEADER:
                raise BenchError(f"{path}:{i + 1}: summary table header {cells} is not CACE's "
                                 f"{_SUMMARY_HEADER}")
            break
    if head is None:
        raise BenchError(f"{path}: no CACE summary table (no '| Parameter | ... | Status |' header)")
    align = _cells(lines[head + 1]) if head + 1 < len(lines) else None
    if not align or len(align) != 10 or not all(re.fullmatch(r":?-+:?", c) for c in align):
        raise BenchError(f"{path}:{head + 2}: the summary table's alignment line is missing or garbled")
    status: dict[str, str] = {}
    rows: dict[str, int] = {}
    want: dict[str, int] = {}
    for r in required:
        want[r] = want.get(r, 0) + 1
    for i in range(head + 2, len(lines)):
        line = lines[i]
        if not line.strip():
            break
        cells = _cells(line)
        if cells is None or len(cells) != 10:
            raise BenchError(f"{path}:{i + 1}: summary row has "
                             f"{'no table form' if cells is None else f'{len(cells)} cells, not 10'}: "
                             f"{line.strip()[:120]!r}")
        word = cells[9].split()[0] if cells[9].split() else ""
        if word not in CACE_STATUS or not cells[2]:
            raise BenchError(f"{path}:{i + 1}: summary row with result {cells[2]!r} and status "
                             f"{cells[9]!r} (CACE writes one of {', '.join(CACE_STATUS)})")
        # one result may be measured by several parameters (a curve at two conditions): CACE
        # writes one row per parameter and result, as many rows as `required` names it
        rows[cells[2]] = rows.get(cells[2], 0) + 1
        if rows[cells[2]] > max(1, want.get(cells[2], 0)):
            raise BenchError(f"{path}:{i + 1}: a second row for result {cells[2]}"
                             + (f" (measured by {want[cells[2]]} parameters)" if want.get(cells[2], 0) > 1 else ""))
        if status.get(cells[2], "Pass") == "Pass":  # a result's status: the first that is not Pass
            status[cells[2]] = word
    missing = [r for r in want if rows.get(r, 0) < want[r]]
    if missing:
        raise BenchError(f"{path}: CACE summary has no row for {', '.join(missing)}"
                         + "".join(f" ({rows.get(r, 0)} of {want[r]} rows)" for r in missing if want[r] > 1))
    return status


# --------------------------------------------------------------------------
# CACE's simulation_summary.csv
# --------------------------------------------------------------------------

def cace_text(value: float) -> str:
    """A value as CACE 2.13 prints it in its summaries (decimal2readable)."""
    if value == 0:
        return f"{value:.3f}"
    if value < 0.1 or value > 100000:
        return f"{value:.3e}"
    return f"{value:.3f}"


Shown = tuple[list[str], bool]   # (the values shown, as printed; True when "…" follows them)


def _shown(cell: str, where: str) -> Shown:
    cell = cell.strip()
    if cell.startswith("[") and cell.endswith("]"):
        items = [s.strip() for s in cell[1:-1].split(",")]
        cut = items[-1] == "\u2026"
        if cut:
            items = items[:-1]
    else:
        items, cut = [cell], False
    for text in items:
        finite(text, f"{where}={text!r}")
    return items, cut


def read_simulation_summary(path: Path, variables: list[str | None],
                            expected_runs: int) -> list[tuple[int, dict[str, Shown]]]:
    """[(run index, {variable: (shown values, cut)})] from CACE's
    parameters/<param>/simulation_summary.csv (CACE 2.13: header 'run,<varied conditions>,
    <named variables>', one row 'run_N,...' per run; a run with one value shows it, with more
    '[a, b]', with more than 3 the first 3 and '…'). Raises BenchError on a missing, empty or
    garbled file, a row of another length, a missing or extra run (runs 0..expected_runs-1,
    each once) and a shown value that is not a finite number."""
    if not path.is_file():
        raise BenchError(f"CACE wrote no {path}")
    with open(path, newline="", encoding="utf-8", errors="replace") as fh:
        table = [(i + 1, row) for i, row in enumerate(csv.reader(fh)) if row]
    if not table:
        raise BenchError(f"{path} is empty")
    hline, header = table[0]
    names = [v for v in variables if v]
    if header[0] != "run" or len(header) < 1 + len(names) or header[len(header) - len(names):] != names:
        raise BenchError(f"{path}:{hline}: header {header} is not 'run,<conditions>,{','.join(names)}'")
    first = len(header) - len(names)
    out: list[tuple[int, dict[str, Shown]]] = []
    seen: set[int] = set()
    for lineno, row in table[1:]:
        if len(row) != len(header):
            raise BenchError(f"{path}:{lineno}: {len(row)} fields, the header has {len(header)}: {row}")
        m = re.fullmatch(r"run_(\d+)", row[0])
        if not m:
            raise BenchError(f"{path}:{lineno}: bad run name {row[0]!r}")
        n = int(m.group(1))
        if n in seen:
            raise BenchError(f"{path}:{lineno}: run {n} appears twice")
        seen.add(n)
        out.append((n, {name: _shown(row[first + k], f"{path}:{lineno}: {name}")
                        for k, name in enumerate(names)}))
    if not out:
        raise BenchError(f"{path} has a header but no rows")
    want = set(range(expected_runs))
    if seen != want:
        raise BenchError(f"{path}: runs {sorted(seen)}, the datasheet's condition sets give "
                         f"{sorted(want)} (missing {sorted(want - seen)}, extra {sorted(seen - want)})")
    return sorted(out)


def hold_shown(where: str, shown: dict[str, Shown], lines: list[dict[str, float]]) -> None:
    """The values CACE's CSV shows for one run must be its data file's, as CACE prints them:
    the same count (or the first 3 and '…' when the file has more lines), each equal."""
    for var, (texts, cut) in shown.items():
        data = [ln[var] for ln in lines]
        if (cut and (len(texts) != CACE_SHOWN or len(data) <= CACE_SHOWN)) or \
                (not cut and len(texts) != len(data)):
            raise BenchError(f"{where}: {var}: the summary shows {len(texts)} value(s)"
                             f"{' and …' if cut else ''}, the data file has {len(data)} line(s)")
        for k, (text, value) in enumerate(zip(texts, data)):
            if text != cace_text(value):
                raise BenchError(f"{where}: {var} value {k + 1}: the summary shows {text}, the data "
                                 f"file has {value!r} (CACE would print {cace_text(value)})")
