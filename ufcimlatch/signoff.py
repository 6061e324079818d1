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
from .spec import UNITS, Spec, parse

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
RUN_OUTPUTS = ("results.json", "bench_schematic", "bench_extracted", "layout", "independent", "tau")


# The sign-off's two forms. "full" (make characterise, make signoff) runs every bench at every
# condition its datasheet enumerates. "ci" (the tests' sign-off: make test, CI) runs the same, except
# the benches named here, which run only at the (corner, temperature) pairs given: the specification's
# CI paragraph asks for the typical and at least two extreme corners; the noise bench costs about
# 6 core-minutes per condition and view. CI_FORM_CHECKS names the independent checks that run at
# those pairs only in the "ci" form: the offset's (40 samples clocked continuously at each point,
# about 12 minutes per view for its 18 points with 4 processes); the offset bench itself runs at
# every condition in both forms.
# Each CI_FORM entry: bench -> ((corner, temperature) pairs, {condition: values} that replace the
# datasheet's enumeration in the CI form, or {}).
CI_PAIRS = (("tt", 27.0), ("ss", -40.0), ("ff", 85.0))
# The droop benches' short form: every t_s or ripple phase, both ends of the input range, inputs fixed
# and following vdd, |vid| 1 and 5 mV, with vdd and vlat drooped together (make characterise also runs
# each rail alone and the undrooped reference).
CI_RAILS = {"droop_vdd": [15], "droop_vlat": [15]}
CI_FORM: dict[str, tuple[tuple, dict]] = {
    "noise": (CI_PAIRS, {}), "droop_offset": (CI_PAIRS, {}),
    "droop_step": (CI_PAIRS, CI_RAILS), "droop_step_1mv": (CI_PAIRS, CI_RAILS),
    "droop_ripple": (CI_PAIRS, CI_RAILS), "droop_ripple_1mv": (CI_PAIRS, CI_RAILS)}
CI_FORM_CHECKS = {"offset": CI_PAIRS}
FORMS = ("full", "ci")


def _float(x) -> float | None:
    try:
        return float(x)
    except (TypeError, ValueError):
        return None


def jobs_default() -> int:
    return max(1, min(os.cpu_count() or 1, 8))


def commit() -> str:
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=REPO, capture_output=True,
                              text=True, timeout=30).stdout.strip() or "unknown"
    except (OSError, subprocess.SubprocessError):
        return "unknown"


def runner_only_params(datasheet: Path, params: list[str] | None = None) -> list[str]:
    """The datasheet's bench parameters that run on the runner path only (a `dut_filter` in their
    tool config: CACE 2.13 has no step that changes the DUT a bench includes)."""
    from . import bench
    ds, _ = bench.datasheet.load(datasheet)
    names = bench.datasheet.bench_params(ds)
    return [p for p in names if (params is None or p in params) and bench.datasheet.dut_filter_of(ds, p)]


def merge_results(a, b):
    """One bench result of two runs of different parameters on the same view."""
    if a.view != b.view:
        raise CheckError(f"cannot merge bench results of two views ({a.view}, {b.view})")
    a.values = a.values + b.values
    a.limits = {**a.limits, **b.limits}
    a.notes = a.notes + [f"{b.path} path: {n}" for n in b.notes]
    a.elapsed_s = max(a.elapsed_s, b.elapsed_s)
    return a


