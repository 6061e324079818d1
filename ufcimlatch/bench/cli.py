"""Command line: python -m ufcimlatch.bench {export,cace,runner}."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .cace_path import run_cace
from .netlist import export_netlist
from .result import BenchError
from .runner import run_runner


def _repo_root() -> Path:
    return Path(__file__).resolve().parent.parent.parent


def positive_int(text: str) -> int:
    """argparse type: an integer of at least 1 (a count of parallel runs)."""
    try:
        n = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not an integer") from None
    if n < 1:
        raise argparse.ArgumentTypeError(f"{n} is not a count of parallel runs (at least 1)")
    return n


def _word(text: str) -> int | float | str:
    for kind in (int, float):
        try:
            return kind(text)
        except ValueError:
            pass
    return text


def condition_arg(text: str) -> tuple[str, list]:
    """argparse type: NAME=V1,V2,... (values in the datasheet's unit) -> (NAME, [values])."""
    name, sep, vals = text.partition("=")
    values = [_word(v.strip()) for v in vals.split(",") if v.strip()]
    if not sep or not name.strip() or not values:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=V1,V2,...")
    return name.strip(), values


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ufcimlatch.bench")
    sub = ap.add_subparsers(dest="cmd", required=True)
    ex = sub.add_parser("export", help="regenerate comparator/netlist/comparator.spice from the schematic")
    ex.add_argument("--sch", type=Path, default=_repo_root() / "comparator/xschem/comparator.sch")
    ex.add_argument("--out", type=Path, default=_repo_root() / "comparator/netlist/comparator.spice")
    ex.add_argument("--kit", default="sky130A", help="kit folder under $PDK_ROOT (the environment's PDK is not read)")
    for name in ("cace", "runner"):
        p = sub.add_parser(name)
        p.add_argument("--datasheet", type=Path, default=_repo_root() / "comparator/cace/comparator.yaml")
        p.add_argument("--workdir", type=Path, default=_repo_root() / "build/bench")
        p.add_argument("-j", "--jobs", type=positive_int, default=4)
        p.add_argument("-p", "--param", action="append", default=None,
                       help="run only this datasheet parameter (repeatable; default: every bench)")
        p.add_argument("--cond", type=condition_arg, action="append", default=[],
                       help="NAME=V1,V2,...: enumerate these values of a condition (datasheet's unit)")
        p.add_argument("--corner", default=None)
        p.add_argument("--temperature", type=float, default=None)
        if name == "runner":
            p.add_argument("--dut", type=Path, default=None)
            p.add_argument("--reorder-pins", action="store_true")
    args = ap.parse_args(argv)
    try:
        if args.cmd == "export":
            print(export_netlist(args.sch, args.out, args.kit))
            return 0
        conds = {}
        for cname, values in args.cond:
            if cname in conds:
                raise BenchError(f"--cond {cname} given twice")
            conds[cname] = values
        if args.cmd == "cace":
            res = run_cace(args.datasheet, args.workdir, args.jobs, args.corner, args.temperature,
                           params=args.param, conditions=conds or None)
        else:
            res = run_runner(args.datasheet, args.workdir, args.jobs, args.dut, args.corner,
                             args.temperature, reorder_pins=args.reorder_pins, params=args.param,
                             conditions=conds or None)
    except BenchError as exc:
        print(f"BenchError: {exc}", file=sys.stderr)
        return 1
    print(f"path={res.path} view={res.view} run_dir={res.run_dir} elapsed={res.elapsed_s:.1f} s")
    for rec in res.values:
        cond = " ".join(f"{k}={v:g}" if isinstance(v, float) else f"{k}={v}"
                        for k, v in rec["conditions"].items())
        print(f"  {rec['parameter']:10s} {rec['param']:10s} {rec['value']:>12.6g} {rec['unit']:3s}  {cond}")
    print(f"  limits: {res.limits}")
    if res.tool_status:
        print(f"  CACE summary status: {res.tool_status}")
    for n in res.notes:
        print(f"  note: {n}")
    return 0
