"""The comparator's datasheet from a sign-off results file (OUT/results.json, ufcimlatch.signoff):
the table that `make characterise` prints (`table`) and the written datasheet, Markdown and small
PNG plots of the curves (`write`).

Rows: each binding row record of the results at its view, corner, temperature and input common
mode, in the unit of the specification's row (ufcimlatch.spec), with the specification's limit,
the margin (+ inside the limit, − past it) and the verdict; a delay of 1 s is the benches' marker
for "no decision" and is printed as such. One summary line per row gives its worst figure over
every condition (the greatest for a '≤' row, the least for a '≥' row) and where it was.

Curves: a datasheet parameter none of whose results has a limit. Its x axis is the condition the
datasheet enumerates with more than one value (vid, t_dR; of vdd × vlat, vdd with one line per
vlat); each record carries a signed vid and each sign is a line of its own.

Nothing is left out quietly: a curve without records, a record without a condition the curve
needs, a row record without a value, a unit not known here, a results figure that disagrees with
the specification's limit or verdict, all raise CheckError naming what is missing.
"""
from __future__ import annotations

import hashlib
import math
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

import yaml

from . import REPO, CheckError, gates, judge
from .spec import LAYOUT_ROWS, UNITS, Row, Spec

DATASHEET = REPO / "comparator" / "cace" / "comparator.yaml"
NO_DECISION_S = 1.0  # the benches' delay when no output crossed (issue 6 contract)
VIEWS = ("schematic", "extracted", "layout")
# Scale to SI of every unit a figure or a condition may carry here ("" is a pure number).
SCALE = {**UNITS, "": 1.0, "F": 1.0, "pF": 1e-12, "fF": 1e-15, "Hz": 1.0, "kHz": 1e3, "MHz": 1e6,
         "GHz": 1e9, "°C": 1.0, "Ω": 1.0}
# The quantity of each unit, so that a figure in a unit of another quantity than its row's raises.
DIM = {"V": "V", "mV": "V", "µV": "V", "uV": "V", "s": "s", "ns": "s", "ps": "s", "J": "J",
       "pJ": "J", "fJ": "J", "µm²": "µm²", "um2": "µm²", "um^2": "µm²", "LSB": "LSB", "": "",
       "F": "F", "pF": "F", "fF": "F", "Hz": "Hz", "kHz": "Hz", "MHz": "Hz", "GHz": "Hz", "°C": "°C", "Ω": "Ω"}
# Units a figure of a check's pairs is printed in, by the check's figure.
PAIR_UNIT = {"delay": "ns", "energy": "fJ", "kickback": "mV", "dv_out": "mV"}
# The x axis of a curve over several conditions: the first of these it enumerates, else the first
# in the datasheet's order; the others give one line per value.
X_FIRST = ("vid", "t_dR", "vdd")
ROW_CONDS = (("corner", "corner"), ("temp", "temperature"), ("vcm", "vcm"))
PNG_PX = (640, 400)
PNG_COLOURS = 64  # palette of the written PNGs (small files)
CLEAN_TREE = hashlib.sha256(b"").hexdigest()  # provenance tree digest of a tree without changes


def _unit(u, what: str) -> str:
    u = "" if u is None else str(u)
    if u not in SCALE:
        raise CheckError(f"{what}: unknown unit {u!r}")
    return u


def _num(v, what: str) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise CheckError(f"{what}: no value ({v!r})")
    return float(v)


def _g(v: float, digits: int = 4) -> str:
    return f"{v:.{digits}g}".replace("-", "−")


def _sign(vid) -> str:
    return "+" if float(vid) > 0 else "−"


# ---------------------------------------------------------------- rows
def limit_text(row: Row) -> str:
    return row.limit_text


def margin(row: Row, value_si: float) -> tuple[float, float]:
    """(margin in the row's unit, fraction of the limit): + inside the limit, − past it; the
    fraction is the judge's (ufcimlatch.judge.margin)."""
    frac = judge.margin(row, value_si)
    return frac * abs(row.limit_si) / UNITS[row.unit], frac


def _is_marker(dim: str, value_si: float) -> bool:
    return dim == "s" and value_si >= NO_DECISION_S * (1 - 1e-9)


def no_decision(row: Row, value_si: float) -> bool:
    return _is_marker(DIM[row.unit], value_si)


def worst(row: Row, items: list, value=lambda x: x["si"]):
    """The worst of `items` for `row`: the greatest for a '≤' row, the least for a '≥' row."""
    return gates.worst(row, [gates.Measurement(value(i), {"item": i}) for i in items]).conditions["item"]


@dataclass
class RowLine:
    row: Row
    rec: dict
    si: float
    view: str
    cond: dict  # corner, temp, vcm (None for a layout row)
    where: str  # the worst point's sign of vid, or ""

    @property
    def no_decision(self) -> bool:
        return no_decision(self.row, self.si)

    def figure(self) -> str:
        return "no decision" if self.no_decision else f"{_g(self.si / UNITS[self.row.unit])} {self.row.unit}"

    def margins(self) -> tuple[str, str]:
        if self.no_decision:
            return "-", "-"
        m, f = margin(self.row, self.si)
        return f"{'+' if m >= 0 else ''}{_g(m)} {self.row.unit}", f"{'+' if f >= 0 else '−'}{abs(f) * 100:.1f} %"

    def at(self) -> str:
        c = self.cond
        if c["corner"] is None:
            return self.view
        return (f"{self.view} {c['corner']} {_g(c['temp'])} °C vcm {c['vcm']:.2f} V"
                + (f" vid{self.where}" if self.where else ""))


