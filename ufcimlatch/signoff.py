"""Sign-off of a block on a kit: datasheet benches (CACE, else the runner), layout, DRC, LVS,
extraction, the benches re-run on the extracted netlist, LEF and area, and independent checks.

Every step that cannot run is recorded as a failed check with its reason; nothing is skipped.
Results go to OUT/results.json, which `python -m ufcimlatch unmet` reads.
"""
from __future__ import annotations

import json
import os
import subprocess
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from collections import defaultdict
from pathlib import Path

from . import REPO, CheckError, gates, kits, reports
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
    """Row records for the delay row (one per corner and temperature) and the sign check."""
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
        rows.append({"row": "delay", "kit": kit, "corner": corner, "temp": temp, "view": view,
                     "value": vd.worst, "unit": "s", "passed": vd.passed, "limit": vd.limit,
                     "worst_conditions": vd.worst_conditions, "n": len(ms), "path": res.path})
    flags = [(v["conditions"], v["value"]) for v in _values(res, SIGN_PARAM)]
    ok = gates.judge_all_true("sign", flags)
    checks = [{"check": f"sign {view}", "kit": kit, "passed": ok,
               "detail": f"{len(flags)} decisions, {'all' if ok else 'not all'} of the right sign"}]
    return rows, checks


def signoff(kit: str, out: Path, path: str = "cace", jobs: int | None = None) -> dict:
    spec = parse()
    kits.get(kit, BLOCK)
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    R = {"kit": kit, "block": BLOCK, "commit": commit(), "spec": str(spec.path),
         "rows": [], "checks": [], "errors": [], "times": {}}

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
                rep = reports.parse_netgen(rpt, rpt.with_suffix(".json"), "comparator_wrap")
                R["checks"].append({"check": "lvs", "kit": kit, "passed": rep.match,
                                    "detail": rep.final + ("" if rep.match else f" ({'; '.join(rep.reasons)})")})
            step("lvs", lvs)

            pex = step("bench extracted", lambda: run_bench(out / "bench_extracted", "runner", jobs, pex_spice))
            if pex is not None:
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
        step("lef and area", area)

    # Independent delay check: another bench, another measuring method.
    def independent():
        from . import delaycheck
        sch_rows = {r["view"]: r for r in R["rows"] if r["row"] == "delay"}
        nets = {"schematic": SCHEMATIC_NETLIST}
        if R.get("pex_netlist"):
            nets["extracted"] = Path(R["pex_netlist"])
        for view, net in nets.items():
            if view not in sch_rows:
                raise CheckError(f"no {view} delay figure to compare")
            ref = sch_rows[view]
            wc = ref["worst_conditions"]
            try:  # the datasheet bench's own conditions, none assumed
                cond = (kit, ref["corner"], ref["temp"], float(wc["vdd"]), float(wc["vcm"]),
                        float(wc["t_dR"]), float(wc["cload"]))
                vin = abs(float(wc["vid"]))
            except KeyError as e:
                raise CheckError(f"datasheet bench result lacks condition {e}") from e

            def one(vid):
                d = delaycheck.run(out / "independent" / f"{view}_{'p' if vid > 0 else 'n'}", net, vid, *cond)
                want = "outp" if vid > 0 else "outn"
                if d["rose"] != want or d["both_rose"]:
                    raise CheckError(f"independent bench: for vid {vid} {d['rose']} rose (both: {d['both_rose']})")
                return d["delay"]
            with ThreadPoolExecutor(max_workers=min(2, jobs or jobs_default())) as ex:
                got = list(ex.map(one, (vin, -vin)))
            worst = gates.worst(spec.row("delay"), [gates.Measurement(g) for g in got]).value
            ok = gates.agree(ref["value"], worst, DELAY_AGREE)
            R["checks"].append({"check": f"delay independent {view}", "kit": kit, "passed": ok,
                                "detail": f"datasheet bench {ref['value'] * 1e9:.4f} ns, independent bench "
                                          f"{worst * 1e9:.4f} ns (tolerance {DELAY_AGREE:.0%})"})
    step("independent delay", independent)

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
