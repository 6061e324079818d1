"""Sign-off of a block on a kit: datasheet benches (CACE, else the runner), layout, DRC, LVS,
extraction, the benches re-run on the extracted netlist, LEF and area, and independent checks.

Every step that cannot run is recorded as a failed check with its reason; nothing is skipped.
Results go to OUT/results.json, which `python -m ufcimlatch unmet` reads. The sign-off removes
that file and the folders of an earlier run in OUT before its first step, so an interrupted run
leaves no results behind; the results carry their provenance (ufcimlatch.provenance.stamp).

Rows and datasheet limits are judged by the one judge (ufcimlatch.judge) on every bench of the
datasheet, schematic and extracted. Checks written (names as in results.json): "<result> <view>"
for each datasheet result with a limit that is not a row (the decisions' sign), "drc", "drc gds",
"lvs", "extraction", "area independent", "lef pins", and "<figure> independent <view>" for each
figure with an independent check (ufcimlatch.independent; view: schematic, extracted).
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import yaml

from . import REPO, CheckError, gates, judge, kits, provenance, reports
from .spec import Spec, parse

BLOCK = "comparator"
BLOCK_DIR = REPO / BLOCK
DATASHEET = BLOCK_DIR / "cace" / "comparator.yaml"
SCHEMATIC_NETLIST = BLOCK_DIR / "netlist" / "comparator.spice"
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


def run_bench(workdir: Path, path: str = "cace", jobs: int | None = None, dut_netlist: Path | None = None,
              params: list[str] | None = None, conditions: dict | None = None):
    """Run the datasheet's benches (all, or the parameters `params`, with `conditions` replacing
    enumerations; see ufcimlatch.bench). path='cace' tries CACE and falls back to the runner (the
    result says which path ran and why); path='runner' forces the runner."""
    from . import bench
    jobs = jobs or jobs_default()
    fallback_reason = None
    if path == "cace" and dut_netlist is None:
        try:
            res = bench.run_cace(DATASHEET, workdir / "cace", jobs, params=params, conditions=conditions)
            res.fallback_reason = None
            return res
        except bench.BenchError as e:
            fallback_reason = f"CACE failed: {e}"
    elif path not in ("cace", "runner"):
        raise CheckError(f"unknown bench path {path!r} (cace or runner)")
    res = bench.run_runner(DATASHEET, workdir / "runner", jobs, dut_netlist=dut_netlist, params=params,
                           conditions=conditions)
    res.fallback_reason = fallback_reason
    return res


def judge_bench(spec: Spec, kit: str, res, view: str) -> tuple[list[dict], list[dict]]:
    """Row and check records of one view's bench run, by the one judge (ufcimlatch.judge)."""
    if not res.values:
        raise CheckError(f"the {view} bench run has no values")
    return judge.judge_records(spec, kit, res.values, res.limits, view, res.path)


# ---------------------------------------------------------------- independent checks
# The conditions an independent deck is given (SI), besides the points it runs at.
INDEPENDENT_CONDITIONS = ("vid", "t_dR", "cload", "fclk", "cin")


# Curves with an independent check: (the curve's result, the figure whose deck measures it, the
# condition the curve sweeps). The output difference against t_dR is held against the dv_out deck,
# the delay against overdrive against the delay deck. The delay against supply sweeps two
# conditions at once (vdd × vlat), which the independent decks do not: it has no such check.
CURVE_CHECKS = (("dv_tdr", "dv_out", "t_dR"), ("delay_od", "delay", "vid"))


def _read_datasheet(datasheet: Path) -> tuple[dict, dict]:
    """(default_conditions, parameters) of a datasheet, read here apart from the bench package."""
    try:
        ds = yaml.safe_load(Path(datasheet).read_text(encoding="utf-8"))
        return ds["default_conditions"], ds["parameters"]
    except (OSError, yaml.YAMLError, KeyError, TypeError, AttributeError) as e:
        raise CheckError(f"datasheet {datasheet}: cannot read its conditions: {e}") from e


def _measures(p, result: str, limited: bool = False) -> bool:
    """Whether datasheet parameter `p` has an ngspice bench with the variable `result` (and, with
    `limited`, a spec entry of it)."""
    tool = p.get("tool") if isinstance(p, dict) else None
    ng = tool.get("ngspice") if isinstance(tool, dict) else None
    return (isinstance(ng, dict) and result in (ng.get("variables") or [])
            and (not limited or result in (p.get("spec") or {})))


