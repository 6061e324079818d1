"""One judge for every row and every datasheet limit, on the records of any bench.

Input: the records of a bench run (ufcimlatch.bench: {"param": result name, "parameter": datasheet
parameter, "conditions": {name: SI value}, "value": in "unit"}) and the datasheet's limits.

- A result named as a binding row of the specification (delay, energy, kickback, offset, noise) is
  that row's figure. Each of its records must have been made at the row's conditions: the kit's
  supply on vdd and vlat, and the conditions the row's own text sets (spec.ROW_CONDITIONS: |vid| for
  "at 5 mV input", fclk for "at 50 MHz", cin for "onto a 1 pF input node"). A record made elsewhere
  is a misconfigured datasheet and raises; it is never quietly left out. The records are grouped by
  corner, temperature and input common mode; each group gives one row record with its worst figure
  (gates.judge), the limit and margin read from the specification, and every point.
- Any other result with a datasheet limit is a check, "<result> <view>", over all its records.
- A result with neither (a curve) is only recorded.
No row or result is named in this module: a new row, bench or condition is data.
"""
from __future__ import annotations

import math
from collections import defaultdict

from . import CheckError, gates
from .spec import LAYOUT_ROWS, UNITS, Spec

# The conditions a row record is grouped by, besides the view.
GROUP = ("corner", "temperature", "vcm")
SUPPLIES = ("vdd", "vlat")
REL = 1e-9  # equality of a condition with the value a row sets


def _si(rec: dict) -> float:
    unit = rec.get("unit") or ""
    if unit not in UNITS and unit != "":
        raise CheckError(f"record of {rec.get('param')} in a unit the judge does not know: {unit!r}")
    v = rec.get("value")
    if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v):
        raise CheckError(f"record of {rec.get('param')} without a finite value: {rec}")
    return float(v) * (UNITS[unit] if unit else 1.0)


def _same(a: float, b: float) -> bool:
    return abs(a - b) <= REL * max(abs(a), abs(b), 1e-30)


def row_conditions_of(spec: Spec, kit: str, key: str) -> list[tuple[str, float, bool]]:
    """(condition, SI value, compare magnitude) a record of row `key` must carry on `kit`."""
    row = spec.row(key)
    supply = spec.kit(kit).supply
    need = [(s, supply, False) for s in SUPPLIES]
    need += [(name, value, name == "vid") for name, value in row.conditions]
    return need


def margin(row, worst_si: float) -> float:
    """Distance of the worst figure inside the limit, as a fraction of the limit (+ inside, − past)."""
    lim = row.limit_si
    if lim == 0:
        raise CheckError(f"row {row.key}: a zero limit has no relative margin")
    return (lim - worst_si) / abs(lim) if row.op == "<=" else (worst_si - lim) / abs(lim)


def judge_records(spec: Spec, kit: str, records: list[dict], limits: dict, view: str,
                  path: str) -> tuple[list[dict], list[dict]]:
    """(row records, check records) of one view's bench records; see the module's text."""
    rows_by_key = {r.key: r for r in spec.rows if r.key not in LAYOUT_ROWS}
    groups: dict[tuple, list[gates.Measurement]] = defaultdict(list)
    checks: dict[str, list[tuple[dict, float]]] = defaultdict(list)
    for rec in records:
        name = rec.get("param")
        cond = rec.get("conditions")
        if not name or not isinstance(cond, dict):
            raise CheckError(f"unparsed bench record: {rec}")
        if name in rows_by_key:
            for c, want, magnitude in row_conditions_of(spec, kit, name):
                if c not in cond:
                    raise CheckError(f"{name} measured without condition {c}: {cond}")
                got = abs(float(cond[c])) if magnitude else float(cond[c])
                if not _same(got, want):
                    raise CheckError(f"{name} measured at {c} = {cond[c]}, not at the specification's "
                                     f"{want:g} (row: {rows_by_key[name].text})")
            for g in GROUP:
                if g not in cond:
                    raise CheckError(f"{name} measured without condition {g}: {cond}")
            groups[(name, str(cond["corner"]), float(cond["temperature"]), float(cond["vcm"]))].append(
                gates.Measurement(_si(rec), cond))
        elif limits.get(name) and any(limits[name].get(k) is not None for k in ("min", "max")):
            _si(rec)  # a record without a finite value or in an unknown unit raises
            checks[name].append((cond, float(rec["value"])))  # limits are in the datasheet's unit, as the value
    rows = []
    for (name, corner, temp, vcm), ms in sorted(groups.items()):
        row = rows_by_key[name]
        vd = gates.judge(row, ms)
        rows.append({"row": name, "kit": kit, "corner": corner, "temp": temp, "vcm": vcm, "view": view,
                     "value": vd.worst, "unit": row.si_unit, "passed": vd.passed, "limit": vd.limit,
                     "margin": margin(row, vd.worst), "worst_conditions": vd.worst_conditions,
                     "n": len(ms), "path": path,
                     "points": [{"conditions": m.conditions, "value": m.value} for m in ms]})
    out_checks = []
    for name, pts in sorted(checks.items()):
        lo, hi = limits[name].get("min"), limits[name].get("max")
        bad = [(c, v) for c, v in pts
               if (lo is not None and v < lo * (1 - 1e-12)) or (hi is not None and v > hi * (1 + 1e-12))]
        lim = " and ".join(x for x in (f"≥ {lo:g}" if lo is not None else "",
                                       f"≤ {hi:g}" if hi is not None else "") if x)
        detail = f"{len(pts)} values, limit {lim}"
        if bad:
            # the record farthest past its limit (the greatest past a maximum, the least past a minimum)
            c, v = max(bad, key=lambda cv: max(cv[1] - hi if hi is not None else -math.inf,
                                               lo - cv[1] if lo is not None else -math.inf))
            detail += f"; {len(bad)} past it, worst {v:g} at {c}"
        out_checks.append({"check": f"{name} {view}", "kit": kit, "passed": not bad, "detail": detail})
    return rows, out_checks
