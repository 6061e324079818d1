"""The CACE path: ``cace <datasheet> -j N`` in a copy of the block folder, and the values
read back from what CACE wrote (runs/RUN_*/parameters/<param>/...), see
comparator/bench/README.md. A subset of parameters or other condition values run from a
reduced copy of the datasheet written into the copied block folder. A parameter's
post-processing script's values are recomputed here from CACE's data files with the same script
and held against what CACE shows; a parameter with a ``dut_filter`` (runner path only) is
refused. Nothing here knows a result's name."""

from __future__ import annotations

import shutil
import tempfile
import time
from pathlib import Path
from typing import Any

import yaml

from . import datafile, datasheet as dsh, tools
from .result import BenchError, BenchResult


def _cace_unit_notes(ds: dict) -> list[str]:
    """Units that CACE 2.13 scales otherwise than this package (its spice_unit_convert
    returns a value it cannot parse unscaled, e.g. 'fJ'): CACE's own status of such a result
    compares the limit number with the SI value. The records are not affected. Results
    without a limit get no verdict from CACE and no note."""
    from cace.common.spiceunits import spice_unit_convert
    notes = []
    limits = dsh.limits_of(ds)
    for pname in dsh.bench_params(ds):
        for var, unit in dsh.result_units(ds, pname).items():
            if not unit or limits[var] == {"min": None, "max": None}:
                continue
            try:
                cace_factor = float(spice_unit_convert((unit, "1")))
            except (TypeError, ValueError):
                cace_factor = float("nan")
            if not abs(cace_factor - dsh.unit_factor(unit)) <= 1e-9 * dsh.unit_factor(unit):
                notes.append(f"CACE 2.13 scales unit {unit!r} of {var} by {cace_factor:g}, not "
                             f"{dsh.unit_factor(unit):g}: its summary.md status of {var} is not "
                             f"a verdict (the records use {dsh.unit_factor(unit):g})")
    return notes


