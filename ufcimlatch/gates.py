"""Hold measured figures against the specification's rows.

A gate returns a Verdict; it raises CheckError when it cannot decide (no value, NaN). The worst
value of a row is the greatest for a '≤' row and the least for a '≥' row.
"""
from __future__ import annotations

import math
import re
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
                   row.limit_text, failing)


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


def netlist_devices(text: str, cell: str) -> list[dict]:
    """Devices of `.subckt cell` in a SPICE netlist: {name, model, params} per M or X line (continuation
    lines joined; the model is the last positional word, parameters are key=value, keys lower-case)."""
    lines: list[str] = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    out, inside, seen = [], False, False
    for ln in lines:
        # a quoted or braced parameter value (ad='int((nf+1)/2) * W/nf * 0.29') is one word
        ln = re.sub(r"""(\w+)\s*=\s*('[^']*'|"[^"]*"|\{[^}]*\})""", lambda m: m.group(1) + "=" + re.sub(r"\s+", "", m.group(2)), ln)
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        low = tok[0].lower()
        if low == ".subckt":
            inside = len(tok) > 1 and tok[1] == cell
            seen = seen or inside
            continue
        if low == ".ends":
            inside = False
            continue
        if inside and low[0] in "mx":
            pos = [t for t in tok[1:] if "=" not in t]
            params = {}
            for t in tok[1:]:
                if "=" in t:
                    k, v = t.split("=", 1)
                    params[k.lower()] = v
            if not pos:
                raise CheckError(f"unparsed device line {ln!r}")
            out.append({"name": tok[0], "model": pos[-1], "params": params})
    if not seen:
        raise CheckError(f"no .subckt {cell} in the netlist")
    return out


def kit_rule_violations(text: str, cell: str, kit) -> list[str]:
    """Devices of `cell` that break the specification's rule of `kit` (a spec.KitSpec): a model other
    than the kit's named devices, or L below its minimum. A cell without devices cannot be judged."""
    devs = netlist_devices(text, cell)
    if not devs:
        raise CheckError(f"{cell}: no devices to judge against the kit rule")
    allowed = set(kit.devices) | {f"sky130_fd_pr__{d}" for d in kit.devices}
    bad = []
    for d in devs:
        if d["model"] not in allowed:
            bad.append(f"{d['name']}: model {d['model']} is not one of {', '.join(kit.devices)}")
        if kit.min_l_um is not None:
            try:
                length = float(d["params"]["l"])
            except (KeyError, ValueError) as e:
                raise CheckError(f"{d['name']}: no numeric L to judge: {d['params'].get('l')!r}") from e
            if round(length, 9) < round(kit.min_l_um, 9):
                bad.append(f"{d['name']}: L = {length:g} µm below the kit rule's {kit.min_l_um:g} µm")
    return bad
