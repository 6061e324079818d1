"""Command line: python -m ufcimlatch {characterise,signoff,unmet} ..."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import REPO, CheckError


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ufcimlatch")
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("characterise", help="run the block's datasheet benches and print its table")
    s = sub.add_parser("signoff", help="benches, layout, DRC, LVS, extraction, extracted re-run")
    for p in (c, s):
        p.add_argument("--kit", required=True, help="process kit folder under $PDK_ROOT (sky130A)")
        p.add_argument("--out", type=Path, default=None, help="run folder (default build/<cmd>/<kit>)")
        p.add_argument("--path", choices=("cace", "runner"), default="cace",
                       help="cace: CACE, with the runner as fallback; runner: force the runner")
        p.add_argument("--jobs", type=int, default=None, help="parallel simulations (default: cores, at most 8)")
    st = sub.add_parser("step", help="one flow step: layout, drc, lvs, pex, lef, netlist")
    st.add_argument("name", choices=("layout", "drc", "lvs", "pex", "lef", "netlist"))
    st.add_argument("--kit", required=True)
    st.add_argument("--out", type=Path, default=None)
    u = sub.add_parser("unmet", help="print the list of unmet rows and unbuilt items")
    u.add_argument("--results", type=Path, nargs="*", default=None)
    a = ap.parse_args(argv)

    try:
        if a.cmd == "unmet":
            from .unmet import main as unmet_main
            return unmet_main(a.results)
        from . import kits
        from .signoff import BLOCK, judge_delay, passed, run_bench, signoff, table, commit
        from .spec import parse
        kits.get(a.kit, BLOCK)
        out = (a.out or REPO / "build" / a.cmd / a.kit).resolve()
        if a.cmd == "step":
            return step(a.name, out)
        if a.cmd == "characterise":
            res = run_bench(out, a.path, a.jobs)
            rows, checks = judge_delay(parse(), a.kit, res, "schematic")
            R = {"kit": a.kit, "block": BLOCK, "commit": commit(), "spec": str(parse().path),
                 "rows": rows, "checks": checks, "errors": [],
                 "bench_path": {"schematic": res.path, "fallback_reason": res.fallback_reason}}
            print(table(R))
            return 0 if passed(R) else 1
        R = signoff(a.kit, out, a.path, a.jobs)
        print(table(R))
        for e in R["errors"]:
            print(f"error in {e['step']}: {e['error']}")
        print(f"results: {out / 'results.json'}")
        return 0 if passed(R) else 1
    except CheckError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


def step(name: str, out: Path) -> int:
    """One step of the flow, its verdict printed from the tool's report."""
    from . import layout_flow as L
    from . import reports
    from .signoff import BLOCK, SCHEMATIC_NETLIST
    from .spec import parse
    lay = out / "layout"
    if name == "netlist":
        from .bench import export_netlist
        p = export_netlist(REPO / BLOCK / "xschem" / f"{BLOCK}.sch", out / f"{BLOCK}.spice")
        print(f"netlist: {p} (compare with {SCHEMATIC_NETLIST})")
        return 0
    gds = L.draw(lay)
    if name == "layout":
        print(f"layout: {gds}")
        return 0
    if name == "drc":
        r = reports.parse_drc(L.drc(lay), BLOCK)
        print(f"drc(full): total {r.total} {'clean' if r.clean else r.rules}")
        return 0 if r.clean else 1
    if name == "lef":
        lef = L.lef(lay)
        w, h = reports.parse_lef_size(lef, BLOCK)
        row = parse().row("area")
        print(f"lef: {lef}: {w} x {h} = {w * h:.2f} µm² (area row {row.text}: "
              f"{'met' if row.holds(w * h) else 'MISSED'})")
        return 0 if row.holds(w * h) else 1
    lvs_spice, pex_spice = L.extract(lay)
    if name == "pex":
        print(f"extracted with parasitic capacitance: {pex_spice}")
        return 0
    rpt = L.lvs(lvs_spice, SCHEMATIC_NETLIST, lay / "lvs")
    r = reports.parse_netgen(rpt, rpt.with_suffix(".json"), "comparator_wrap")
    print(f"lvs: {r.final} {'' if r.match else r.reasons}")
    return 0 if r.match else 1


if __name__ == "__main__":
    sys.exit(main())