def _row_line(spec: Spec, rec: dict) -> RowLine:
    name = rec.get("row")
    row = spec.row(name)  # a row the specification does not have raises
    what = f"row record {name} {rec.get('view')} {rec.get('corner')} {rec.get('temp')} {rec.get('vcm')}"
    for k in ("view", "passed", "path"):
        if rec.get(k) is None:
            raise CheckError(f"{what}: no {k}")
    if "value" not in rec or rec["value"] is None:
        raise CheckError(f"{what}: no value")
    unit = _unit(rec.get("unit"), what)
    if DIM[unit] != DIM[row.unit]:
        raise CheckError(f"{what}: unit {unit!r} is not a unit of the row's {row.unit!r}")
    si = _num(rec["value"], what) * SCALE[unit]
    cond = {}
    for k, ck in ROW_CONDS:
        if row.key in LAYOUT_ROWS:
            cond[k] = None
        elif rec.get(k) is None:
            raise CheckError(f"{what}: without its condition {ck}")
        else:
            cond[k] = rec[k] if k == "corner" else _num(rec[k], f"{what}: condition {ck}")
    # The results must agree with the specification: its limit, its verdict and the margin.
    if rec.get("limit") is not None and rec["limit"] != limit_text(row):
        raise CheckError(f"{what}: limit {rec['limit']!r} is not the specification's {limit_text(row)!r}")
    if bool(rec["passed"]) != row.holds(si):
        raise CheckError(f"{what}: recorded {'met' if rec['passed'] else 'missed'} but "
                         f"{_g(si / UNITS[row.unit])} {row.unit} is {'inside' if row.holds(si) else 'past'} "
                         f"{limit_text(row)}")
    if rec.get("margin") is not None and abs(rec["margin"] - margin(row, si)[1]) > 1e-6:
        raise CheckError(f"{what}: recorded margin {rec['margin']} is not {margin(row, si)[1]:.6g}")
    pts = []
    for p in rec.get("points") or []:
        if not isinstance(p, dict) or "value" not in p:
            raise CheckError(f"{what}: a point without a value: {p}")
        pts.append({"si": _num(p["value"], f"{what}: point {p.get('conditions')}")})
    if pts and not math.isclose(worst(row, pts)["si"], si, rel_tol=1e-9):
        raise CheckError(f"{what}: figure {si:g} is not the worst of its points "
                         "(" + ", ".join(format(p["si"], "g") for p in pts) + ")")
    wc = rec.get("worst_conditions") or {}
    where = _sign(wc["vid"]) if isinstance(wc, dict) and isinstance(wc.get("vid"), (int, float)) else ""
    return RowLine(row, rec, si, rec["view"], cond, where)


def row_lines(R: dict, spec: Spec) -> list[RowLine]:
    lines = [_row_line(spec, r) for r in R.get("rows") or []]
    order = {r.key: i for i, r in enumerate(spec.rows)}
    corners = {c: i for i, c in enumerate(spec.corners)}

    def key(ln: RowLine):
        c = ln.cond
        return (order[ln.row.key], VIEWS.index(ln.view) if ln.view in VIEWS else len(VIEWS), ln.view,
                corners.get(c["corner"], len(corners)), str(c["corner"]), c["temp"] or 0, c["vcm"] or 0)
    return sorted(lines, key=key)


ROW_HEAD = ["row", "view", "corner", "T °C", "vcm V", "figure", "at", "limit", "margin", "margin %",
            "verdict", "path"]


def _row_cells(ln: RowLine) -> list[str]:
    c = ln.cond
    m, f = ln.margins()
    return [ln.row.key, ln.view, c["corner"] or "-", "-" if c["temp"] is None else _g(c["temp"]),
            "-" if c["vcm"] is None else f"{c['vcm']:.2f}", ln.figure(),
            f"vid{ln.where}" if ln.where else "-", limit_text(ln.row), m, f,
            "met" if ln.rec["passed"] else "MISSED", str(ln.rec["path"])]


def summaries(lines: list[RowLine], spec: Spec) -> list[str]:
    """One line per row measured: its worst figure over every condition and view, and where."""
    out = []
    for row in spec.rows:
        mine = [ln for ln in lines if ln.row.key == row.key]
        if not mine:
            out.append(f"{row.key}: not measured in this run")
            continue
        w = worst(row, mine, value=lambda ln: ln.si)
        missed = sum(1 for ln in mine if not ln.rec["passed"])
        m, f = w.margins()
        out.append(f"{row.key}: worst {w.figure()} at {w.at()}, limit {limit_text(row)}"
                   + ("" if w.no_decision else f", margin {m} ({f})")
                   + ((": met at its one condition" if len(mine) == 1 else f": met at all {len(mine)} conditions")
                      if not missed
                      else f": MISSED at {missed} of {len(mine)} conditions"))
    return out


# ---------------------------------------------------------------- checks
CHECK_HEAD = ["check", "verdict", "detail"]
PAIR_HEAD = ["corner", "T °C", "vcm V", "vid", "reported", "independent", "verdict", "why"]


