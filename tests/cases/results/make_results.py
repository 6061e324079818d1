"""Writes the synthetic results file results.json beside it (run: python3 make_results.py), and
gives tests/test_datasheet_doc.py the records of any datasheet's curves (curve_records).

Every figure here is made up by the formulas below (no simulation ran); the file follows the
issue 6 contract's results schema: row records with their points, and bench records
{param, parameter, conditions, value, unit} per view. It covers the delay row at the nine
conditions × three vcm (schematic) and three conditions (extracted), one energy, one kickback and
the area row, and the curves of datasheet.yaml (overdrive, supply, t_dR), schematic only, with one
point of no decision (overdrive at vid −0.1 mV: delay 1 s, the benches' marker).
"""
import json
import math
from itertools import product
from pathlib import Path

import yaml

HERE = Path(__file__).resolve().parent
SCALE = {"": 1.0, "V": 1.0, "mV": 1e-3, "s": 1.0, "ns": 1e-9, "ps": 1e-12, "fF": 1e-15,
         "pF": 1e-12, "MHz": 1e6, "°C": 1.0, "fJ": 1e-15, "Ω": 1.0}
CORNER = {"tt": 1.0, "ss": 1.45, "ff": 0.75}
VCM = {0.70: 1.3, 0.85: 1.0, 1.00: 0.95}


def delay_s(corner, temp, vcm, sign, view="schematic"):
    t = 0.8e-9 * CORNER[corner] * (1 + 0.0025 * (temp - 27)) * VCM[vcm] * (1.02 if sign < 0 else 1.0)
    return r6(t * (1.3 if view == "extracted" else 1.0))


def r6(x):
    return float(f"{x:.6g}")


def defaults_si(ds):
    out = {}
    for name, d in ds["default_conditions"].items():
        v = d["typical"]
        out[name] = v if name == "corner" else r6(float(v) * SCALE[d.get("unit", "")])
    return out


def curve_value(result, c):
    """A made-up figure (SI) of a curve result at conditions c (SI, signed vid)."""
    vid = abs(c["vid"])
    slow = 1.4 if c["corner"] == "ss" else 1.0
    if result.startswith("sign"):
        return 0.0 if (vid < 0.2e-3 and c["vid"] < 0) else 1.0
    if result.startswith("delay"):
        if vid < 0.2e-3 and c["vid"] < 0:
            return 1.0  # no decision
        return slow * (0.35e-9 + 0.06e-9 * math.log(0.6 / vid)) * (1.2 / c["vlat"]) ** 2 \
            * (1.2 / c["vdd"]) ** 0.5 * (1 + 0.5e-3 * c["t_dR"] / 1e-12 / 100)
    if result.startswith("dv"):
        return min(0.6, vid * 40 * math.exp(c["t_dR"] / 150e-12)) / slow
    raise ValueError(result)


def curve_records(ds, pname, view="schematic"):
    """Bench records of curve parameter `pname` of datasheet ds: every enumerated point, both signs."""
    p = ds["parameters"][pname]
    base = defaults_si(ds)
    grid, fixed = {}, {}
    for name, c in (p.get("conditions") or {}).items():
        unit = c.get("unit", ds["default_conditions"].get(name, {}).get("unit", ""))
        vals = [v if name == "corner" else r6(float(v) * SCALE[unit]) for v in c["enumerate"]]
        (grid if len(vals) > 1 else fixed)[name] = vals if len(vals) > 1 else vals[0]
    variables = [v for v in p["tool"]["ngspice"]["variables"] if v and v not in ds["default_conditions"]]
    spec = p.get("spec") or {}
    recs = []
    for point in product(*grid.values()):
        for sign in (1, -1):
            c = {**base, **fixed, **dict(zip(grid, point))}
            c["vid"] = sign * abs(c["vid"])
            for v in variables:
                unit = (spec.get(v) or {}).get("unit", "")
                recs.append({"param": v, "parameter": pname, "conditions": dict(c),
                             "value": float(f"{curve_value(v, c) / SCALE[unit]:.6g}"), "unit": unit})
    return recs