def run_cace(datasheet: Path, workdir: Path, jobs: int, corner: str | None = None,
             temperature: float | None = None, *, params: list[str] | None = None,
             conditions: dict[str, list] | None = None) -> BenchResult:
    """Run CACE on a copy of the block folder under ``workdir`` and read its values.

    ``params``, ``conditions``, ``corner`` and ``temperature`` as for run_runner: the copy's
    datasheet is then reduced to those parameters, with those condition values."""
    t0 = time.monotonic()
    datasheet = Path(datasheet).resolve()
    ds0, root = dsh.load(datasheet)
    ds = dsh.select(ds0, root, params, dsh.overrides_of(corner, temperature, conditions))
    limits = dsh.limits_of(ds)
    bench_params = dsh.bench_params(ds)
    expected_runs: dict[str, int] = {}
    units: dict[str, dict[str, str]] = {}
    scripts: dict[str, tuple[Path, list[str], dict[str, str]] | None] = {}
    for pname in bench_params:
        dut_filter = dsh.dut_filter_of(ds, pname)
        if dut_filter:
            raise BenchError(f"parameter {pname} runs on the runner path only: its tool config's "
                             f"dut_filter {dut_filter} writes the netlist its bench includes, and "
                             f"CACE 2.13 ignores that key (it would simulate the plain DUT)")
        script = dsh.script_of(ds, root, pname)
        scripts[pname] = None if script is None else (*script, dsh.script_units(ds, pname))
        tpath = dsh.template_path(ds, root, pname)
        ttext = tpath.read_text()
        if "random" in dsh.template_condition_names(ttext):
            raise BenchError(f"{tpath}: uses CACE{{random}}, which CACE 2.13 fills from the wall "
                             f"clock; use the datasheet condition CACE{{{dsh.SEED_CONDITION}}} "
                             f"for a fixed seed")
        expected_runs[pname] = len(dsh.condition_sets(dsh.conditions_for(ds, pname, ttext)))
        units[pname] = dsh.result_units(ds, pname)
    tools.need("cace")
    try:
        ds_rel = datasheet.relative_to(root)
    except ValueError as exc:
        raise BenchError(f"datasheet {datasheet} is not inside its block folder {root}") from exc
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    run_root = Path(tempfile.mkdtemp(prefix="cace_", dir=workdir))
    copy = run_root / root.name
    shutil.copytree(root, copy, ignore=shutil.ignore_patterns("runs", "build", "__pycache__"))
    ds_copy = copy / ds_rel
    notes: list[str] = []
    if ds != ds0:
        ds_copy.write_text(yaml.safe_dump(ds, sort_keys=False, allow_unicode=True), encoding="utf-8")
        reason = dsh.cace_reader_verdict(ds_copy)
        if reason is not None:
            raise BenchError(f"{ds_copy}: CACE's reader refuses the reduced datasheet: {reason}")
        notes.append(f"datasheet reduced to {', '.join(bench_params)}, written to {ds_copy}")
    notes += _cace_unit_notes(ds)
    env = tools.tool_env(run_root)
    cmd = ["cace", str(ds_copy), "-j", str(max(1, int(jobs))), "--no-progress-bar",
           "-s", "schematic", "-p", *bench_params]
    # CACE runs up to `jobs` ngspice processes at once: it takes as many processor slots
    proc = tools.run(cmd, run_root, env, tools.CACE_TIMEOUT_S, "CACE", log_stem="cace",
                     slots=max(1, int(jobs)))
    if proc.returncode not in (0, 2):
        raise BenchError(f"CACE exited {proc.returncode} (1 error, 3 unknown, 4 cancelled); "
                         f"log: {run_root / 'cace_stdout.out'}\n{(proc.stdout or '')[-1500:]}")
    notes.insert(0, f"CACE exit code {proc.returncode}")
    runs_dir = copy / ds["paths"].get("runs", "runs")
    runs = sorted(runs_dir.glob("RUN_*"))
    if not runs:
        raise BenchError(f"CACE wrote no run folder under {runs_dir}")
    run = runs[-1]
    required = [var for pname in bench_params
                for var in [*units[pname], *(scripts[pname][2] if scripts[pname] else {})]]
    tool_status = datafile.parse_cace_summary(run / "summary.md", required)
    values: list[dict[str, Any]] = []
    for pname, param in bench_params.items():
        cfg = dsh.tool_config(param)
        variables = cfg.get("variables") or []
        stem = Path(cfg["template"]).stem
        suffix = cfg.get("suffix", ".data")
        pdir = run / "parameters" / pname
        summary_csv = pdir / "simulation_summary.csv"
        expected = expected_runs[pname]
        if not summary_csv.is_file():
            raise BenchError(f"CACE wrote no {summary_csv} (parameter {pname} failed); "
                             f"see {run / 'flow.log'}")
        svars = scripts[pname][1] if scripts[pname] else []
        # CACE 2.13 writes the script variables after the columns in simulation_summary.csv
        rows = datafile.read_simulation_summary(summary_csv, [*variables, *svars], expected)
        width = len(str(expected))
        for n, shown in rows:
            rdir = pdir / f"run_{n:0{width}d}"
            cfile = rdir / "conditions.yaml"
            if not cfile.is_file():
                raise BenchError(f"CACE run folder lacks {cfile}")
            cset = yaml.safe_load(cfile.read_text()) or {}
            data = rdir / f"{stem}_{n}{suffix}"
            lines = datafile.read_data_file(data, variables)
            where = f"{summary_csv} {rdir.name}"
            datafile.hold_shown(where, {k: v for k, v in shown.items() if k not in svars}, lines)
            run_conditions = datafile.public_conditions(cset)
            values += datafile.records(pname, lines, run_conditions, units[pname])
            if scripts[pname]:
                # the same script on the same data file and condition set (CACE's conditions.yaml
                # is the condition set it passed to postprocess); CACE's shown values must agree
                script, _, sunits = scripts[pname]
                got = datafile.run_script(script, datafile.collated(lines, variables), cset, svars,
                                          f"parameter {pname}, {data}",
                                          log=rdir / f"script_{pname}_stdout.out")
                datafile.hold_shown(where, {k: v for k, v in shown.items() if k in svars}, [got])
                values += datafile.script_records(pname, got, run_conditions, sunits)
    if not values:
        raise BenchError("CACE produced no values")
    return BenchResult(path="cace", datasheet=datasheet, values=values, limits=limits,
                       view="schematic", run_dir=run, elapsed_s=time.monotonic() - t0,
                       tool_status=tool_status, notes=notes)