def _pair_cells(check: dict, p: dict) -> list[str]:
    unit = PAIR_UNIT.get(str(check["check"]).split(" ")[0])

    def fig(v):
        if v is None:
            return "-"
        if unit is None:
            return _g(v)
        return f"{_g(v / UNITS[unit])} {unit}"
    vcm = p.get("vcm")
    return [str(p.get("corner")), _g(p["temp"]) if p.get("temp") is not None else "-",
            f"{vcm:.2f}" if isinstance(vcm, (int, float)) else "-", str(p.get("sign", "-")),
            fig(p.get("reported")), fig(p.get("independent")), "pass" if p.get("passed") else "FAIL",
            str(p.get("why") or p.get("reason") or "")]


def _check_cells(c: dict) -> list[str]:
    for k in ("check", "passed"):
        if k not in c:
            raise CheckError(f"check record without {k}: {c}")
    detail = f"{len(c['pairs'])} pairs (below)" if c.get("pairs") else str(c.get("detail", ""))
    return [str(c["check"]), "pass" if c["passed"] else "FAIL", detail]


# ---------------------------------------------------------------- curves
@dataclass
class Curve:
    parameter: str
    display: str
    description: str
    x: str                      # the condition on the x axis
    lines: list[str]            # the other enumerated conditions (one line per value)
    grid: dict[str, list[float]]  # the enumerated values (SI) of x and lines
    cond_unit: dict[str, str]   # display unit of each condition
    results: list[str]
    unit: dict[str, str] = field(default_factory=dict)  # display unit of each result
    fixed: dict[str, object] = field(default_factory=dict)  # conditions with one value (SI)
    # view -> (grid values of x and lines..., sign) -> result -> SI value
    points: dict[str, dict[tuple, dict[str, float]]] = field(default_factory=dict)

    @property
    def xlog(self) -> bool:
        xs = self.grid[self.x]
        return min(xs) > 0 and max(xs) / min(xs) >= 20

    def plotted(self) -> list[str]:
        return [r for r in self.results if DIM[self.unit[r]] != ""]

    def shown(self, cond: str, si, unit: bool = True) -> str:
        u = self.cond_unit.get(cond, "")
        if isinstance(si, str):
            return si
        return f"{_g(si / SCALE[u])}{' ' + u if u and unit else ''}"

    def is_no_decision(self, result: str, si: float) -> bool:
        return _is_marker(DIM[self.unit[result]], si)

    def value_text(self, result: str, si) -> str:
        if si is None:
            return "-"
        if self.is_no_decision(result, si):
            return "no decision"
        return _g(si / SCALE[self.unit[result]])

    def title(self) -> str:
        parts = []
        for k in ("corner", "temperature", "vcm"):
            if k in self.fixed:
                v = self.fixed[k]
                parts.append(str(v) if k == "corner" else self.shown(k, v) if k == "temperature"
                             else f"{k} {self.shown(k, v)}")
        if "vid" in self.fixed:
            parts.append(f"|vid| {self.shown('vid', self.fixed['vid'])} (both signs)")
        return ", ".join(parts)

    def head(self) -> list[str]:
        xs = [f"{'|vid|' if c == 'vid' else c} {self.cond_unit.get(c, '')}".strip() for c in [self.x, *self.lines]]
        return xs + [f"{r} vid{s}" + (f" ({self.unit[r]})" if self.unit[r] else "")
                     for r in self.results for s in "+−"]

    def rows(self, view: str) -> list[list[str]]:
        pts = self.points[view]
        out = []
        for key in product(*(self.grid[c] for c in [self.x, *self.lines])):
            cells = [self.shown(c, v, unit=False) for c, v in zip([self.x, *self.lines], key)]
            for r in self.results:
                for s in "+−":
                    cells.append(self.value_text(r, pts[(*key, s)].get(r)))
            out.append(cells)
        return out

    def no_decisions(self) -> list[str]:
        out = []
        for view, pts in self.points.items():
            for key in product(*(self.grid[c] for c in [self.x, *self.lines]), "+−"):
                for r, si in pts[key].items():
                    if self.is_no_decision(r, si):
                        at = ", ".join(f"{c} {self.shown(c, v)}" for c, v in zip([self.x, *self.lines], key))
                        out.append(f"{view}: {r} at {at}, vid{key[-1]}: no decision")
        return out


def read_datasheet(path: Path | str = DATASHEET) -> dict:
    try:
        ds = yaml.safe_load(Path(path).read_text(encoding="utf-8"))
    except (OSError, yaml.YAMLError) as e:
        raise CheckError(f"datasheet {path}: cannot be read: {e}") from e
    if not isinstance(ds, dict) or not isinstance(ds.get("parameters"), dict) \
            or not isinstance(ds.get("default_conditions"), dict):
        raise CheckError(f"datasheet {path}: no parameters or default_conditions")
    return ds


def curve_parameters(ds: dict) -> dict[str, dict]:
    """The datasheet's curves: ngspice parameters none of whose results has a minimum or maximum."""
    out = {}
    for name, p in ds["parameters"].items():
        tool = p.get("tool")
        if not isinstance(tool, dict) or "ngspice" not in tool:
            continue
        spec = p.get("spec") or {}
        if not any(isinstance(s, dict) and ("minimum" in s or "maximum" in s) for s in spec.values()):
            out[name] = p
    return out