def _values(datasheet: Path, defaults: dict, pname: str, p: dict, name: str) -> list:
    """The values (SI; corner names as text) parameter `pname` runs condition `name` at: its
    enumerate list, else the default's typical value. A range or an empty list is refused."""
    c = (p.get("conditions") or {}).get(name)
    d = defaults.get(name) or {}
    if c is None:
        if not isinstance(d, dict) or "typical" not in d:
            raise CheckError(f"datasheet {datasheet}: no default (typical) of condition {name}")
        vals, unit = [d["typical"]], d.get("unit")
    else:
        if set(c) - {"unit", "enumerate", "display", "description"} or "enumerate" not in c:
            raise CheckError(f"datasheet {datasheet}: condition {name} of {pname} is not an "
                             f"enumerate list ({c}): the independent check reads enumerate only")
        vals, unit = list(c["enumerate"]), c.get("unit", d.get("unit"))
    if not vals:
        raise CheckError(f"datasheet {datasheet}: condition {name} of {pname} has no value")
    if name == "corner":
        return [str(v) for v in vals]
    from .bench.datasheet import unit_factor  # the units the benches take, as CACE scales them
    try:
        scale = unit_factor(unit)
    except CheckError as e:
        raise CheckError(f"datasheet {datasheet}: condition {name}: {e}") from e
    try:
        return [float(v) * scale for v in vals]
    except (TypeError, ValueError) as e:
        raise CheckError(f"datasheet {datasheet}: condition {name} of {pname} is not a number: {vals}") from e


def _points(datasheet: Path, defaults: dict, pname: str, p: dict) -> list[tuple]:
    return [(c, t, v) for c in _values(datasheet, defaults, pname, p, "corner")
            for t in _values(datasheet, defaults, pname, p, "temperature")
            for v in _values(datasheet, defaults, pname, p, "vcm")]


def curve_points(result: str, sweep: str, datasheet: Path = DATASHEET) -> list[tuple[str, list, list]]:
    """(parameter, [(corner, temp, vcm)], swept values in SI) of each datasheet parameter that
    measures `result` while sweeping `sweep` (enumerate only)."""
    defaults, params = _read_datasheet(datasheet)
    found = [(pname, _points(datasheet, defaults, pname, p), _values(datasheet, defaults, pname, p, sweep))
             for pname, p in params.items() if _measures(p, result)]
    if not found:
        raise CheckError(f"datasheet {datasheet}: no parameter measures {result}")
    return found


def independent_conditions(spec: Spec, kit: str, figures: tuple[str, ...],
                           datasheet: Path = DATASHEET) -> dict:
    """Conditions of the independent checks, none taken from the results they check: vdd and vlat
    are the kit's supply in the specification; |vid|, fclk and cin are the rows' own conditions
    where a row sets them (spec.ROW_CONDITIONS), else the datasheet's defaults, as t_dR and cload
    are. The points of a figure are the (corner, temperature, vcm) the datasheet runs the
    parameter that measures it at (the one with a limit on it, else the first that records it):
    {"cond": {...}, "points": {figure: [(corner, temp, vcm), ...]}}."""
    defaults, params = _read_datasheet(datasheet)
    supply = spec.kit(kit).supply
    cond = {"vdd": supply, "vlat": supply}
    from_rows = {n: v for r in spec.rows for n, v in r.conditions}
    for name in INDEPENDENT_CONDITIONS:
        cond[name] = (from_rows[name] if name in from_rows
                      else _values(datasheet, {name: defaults.get(name)}, "default_conditions", {}, name)[0])
    pts = {}
    for fig in figures:
        hits = ([(n, p) for n, p in params.items() if _measures(p, fig, limited=True)]
                or [(n, p) for n, p in params.items() if _measures(p, fig)])
        if not hits:
            raise CheckError(f"datasheet {datasheet}: no parameter measures {fig}")
        pname, p = hits[0]
        pts[fig] = _points(datasheet, defaults, pname, p)
    return {"cond": cond, "points": pts}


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


def _wait(ex: ThreadPoolExecutor, futures: list) -> None:
    """Wait for the steps running beside each other. On Ctrl-C (or any exit) stop every tool the
    steps started, start no queued one, and wait for the workers before the exit goes on."""
    from .bench import tools
    try:
        for f in futures:
            f.result()
    except BaseException:
        tools.abort_tools()
        ex.shutdown(wait=True, cancel_futures=True)
        tools.reset_abort()
        raise


