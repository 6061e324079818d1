"""Sign-off of a block on a kit: datasheet benches (CACE, else the runner), layout, DRC, LVS,
extraction, the benches re-run on the extracted netlist, LEF and area, and independent checks.

Every step that cannot run is recorded as a failed check with its reason; nothing is skipped.
Results go to OUT/results.json, which `python -m ufcimlatch unmet` reads. The sign-off removes
that file and the folders of an earlier run in OUT before its first step, so an interrupted run
leaves no results behind; the results carry their provenance (ufcimlatch.provenance.stamp).

Checks written (names as in results.json): "sign <view>", "drc", "drc gds", "lvs", "extraction",
"area independent", "delay independent <view>" (view: schematic, extracted).
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from collections import defaultdict
from pathlib import Path

import yaml

from . import REPO, CheckError, gates, kits, provenance, reports
from .spec import UNITS, Spec, parse

BLOCK = "comparator"
BLOCK_DIR = REPO / BLOCK
DATASHEET = BLOCK_DIR / "cace" / "comparator.yaml"
SCHEMATIC_NETLIST = BLOCK_DIR / "netlist" / "comparator.spice"
DELAY_PARAM = "t_delay"
SIGN_PARAM = "sign_ok"
# Agreement of a reported figure with its independent check: tight enough to catch a factor
# of 2, a swapped edge (the other output's delay) or min for max.
DELAY_AGREE = 0.05
AREA_AGREE = 0.02
# The extraction check: internal nets that must carry parasitic capacitance, and the agreement
# of the total W per model with the schematic (netgen's W/L tolerance in the kit's setup, 1 %).
INTERNAL_NETS = ("latn", "latp", "sn", "sp", "outp", "outn")
EXTRACT_W_AGREE = 0.01
VIEWS = ("schematic", "extracted")
# What an earlier run wrote into OUT: removed before the first step.
RUN_OUTPUTS = ("results.json", "bench_schematic", "bench_extracted", "layout", "independent")


def jobs_default() -> int:
    return max(1, min(os.cpu_count() or 1, 8))


def commit() -> str:
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=REPO, capture_output=True,
                              text=True, timeout=30).stdout.strip() or "unknown"
    except (OSError, subprocess.SubprocessError):
        return "unknown"


def run_bench(workdir: Path, path: str = "cace", jobs: int | None = None, dut_netlist: Path | None = None):
    """Run the datasheet's benches. path='cace' tries CACE and falls back to the runner (the
    result says which path ran and why); path='runner' forces the runner."""
    from . import bench
    jobs = jobs or jobs_default()
    fallback_reason = None
    if path == "cace" and dut_netlist is None:
        try:
            res = bench.run_cace(DATASHEET, workdir / "cace", jobs)
            res.fallback_reason = None
            return res
        except bench.BenchError as e:
            fallback_reason = f"CACE failed: {e}"
    elif path not in ("cace", "runner"):
        raise CheckError(f"unknown bench path {path!r} (cace or runner)")
    res = bench.run_runner(DATASHEET, workdir / "runner", jobs, dut_netlist=dut_netlist)
    res.fallback_reason = fallback_reason
    return res


def _values(res, param: str) -> list[dict]:
    vals = [v for v in res.values if v["param"] == param]
    if not vals:
        raise CheckError(f"bench result has no values of {param}")
    return vals


def judge_delay(spec: Spec, kit: str, res, view: str) -> tuple[list[dict], list[dict]]:
    """Row records for the delay row (one per corner and temperature) and the sign check.

    A row carries the worst value of its corner and temperature (`value`) and, in `per_sign`, each
    measurement with its vid ({"vid", "value"}, SI), so that each sign can be checked on its own."""
    row = spec.row("delay")
    supply = spec.kit(kit).supply
    groups: dict[tuple, list[gates.Measurement]] = defaultdict(list)
    for v in _values(res, DELAY_PARAM):
        c = v["conditions"]
        for key in ("corner", "temperature", "vdd"):
            if key not in c:
                raise CheckError(f"delay value without condition {key}: {c}")
        if abs(float(c["vdd"]) - supply) > 1e-9:
            raise CheckError(f"delay measured at vdd {c['vdd']} V, not the specification's {supply} V")
        unit = v.get("unit") or "s"
        if unit not in UNITS:
            raise CheckError(f"delay value in unknown unit {unit!r}")
        si = None if v["value"] is None else v["value"] * UNITS[unit]
        groups[(str(c["corner"]), float(c["temperature"]))].append(gates.Measurement(si, c))
    rows = []
    for (corner, temp), ms in sorted(groups.items()):
        vd = gates.judge(row, ms)
        per_sign = sorted(({"vid": float(m.conditions["vid"]) if "vid" in m.conditions else None,
                            "value": m.value} for m in ms), key=lambda d: -(d["vid"] or 0))
        rows.append({"row": "delay", "kit": kit, "corner": corner, "temp": temp, "view": view,
                     "value": vd.worst, "unit": "s", "passed": vd.passed, "limit": vd.limit,
                     "worst_conditions": vd.worst_conditions, "n": len(ms), "path": res.path,
                     "per_sign": per_sign})
    flags = [(v["conditions"], v["value"]) for v in _values(res, SIGN_PARAM)]
    ok = gates.judge_all_true("sign", flags)
    checks = [{"check": f"sign {view}", "kit": kit, "passed": ok,
               "detail": f"{len(flags)} decisions, {'all' if ok else 'not all'} of the right sign"}]
    return rows, checks


# ---------------------------------------------------------------- independent delay check
_COND_UNITS = {None: 1.0, "": 1.0, "V": 1.0, "mV": 1e-3, "s": 1.0, "ns": 1e-9, "ps": 1e-12,
               "F": 1.0, "pF": 1e-12, "fF": 1e-15, "°C": 1.0, "C": 1.0}


def _sign(vid: float) -> str:
    return "+" if vid > 0 else "-"


def independent_conditions(spec: Spec, kit: str, datasheet: Path = DATASHEET) -> dict:
    """Conditions of the independent delay check, none taken from the result it checks: vdd is
    the kit's supply in the specification, |vid| the delay row's "at <n> mV input"; vcm, t_dR and
    cload are the datasheet's defaults; the (corner, temperature) points are those the datasheet
    runs t_delay at."""
    row = spec.row("delay")
    m = re.search(r"\bat ([0-9]+(?:\.[0-9]+)?)\s*(mV|V) input\b", row.text)
    if not m:
        raise CheckError(f"the delay row gives no input amplitude ('at <n> mV input'): {row.text!r}")
    vid = float(m.group(1)) * UNITS[m.group(2)]
    try:
        ds = yaml.safe_load(Path(datasheet).read_text(encoding="utf-8"))
        defaults = ds["default_conditions"]
        pconds = ds["parameters"][DELAY_PARAM].get("conditions") or {}
    except (OSError, yaml.YAMLError, KeyError, TypeError, AttributeError) as e:
        raise CheckError(f"datasheet {datasheet}: cannot read the conditions of {DELAY_PARAM}: {e}") from e

    def scale(name, unit):
        if unit not in _COND_UNITS:
            raise CheckError(f"datasheet {datasheet}: condition {name} in unknown unit {unit!r}")
        return _COND_UNITS[unit]

    def default(name):
        d = defaults.get(name)
        if not isinstance(d, dict) or "typical" not in d:
            raise CheckError(f"datasheet {datasheet}: no default (typical) of condition {name}")
        return d["typical"], d.get("unit")

    def points(name):
        c = pconds.get(name)
        if c is None:
            v, unit = default(name)
            vals = [v]
        else:
            if set(c) - {"unit", "enumerate", "display", "description"} or "enumerate" not in c:
                raise CheckError(f"datasheet {datasheet}: condition {name} of {DELAY_PARAM} is not an "
                                 f"enumerate list ({c}): the independent check reads enumerate only")
            vals, unit = list(c["enumerate"]), c.get("unit", (defaults.get(name) or {}).get("unit"))
        if not vals:
            raise CheckError(f"datasheet {datasheet}: condition {name} of {DELAY_PARAM} has no value")
        if name == "corner":
            return [str(v) for v in vals]
        return [float(v) * scale(name, unit) for v in vals]

    def typical(name):
        v, unit = default(name)
        try:
            return float(v) * scale(name, unit)
        except (TypeError, ValueError) as e:
            raise CheckError(f"datasheet {datasheet}: default of {name} is not a number: {v!r}") from e

    return {"vdd": spec.kit(kit).supply, "vid": vid, "vcm": typical("vcm"), "t_dR": typical("t_dR"),
            "cload": typical("cload"),
            "points": [(c, t) for c in points("corner") for t in points("temperature")]}


def bench_delays(res) -> dict[tuple, dict]:
    """The datasheet bench's delay per (corner, temperature, sign of vid): {"vid", "value"} (SI;
    value None where the bench reported no decision). Two values for one key raise."""
    out: dict[tuple, dict] = {}
    for v in _values(res, DELAY_PARAM):
        c = v["conditions"]
        try:
            vid = float(c["vid"])
            key = (str(c["corner"]), float(c["temperature"]), _sign(vid))
        except (KeyError, TypeError, ValueError) as e:
            raise CheckError(f"delay value without a usable condition {e}: {c}") from e
        unit = v.get("unit") or "s"
        if unit not in UNITS:
            raise CheckError(f"delay value in unknown unit {unit!r}")
        if key in out:
            raise CheckError(f"two delay values at {key}")
        out[key] = {"vid": vid, "value": None if v["value"] is None else v["value"] * UNITS[unit]}
    return out


def run_independent(cond: dict, kit: str, view: str, dut: Path, workdir: Path,
                    jobs: int | None = None) -> dict[tuple, dict]:
    """The independent bench at every (corner, temperature) of `cond` and each sign of vid:
    {(corner, temp, sign): {"value": delay or None, "error": reason or None}}."""
    from . import delaycheck
    tasks = [(c, t, s) for c, t in cond["points"] for s in ("+", "-")]

    def one(key):
        corner, temp, sgn = key
        vid = cond["vid"] if sgn == "+" else -cond["vid"]
        try:
            d = delaycheck.run(Path(workdir) / f"{view}_{corner}_{temp:g}_{'p' if sgn == '+' else 'n'}",
                               dut, vid, kit, corner, temp, cond["vdd"], cond["vcm"], cond["t_dR"],
                               cond["cload"])
        except CheckError as e:
            return {"value": None, "error": str(e)}
        want = "outp" if vid > 0 else "outn"
        if d["rose"] != want or d["both_rose"]:
            return {"value": None, "error": f"for vid {vid:g} V {d['rose']} rose (both: {d['both_rose']})"}
        return {"value": d["delay"], "error": None}
    with ThreadPoolExecutor(max_workers=max(1, min(2, jobs or jobs_default()))) as ex:
        return dict(zip(tasks, ex.map(one, tasks)))


def compare_delays(reported: dict[tuple, dict], independent: dict[tuple, dict], vid: float,
                   tol: float = DELAY_AGREE) -> list[dict]:
    """One verdict per (corner, temperature, sign): the datasheet bench's figure against the
    independent bench's at the same point. A point either side lacks, a bench figure at another
    |vid| than the specification's, or a point without a figure fails."""
    pairs = []
    for key in sorted(set(reported) | set(independent)):
        corner, temp, sgn = key
        rep, ind = reported.get(key), independent.get(key)
        p = {"corner": corner, "temp": temp, "sign": sgn, "reported": rep and rep["value"],
             "independent": ind and ind["value"], "diff": None, "passed": False, "reason": ""}
        if rep is None:
            p["reason"] = "the datasheet bench has no figure at this point"
        elif ind is None:
            p["reason"] = "no independent run at this point (not among the datasheet's t_delay conditions)"
        elif ind["error"]:
            p["reason"] = f"independent bench: {ind['error']}"
        elif rep["value"] is None:
            p["reason"] = "the datasheet bench reported no decision"
        elif abs(abs(rep["vid"]) - vid) > 1e-9 * vid:
            p["reason"] = f"the datasheet bench ran at |vid| {abs(rep['vid']):g} V, the specification's is {vid:g} V"
        else:
            p["diff"] = (ind["value"] - rep["value"]) / rep["value"]
            p["passed"] = gates.agree(rep["value"], ind["value"], tol)
            p["reason"] = ("agree" if p["passed"] else
                           f"the independent figure is {p['diff']:+.1%} off the datasheet bench's, past ±{tol:.0%}")
        pairs.append(p)
    if not pairs:
        raise CheckError("no delay figure to compare with the independent bench")
    return pairs