def _cond_unit(ds: dict, p: dict, name: str) -> str:
    c = (p.get("conditions") or {}).get(name) or {}
    d = ds["default_conditions"].get(name) or {}
    return _unit(c.get("unit", d.get("unit")), f"condition {name}")


def _enumerated(ds: dict, pname: str, p: dict) -> dict[str, list[float]]:
    """The conditions of parameter `pname` with more than one value, in SI, in datasheet order."""
    out = {}
    for name, c in (p.get("conditions") or {}).items():
        if not isinstance(c, dict):
            raise CheckError(f"datasheet: condition {name} of {pname} is not a mapping")
        if "enumerate" in c:
            vals = list(c["enumerate"])
        elif "minimum" in c and "maximum" in c and "step" in c:
            lo, hi, st = (float(c[k]) for k in ("minimum", "maximum", "step"))
            vals = [lo + i * st for i in range(int(round((hi - lo) / st)) + 1)]
        else:
            continue  # a single (typical) value
        if len(vals) > 1:
            if name == "corner":
                raise CheckError(f"datasheet: curve {pname} enumerates corners; a curve is drawn over numbers")
            s = SCALE[_cond_unit(ds, p, name)]
            out[name] = [_num(v, f"datasheet: condition {name} of {pname}") * s for v in vals]
    return out


def _match(vals: list[float], v: float, magnitude: bool) -> float | None:
    v = abs(v) if magnitude else v
    for g in vals:
        if math.isclose(g, v, rel_tol=1e-6, abs_tol=1e-18):
            return g
    return None


def curves(R: dict, ds: dict) -> list[Curve]:
    """Every curve of the datasheet with its points from the results, per view."""
    values = R.get("values")
    if not isinstance(values, dict):
        raise CheckError("the results carry no bench values (R['values']): the curves cannot be drawn")
    out = []
    for pname, p in curve_parameters(ds).items():
        grid = _enumerated(ds, pname, p)
        if not grid:
            raise CheckError(f"curve {pname}: the datasheet enumerates no condition with more than one value")
        names = list(grid)
        x = next((c for c in X_FIRST if c in grid), names[0])
        lines = [c for c in names if c != x]
        variables = ((p["tool"]["ngspice"] or {}).get("variables")) or []
        conds = set(ds["default_conditions"]) | set(p.get("conditions") or {})
        results = [v for v in variables if v and v not in conds]
        if not results:
            raise CheckError(f"curve {pname}: the datasheet names no result variable")
        cu = {c: _cond_unit(ds, p, c) for c in conds if c != "corner"}
        cv = Curve(pname, str(p.get("display", pname)), str(p.get("description", "")).strip(), x, lines,
                   grid, cu, results)
        seen: dict[str, set] = {}
        for view, recs in values.items():
            mine = [r for r in recs or [] if r.get("parameter") == pname]
            if not mine:
                if recs:
                    raise CheckError(f"curve {pname}: no records in the {view} results")
                continue
            pts: dict[tuple, dict[str, float]] = {}
            for r in mine:
                res, c = r.get("param"), r.get("conditions")
                what = f"curve {pname} {view}: record {res} at {c}"
                if res not in results:
                    raise CheckError(f"{what}: {res!r} is not a result variable of {pname}")
                if not isinstance(c, dict):
                    raise CheckError(f"{what}: no conditions")
                key = []
                for name in [x, *lines]:
                    if name not in c:
                        raise CheckError(f"{what}: without its condition {name}")
                    g = _match(grid[name], _num(c[name], f"{what}: condition {name}"), name == "vid")
                    if g is None:
                        raise CheckError(f"{what}: {name} = {c[name]} is not among the datasheet's values")
                    key.append(g)
                if "vid" not in c:
                    raise CheckError(f"{what}: without its condition vid (its sign)")
                key.append(_sign(_num(c["vid"], f"{what}: condition vid")))
                unit = _unit(r.get("unit"), what)
                if r.get("value") is None:
                    raise CheckError(f"{what}: no value")
                si = _num(r["value"], what) * SCALE[unit]
                if res in cv.unit and DIM[cv.unit[res]] != DIM[unit]:
                    raise CheckError(f"{what}: unit {unit!r}, other records of {res} are in {cv.unit[res]!r}")
                cv.unit.setdefault(res, unit)
                slot = pts.setdefault(tuple(key), {})
                if res in slot:
                    raise CheckError(f"{what}: two values at one point")
                slot[res] = si
                for name, v in c.items():
                    if name not in grid:
                        seen.setdefault(name, set()).add(abs(v) if name == "vid" else v)
            want = [(*k, s) for k in product(*(grid[n] for n in [x, *lines])) for s in "+−"]
            gaps = [(k, res) for k in want for res in results if res not in pts.get(k, {})]
            if gaps:
                k, res = gaps[0]
                raise CheckError(f"curve {pname} {view}: {len(gaps)} points without a value, first {res} at "
                                 + ", ".join(f"{n} {v:g}" for n, v in zip([x, *lines], k)) + f", vid{k[-1]}")
            cv.points[view] = pts
        if not cv.points:
            raise CheckError(f"curve {pname}: no records in the results")
        for name, vs in seen.items():
            if len(vs) != 1:
                raise CheckError(f"curve {pname}: condition {name} takes {len(vs)} values "
                                 f"({sorted(map(str, vs))}) but the datasheet does not enumerate it")
            cv.fixed[name] = next(iter(vs))
        out.append(cv)
    return out


