"""The runner path: the datasheet's xschem benches under plain ngspice, without CACE.

Per condition set (CACE's enumeration and number formatting) it substitutes the bench's
``CACE\\{...\\}`` placeholders, netlists it with xschem as CACE does, runs one ngspice
process (one thread) in its own folder, and reads the data file with CACE's column rules. A
parameter's post-processing script (tool config ``script`` + ``script_variables``, CACE 2.13's
``postprocess``) runs on each simulation's values; a parameter's ``dut_filter``
("module:function", runner path only) writes, per simulation, the netlist its bench includes in
place of the DUT; a parameter's ``collate: <condition>`` (CACE 2.13's) runs each condition set
once per value of that condition and reads their data files as one.
Simulations of all selected parameters share one pool of ``jobs`` workers; parameters with
the same template, condition set and DUT filter share one simulation. Nothing here knows a
result's name.
"""

from __future__ import annotations

import importlib
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import Any, Callable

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

    A parameter whose tool config names a ``script`` gets, per simulation, the records of its
    ``script_variables`` (one value each, with that simulation's conditions) besides those of
    its data-file columns. A parameter whose tool config has ``dut_filter: "module:function"``
    has the function called per simulation as ``function(dut, rdir, conditions, env)`` (the DUT
    netlist this run uses, the simulation's folder, the template's conditions with each value in
    the datasheet's unit as the datasheet writes it (vcm 0.7, fclk 50, corner 'tt') and the
    reserved names (PDK, DUT_path, N, random, ...) as the template gets them, a copy of the
    tools' environment); the netlist path it returns (a '.subckt' of the DUT with the
    symbol's pins) is what the bench includes as CACE{DUT_path} / CACE{include_DUT}.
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

    # plan: one simulation per (template, N, condition set, spiceinit, seed, DUT filter); a
    # parameter's condition set may take several (its collated condition's values)
    sims: dict[tuple, dict] = {}
    plan: list[tuple[str, dict, tuple, dict[str, str], str | None]] = []
    scripts: dict[str, tuple[Path, list[str], dict[str, str]] | None] = {}
    for pname, param in dsh.bench_params(ds).items():
        cfg = dsh.tool_config(param)
        units = dsh.result_units(ds, pname)
        script = dsh.script_of(ds, root, pname)
        scripts[pname] = None if script is None else (*script, dsh.script_units(ds, pname))
        dut_filter = dsh.dut_filter_of(ds, pname)
        hook = resolve_dut_filter(dut_filter) if dut_filter else None
        tpath = dsh.template_path(ds, root, pname)
        ttext = tpath.read_text()
        conds = dsh.conditions_for(ds, pname, ttext)
        seed = (str(dsh.datasheet_seed(ds, pname))
                if "random" in dsh.template_condition_names(ttext) else None)
        # CACE's `collate: <condition>`: that condition's values do not multiply the condition
        # sets; each set runs once per value (in datasheet order), and the data files of those
        # runs are read as one, in that order (one script call per condition set).
        collate = cfg.get("collate")
        cvalues: list[Any] = [None]
        cunit = None
        if collate is not None:
            hit = [i for i, c in enumerate(conds) if c[0] == collate]
            if not isinstance(collate, str) or not hit:
                raise BenchError(f"parameter {pname}: collate {collate!r} is not a condition of its "
                                 f"template {tpath.name}")
            _, cvalues, cunit = conds.pop(hit[0])
            if not cvalues:
                raise BenchError(f"parameter {pname}: the collated condition {collate} has no values")
            if len({str(v) for v in cvalues}) != len(cvalues):
                raise BenchError(f"parameter {pname}: the collated condition {collate} repeats a value: {cvalues}")
        specs = dsh.condition_specs(ds, pname, [c[0] for c in conds] + ([collate] if collate else []))
        raw_sets = dsh.condition_sets(conds, raw=True)
        for n, cset in enumerate(dsh.condition_sets(conds)):
            keys = []
            for cv in cvalues:
                cs, rs = dict(cset), dict(raw_sets[n])
                if collate is not None:
                    cs[collate] = dsh.condition_string(cv, cunit)
                    rs[collate] = cv
                key = (str(tpath), n, tuple(sorted((k, str(v)) for k, v in cs.items())),
                       cfg.get("spiceinit_path"), seed, dut_filter)
                if key not in sims:
                    sims[key] = {"template": tpath, "text": ttext, "n": n, "cset": cs,
                                 "cfg": cfg, "specs": specs, "seed": seed,
                                 "dut_filter": dut_filter, "hook": hook, "raw": rs,
                                 "dir": run_root / "sims" / f"{tpath.stem}_{len(sims):03d}"}
                keys.append(key)
            plan.append((pname, cfg, tuple(keys), units, collate))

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
    pins = dsh.symbol_pins(sym)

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
        if sim["hook"] is not None:
            # the hook gets each condition in the datasheet's unit, the reserved names as filled
            hook_conds = {k: (values[k] if k in reserved else v) for k, v in sim["raw"].items()}
            run_dut = call_dut_filter(sim["hook"], sim["dut_filter"], dut, rdir, hook_conds,
                                      dict(env), pins, ds["name"])
            for k in ("DUT_path", "include_DUT"):
                if k in values:
                    values[k] = str(run_dut)
        sim["values"] = dict(values)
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
            except Exception as exc:  # a fault of this package in one simulation: the others go on
                errors.append(f"{type(exc).__name__}: {exc}")
    except BaseException:
        # Ctrl-C (or another exit of the process): stop the running tools, start no queued run, and
        # wait for the workers to return, so that none writes into the run folder afterwards. The
        # stop is lifted only by the caller that set it (an interrupt handled further out keeps it).
        first = tools.abort_tools()
        pool.shutdown(wait=True, cancel_futures=True)
        if first:
            tools.reset_abort()
        raise
    pool.shutdown(wait=True)
    if errors:
        raise BenchError("; ".join(errors))

    values: list[dict[str, Any]] = []
    nscript = 0
    for pname, cfg, keys, units, collate in plan:
        variables = cfg.get("variables") or []
        all_lines: list[dict[str, float]] = []
        for key in keys:
            sim = sims[key]
            data = sim["dir"] / f"{sim['template'].stem}_{sim['n']}{cfg.get('suffix', '.data')}"
            lines = datafile.read_data_file(data, variables)
            values += datafile.records(pname, lines, datafile.public_conditions(sim["cset"]), units)
            all_lines += lines
        if scripts[pname] is not None:
            script, svars, sunits = scripts[pname]
            first = sims[keys[0]]
            sconds = dict(first["values"])
            run_conditions = datafile.public_conditions(first["cset"])
            if collate is not None:
                # as CACE 2.13 gives it: the collated condition as the list of its runs' values
                sconds[collate] = [sims[k]["values"][collate] for k in keys]
                run_conditions.pop(collate, None)
            where = f"parameter {pname}, " + ", ".join(str(sims[k]["dir"]) for k in keys)
            got = datafile.run_script(script, datafile.collated(all_lines, variables), sconds,
                                      svars, where, log=first["dir"] / f"script_{pname}_stdout.out")
            values += datafile.script_records(pname, got, run_conditions, sunits)
            nscript += 1
    if not values:
        raise BenchError("runner produced no values")
    notes.append(f"{len(sims)} ngspice runs for {len(plan)} parameter condition sets")
    if nscript:
        notes.append(f"{nscript} post-processing script calls")
    return BenchResult(path="runner", datasheet=datasheet, values=values, limits=limits,
                       view=view, run_dir=run_root, elapsed_s=time.monotonic() - t0, notes=notes)


def resolve_dut_filter(spec: str) -> Callable:
    """The function of a tool config's ``dut_filter: "module:function"`` (imported once, before
    any simulation); a module that does not import or a name that is not a callable in it
    raises BenchError."""
    mod_name, _, func_name = spec.partition(":")
    try:
        module = importlib.import_module(mod_name)
    except Exception as exc:  # any import failure: the hook cannot run
        raise BenchError(f"dut_filter {spec}: module {mod_name} does not import: "
                         f"{type(exc).__name__}: {exc}") from exc
    func = getattr(module, func_name, None)
    if not callable(func):
        raise BenchError(f"dut_filter {spec}: {mod_name} has no function {func_name}")
    return func


def call_dut_filter(func: Callable, spec: str, dut: Path, rdir: Path, conditions: dict[str, Any],
                    env: dict[str, str], pins: list[str], name: str = dsh.DUT_NAME) -> Path:
    """Call a DUT hook for one simulation and check what it returns: the path of an existing
    netlist with '.subckt <name>' whose pins are `pins` in that order. An exception in the
    hook, another return type, a missing file, no such subcircuit or other pins raise
    BenchError naming the hook and the simulation's folder."""
    try:
        got = func(Path(dut), Path(rdir), conditions, env)
    except Exception as exc:
        raise BenchError(f"dut_filter {spec} failed in {rdir}: {type(exc).__name__}: {exc}") from exc
    if not isinstance(got, (str, Path)):
        raise BenchError(f"dut_filter {spec} returned {got!r} in {rdir}, not a netlist path")
    path = Path(got)
    if not path.is_absolute():
        path = Path(rdir) / path
    if not path.is_file():
        raise BenchError(f"dut_filter {spec} returned {path}, which is not a file (in {rdir})")
    hdr = netlist.read_subckt_header(path.read_text(errors="replace"), name)
    if hdr is None:
        raise BenchError(f"dut_filter {spec} returned {path}, which has no '.subckt {name}'")
    if list(hdr[2]) != list(pins):
        raise BenchError(f"dut_filter {spec} returned {path}: .subckt {name} pins "
                         f"{hdr[2]} are not the symbol's {list(pins)}")
    return path.resolve()