def agreement_check(view: str, kit: str, pairs: list[dict], tol: float = DELAY_AGREE) -> dict:
    """One check entry per view, listing each pair's verdict; it fails when any pair fails."""
    def ns(v):
        return "-" if v is None else f"{v * 1e9:.4f} ns"
    parts = [f"{p['corner']} {p['temp']:g} °C vid{p['sign']}: datasheet bench {ns(p['reported'])}, "
             f"independent {ns(p['independent'])}: {'pass' if p['passed'] else 'FAIL'} ({p['reason']})"
             for p in pairs]
    return {"check": f"delay independent {view}", "kit": kit, "passed": all(p["passed"] for p in pairs),
            "detail": f"tolerance {tol:.0%}; " + "; ".join(parts), "pairs": pairs}


# ---------------------------------------------------------------- extraction check
def extraction_check(pex: Path, kit: str, schematic: Path = SCHEMATIC_NETLIST, cell: str = BLOCK,
                     nets: tuple[str, ...] = INTERNAL_NETS) -> dict:
    """The extracted netlist against the schematic's: per model, the device count after merging
    parallel fingers as netgen does (the layout draws an nf=2 device as two transistors) and the
    total W (within EXTRACT_W_AGREE, so a finger left out fails though the merged count holds);
    and at least one non-zero capacitor on each internal net. A file that does not parse raises."""
    ex = reports.parse_extracted(pex, cell)
    ext = ex.merged()
    ref = reports.parse_extracted(schematic, cell).merged()
    reasons = []
    if not ex.devices:
        reasons.append("no devices extracted")
    for model in sorted(set(ext) | set(ref)):
        (en, ew), (sn, sw) = ext.get(model, (0, 0.0)), ref.get(model, (0, 0.0))
        if en != sn:
            reasons.append(f"{model}: {en} devices extracted, {sn} in the schematic")
        if sw == 0 or abs(ew - sw) > EXTRACT_W_AGREE * sw:
            reasons.append(f"{model}: total W {ew:g} µm extracted, {sw:g} µm in the schematic")
    count = ex.net_cap_count()
    bare = [n for n in nets if not count.get(n)]
    if bare:
        reasons.append(f"no parasitic capacitor on net{'s' if len(bare) > 1 else ''} {', '.join(bare)}")
    cap = ex.net_cap()
    summary = (", ".join(f"{m} {n} ({w:g} µm)" for m, (n, w) in sorted(ext.items())) + "; C "
               + ", ".join(f"{n} {cap.get(n, 0) * 1e15:.3g} fF in {count.get(n, 0)}" for n in nets))
    return {"check": "extraction", "kit": kit, "passed": not reasons,
            "detail": summary + ("" if not reasons else f": {'; '.join(reasons)}")}