# ---------------------------------------------------------------- text
def _grid_text(head: list[str], rows: list[list[str]], indent: str = "") -> list[str]:
    w = [max(len(str(r[i])) for r in [head, *rows]) for i in range(len(head))]
    return [indent + "  ".join(str(c).ljust(w[i]) for i, c in enumerate(r)).rstrip() for r in [head, *rows]]


def _grid_md(head: list[str], rows: list[list[str]]) -> list[str]:
    def esc(c):
        return str(c).replace("|", "\\|")
    return (["| " + " | ".join(esc(c) for c in head) + " |", "|" + "---|" * len(head)]
            + ["| " + " | ".join(esc(c) for c in r) + " |" for r in rows])


def _run_line(R: dict) -> str:
    for k in ("commit", "command"):
        if not R.get(k):
            raise CheckError(f"the results do not name the run's {k}")
    prov = R.get("provenance") or {}
    tree = prov.get("tree") if isinstance(prov, dict) else None
    state = ("" if tree == CLEAN_TREE else
             " plus uncommitted changes" + (f" (tree digest {tree[:12]})" if tree else " (tree state not recorded)"))
    bp = R.get("bench_path") or {}
    views = [v for v in VIEWS if v in (R.get("values") or {}) or v in bp]
    paths = ", ".join(f"{v} {bp.get(v, 'path not recorded')}" for v in views) or "no bench ran"
    fb = f"; CACE fell back to the runner because {bp['fallback_reason']}" if bp.get("fallback_reason") else ""
    return (f"Run: `{R['command']}` at commit {R['commit']}{state}; kit {R.get('kit')}; bench path per view: "
            f"{paths}{fb}; specification {R.get('spec')}.")


# ---------------------------------------------------------------- tau, metastability, Monte Carlo
TAU_HEAD = ["view", "corner", "T °C", "vcm V", "τ op ps", "τ fit ps", "τ slope ps", "fit/op", "gm µS",
            "1/r µS", "C fF"]
META_HEAD = ["view", "corner", "T °C", "τ ps", "delay ns", "σ offset mV", "σ noise mV", "t left ns",
             "v_m V", "P per decision", "per second"]
MC_HEAD = ["view", "corner", "T °C", "vcm V", "|mean| + 3σ mV", "mean mV", "σ mV", "samples", "seeds"]


def _f(v, k: float = 1.0, digits: int = 4) -> str:
    return "-" if v is None else _g(float(v) * k, digits)


def tau_rows(R: dict) -> list[list[str]]:
    """One row per view and condition of the results' tau records (ufcimlatch.tau via the sign-off)."""
    out = []
    for view, recs in (R.get("tau") or {}).items():
        for r in recs:
            if r.get("error"):
                out.append([view, str(r["corner"]), _g(r["temperature"]), _g(r["vcm"])] + ["-"] * 7)
                continue
            out.append([view, str(r["corner"]), _g(r["temperature"]), _g(r["vcm"]), _f(r["tau_op"], 1e12),
                        _f(r["tau_fit"], 1e12), _f(r["tau_slope"], 1e12), _f(r["tau_fit"] / r["tau_op"], 1, 3),
                        _f(r["gm"], 1e6), _f(1 / r["r"] if r.get("r") else None, 1e6), _f(r["c"], 1e15)])
    return out


def meta_rows(R: dict) -> list[list[str]]:
    out = []
    for e in R.get("metastability") or []:
        if e.get("missing"):
            out.append([e["view"], e["corner"], _g(e["temperature"])] + ["-"] * 7
                       + [f"not computed: no {', '.join(e['missing'])}"])
            continue
        out.append([e["view"], e["corner"], _g(e["temperature"]), _f(e["tau"], 1e12), _f(e["delay"], 1e9),
                    _f(e["sigma_offset"], 1e3), _f(e["sigma_noise"], 1e3), _f(e["t_left"], 1e9),
                    f"1e{e['log10_v_m']:.1f}", f"1e{e['log10_p']:.1f}", f"1e{e['log10_rate']:.1f}"])
    return out


def population_rows(R: dict, names: tuple[str, str, str] = ("offset", "offset_mean", "offset_sigma")) -> list[list[str]]:
    """A Monte Carlo bench's population per view and condition (its script's three figures `names`:
    |mean| + 3 sigma, the mean and sigma, in mV), with the sample count and the seeds."""
    out = []
    for view, vals in (R.get("values") or {}).items():
        by: dict[tuple, dict] = {}
        for v in vals:
            if v.get("param") in names:
                c = v["conditions"]
                k = (str(c["corner"]), float(c["temperature"]), float(c["vcm"]))
                by.setdefault(k, {"samples": c.get("samples"), "seed": c.get("seed")})[v["param"]] = \
                    v["value"] * SCALE[v["unit"]]
        for (corner, t, vcm), d in sorted(by.items()):
            n, s0 = d.get("samples"), d.get("seed")
            seeds = f"{int(s0)} to {int(s0) + int(n) - 1}" if n and s0 is not None else "-"
            out.append([view, corner, _g(t), _g(vcm)] + [_f(d.get(x), 1e3) for x in names] + [_f(n, 1, 3), seeds])
    return out