def signoff(kit: str, out: Path, path: str = "cace", jobs: int | None = None,
            command: str | None = None) -> dict:
    """Every bench of the datasheet on the schematic and on the extracted netlist, judged by the
    one judge; layout, DRC, LVS, extraction, LEF and area; the independent check of each figure.
    The layout flow runs beside the schematic benches; the independent checks beside the
    extracted benches. Returns the results dict (also written to OUT/results.json)."""
    out = Path(out).resolve()
    # Before anything else: an earlier run's results must not survive an interrupted one.
    clear_outputs(out)
    spec = parse()
    kits.get(kit, BLOCK)
    out.mkdir(parents=True, exist_ok=True)
    jobs = jobs or jobs_default()
    R = {"kit": kit, "block": BLOCK, "commit": commit(), "spec": str(spec.path),
         "rows": [], "checks": [], "errors": [], "times": {}, "values": {}, "bench_path": {},
         "jobs": jobs, "cores": os.cpu_count(),
         "command": command or f"python -m ufcimlatch signoff --kit {kit} --out {out} --path {path}"}
    try:
        R["provenance"] = provenance.stamp(spec.path)
    except CheckError as e:  # results that cannot say where they came from never pass
        R["provenance"] = None
        R["errors"].append({"step": "provenance", "error": str(e), "trace": ""})
    benches: dict[str, object] = {}
    t_start = time.monotonic()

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

    def bench_view(view, run):
        res = step(f"bench {view}", run)
        if res is None:
            return
        benches[view] = res
        R["bench_path"][view] = res.path
        if view == "schematic":
            R["bench_path"]["fallback_reason"] = res.fallback_reason
        R["values"][view] = res.values

        def j():
            rows, checks = judge_bench(spec, kit, res, view)
            R["rows"].extend(rows)
            R["checks"].extend(checks)
        step(f"judge {view}", j)

    # Layout, DRC, extraction, LVS, LEF and area: beside the schematic benches.
    from . import layout_flow
    lay = out / "layout"

    def layout():
        gds = step("layout", lambda: layout_flow.draw(lay))
        if gds is None:
            return None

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
            R["pex_netlist"] = str(pex_spice)

            def lvs():
                rpt = layout_flow.lvs(lvs_spice, SCHEMATIC_NETLIST, lay / "lvs")
                rep = reports.parse_netgen(rpt, rpt.with_suffix(".json"), "comparator_wrap", cell=BLOCK)
                R["checks"].append({"check": "lvs", "kit": kit, "passed": rep.match,
                                    "detail": rep.final + ("" if rep.match else f" ({'; '.join(rep.reasons)})")})
            step("lvs", lvs)
            step("extraction", lambda: R["checks"].append(extraction_check(pex_spice, kit)))

        def area():
            lef = layout_flow.lef(lay)
            w, h = reports.parse_lef_size(lef, BLOCK)
            row = spec.row("area")
            a = w * h
            R["rows"].append({"row": "area", "kit": kit, "corner": None, "temp": None, "vcm": None,
                              "view": "layout", "value": a, "unit": "µm²", "passed": row.holds(a),
                              "limit": row.limit_text, "margin": judge.margin(row, a),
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

    with ThreadPoolExecutor(max_workers=2) as ex:
        _wait(ex, [ex.submit(bench_view, "schematic", lambda: run_bench(out / "bench_schematic", path, jobs)),
                   ex.submit(layout)])

    # The extracted benches beside the independent checks of the schematic; then the extracted ones.
    from . import independent

    def independent_check(view, figure, n_jobs):
        if view not in benches:
            raise CheckError(f"no {view} datasheet bench result to compare")
        net = SCHEMATIC_NETLIST if view == "schematic" else Path(R.get("pex_netlist") or "")
        if not net.is_file():
            raise CheckError(f"no {view} netlist for the independent bench ({net})")
        ic = independent_conditions(spec, kit, (figure,))
        ind = independent.run(figure, view, net, kit, ic["points"][figure], ic["cond"],
                              out / "independent" / view / figure, n_jobs)
        # all the view's records: compare() takes the figure's own, and for kickback also the two
        # inputs' peaks, of which the figure must be the greater
        recs = benches[view].values
        R["checks"].append(independent.agreement_check(figure, view, kit, independent.compare(figure, recs, ind)))
        for result, sweep, pts, values in curve_sweeps(figure):
            ind = independent.run(figure, view, net, kit, pts, {**ic["cond"], sweep: values},
                                  out / "independent" / view / result, n_jobs)
            c = independent.agreement_check(figure, view, kit,
                                            independent.compare(figure, recs, ind, param=result))
            c["check"] = f"{result} independent {view}"
            R["checks"].append(c)

    def curve_sweeps(figure):
        """The datasheet's curves of an independently checked figure: (result, swept condition,
        points, swept values) for each curve parameter CURVE_CHECKS names."""
        out_ = []
        for result, fig, sweep in CURVE_CHECKS:
            if fig != figure:
                continue
            # the curve's parameters that sweep the same values run together: one check per result
            groups: dict[tuple, list] = {}
            for _pname, pts, values in curve_points(result, sweep):
                groups.setdefault(tuple(values), []).extend(pts)
            if len(groups) != 1:
                raise CheckError(f"the parameters of {result} sweep {sweep} over different values: {list(groups)}")
            (values, pts), = groups.items()
            out_.append((result, sweep, pts, list(values)))
        return out_

    ind_workers = max(1, jobs // 3)
    with ThreadPoolExecutor(max_workers=1 + ind_workers) as ex:
        futs = []
        if R.get("pex_netlist"):
            futs.append(ex.submit(bench_view, "extracted", lambda: run_bench(
                out / "bench_extracted", "runner", max(1, jobs - ind_workers), Path(R["pex_netlist"]))))
        else:
            def no_netlist():
                raise CheckError("no extracted netlist: the layout flow did not reach extraction")
            step("bench extracted", no_netlist)
        for fig in independent.FIGURES:
            futs.append(ex.submit(step, f"{fig} independent schematic",
                                  lambda f=fig: independent_check("schematic", f, 2)))
        _wait(ex, futs)
    with ThreadPoolExecutor(max_workers=max(1, jobs // 2)) as ex:
        _wait(ex, [ex.submit(step, f"{fig} independent extracted",
                             lambda f=fig: independent_check("extracted", f, 2)) for fig in independent.FIGURES])

    R["times"]["total"] = round(time.monotonic() - t_start, 1)
    (out / "results.json").write_text(json.dumps(R, indent=1, default=str))
    return R


def table(R: dict) -> str:
    """A short table of a results dict (the full datasheet table: ufcimlatch.datasheet_doc.table)."""
    lines = [f"ufcimlatch {R['block']} on {R['kit']} (commit {R['commit']}; specification {R['spec']})"]
    bp = R.get("bench_path", {})
    if bp:
        lines.append(f"bench path: schematic={bp.get('schematic')}, extracted={bp.get('extracted', '-')}"
                     + (f"; fallback because {bp['fallback_reason']}" if bp.get("fallback_reason") else ""))
    lines.append(f"{'row':8} {'view':10} {'corner':6} {'temp':>6} {'vcm':>5} {'value':>12} {'limit':>12} "
                 f"{'margin':>7}  verdict  path")
    scale = {"s": (1e9, "ns"), "J": (1e15, "fJ"), "V": (1e3, "mV")}
    for r in R["rows"]:
        k, u = scale.get(r["unit"], (1.0, r["unit"]))
        val = f"{r['value'] * k:.4g} {u}"
        temp = "-" if r["temp"] is None else f"{r['temp']:g}"
        vcm = "-" if r.get("vcm") is None else f"{r['vcm']:.2f}"
        mg = "-" if r.get("margin") is None else f"{r['margin']:+.0%}"
        lines.append(f"{r['row']:8} {r['view']:10} {r['corner'] or '-':6} {temp:>6} {vcm:>5} {val:>12} "
                     f"{r['limit']:>12} {mg:>7}  {'met' if r['passed'] else 'MISSED':7}  {r['path']}")
    for c in R["checks"]:
        lines.append(f"check {c['check']}: {'pass' if c['passed'] else 'FAIL'}: {c['detail']}")
    for name, t in R.get("times", {}).items():
        lines.append(f"time {name}: {t} s")
    return "\n".join(lines)


def passed(R: dict) -> bool:
    return not R["errors"] and all(r["passed"] for r in R["rows"]) and all(c["passed"] for c in R["checks"])