def clear_outputs(out: Path) -> None:
    """Remove what an earlier run wrote into `out` (results and step folders)."""
    for name in RUN_OUTPUTS:
        p = Path(out) / name
        if p.is_dir() and not p.is_symlink():
            shutil.rmtree(p)
        elif p.exists() or p.is_symlink():
            p.unlink()


def signoff(kit: str, out: Path, path: str = "cace", jobs: int | None = None) -> dict:
    out = Path(out).resolve()
    # Before anything else: an earlier run's results must not survive an interrupted one.
    clear_outputs(out)
    spec = parse()
    kits.get(kit, BLOCK)
    out.mkdir(parents=True, exist_ok=True)
    R = {"kit": kit, "block": BLOCK, "commit": commit(), "spec": str(spec.path),
         "rows": [], "checks": [], "errors": [], "times": {}}
    try:
        R["provenance"] = provenance.stamp(spec.path)
    except CheckError as e:  # results that cannot say where they came from never pass
        R["provenance"] = None
        R["errors"].append({"step": "provenance", "error": str(e), "trace": ""})
    benches: dict[str, object] = {}

    def step(name, fn):
        t0 = time.monotonic()
        try:
            return fn()
        except Exception as e:  # recorded as a failed check; never a pass
            R["checks"].append({"check": name, "kit": kit, "passed": False, "detail": f"could not run: {e}"})
            R["errors"].append({"step": name, "error": str(e), "trace": traceback.format_exc(limit=3)})
            return None
        finally:
            R["times"][name] = round(time.monotonic() - t0, 1)

    # Schematic benches.
    sch = step("bench schematic", lambda: run_bench(out / "bench_schematic", path, jobs))
    if sch is not None:
        benches["schematic"] = sch
        R["bench_path"] = {"schematic": sch.path, "fallback_reason": sch.fallback_reason}

        def j():
            rows, checks = judge_delay(spec, kit, sch, "schematic")
            R["rows"] += rows
            R["checks"] += checks
        step("judge schematic", j)

    # Layout, DRC, extraction, LVS, LEF.
    from . import layout_flow
    lay = out / "layout"
    gds = step("layout", lambda: layout_flow.draw(lay))
    if gds is not None:
        def drc(name, run, what):
            rep = reports.parse_drc(run(lay), BLOCK)
            R["checks"].append({"check": name, "kit": kit, "passed": rep.clean,
                                "detail": f"{what} total {rep.total}" + (f": {rep.rules[:5]}" if rep.rules else "")})
        step("drc", lambda: drc("drc", layout_flow.drc, "drc(full)"))
        step("drc gds", lambda: drc("drc gds", layout_flow.drc_gds, "drc(full) on the GDS read back,"))
        ext = step("extract", lambda: layout_flow.extract(lay))
        if ext is not None:
            lvs_spice, pex_spice = ext
            R["lvs_netlist"] = str(lvs_spice)

            def lvs():
                rpt = layout_flow.lvs(lvs_spice, SCHEMATIC_NETLIST, lay / "lvs")
                rep = reports.parse_netgen(rpt, rpt.with_suffix(".json"), "comparator_wrap", cell=BLOCK)
                R["checks"].append({"check": "lvs", "kit": kit, "passed": rep.match,
                                    "detail": rep.final + ("" if rep.match else f" ({'; '.join(rep.reasons)})")})
            step("lvs", lvs)
            step("extraction", lambda: R["checks"].append(extraction_check(pex_spice, kit)))

            pex = step("bench extracted", lambda: run_bench(out / "bench_extracted", "runner", jobs, pex_spice))
            if pex is not None:
                benches["extracted"] = pex
                R.setdefault("bench_path", {})["extracted"] = pex.path

                def j2():
                    rows, checks = judge_delay(spec, kit, pex, "extracted")
                    R["rows"] += rows
                    R["checks"] += checks
                step("judge extracted", j2)
            R["pex_netlist"] = str(pex_spice)

        def area():
            lef = layout_flow.lef(lay)
            w, h = reports.parse_lef_size(lef, BLOCK)
            row = spec.row("area")
            a = w * h
            R["rows"].append({"row": "area", "kit": kit, "corner": None, "temp": None, "view": "layout",
                              "value": a, "unit": "µm²", "passed": row.holds(a), "limit": f"≤ {row.value:g} µm²",
                              "worst_conditions": {"w": w, "h": h}, "n": 1, "path": "lef"})
            gw, gh = reports.gds_bbox_um(gds, BLOCK)
            ok = gates.agree(a, gw * gh, AREA_AGREE)
            R["checks"].append({"check": "area independent", "kit": kit, "passed": ok,
                                "detail": f"LEF {w:.3f}x{h:.3f} = {a:.2f} µm²; GDS bbox {gw:.3f}x{gh:.3f} = {gw * gh:.2f} µm²"})
            bad = reports.lef_pin_access(lef, BLOCK)
            R["checks"].append({"check": "lef pins", "kit": kit, "passed": not bad,
                                "detail": "every pin reachable by a router" if not bad else
                                "; ".join(f"{p}: {why}" for p, why in sorted(bad.items()))})
        step("lef and area", area)

    # Independent delay check: another bench, another measuring method, conditions from the
    # specification and the datasheet; each view, corner, temperature and sign on its own.
    def independent(view):
        cond = independent_conditions(spec, kit)
        if view not in benches:
            raise CheckError(f"no {view} datasheet bench result to compare")
        net = SCHEMATIC_NETLIST if view == "schematic" else Path(R.get("pex_netlist") or "")
        if not net.is_file():
            raise CheckError(f"no {view} netlist for the independent bench ({net})")
        ind = run_independent(cond, kit, view, net, out / "independent", jobs)
        R["checks"].append(agreement_check(view, kit, compare_delays(bench_delays(benches[view]), ind,
                                                                     cond["vid"])))
    for view in VIEWS:
        step(f"delay independent {view}", lambda v=view: independent(v))

    (out / "results.json").write_text(json.dumps(R, indent=1, default=str))
    return R