def mc_rows(R: dict) -> list[list[str]]:
    """The offset bench's population per view and condition (its script's figures)."""
    return population_rows(R)


# The droop benches (issue 9): a family's results are dd_<family>, wrong_<family>, glitch_<family>
# (delay, wrong or missing decision, the losing output's peak / vdd), one record per decision.
DROOP_FAMILIES = ("step", "ripple")
DROOP_HEAD = ["view", "bench", "rails", "vcm V", "vcm follows vdd", "decisions", "wrong", "worst delay 5 mV ns",
              "at", "worst delay 1 mV ns", "worst glitch / vdd", "at"]
DROOP_OFFSET_HEAD = ["view", "corner", "T °C", "vcm V", "|mean| + 3σ of the shift mV", "mean mV", "σ mV",
                     "samples", "seeds"]


def _rails(c: dict) -> str:
    dv, dl = float(c.get("droop_vdd", 0)), float(c.get("droop_vlat", 0))
    return {(True, True): "vdd and vlat", (False, True): "vlat", (True, False): "vdd",
            (False, False): "none (reference)"}[(dv != 0, dl != 0)]


def _case_at(c: dict) -> str:
    where = f"{c.get('corner')} {_g(float(c.get('temperature')))} °C"
    if c.get("t_s") is not None:
        where += f", t_s {_g(float(c['t_s']) * 1e9)} ns"
    if c.get("phase") is not None:
        where += f", phase {_g(float(c['phase']))}°"
    return where + f", vid {_g(float(c.get('vid')) * 1e3)} mV"


def droop_rows(R: dict) -> list[list[str]]:
    """One row per view, droop bench, drooped rails, input common mode and vcm_follow, over every
    corner, temperature, step time or ripple phase and vid: the decisions counted, the wrong or
    missing ones, the greatest delay at |vid| 5 mV and at 1 mV, and the greatest glitch, each with
    where it was."""
    out = []
    for view, vals in (R.get("values") or {}).items():
        for fam in DROOP_FAMILIES:
            by: dict[tuple, dict] = {}
            for v in vals:
                # dd_<family> at |vid| 5 mV, dd1_<family> at 1 mV (a figure without the row's limit)
                kind = next((k for k in ("dd", "wrong", "glitch")
                             if v.get("param") in (f"{k}_{fam}", f"{k}1_{fam}")), None)
                if kind is None or v.get("value") is None:
                    continue
                c = v["conditions"]
                key = (_rails(c), float(c["vcm"]), int(float(c.get("vcm_follow", 0))))
                d = by.setdefault(key, {"n": 0, "wrong": 0, "dd5": None, "dd1": None, "gl": None})
                x = float(v["value"]) * SCALE[v.get("unit") or ""]
                if kind == "wrong":
                    d["n"] += 1
                    d["wrong"] += int(x != 0)
                elif kind == "dd":
                    slot = "dd5" if abs(abs(float(c["vid"])) - 5e-3) < 1e-9 else "dd1"
                    if d[slot] is None or x > d[slot][0]:
                        d[slot] = (x, c)
                elif d["gl"] is None or x > d["gl"][0]:
                    d["gl"] = (x, c)
            for (rails, vcm, follow), d in sorted(by.items()):
                out.append([view, fam, rails, _g(vcm), "yes" if follow else "no", str(d["n"]), str(d["wrong"]),
                            _f(d["dd5"] and d["dd5"][0], 1e9), _case_at(d["dd5"][1]) if d["dd5"] else "-",
                            _f(d["dd1"] and d["dd1"][0], 1e9), _f(d["gl"] and d["gl"][0], 1, 3),
                            _case_at(d["gl"][1]) if d["gl"] else "-"])
    return out


def droop_offset_rows(R: dict) -> list[list[str]]:
    """The offset shift under droop per view and condition (the droop_offset bench's script figures)."""
    return population_rows(R, ("droop_offset", "droop_offset_mean", "droop_offset_sigma"))


