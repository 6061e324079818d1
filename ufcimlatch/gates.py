"""Hold measured figures against the specification's rows.

A gate returns a Verdict; it raises CheckError when it cannot decide (no value, NaN). The worst
value of a row is the greatest for a '≤' row and the least for a '≥' row.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from . import CheckError
from .spec import UNITS, Row


@dataclass
class Measurement:
    value: float  # SI units
    conditions: dict = field(default_factory=dict)


@dataclass
class Verdict:
    row: str
    passed: bool
    worst: float  # SI
    worst_conditions: dict
    limit: str
    failing: list[Measurement] = field(default_factory=list)

    def line(self, unit: str) -> str:
        s = UNITS[unit]
        return (f"{self.row}: worst {self.worst / s:.4g} {unit} {self.limit}: "
                f"{'met' if self.passed else 'MISSED'}")


def worst(row: Row, ms: list[Measurement]) -> Measurement:
    if not ms:
        raise CheckError(f"{row.key}: no measurement to judge")
    for m in ms:
        if m.value is None or not isinstance(m.value, (int, float)) or math.isnan(m.value):
            raise CheckError(f"{row.key}: a measurement has no value ({m.conditions})")
    if row.op == "<=":
        return max(ms, key=lambda m: m.value)
    if row.op == ">=":
        return min(ms, key=lambda m: m.value)
    raise CheckError(f"{row.key}: unknown relation {row.op}")


def judge(row: Row, ms: list[Measurement]) -> Verdict:
    """All measurements must meet the row; the verdict carries the worst one."""
    w = worst(row, ms)
    failing = [m for m in ms if not row.holds(m.value)]
    return Verdict(row.key, not failing, w.value, w.conditions,
                   f"{'≤' if row.op == '<=' else '≥'} {row.value:g} {row.unit}", failing)


def judge_all_true(name: str, flags: list[tuple[dict, float]]) -> bool:
    """Every flag must be exactly 1 (e.g. a decision's sign right); anything else fails."""
    if not flags:
        raise CheckError(f"{name}: no result to judge")
    for cond, f in flags:
        if f is None or (isinstance(f, float) and math.isnan(f)):
            raise CheckError(f"{name}: no value at {cond}")
    return all(f == 1 for _, f in flags)


def agree(reported: float, independent: float, rel: float) -> bool:
    """A reported figure agrees with an independent one when |a - b| <= rel * |a| (limit included)."""
    for v in (reported, independent):
        if v is None or not isinstance(v, (int, float)) or math.isnan(v):
            raise CheckError("agreement check without a value")
    if reported == 0:
        raise CheckError("agreement check against a reported zero is undecided")
    return abs(reported - independent) <= rel * abs(reported) * (1 + 1e-12)