def table(R: dict) -> str:
    """The datasheet table of a results dict."""
    lines = [f"ufcimlatch {R['block']} on {R['kit']} (commit {R['commit']}; specification {R['spec']})"]
    bp = R.get("bench_path", {})
    if bp:
        lines.append(f"bench path: schematic={bp.get('schematic')}, extracted={bp.get('extracted', '-')}"
                     + (f"; fallback because {bp['fallback_reason']}" if bp.get("fallback_reason") else ""))
    lines.append(f"{'row':8} {'view':10} {'corner':6} {'temp':>6} {'value':>12} {'limit':>12}  verdict  path")
    for r in R["rows"]:
        if r["unit"] == "s":
            val = f"{r['value'] * 1e9:.4f} ns"
        else:
            val = f"{r['value']:.2f} {r['unit']}"
        temp = "-" if r["temp"] is None else f"{r['temp']:g}"
        lines.append(f"{r['row']:8} {r['view']:10} {r['corner'] or '-':6} {temp:>6} {val:>12} "
                     f"{r['limit']:>12}  {'met' if r['passed'] else 'MISSED':7}  {r['path']}")
    for c in R["checks"]:
        lines.append(f"check {c['check']}: {'pass' if c['passed'] else 'FAIL'}: {c['detail']}")
    for name, t in R.get("times", {}).items():
        lines.append(f"time {name}: {t} s")
    return "\n".join(lines)


def passed(R: dict) -> bool:
    return not R["errors"] and all(r["passed"] for r in R["rows"]) and all(c["passed"] for c in R["checks"])