def sections(R: dict) -> list[tuple[str, str, list[str], list[list[str]]]]:
    """The datasheet's tables beside the rows, checks and curves, each (title, text, head, rows),
    those with rows only: the same in the printed table and the written datasheet."""
    out = [
        ("Offset Monte Carlo",
         "The offset bench's population at each condition: |mean| + 3σ (the offset row's figure), the "
         "signed mean and the sample σ (n − 1) of the trip points, the sample count and the seeds "
         "(`setseed` per sample; models `libs.tech/combined/sky130.lib.spice <corner>_mm`).",
         MC_HEAD, mc_rows(R)),
        ("τ, the regeneration time constant",
         "τ_op = C/(gm − 1/r) at the metastable operating point; τ_fit from an exponential fit to the "
         "latch difference's growth in a transient; τ_slope from the slope of the delay against "
         "ln(1/overdrive) of the same deck (ufcimlatch.tau; Comparators in Nanometer CMOS Technology, "
         "Sections 2.1 and 2.2).",
         TAU_HEAD, tau_rows(R)),
        ("Metastability",
         "The probability that a decision is not complete within the time left of the 50 MHz "
         "evaluation half-period after the decision delay at 5 mV, for an input difference around the "
         "trip point that is Gaussian with σ = √(σ_offset² + σ_noise²) (the offset bench's sample σ "
         "and the noise row's figure), each input at its worst over the input common modes "
         "(ufcimlatch.tau.metastability; Comparators in Nanometer CMOS Technology, Section 2.4.2.1).",
         META_HEAD, meta_rows(R)),
        ("Supply droop",
         "The droop benches (droop_step, droop_ripple): each drooped rail comes from its own source through "
         "rsup with cdec on the pin (the supply network a user must provide; see the conditions), the "
         "clock and reset buffers on their own undrooped supply. A −15 % step with a 100 ps edge at each "
         "t_s after the clk edge, or a 100 mV peak-to-peak ripple at fclk·17/16 whose phase walks across "
         "the clk edge over 16 decisions, on the rails named; inputs fixed at vcm ± vid/2 or following the "
         "vdd source (a column precharged from vdd). Each line is over the nine conditions (tt, ss, ff × "
         "−40, 27, 85 °C), every t_s or phase and |vid| of 1 and 5 mV: the decisions counted, the wrong or "
         "missing ones, the greatest decision delay (against the specification's delay limit at 5 mV) and "
         "the greatest peak of the losing output as a fraction of vdd.",
         DROOP_HEAD, droop_rows(R)),
        ("Offset shift under droop",
         "The droop_offset bench: per Monte Carlo sample (the offset bench's seeds and draws), the trip "
         "point by the same bisection without and with vdd and vlat stepping down 15 % together at the "
         "datasheet's t_s; |mean| + 3σ (n − 1) of the shifts, the signed mean shift and σ.",
         DROOP_OFFSET_HEAD, droop_offset_rows(R)),
    ]
    return [sec for sec in out if sec[3]]


def table(R: dict, spec: Spec, datasheet: Path | str = DATASHEET) -> str:
    """The datasheet table printed by `make characterise`: rows, checks and curves."""
    lines_ = row_lines(R, spec)
    cvs = curves(R, read_datasheet(datasheet))
    out = [f"ufcimlatch {R.get('block')} on {R.get('kit')}: commit {R.get('commit')}, "
           f"command {R.get('command') or '(not recorded)'}",
           "rows (limits from the specification; margin + inside the limit, − past it):"]
    out += _grid_text(ROW_HEAD, [_row_cells(ln) for ln in lines_], "  ")
    out += ["summary:"] + ["  " + s for s in summaries(lines_, spec)]
    out.append("checks:")
    for c in R.get("checks") or []:
        cells = _check_cells(c)
        out.append(f"  {cells[0]}: {cells[1]}: {cells[2]}")
        if c.get("pairs"):
            out += _grid_text(PAIR_HEAD, [_pair_cells(c, p) for p in c["pairs"]], "    ")
    for title, _text, head, rows in sections(R):
        out.append(f"{title}:")
        out += _grid_text(head, rows, "  ")
    out.append("curves:")
    for cv in cvs:
        for view in cv.points:
            out.append(f"  {cv.parameter} [{view}]: {cv.display}; {cv.title()}")
            out += _grid_text(cv.head(), cv.rows(view), "    ")
    return "\n".join(out)


# ---------------------------------------------------------------- the written datasheet
def _conditions_md(ds: dict) -> list[str]:
    rows = []
    for name, d in ds["default_conditions"].items():
        d = d or {}
        rng = (f"{d['minimum']} to {d['maximum']}" if "minimum" in d and "maximum" in d else
               f"≥ {d['minimum']}" if "minimum" in d else f"≤ {d['maximum']}" if "maximum" in d else "-")
        rows.append([name, str(d.get("display", name)), str(d.get("typical", "-")), rng,
                     str(d.get("unit", "")),
                     "the range below" if name == "vcm" else " ".join(str(d.get("description", "")).split())])
    out = _grid_md(["condition", "display", "typical", "range", "unit", "description"], rows)
    vcm = ds["default_conditions"].get("vcm")
    if not isinstance(vcm, dict) or not all(k in vcm for k in ("minimum", "typical", "maximum")):
        raise CheckError("datasheet: the input common-mode range (vcm minimum, typical, maximum) is not stated")
    if not str(vcm.get("description", "")).strip():
        raise CheckError("datasheet: the input common-mode range gives no reason (vcm description)")
    u = vcm.get("unit", "V")
    out += ["", f"Input common-mode range: {vcm['minimum']} {u} to {vcm['maximum']} {u}, typical "
            f"{vcm['typical']} {u}. {' '.join(str(vcm['description']).split())}"]
    return out


