"""The runner path: the datasheet's xschem benches under plain ngspice, without CACE.

Per condition set (CACE's enumeration and number formatting) it substitutes the bench's
``CACE\\{...\\}`` placeholders, netlists it with xschem as CACE does, runs one ngspice
process (one thread) in its own folder, and reads the data file with CACE's column rules.
Simulations of all selected parameters share one pool of ``jobs`` workers; parameters with
the same template and condition set share one simulation. Nothing here knows a result's name.
"""

from __future__ import annotations

import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import Any

import yaml

from . import datafile, datasheet as dsh, netlist, tools
from .result import BenchError, BenchResult


def run_runner(datasheet: Path, workdir: Path, jobs: int, dut_netlist: Path | None = None,
               corner: str | None = None, temperature: float | None = None, *,
               reorder_pins: bool = False, params: list[str] | None = None,
               conditions: dict[str, list] | None = None) -> BenchResult:
    """Run the datasheet's benches with xschem + plain ngspice (no CACE).

    One folder and one ngspice process per condition set (parameters sharing a
    template and condition set share the simulation), at most ``jobs`` at once.
    ``params`` runs only those datasheet parameters (None: every bench parameter);
    ``conditions`` ({name: [values in the datasheet's unit]}) replaces the enumeration of
    those conditions, ``corner`` / ``temperature`` each with one value.
    ``dut_netlist`` (a '.subckt comparator' with pins in PIN_ORDER, e.g. the
    extracted one) replaces the schematic export as the bench's DUT; the
    result's ``view`` is then "extracted".
    """
    t0 = time.monotonic()
    datasheet = Path(datasheet).resolve()
    ds, root = dsh.load(datasheet)
    ds = dsh.select(ds, root, params, dsh.overrides_of(corner, temperature, conditions))
    limits = dsh.limits_of(ds)
    tools.need("xschem")
    tools.need("ngspice")
    pdk = ds.get("PDK") or "sky130A"
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    run_root = Path(tempfile.mkdtemp(prefix="runner_", dir=workdir))
    env = tools.tool_env(run_root)
    env["PDK"] = pdk
    rcfile = tools.xschemrc(env, pdk)
    templates = root / ds["paths"].get("templates", "cace/templates")
    schem_dir = root / ds["paths"].get("schematic", "xschem")
    sym = schem_dir / f"{ds['name']}.sym"
    if not sym.is_file():
        raise BenchError(f"DUT symbol not found: {sym}")
    notes: list[str] = []

    # plan: one simulation per (template, N, condition set, spiceinit, seed)
    sims: dict[tuple, dict] = {}
    plan: list[tuple[str, dict, tuple, dict[str, str]]] = []
    for pname, param in dsh.bench_params(ds).items():
        cfg = dsh.tool_config(param)
        units = dsh.result_units(ds, pname)
        tpath = dsh.template_path(ds, root, pname)
        ttext = tpath.read_text()
        conds = dsh.conditions_for(ds, pname, ttext)
        seed = (str(dsh.datasheet_seed(ds, pname))
                if "random" in dsh.template_condition_names(ttext) else None)
        specs = dsh.condition_specs(ds, pname, [c[0] for c in conds])
        for n, cset in enumerate(dsh.condition_sets(conds)):
            key = (str(tpath), n, tuple(sorted((k, str(v)) for k, v in cset.items())),
                   cfg.get("spiceinit_path"), seed)
            if key not in sims:
                sims[key] = {"template": tpath, "text": ttext, "n": n, "cset": cset,
                             "cfg": cfg, "specs": specs, "seed": seed,
                             "dir": run_root / "sims" / f"{tpath.stem}_{len(sims):03d}"}
            plan.append((pname, cfg, key, units))

    if dut_netlist is None:
        view = "schematic"
        dut = netlist.export_netlist(schem_dir / f"{ds['name']}.sch",
                                     run_root / "netlist" / "schematic" / f"{ds['name']}.spice", pdk)
    else:
        view = "extracted"
        dut = netlist.prepare_dut(Path(dut_netlist),
                                  run_root / "netlist" / "extracted" / f"{ds['name']}.spice",
                                  notes, reorder_pins)
        notes.append(f"DUT netlist: {Path(dut_netlist).resolve()}")

    def one(sim: dict) -> None:
        rdir: Path = sim["dir"]
        rdir.mkdir(parents=True, exist_ok=True)
        values: dict[str, Any] = dict(sim["cset"])
        reserved = {
            "filename": sim["template"].stem, "templates": str(templates), "root": str(root),
            "simpath": str(rdir), "DUT_name": ds["name"], "netlist_source": view,
            "jobs": 1, "N": sim["n"], "DUT_path": str(dut), "PDK_ROOT": env["PDK_ROOT"],
            "PDK": pdk, "include_DUT": str(dut), "random": sim["seed"],
        }
        for k in list(values):
            if k in reserved:
                values[k] = reserved[k]
        (rdir / "conditions.yaml").write_text(yaml.safe_dump(values, default_flow_style=False))
        sch = rdir / sim["template"].name
        sch.write_text(dsh.substitute_template(sim["text"], values, sim["specs"]))
        net = netlist.netlist_testbench(sch, sym, templates, rcfile, env)
        (rdir / ".spiceinit").write_text(tools.spiceinit_text(sim["cfg"], root, env, pdk))
        proc = tools.run(["ngspice", "--batch", net.name], rdir, env, tools.NGSPICE_TIMEOUT_S,
                         "ngspice", log_stem="ngspice")
        if proc.returncode != 0:
            raise BenchError(f"ngspice exited {proc.returncode} in {rdir}: {(proc.stderr or '')[-800:]}")

    pool = ThreadPoolExecutor(max_workers=max(1, int(jobs)))
    errors = []
    try:
        futures = [pool.submit(one, sim) for sim in sims.values()]
        for fut in futures:
            try:
                fut.result()
            except (BenchError, OSError) as exc:
                errors.append(str(exc))
    except BaseException:
        # Ctrl-C (or any other exit): stop the running tools, start no queued run, and wait
        # for the workers to return, so that none writes into the run folder afterwards.
        tools.abort_tools()
        pool.shutdown(wait=True, cancel_futures=True)
        tools.reset_abort()
        raise
    pool.shutdown(wait=True)
    if errors:
        raise BenchError("; ".join(errors))

    values: list[dict[str, Any]] = []
    for pname, cfg, key, units in plan:
        sim = sims[key]
        data = sim["dir"] / f"{sim['template'].stem}_{sim['n']}{cfg.get('suffix', '.data')}"
        lines = datafile.read_data_file(data, cfg.get("variables") or [])
        values += datafile.records(pname, lines, datafile.public_conditions(sim["cset"]), units)
    if not values:
        raise BenchError("runner produced no values")
    notes.append(f"{len(sims)} ngspice runs for {len(plan)} parameter condition sets")
    return BenchResult(path="runner", datasheet=datasheet, values=values, limits=limits,
                       view=view, run_dir=run_root, elapsed_s=time.monotonic() - t0, notes=notes)