def run_bench(workdir: Path, path: str = "cace", jobs: int | None = None, dut_netlist: Path | None = None,
              params: list[str] | None = None, conditions: dict | None = None):
    """Run the datasheet's benches (all, or the parameters `params`, with `conditions` replacing
    enumerations; see ufcimlatch.bench). path='cace' tries CACE and falls back to the runner (the
    result says which path ran and why); path='runner' forces the runner. Parameters that run on
    the runner path only (runner_only_params) always take it; the result's path then says
    'cace+runner' and its notes name them."""
    from . import bench
    jobs = jobs or jobs_default()
    fallback_reason = None
    if path not in ("cace", "runner"):
        raise CheckError(f"unknown bench path {path!r} (cace or runner)")
    if path == "cace" and dut_netlist is None:
        only = runner_only_params(DATASHEET, params)
        rest = [p for p in (params or bench.datasheet.bench_params(bench.datasheet.load(DATASHEET)[0]))
                if p not in only]
        try:
            res = bench.run_cace(DATASHEET, workdir / "cace", jobs, params=rest, conditions=conditions)
            res.fallback_reason = None
            if only:
                other = bench.run_runner(DATASHEET, workdir / "runner", jobs, params=only, conditions=conditions)
                res = merge_results(res, other)
                res.path = "cace+runner"
                res.notes.append(f"runner path (a dut_filter, which CACE cannot run) for: {', '.join(only)}")
            return res
        except bench.BenchError as e:
            fallback_reason = f"CACE failed: {e}"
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
    """Whether datasheet parameter `p` has an ngspice bench with the variable `result`, a data-file
    column or a post-processing script's result (and, with `limited`, a spec entry of it)."""
    tool = p.get("tool") if isinstance(p, dict) else None
    ng = tool.get("ngspice") if isinstance(tool, dict) else None
    return (isinstance(ng, dict)
            and result in (ng.get("variables") or []) + (ng.get("script_variables") or [])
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
    """Wait for the steps running beside each other. An error in one step lets the others finish,
    then raises (the first). On Ctrl-C (or another exit of the process) stop every tool the steps
    started, start no queued one, and wait for the workers before the exit goes on; the stop is
    lifted only by the caller that set it."""
    from .bench import tools
    first_error = None
    try:
        for f in futures:
            try:
                f.result()
            except Exception as e:
                first_error = first_error or e
    except BaseException:
        first = tools.abort_tools()
        ex.shutdown(wait=True, cancel_futures=True)
        if first:
            tools.reset_abort()
        raise
    if first_error is not None:
        raise first_error


def run_view_benches(workdir: Path, path: str, jobs: int, dut_netlist: Path | None, form: str):
    """One view's datasheet benches in the sign-off's form (see CI_FORM): in the "ci" form the benches
    CI_FORM names run on the runner path at their (corner, temperature) pairs only, beside the rest;
    all results merge into one."""
    if form not in FORMS:
        raise CheckError(f"unknown sign-off form {form!r} ({' or '.join(FORMS)})")
    if form == "full" or not CI_FORM:
        return run_bench(workdir, path, jobs, dut_netlist)
    from . import bench
    names = list(bench.datasheet.bench_params(bench.datasheet.load(DATASHEET)[0]))
    short = [p for p in CI_FORM if p in names]
    rest = [p for p in names if p not in short]
    # one runner per (corner, temperature) pair and set of replaced conditions, for all the benches
    # that share them (in CI_FORM's order, the longest first)
    groups: dict[tuple, list[str]] = {}
    for p in short:
        pairs_, extra = CI_FORM[p]
        for c, t in pairs_:
            groups.setdefault((c, t, tuple(sorted((k, tuple(v)) for k, v in extra.items()))), []).append(p)
    pairs = [(p, c, t) for p in short for c, t in CI_FORM[p][0]]
    # every short run starts at once, 2 processes each, beside the rest of the datasheet (CACE with half
    # the processes, the runner with all); the sign-off's parallel_limit holds the processes that run
    # at once to `jobs`, first come first served
    workers = len(groups)
    sub_jobs = 2 if jobs >= 2 else 1
    with ThreadPoolExecutor(max_workers=1) as one, ThreadPoolExecutor(max_workers=workers) as ex:
        main = one.submit(run_bench, workdir, path, max(1, jobs // 2) if path == "cace" and dut_netlist is None
                          else jobs, dut_netlist, rest)
        subs = [ex.submit(run_bench, workdir / f"ci_{i}_{c}_{t:g}", "runner", sub_jobs, dut_netlist, ps,
                          {"corner": [c], "temperature": [t], **{k: list(v) for k, v in extra}})
                for i, ((c, t, extra), ps) in enumerate(groups.items())]
        _wait(ex, subs + [main])
    res = main.result()
    paths = [res.path]
    for f in subs:
        paths += f.result().path.split("+")
        res = merge_results(res, f.result())
    res.path = "+".join(dict.fromkeys(p for part in paths for p in part.split("+")))
    res.notes.append("sign-off form ci: " + "; ".join(
        f"{p} at {c} {t:g} °C" + "".join(f", {k} {v}" for k, v in CI_FORM[p][1].items()) for p, c, t in pairs))
    return res


def signoff(kit: str, out: Path, path: str = "cace", jobs: int | None = None,
            command: str | None = None, form: str = "full") -> dict:
    """The sign-off (see _signoff), with at most `jobs` simulation processes running at once
    (ufcimlatch.bench.tools.parallel_limit), however many of its steps run beside each other."""
    from .bench import tools
    with tools.parallel_limit(jobs or jobs_default()):
        return _signoff(kit, out, path, jobs, command, form)


def _signoff(kit: str, out: Path, path: str = "cace", jobs: int | None = None,
             command: str | None = None, form: str = "full") -> dict:
    """Every bench of the datasheet on the schematic and on the extracted netlist, judged by the
    one judge; layout, DRC, LVS, extraction, LEF and area; the independent check of each figure;
    tau two ways, the noise sources' static case and the metastability rate. The layout flow runs
    beside the schematic benches; the independent checks beside the extracted benches. `form`
    "full" runs every condition, "ci" the short form of CI_FORM. Returns the results dict (also
    written to OUT/results.json)."""
    if form not in FORMS:
        raise CheckError(f"unknown sign-off form {form!r} ({' or '.join(FORMS)})")
    out = Path(out).resolve()
    # Before anything else: an earlier run's results must not survive an interrupted one.
    clear_outputs(out)
    spec = parse()
    kits.get(kit, BLOCK)
    out.mkdir(parents=True, exist_ok=True)
    jobs = jobs or jobs_default()
    R = {"kit": kit, "block": BLOCK, "commit": commit(), "spec": str(spec.path),
         "rows": [], "checks": [], "errors": [], "times": {}, "values": {}, "bench_path": {},
         "jobs": jobs, "cores": os.cpu_count(), "form": form,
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
        _wait(ex, [ex.submit(bench_view, "schematic",
                             lambda: run_view_benches(out / "bench_schematic", path, jobs, None, form)),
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
        cond = ic["cond"]
        # all the view's records: compare() takes the figure's own, and for kickback also the two
        # inputs' peaks, of which the figure must be the greater
        recs, pts, where = benches[view].values, ic["points"][figure], ""
        if form == "ci" and figure in CI_FORM_CHECKS:
            pairs = CI_FORM_CHECKS[figure]
            pts = [p for p in pts if (p[0], float(p[1])) in pairs]
            recs = [r for r in recs if (str((r.get("conditions") or {}).get("corner")),
                                        _float((r.get("conditions") or {}).get("temperature"))) in pairs]
            if not pts:
                raise CheckError(f"the {figure} check's CI form has no point of the datasheet's")
            where = " (sign-off form ci: at " + ", ".join(f"{c} {t:g} °C" for c, t in pairs) + " only)"
        if figure in independent.MC_FIGURES:
            # each sample's ramp is centred on that sample's trip point from this view's bench
            cond = {**cond, "samples": independent.offset_samples(recs)}
        ind = independent.run(figure, view, net, kit, pts, cond, out / "independent" / view / figure, n_jobs)
        c = independent.agreement_check(figure, view, kit, independent.compare(figure, recs, ind))
        c["detail"] = c.get("detail", "") + where
        R["checks"].append(c)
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

    from . import tau as tau_mod
    R["tau"] = {}

    def tau_check(view):
        """tau two ways (ufcimlatch.tau) at every (corner, temperature, vcm) of the delay row, and
        the delay-versus-overdrive curves' tau, on one view."""
        if view not in benches:
            raise CheckError(f"no {view} datasheet bench result (the overdrive curves) to compare")
        net = SCHEMATIC_NETLIST if view == "schematic" else Path(R.get("pex_netlist") or "")
        if not net.is_file():
            raise CheckError(f"no {view} netlist for the tau deck ({net})")
        pts = independent_conditions(spec, kit, ("delay",))["points"]["delay"]
        recs = tau_mod.run(view, net, pts, out / "tau" / view, 2, kit=kit)
        note = ""
        try:
            curves = tau_mod.curves_from_records(benches[view].values)
        except CheckError as e:
            if view == "schematic":
                raise
            # the extracted netlist's own offset (a few 0.1 mV to 2.6 mV, no mismatch) leaves the
            # curves' smallest inputs without a decision: the slope law has no points there
            curves, note = None, f"; the delay-versus-overdrive curves give no tau on this view ({e})"
        c = tau_mod.agreement(recs, curves=curves, kit=kit)
        R["checks"].append({"check": f"tau two ways {view}", "kit": kit, "passed": c["passed"],
                            "detail": c["detail"] + note})
        R["tau"][view] = [{k: r.get(k) for k in ("corner", "temperature", "vcm", "tau_op", "tau_fit",
                                                  "tau_slope", "gm", "r", "c", "error")} for r in recs]

    from . import noise as noise_mod, noise_check

    def noise_points(view):
        """(corner, temperature, vcm) of the view's noise figures, as the bench ran them."""
        return sorted({(str(v["conditions"]["corner"]), float(v["conditions"]["temperature"]),
                        float(v["conditions"]["vcm"])) for v in benches[view].values if v["param"] == "noise"})

    def noise_independent(view):
        if view not in benches:
            raise CheckError(f"no {view} datasheet bench result to compare")
        net = SCHEMATIC_NETLIST if view == "schematic" else Path(R.get("pex_netlist") or "")
        pts = noise_points(view)
        if not pts:
            raise CheckError(f"the {view} bench run has no noise figure")
        ncond = noise_conditions()
        est = noise_check.run(view, net, kit, pts, ncond, out / "independent" / view / "noise", 2)
        c = noise_check.agreement_check(view, kit, noise_check.compare(benches[view].values, est))
        R["checks"].append({k: c[k] for k in ("check", "kit", "passed", "detail")})

    def noise_conditions():
        """SI values of the estimate's conditions: the supplies from the specification, the rest
        from the datasheet's noise parameter (its clock) and defaults."""
        defaults, params = _read_datasheet(DATASHEET)
        supply = spec.kit(kit).supply
        cond = {"vdd": supply, "vlat": supply}
        for name in noise_check.COND_NAMES:
            if name not in cond:
                cond[name] = _values(DATASHEET, defaults, "noise", params["noise"], name)[0]
        return cond

    def noise_static(view):
        """The noise sources' static case (ufcimlatch.noise.static_check) at the typical condition
        the noise bench runs at (tt, 27 °C, its vcm)."""
        if view not in benches:
            raise CheckError(f"no {view} datasheet bench result")
        net = SCHEMATIC_NETLIST if view == "schematic" else Path(R.get("pex_netlist") or "")
        pts = [p for p in noise_points(view) if p[0] == "tt" and p[1] == 27.0]
        if not pts:
            raise CheckError(f"the {view} bench run has no noise figure at tt, 27 °C")
        supply = spec.kit(kit).supply
        cond = {"corner": "tt", "temperature": 27.0, "vcm": pts[0][2], "vlat": supply, "vdd": supply}
        c = noise_mod.static_check(net, cond, out / "independent" / view / "noise_static", view=view, kit=kit)
        R["checks"].append({"check": f"noise sources static {view}", "kit": kit, "passed": c["passed"],
                            "detail": c["detail"]})

    def droop_conditions(pname, names):
        """SI values of the droop checks' conditions: the supplies from the specification, the rest
        from the datasheet's droop parameter `pname` (its conditions, else the defaults)."""
        defaults, params = _read_datasheet(DATASHEET)
        if pname not in params:
            raise CheckError(f"datasheet {DATASHEET}: no parameter {pname}")
        supply = spec.kit(kit).supply
        cond = {"vdd": supply, "vlat": supply}
        for name in names:
            if name not in cond:
                cond[name] = _values(DATASHEET, defaults, pname, params[pname], name)[0]
        return cond, defaults, params

    def droop_independent(view):
        """The droop step bench's decisions (ufcimlatch.independent "droop"): the cases and points the
        view's bench ran (its dd_step records), the rest of the conditions from the specification
        and the datasheet, never from the results."""
        if view not in benches:
            raise CheckError(f"no {view} datasheet bench result to compare")
        net = SCHEMATIC_NETLIST if view == "schematic" else Path(R.get("pex_netlist") or "")
        # the 1 mV parameter's delay (dd1_step, a figure without the row's limit) is compared as dd_step
        recs = [dict(r, param="dd_step") if r.get("param") == "dd1_step" else r for r in benches[view].values]
        steps = [r["conditions"] for r in recs if r.get("param") == "dd_step"]
        if not steps:
            raise CheckError(f"the {view} bench run has no droop_step record (dd_step)")
        cond, defaults, params = droop_conditions("droop_step", independent.DROOP_COND)
        for name in ("vcm_follow", "droop_vdd", "droop_vlat"):
            cond[name] = sorted({float(c[name]) for c in steps})
        cond["vid"] = sorted({abs(float(c["vid"])) for c in steps})
        cond["t_s"] = _values(DATASHEET, defaults, "droop_step", params["droop_step"], "t_s")
        pts = sorted({(str(c["corner"]), float(c["temperature"]), float(c["vcm"])) for c in steps})
        ind = independent.run("droop", view, net, kit, pts, cond, out / "independent" / view / "droop", 2)
        c = independent.agreement_check("droop", view, kit, independent.compare("droop", recs, ind))
        R["checks"].append({k: c[k] for k in ("check", "kit", "passed", "detail") if k in c} | {"pairs": c.get("pairs")})

    def droop_static(view):
        """The offset shift under droop against the static offset at the drooped supply (a step that
        starts before the clk edge lasts through the whole evaluation), at the points and seeds the
        view's droop_offset bench ran."""
        if view not in benches:
            raise CheckError(f"no {view} datasheet bench result to compare")
        net = SCHEMATIC_NETLIST if view == "schematic" else Path(R.get("pex_netlist") or "")
        recs = benches[view].values
        shifts = [r["conditions"] for r in recs if r.get("param") == "droop_shift"]
        if not shifts:
            raise CheckError(f"the {view} bench run has no droop_offset record (droop_shift)")
        cond, _, _ = droop_conditions("droop_offset", ("t_dR", "cload", "fclk", "droop_vdd", "droop_vlat"))
        if cond["droop_vdd"] != cond["droop_vlat"]:
            raise CheckError("the droop_offset bench droops vdd and vlat by different amounts: the static "
                             "check runs them together")
        cond["droop"] = cond.pop("droop_vdd")
        cond.pop("droop_vlat")
        cond["seeds"] = sorted({int(float(c["seed"])) for c in shifts})
        pts = sorted({(str(c["corner"]), float(c["temperature"]), float(c["vcm"])) for c in shifts})
        st = independent.run_droop_static(view, net, kit, pts, cond, out / "independent" / view / "droop_static", 2)
        pairs = independent.compare_droop_static(recs, st)
        c = independent.offset_agreement_check(view, kit, pairs, independent.DROOP_STATIC_TOL)
        R["checks"].append({"check": f"droop offset static {view}", "kit": kit, "passed": c["passed"],
                            "detail": c["detail"], "pairs": pairs})

    def ind_jobs(figure):
        """ngspice processes of one figure's independent run: the Monte Carlo figure (40 samples at
        each of its points) gets more than the waveform figures (one process per corner)."""
        return max(2, jobs // 2) if figure in independent.MC_FIGURES else 2

    def view_checks(view):
        """(name, function) of the independent checks of one view, the longest first."""
        figs = list(independent.MC_FIGURES) + list(independent.FIGURES)
        return ([(f"{f} independent {view}", lambda f=f: independent_check(view, f, ind_jobs(f))) for f in figs[:1]]
                + [(f"droop offset static {view}", lambda: droop_static(view)),
                   (f"noise sources static {view}", lambda: noise_static(view)),
                   (f"droop independent {view}", lambda: droop_independent(view)),
                   (f"tau {view}", lambda: tau_check(view)),
                   (f"noise independent {view}", lambda: noise_independent(view))]
                + [(f"{f} independent {view}", lambda f=f: independent_check(view, f, ind_jobs(f)))
                   for f in figs[1:]])

    # The extracted benches beside the checks of the schematic, then the checks of the extracted view:
    # every step starts at once; the parallel_limit holds the simulations to `jobs`, in turn
    checks_s = view_checks("schematic")
    with ThreadPoolExecutor(max_workers=1 + len(checks_s)) as ex:
        futs = []
        if R.get("pex_netlist"):
            futs.append(ex.submit(bench_view, "extracted", lambda: run_view_benches(
                out / "bench_extracted", "runner", jobs, Path(R["pex_netlist"]), form)))
        else:
            def no_netlist():
                raise CheckError("no extracted netlist: the layout flow did not reach extraction")
            step("bench extracted", no_netlist)
        futs += [ex.submit(step, name, fn) for name, fn in checks_s]
        _wait(ex, futs)
    checks_e = view_checks("extracted")
    with ThreadPoolExecutor(max_workers=len(checks_e)) as ex:
        _wait(ex, [ex.submit(step, name, fn) for name, fn in checks_e])
    step("metastability", lambda: R.__setitem__("metastability", metastability_table(R)))

    R["times"]["total"] = round(time.monotonic() - t_start, 1)
    (out / "results.json").write_text(json.dumps(R, indent=1, default=str))
    return R


def _worst_by(records, key, value):
    """{key(record): the greatest value(record)} over records with a finite value."""
    out: dict = {}
    for r in records:
        v = value(r)
        if v is None or not isinstance(v, (int, float)) or v != v:
            continue
        k = key(r)
        out[k] = max(out.get(k, v), v)
    return out


def metastability_table(R: dict) -> list[dict]:
    """The metastability rate (ufcimlatch.tau.metastability) per view, corner and temperature,
    each input taken at its worst over the input common modes: tau the greater of the operating
    point's and the fit's, the decision delay the delay row's figure, sigma_offset the offset
    bench's sample sigma, sigma_noise the noise row's figure. A condition that lacks one of them
    gets no entry; the list says which."""
    from . import tau as tau_mod
    out = []
    for view in VIEWS:
        taus = _worst_by(R.get("tau", {}).get(view) or [], lambda r: (r["corner"], float(r["temperature"])),
                         lambda r: max(r["tau_op"], r["tau_fit"]) if r.get("tau_op") and r.get("tau_fit") else None)
        rows = [r for r in R["rows"] if r["view"] == view]
        delay = _worst_by([r for r in rows if r["row"] == "delay"], lambda r: (r["corner"], float(r["temp"])),
                          lambda r: r["value"])
        noise = _worst_by([r for r in rows if r["row"] == "noise"], lambda r: (r["corner"], float(r["temp"])),
                          lambda r: r["value"])
        vals = (R.get("values") or {}).get(view) or []
        sig = _worst_by([v for v in vals if v["param"] == "offset_sigma"],
                        lambda v: (v["conditions"]["corner"], float(v["conditions"]["temperature"])),
                        lambda v: v["value"] * UNITS[v["unit"]] if v["unit"] in UNITS else None)
        for k in sorted(set(taus) | set(delay)):
            have = {"tau": taus.get(k), "delay": delay.get(k), "sigma_offset": sig.get(k), "sigma_noise": noise.get(k)}
            missing = [n for n, v in have.items() if v is None]
            e = {"view": view, "corner": k[0], "temperature": k[1], **have}
            if missing:
                e["missing"] = missing
            else:
                m = tau_mod.metastability(have["tau"], have["delay"], have["sigma_offset"], have["sigma_noise"])
                e.update({x: m[x] for x in ("t_left", "v_m", "log10_v_m", "sigma", "p", "log10_p", "rate",
                                            "log10_rate", "log10_p_book")})
            out.append(e)
    return out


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