def _plot(cv: Curve, path: Path) -> Path:
    import numpy as np
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    from matplotlib.lines import Line2D
    from PIL import Image

    res = cv.plotted()
    if not res:
        raise CheckError(f"curve {cv.parameter}: no result with a unit to plot")
    fig = Figure(figsize=(PNG_PX[0] / 100, PNG_PX[1] / 100), dpi=100)
    FigureCanvasAgg(fig)
    axes = fig.subplots(1, len(res), squeeze=False)[0]
    styles = {"schematic": "-", "extracted": "--"}
    markers = {"+": "o", "−": "v"}
    groups = list(product(*(cv.grid[c] for c in cv.lines)))  # one colour per value of the line conditions
    colours = {g: f"C{i % 10}" for i, g in enumerate(groups)}
    xu = SCALE[cv.cond_unit.get(cv.x, "")]
    missing = []
    for ax, r in zip(axes, res):
        for view, pts in cv.points.items():
            for g, s in product(groups, "+−"):
                xs, ys = [], []
                for xv in cv.grid[cv.x]:
                    si = pts[(xv, *g, s)][r]
                    if cv.is_no_decision(r, si):
                        missing.append(f"{view} {cv.shown(cv.x, xv)} vid{s}")
                        continue
                    xs.append(xv / xu)
                    ys.append(si / SCALE[cv.unit[r]])
                ax.plot(xs, ys, ls=styles.get(view, ":"), marker=markers[s], ms=3.5, lw=1, color=colours[g],
                        mfc="none" if s == "−" else colours[g])
        if cv.xlog:
            ax.set_xscale("log")
        xname = "|vid|" if cv.x == "vid" else cv.x
        ax.set_xlabel(f"{xname} ({cv.cond_unit.get(cv.x, '')})", fontsize=8)
        ax.set_ylabel(f"{r} ({cv.unit[r]})", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(True, lw=0.3)
    handles = [Line2D([], [], color=colours[g], lw=1.5,
                      label=", ".join(f"{c} {cv.shown(c, v)}" for c, v in zip(cv.lines, g)))
               for g in groups if cv.lines]
    handles += [Line2D([], [], color="k", ls="", marker=markers[s], ms=3.5, mfc="none" if s == "−" else "k",
                       label=f"vid{s}") for s in "+−"]
    handles += [Line2D([], [], color="k", ls=styles.get(v, ":"), lw=1, label=v) for v in cv.points]
    axes[-1].legend(handles=handles, fontsize=6, loc="best")
    fig.suptitle(f"{cv.parameter}: {cv.title()}", fontsize=9)
    if missing:
        fig.text(0.01, 0.01, "not plotted (no decision): " + "; ".join(sorted(set(missing))), fontsize=6)
    fig.tight_layout(rect=(0, 0.03 if missing else 0, 1, 1))
    fig.canvas.draw()
    img = Image.fromarray(np.asarray(fig.canvas.buffer_rgba())).convert("RGB")
    img.quantize(colors=PNG_COLOURS).save(path, optimize=True)
    return path


def write(R: dict, datasheet_yaml: Path | str, outdir: Path | str, spec: Spec | None = None) -> list[Path]:
    """Write outdir/datasheet.md and one PNG per curve; returns their paths (the Markdown first)."""
    if spec is None:
        from .spec import parse
        spec = parse()
    ds = read_datasheet(datasheet_yaml)
    lines_ = row_lines(R, spec)
    cvs = curves(R, ds)
    run = _run_line(R)
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    md = [f"# {ds.get('name', R.get('block'))} datasheet ({R.get('kit')})", "",
          " ".join(str(ds.get("description", "")).split()), "", run, "",
          "## Conditions", "", "Defaults of every bench (the datasheet's default_conditions):", ""]
    md += _conditions_md(ds)
    md += ["", "## Binding rows", "",
           "Limits are the specification's; margin is + inside the limit and − past it. A delay of "
           "\"no decision\" means that no output crossed in the bench's window.", ""]
    md += _grid_md(ROW_HEAD, [_row_cells(ln) for ln in lines_])
    md += [""] + [f"- {s}" for s in summaries(lines_, spec)]
    md += ["", "## Checks", ""]
    md += _grid_md(CHECK_HEAD, [_check_cells(c) for c in R.get("checks") or []])
    for c in R.get("checks") or []:
        if c.get("pairs"):
            md += ["", f"{c['check']}:", ""] + _grid_md(PAIR_HEAD, [_pair_cells(c, p) for p in c["pairs"]])
    if R.get("errors"):
        md += ["", "Steps that could not run:", ""] + [f"- {e.get('step')}: {e.get('error')}" for e in R["errors"]]
    for title, text, head, rows in sections(R):
        md += ["", f"## {title}", "", text, ""] + _grid_md(head, rows)
    md += ["", "## Curves", ""]
    written = []
    for cv in cvs:
        png = _plot(cv, outdir / f"{cv.parameter}.png")
        written.append(png)
        desc = cv.description + ("" if not cv.description or cv.description.endswith(".") else ".")
        md += [f"### {cv.display} ({cv.parameter})", "", f"{desc} Conditions: {cv.title()}; the "
               "others at their defaults above. Lines: " + (", ".join(cv.lines) + " and " if cv.lines else "")
               + "the sign of vid" + (f"; x axis logarithmic" if cv.xlog else "") + ".", "",
               f"![{cv.display}]({png.name})", ""]
        for view in cv.points:
            md += [f"{view}:", ""] + _grid_md(cv.head(), cv.rows(view)) + [""]
        nd = cv.no_decisions()
        if nd:
            md += ["Not plotted:", ""] + [f"- {s}" for s in nd] + [""]
    md += [run]
    path = outdir / "datasheet.md"
    path.write_text("\n".join(md) + "\n", encoding="utf-8")
    return [path, *written]