def row_record(key, view, corner, temp, vcm, points, limit_si, limit_text, unit, path):
    value = max(p["value"] for p in points)
    w = max(points, key=lambda p: p["value"])
    return {"row": key, "kit": "sky130A", "corner": corner, "temp": temp, "vcm": vcm, "view": view,
            "value": value, "unit": unit, "passed": value <= limit_si, "limit": limit_text,
            "margin": r6((limit_si - value) / limit_si), "worst_conditions": w["conditions"], "n": len(points),
            "path": path, "points": points}


def point(base, corner, temp, vcm, sign, value):
    c = {**base, "corner": corner, "temperature": temp, "vcm": vcm, "vid": sign * 0.005}
    return {"conditions": c, "value": value}


def results(ds):
    base = {k: v for k, v in defaults_si(ds).items() if k in ("vdd", "vlat", "t_dR", "cload", "fclk")}
    rows = []
    for view, conds in (("schematic", list(product(CORNER, (-40.0, 27.0, 85.0), VCM))),
                        ("extracted", [("tt", 27.0, 0.85), ("ss", -40.0, 0.70), ("ff", 85.0, 1.00)])):
        for corner, temp, vcm in conds:
            pts = [point(base, corner, temp, vcm, s, delay_s(corner, temp, vcm, s, view)) for s in (1, -1)]
            rows.append(row_record("delay", view, corner, temp, vcm, pts, 3e-9, "≤ 3 ns", "s",
                                   "cace" if view == "schematic" else "runner"))
    rows.append(row_record("energy", "schematic", "tt", 27.0, 0.85,
                           [point(base, "tt", 27.0, 0.85, 1, 121e-15), point(base, "tt", 27.0, 0.85, -1, 119e-15)],
                           250e-15, "≤ 250 fJ", "J", "cace"))
    rows.append(row_record("kickback", "schematic", "tt", 27.0, 0.85,
                           [point(base, "tt", 27.0, 0.85, 1, 6.1e-3), point(base, "tt", 27.0, 0.85, -1, 6.3e-3)],
                           15e-3, "≤ 15 mV", "V", "cace"))
    rows.append({"row": "area", "kit": "sky130A", "corner": None, "temp": None, "vcm": None, "view": "layout",
                 "value": 612.5, "unit": "µm²", "passed": True, "limit": "≤ 800 µm²",
                 "margin": (800 - 612.5) / 800, "worst_conditions": {"w": 24.5, "h": 25.0}, "n": 1, "path": "lef"})
    pairs = [{"corner": c, "temp": t, "vcm": 0.85, "sign": s, "reported": delay_s(c, t, 0.85, 1),
              "independent": delay_s(c, t, 0.85, 1) * 1.01, "passed": True, "why": "agree"}
             for c, t in (("tt", 27.0), ("ss", -40.0)) for s in "+-"]
    checks = [{"check": "sign_ok schematic", "kit": "sky130A", "block": "comparator", "passed": True,
               "detail": "54 values, limit ≥ 1"},
              {"check": "delay independent schematic", "kit": "sky130A", "block": "comparator", "passed": True,
               "detail": "tolerance 5 %", "pairs": pairs}]
    values = [r for pname in ("overdrive_typ", "supply_typ", "tdr_typ") for r in curve_records(ds, pname)]
    return {"note": "synthetic results for tests/test_datasheet_doc.py, made by make_results.py; "
                    "no simulation ran",
            "kit": "sky130A", "block": "comparator", "commit": "2cb85d2",
            "command": "python -m ufcimlatch characterise --kit sky130A", "spec": "specification.md",
            "provenance": {"commit": "2cb85d2", "tree": "0" * 64}, "rows": rows, "checks": checks,
            "errors": [], "times": {}, "bench_path": {"schematic": "cace", "extracted": "runner"},
            "values": {"schematic": values}}


if __name__ == "__main__":
    ds = yaml.safe_load((HERE / "datasheet.yaml").read_text(encoding="utf-8"))
    (HERE / "results.json").write_text(json.dumps(results(ds), ensure_ascii=False, separators=(",", ":")) + "\n",
                                       encoding="utf-8")
