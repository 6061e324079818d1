"""Run the comparator's datasheet benches: through CACE, or through plain ngspice.

Two paths read the same CACE datasheet (comparator/cace/comparator.yaml) and the
same xschem bench (comparator/xschem/tb_delay.sch):

* ``run_cace``: runs ``cace <datasheet> -j N`` in a copy of the block folder and
  reads the values CACE wrote (runs/RUN_*/parameters/<param>/...), see
  comparator/bench/README.md.
* ``run_runner``: substitutes the ``CACE{...}`` placeholders of the bench
  schematic per condition set (CACE's order and number formatting), netlists
  each with xschem, runs one ngspice process per condition set (one thread
  each), and reads the same data files.  ``dut_netlist`` swaps in another
  ``.subckt comparator`` (e.g. the layout-extracted one).

This module only measures; it gives no pass/fail verdict.  A value that is
missing or unreadable raises ``BenchError``.  The one explicit non-number is
``value=None`` for ``t_delay`` when the bench reports that the expected output
never crossed vdd/2 (bench writes t_delay = 1 s); ``sign_ok`` is 0 in that case.

Values are given in the unit of the datasheet spec (t_delay in ns); conditions
in SI units as substituted into the bench (vid 0.005 = 5 mV).
"""

from __future__ import annotations

import ast
import csv
import math
import operator
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any

import yaml

from . import CheckError

PIN_ORDER = ("inp", "inn", "clk", "rstn", "outp", "outn", "vdd", "vlat", "vss")
DUT_NAME = "comparator"

# Guards against a hung tool, never a bound on work: each is many times the longest run seen
# on this machine (a whole CACE run of the datasheet about 32 s with -j 2, a whole runner run
# of its two ngspice simulations about 17 s with -j 2, an xschem export under 1 s). A tool that runs past its guard is
# stopped with its process group, and that is a failure that names the tool.
CACE_TIMEOUT_S = 1200
NGSPICE_TIMEOUT_S = 600
XSCHEM_TIMEOUT_S = 120

# t_delay written by the bench when the expected output never crossed vdd/2
NO_DECISION_S = 1.0

# Reserved CACE placeholders (filled per run, not conditions of the datasheet)
RESERVED = (
    "filename", "templates", "root", "simpath", "DUT_name", "netlist_source",
    "jobs", "N", "DUT_path", "PDK_ROOT", "PDK", "include_DUT", "random",
)


class BenchError(CheckError):
    """A bench could not produce its values (tool missing, crash, timeout, bad output)."""


@dataclass
class BenchResult:
    path: str                      # "cace" or "runner"
    datasheet: Path
    values: list[dict[str, Any]]   # {param, conditions, value, unit}
    limits: dict[str, dict[str, float | None]]  # {param: {"min": x, "max": y}}
    view: str = "schematic"        # "schematic" or "extracted" (DUT netlist used)
    run_dir: Path | None = None    # where this run's files are
    elapsed_s: float = 0.0
    # Status column of CACE's summary.md, per result (e.g. "Pass"), as CACE
    # printed it; informational only, empty for the runner path.
    tool_status: dict[str, str] = field(default_factory=dict)
    notes: list[str] = field(default_factory=list)


# --------------------------------------------------------------------------
# units (same arithmetic as CACE: value * prefix, printed with str(float))
# --------------------------------------------------------------------------

_PREFIX = {
    "T": 1e12, "G": 1e9, "M": 1e6, "MEG": 1e6, "meg": 1e6, "k": 1e3, "K": 1e3,
    "m": 1e-3, "u": 1e-6, "\u00b5": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
_BASE_UNITS = re.compile(r"^(?:[Vv]|[Aa]|[Ss]|[Ff]|[Hh]|[Hh]z|\u03a9|[Oo]hm|\u00b0?[Cc]|\u00b0?[Kk]|[Ww]|[Mm])$")


def _unit_factor(unit: str | None) -> float:
    """Factor from the datasheet unit to SI ('ns' -> 1e-9, 'V' -> 1, '' -> 1).

    A unit this module does not know raises BenchError: scaling it by 1 would put a
    wrong number into the bench or the table without a word."""
    if not unit:
        return 1.0
    if _BASE_UNITS.match(unit):
        return 1.0
    for n in (3, 1):
        pre, rest = unit[:n], unit[n:]
        if pre in _PREFIX and rest and _BASE_UNITS.match(rest):
            return _PREFIX[pre]
    if unit == "%":
        return 0.01
    raise BenchError(f"unit {unit!r} is not one this module converts (an SI prefix and one of "
                     f"V A s F H Hz Ω ohm °C K W m, or %)")


def _condition_string(value: Any, unit: str | None) -> str:
    """Text substituted for a condition value (CACE: str() of the SI float)."""
    factor = _unit_factor(unit)
    if not unit or factor == 1.0:
        return str(value)
    return str(float(value) * factor)


def _as_number(text: Any) -> Any:
    if isinstance(text, (int, float)):
        return float(text)
    try:
        return float(str(text))
    except ValueError:
        return text


# --------------------------------------------------------------------------
# environment
# --------------------------------------------------------------------------

def _tool_env(workdir: Path) -> dict[str, str]:
    env = os.environ.copy()
    home = env.get("HOME")
    if not home:
        home = str(workdir / ".home")
        env["HOME"] = home
    try:
        os.makedirs(os.path.join(home, ".xschem"), exist_ok=True)
    except OSError as exc:
        raise BenchError(f"cannot create {home}/.xschem for xschem: {exc}") from exc
    if not env.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set (needed for the sky130A models and xschemrc)")
    return env


def _need(tool: str) -> str:
    exe = shutil.which(tool)
    if not exe:
        raise BenchError(f"{tool} not found on PATH")
    return exe


def _xschemrc(env: dict[str, str], pdk: str) -> str:
    rc = os.path.join(env["PDK_ROOT"], pdk, "libs.tech", "xschem", "xschemrc")
    if not os.path.isfile(rc):
        raise BenchError(f"xschemrc of {pdk} not found: {rc}")
    return rc


# Tool processes running now, each the leader of its own process group (so that a tool's own
# children go with it), and a flag set on Ctrl-C so that no new tool starts after it.
_LIVE: set[subprocess.Popen] = set()
_LIVE_LOCK = threading.Lock()
_ABORT = threading.Event()


def _kill_group(proc: subprocess.Popen) -> None:
    try:
        os.killpg(proc.pid, signal.SIGKILL)
    except (ProcessLookupError, PermissionError):
        pass


def abort_tools() -> None:
    """Stop every tool this module started and refuse new ones (used on Ctrl-C)."""
    with _LIVE_LOCK:
        _ABORT.set()
        for proc in list(_LIVE):
            _kill_group(proc)


def reset_abort() -> None:
    with _LIVE_LOCK:
        _ABORT.clear()


def _run(cmd: list[str], cwd: Path, env: dict[str, str], timeout: float, what: str,
         log_stem: str | None = None) -> subprocess.CompletedProcess:
    with _LIVE_LOCK:
        if _ABORT.is_set():
            raise BenchError(f"{what} not started: the run was interrupted")
        try:
            proc = subprocess.Popen(cmd, cwd=cwd, env=env, stdout=subprocess.PIPE,
                                    stderr=subprocess.PIPE, stdin=subprocess.DEVNULL, text=True,
                                    start_new_session=True)
        except OSError as exc:
            raise BenchError(f"{what} could not start: {exc}") from exc
        _LIVE.add(proc)
    try:
        try:
            out, err = proc.communicate(timeout=timeout)
        except subprocess.TimeoutExpired as exc:
            _kill_group(proc)
            proc.communicate()
            raise BenchError(f"{what} timed out after {timeout:g} s (a guard against a hung "
                             f"tool) and was stopped: {' '.join(cmd)}") from exc
        except BaseException:
            _kill_group(proc)
            proc.communicate()
            raise
    finally:
        with _LIVE_LOCK:
            _LIVE.discard(proc)
    if _ABORT.is_set():
        raise BenchError(f"{what} stopped: the run was interrupted")
    if log_stem:
        (cwd / f"{log_stem}_stdout.out").write_text(out or "")
        (cwd / f"{log_stem}_stderr.out").write_text(err or "")
    return subprocess.CompletedProcess(cmd, proc.returncode, out, err)


# --------------------------------------------------------------------------
# datasheet
# --------------------------------------------------------------------------

def cace_reader_verdict(datasheet: Path) -> str | None:
    """CACE's own reason for refusing a datasheet, from its reader (cace.common.cace_read.
    cace_read_yaml: yaml.safe_load, then validate_datasheet), called in this process without
    running anything; None when CACE reads it. Raises BenchError when CACE cannot be imported
    (the reader cannot run)."""
    import logging
    try:
        import cace.parameter  # noqa: F401  (cace.common.cace_read needs it imported first)
        from cace.common.cace_read import cace_read_yaml
    except Exception as exc:  # any import failure: the reader cannot run
        raise BenchError(f"CACE's datasheet reader cannot be imported: {exc}") from exc
    logger = logging.getLogger("__cace__")
    saved = (list(logger.handlers), logger.propagate)
    msgs: list[str] = []

    class _Keep(logging.Handler):
        def emit(self, record):
            if record.levelno >= logging.ERROR:
                msgs.append(record.getMessage())

    for h in saved[0]:
        logger.removeHandler(h)
    logger.addHandler(_Keep())
    logger.propagate = False
    try:
        try:
            ok = cace_read_yaml(str(datasheet))
        except Exception as exc:  # CACE raises on bad YAML and on some bad values
            return f"{type(exc).__name__}: {exc}"
    finally:
        for h in list(logger.handlers):
            logger.removeHandler(h)
        for h in saved[0]:
            logger.addHandler(h)
        logger.propagate = saved[1]
    if not ok:
        return "; ".join(msgs) or "cace_read_yaml returned no datasheet"
    return None


def _cace_reason(datasheet: Path) -> str:
    """CACE's reason for refusing the datasheet, for a message (never raises)."""
    try:
        return cace_reader_verdict(datasheet) or "reads it"
    except BenchError as exc:
        return str(exc)


def _load_datasheet(datasheet: Path) -> tuple[dict, Path]:
    datasheet = Path(datasheet)
    if not datasheet.is_file():
        raise BenchError(f"datasheet not found: {datasheet}")
    try:
        text = datasheet.read_text(encoding="utf-8")
    except UnicodeDecodeError as exc:
        line = datasheet.read_bytes()[:exc.start].count(b"\n") + 1
        raise BenchError(f"{datasheet}:{line}: datasheet is not UTF-8 text ({exc.reason} at byte "
                         f"{exc.start})") from exc
    try:
        ds = yaml.safe_load(text)
    except yaml.YAMLError as exc:
        mark = getattr(exc, "problem_mark", None) or getattr(exc, "context_mark", None)
        where = f"{datasheet}:{mark.line + 1}:{mark.column + 1}" if mark else str(datasheet)
        ctx, ctx_mark = getattr(exc, "context", None), getattr(exc, "context_mark", None)
        if ctx and ctx_mark is not None and ctx_mark is not mark:
            ctx = f"{ctx} begun at line {ctx_mark.line + 1}, column {ctx_mark.column + 1}"
        what = ": ".join(str(x) for x in (ctx, getattr(exc, "problem", None)) if x)
        raise BenchError(f"{where}: datasheet is not valid YAML: {what or exc}\n"
                         f"  CACE's reader (cace_read_yaml) stops there too: "
                         f"{_cace_reason(datasheet)}") from exc
    if not isinstance(ds, dict):
        raise BenchError(f"{datasheet}: datasheet is not a YAML mapping")
    reason = cace_reader_verdict(datasheet)
    if reason is not None:
        raise BenchError(f"{datasheet}: CACE's datasheet reader refuses it: {reason}")
    if "parameters" not in ds or "paths" not in ds:
        raise BenchError(f"datasheet {datasheet} lacks 'paths' or 'parameters'")
    root = (datasheet.parent / ds["paths"].get("root", ".")).resolve()
    check_pins(ds, root)
    return ds, root


def symbol_pins(sym: Path) -> list[str]:
    """Pin names of an xschem symbol, in the order its pin boxes are written."""
    if not sym.is_file():
        raise BenchError(f"DUT symbol not found: {sym}")
    return re.findall(r"^B 5 .*?\{name=(\S+?)[ }]", sym.read_text(), flags=re.M)


def check_pins(ds: dict, root: Path) -> None:
    """The datasheet's pins must be the symbol's pins, in the order every view keeps."""
    if "name" not in ds or not isinstance(ds.get("pins"), dict):
        raise BenchError("datasheet lacks 'name' or 'pins'")
    sym = root / ds["paths"].get("schematic", "xschem") / f"{ds['name']}.sym"
    sym_pins = symbol_pins(sym)
    ds_pins = list(ds["pins"])
    if ds["name"] == DUT_NAME and tuple(sym_pins) != PIN_ORDER:
        raise BenchError(f"symbol {sym} pins {sym_pins} are not the block's pin order {list(PIN_ORDER)}")
    missing = [p for p in sym_pins if p not in ds_pins]
    extra = [p for p in ds_pins if p not in sym_pins]
    if missing or extra:
        raise BenchError(f"datasheet pins differ from symbol {sym.name}: missing {missing}, unknown {extra}")


# Tools whose parameters the sign-off judges from the layout flow (LEF), not from a bench.
LAYOUT_TOOLS = ("magic_area",)


def _bench_params(ds: dict) -> dict[str, dict]:
    """The datasheet's parameters that a simulation bench measures (tool ngspice)."""
    out = {}
    for pname, param in ds["parameters"].items():
        tool = param.get("tool")
        if tool in LAYOUT_TOOLS or (isinstance(tool, dict) and set(tool) <= set(LAYOUT_TOOLS)):
            continue
        out[pname] = param
    if not out:
        raise BenchError("the datasheet has no bench (ngspice) parameter")
    return out


def _tool_config(param: dict) -> dict:
    tool = param.get("tool")
    if isinstance(tool, dict) and "ngspice" in tool:
        return tool["ngspice"] or {}
    raise BenchError(f"parameter {param.get('name')}: only the ngspice tool is supported here")


def _spec_entries(ds: dict) -> list[tuple[str, str, dict, str | None]]:
    """(param name, result name, spec dict, unit) for each spec'd result."""
    out = []
    for pname, param in ds["parameters"].items():
        for rname, spec in (param.get("spec") or {}).items():
            unit = spec.get("unit", param.get("unit"))
            out.append((pname, rname, spec, unit))
    return out


def read_limits(datasheet: Path) -> dict[str, dict[str, float | None]]:
    """{result: {"min": x, "max": y}} in the spec's unit (None where no limit or 'any')."""
    ds, _ = _load_datasheet(datasheet)
    limits: dict[str, dict[str, float | None]] = {}
    for _pname, rname, spec, _unit in _spec_entries(ds):
        lim: dict[str, float | None] = {"min": None, "max": None}
        for key, short in (("minimum", "min"), ("maximum", "max")):
            entry = spec.get(key)
            if isinstance(entry, dict) and entry.get("value") not in (None, "any"):
                try:
                    lim[short] = float(entry["value"])
                except (TypeError, ValueError) as exc:
                    raise BenchError(f"limit {rname}.{key} is not a number: {entry['value']!r}") from exc
        limits[rname] = lim
    return limits


# --------------------------------------------------------------------------
# CACE placeholders: condition sets and substitution (as CACE 2.13 does them)
# --------------------------------------------------------------------------

_ESC_VAR = re.compile(r"CACE\\\{([^ \}\t]+)\\\}")


def _template_condition_names(text: str) -> list[str]:
    names: list[str] = []
    for m in _ESC_VAR.finditer(text):
        name = m.group(1).split("=")[0].split("|")[0]
        name = re.sub(r"\[[0-9:]+\]$", "", name)
        if name not in names:
            names.append(name)
    return names


def _condition_values(spec: dict) -> list[Any]:
    if "enumerate" in spec:
        return list(spec["enumerate"])
    if "step" in spec:
        if spec["step"] != "linear":
            raise BenchError(f"condition step {spec['step']!r} is not supported by the runner")
        lo, hi = float(spec["minimum"]), float(spec["maximum"])
        step = float(spec.get("stepsize", 1))
        vals = [spec["typical"]] if "typical" in spec else []
        v = lo
        while v <= hi + step * 1e-9:
            vals.append(v)
            v += step
        return vals
    return [spec[k] for k in ("minimum", "typical", "maximum") if k in spec]


def _conditions_for(ds: dict, pname: str, template_text: str,
                    override: dict[str, Any]) -> list[tuple[str, list[Any], str | None]]:
    """[(name, values, unit)] in template order, merged like CACE: defaults, then the parameter's."""
    param = ds["parameters"][pname]
    defaults = ds.get("default_conditions") or {}
    pconds = param.get("conditions") or {}
    out = []
    for name in _template_condition_names(template_text):
        spec: dict = {}
        unit = None
        if name in defaults:
            spec = {k: v for k, v in defaults[name].items() if k not in ("description", "display", "unit")}
            unit = defaults[name].get("unit")
        if name in pconds:
            pspec = {k: v for k, v in pconds[name].items() if k not in ("description", "display", "unit")}
            if pspec:
                spec = pspec
            if pconds[name].get("unit"):
                unit = pconds[name]["unit"]
        values = _condition_values(spec) if spec else []
        if name in override and override[name] is not None:
            values = [override[name]]
        out.append((name, values, unit))
    return out


# CACE 2.13 fills its reserved placeholder CACE{random} from the wall clock (parameter_ngspice.py:
# str(int(time.time() * 1000) & 0x7FFFFFFF)), and a datasheet condition named `random` is
# overwritten by it. A bench that needs a seed names the datasheet condition `seed` (an ordinary
# condition, which CACE substitutes like any other); the runner fills CACE{random} from it too,
# so both paths draw the same samples, and the CACE path refuses a bench that uses CACE{random}.
SEED_CONDITION = "seed"


def _datasheet_seed(ds: dict, pname: str) -> int:
    """The fixed seed of parameter `pname`: its `seed` condition, else the default condition."""
    param = ds["parameters"][pname]
    for where, conds in ((f"parameter {pname}", param.get("conditions") or {}),
                         ("default_conditions", ds.get("default_conditions") or {})):
        if SEED_CONDITION not in conds:
            continue
        spec = conds[SEED_CONDITION] or {}
        vals = [spec["typical"]] if "typical" in spec else list(spec.get("enumerate") or [])
        if len(vals) != 1 or isinstance(vals[0], bool) or not isinstance(vals[0], int):
            raise BenchError(f"{where}: condition {SEED_CONDITION} must hold one integer "
                             f"(typical: N), has {vals!r}")
        return vals[0]
    raise BenchError(f"parameter {pname}: its bench uses CACE{{random}} but the datasheet has no "
                     f"'{SEED_CONDITION}' condition (typical: N) to fill it with a fixed seed")


def _condition_sets(conds: list[tuple[str, list[Any], str | None]]) -> list[dict[str, str | None]]:
    """All combinations; the first condition varies fastest (CACE's run order)."""
    names = [c[0] for c in conds]
    counts = [max(len(c[1]), 1) for c in conds]
    ordered = []
    total = 1
    for c in counts:
        total *= c
    for idx in range(total):
        rem = idx
        pick = {}
        for name, (_n, values, unit), cnt in zip(names, conds, counts):
            i = rem % cnt
            rem //= cnt
            pick[name] = None if not values else _condition_string(values[i], unit)
        ordered.append(pick)
    return ordered


_BINOPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
           ast.Div: operator.truediv, ast.Pow: operator.pow}


def _eval_arith(expr: str) -> float:
    def ev(node):
        if isinstance(node, ast.Expression):
            return ev(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.BinOp) and type(node.op) in _BINOPS:
            return _BINOPS[type(node.op)](ev(node.left), ev(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -ev(node.operand) if isinstance(node.op, ast.USub) else ev(node.operand)
        raise ValueError(expr)
    return ev(ast.parse(expr, mode="eval"))


def substitute_template(text: str, values: dict[str, Any], specs: dict[str, dict] | None = None) -> str:
    """Fill the escaped CACE placeholders of an xschem bench (.sch) text.

    Same rules as CACE 2.13 for cace_format 5.2 templates: lines starting with
    '+' are joined first; CACE\\{name|minimum\\} takes the spec entry,
    CACE\\{name\\} / CACE\\{name=default\\} the set value, then CACE[expr] is
    evaluated (arithmetic only here).  An unknown name raises BenchError.
    """
    specs = specs or {}
    sweep = re.compile(r"CACE\\\{([^\\\}]+)\|([^ \\\}]+)\\\}")
    var = re.compile(r"CACE\\\{([^\\\}]+)\\\}")
    brack = re.compile(r"CACE\[([^\]]+)\]")

    def sweep_sub(m):
        name, key = m.group(1), m.group(2)
        if name in specs and key in specs[name]:
            return str(specs[name][key])
        raise BenchError(f"placeholder CACE{{{name}|{key}}}: no such entry in the datasheet")

    def var_sub(m):
        name = m.group(1).split("=")[0]
        if re.search(r"\[[0-9:]+\]$", name):
            raise BenchError(f"bit-slice placeholder {m.group(0)} is not supported by the runner")
        if name not in values:
            raise BenchError(f"placeholder {m.group(0)} has no value")
        if values[name] is None:
            raise BenchError(f"condition {name} has no value in the datasheet")
        return str(values[name])

    def brack_sub(m):
        try:
            int(m.group(1))
            return m.group(0)
        except ValueError:
            pass
        try:
            return str(_eval_arith(m.group(1)))
        except (ValueError, SyntaxError, ZeroDivisionError) as exc:
            raise BenchError(f"cannot evaluate {m.group(0)}") from exc

    lines = []
    for line in text.replace("\n+", " ").splitlines():
        line = sweep.sub(sweep_sub, line)
        line = var.sub(var_sub, line)
        line = brack.sub(brack_sub, line)
        lines.append(line)
    return "".join(f"{ln}\n" for ln in lines)


# --------------------------------------------------------------------------
# netlists
# --------------------------------------------------------------------------

def export_netlist(sch: Path, out: Path, pdk: str) -> Path:
    """Export the subcircuit netlist of an xschem schematic (as CACE does it).

    ``pdk`` is the kit folder under $PDK_ROOT, given by the caller (a command's ``--kit``, a
    datasheet's PDK); the environment's ``PDK`` does not override it: the tools run with PDK
    set to ``pdk``.
    xschem -n -s -r -x -q --tcl 'set top_is_subckt 1' with the PDK xschemrc, run
    in the schematic's folder; the absolute '** sch_path:' comment is cut to
    '<folder>/<name>.sch' (e.g. xschem/comparator.sch) so that the file depends
    neither on where the repository sits nor on ``out``.  Returns ``out``.
    """
    sch = Path(sch).resolve()
    out = Path(out).resolve()
    if not sch.is_file():
        raise BenchError(f"schematic not found: {sch}")
    _need("xschem")
    out.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="xschem_export_", dir=out.parent) as tmp:
        tmpd = Path(tmp)
        env = _tool_env(tmpd)
        env["PDK"] = pdk
        name = sch.stem + ".spice"
        cmd = ["xschem", "-n", "-s", "-r", "-x", "-q",
               "--tcl", "set top_is_subckt 1; set undo_type memory",
               "--rcfile", _xschemrc(env, pdk), "-o", str(tmpd), "-N", name, str(sch)]
        proc = _run(cmd, sch.parent, env, XSCHEM_TIMEOUT_S, "xschem export")
        produced = tmpd / name
        if proc.returncode != 0 or not produced.is_file():
            raise BenchError(f"xschem export of {sch} failed (exit {proc.returncode}): "
                             f"{(proc.stderr or proc.stdout)[-800:]}")
        text = produced.read_text()
    if re.search(r"IS MISSING", text):
        raise BenchError(f"xschem export of {sch}: a symbol or subcircuit is missing")
    rel = f"{sch.parent.name}/{sch.name}"
    text = re.sub(r"^\*\* sch_path: .*$", f"** sch_path: {rel}", text, count=1, flags=re.M)
    out.write_text(text)
    return out


def _read_subckt_header(text: str, name: str) -> tuple[int, int, list[str]] | None:
    """(start line, end line exclusive, pins) of the '.subckt name ...' header."""
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == name:
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                tok += lines[j][1:].split()
                j += 1
            pins = [t for t in tok[2:] if "=" not in t]
            return i, j, pins
    return None


def _prepare_dut(dut_netlist: Path, dest: Path, notes: list[str], reorder_pins: bool = False) -> Path:
    """Copy an external '.subckt comparator'; its pins must be PIN_ORDER.

    With ``reorder_pins`` a header with the same pin names in another order is
    rewritten in PIN_ORDER (binding by name); otherwise that raises BenchError.
    """
    dut_netlist = Path(dut_netlist)
    if not dut_netlist.is_file():
        raise BenchError(f"DUT netlist not found: {dut_netlist}")
    text = dut_netlist.read_text()
    hdr = _read_subckt_header(text, DUT_NAME)
    if hdr is None:
        raise BenchError(f"{dut_netlist}: no '.subckt {DUT_NAME}' found")
    i, j, pins = hdr
    if sorted(pins) != sorted(PIN_ORDER):
        raise BenchError(f"{dut_netlist}: .subckt {DUT_NAME} pins {pins} differ from {list(PIN_ORDER)}")
    if list(pins) != list(PIN_ORDER):
        if not reorder_pins:
            raise BenchError(f"{dut_netlist}: .subckt {DUT_NAME} pin order {pins} differs from "
                             f"{list(PIN_ORDER)} (pass reorder_pins=True to bind by name)")
        # A port list is positional; the names bind inside the subcircuit, so
        # rewriting the header in PIN_ORDER keeps the circuit unchanged.
        lines = text.splitlines()
        params = [t for t in " ".join(lines[i:j]).replace("+", " ").split()[2:] if "=" in t]
        lines[i:j] = [" ".join([".subckt", DUT_NAME, *PIN_ORDER, *params])]
        text = "\n".join(lines) + "\n"
        notes.append(f"DUT pins reordered from {pins} to {list(PIN_ORDER)}")
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text(text)
    return dest


# --------------------------------------------------------------------------
# data files
# --------------------------------------------------------------------------

def _finite(text: str, what: str) -> float:
    """A finite number from a data or summary file; `what` names the place in the error."""
    try:
        num = float(text)
    except ValueError as exc:
        raise BenchError(f"{what} is not a number") from exc
    if not math.isfinite(num):
        raise BenchError(f"{what} is not finite")
    return num


def _read_data_file(path: Path, variables: list[str | None]) -> dict[str, list[float]]:
    """Parse a bench data file the way CACE does (space separated, columns = variables)."""
    if not path.is_file():
        raise BenchError(f"result file missing: {path}")
    got: dict[str, list[float]] = {v: [] for v in variables if v}
    with open(path, newline="") as fh:
        for row in csv.reader(fh, delimiter=" ", skipinitialspace=True):
            entries = [e for e in row if e != ""]
            if not entries:
                continue
            if len(entries) > len(variables):
                raise BenchError(f"{path}: {len(entries)} columns, datasheet names {len(variables)}")
            for idx, entry in enumerate(entries):
                name = variables[idx]
                if name:
                    got[name].append(_finite(entry, f"{path}: value {entry!r} of {name}"))
    for name, vals in got.items():
        if not vals:
            raise BenchError(f"{path}: no value for {name}")
    return got


def _record(pname: str, conditions: dict[str, Any], si_value: float, unit: str | None,
            notes: list[str]) -> dict[str, Any]:
    value: float | None = si_value / _unit_factor(unit)
    if pname == "t_delay" and si_value >= NO_DECISION_S:
        value = None
        notes.append(f"t_delay: no decision at {conditions}")
    return {"param": pname, "conditions": conditions, "value": value, "unit": unit or ""}


def _public_conditions(cset: dict[str, Any]) -> dict[str, Any]:
    return {k: _as_number(v) for k, v in cset.items() if k not in RESERVED and v is not None}


def _spec_of(ds: dict) -> dict[str, tuple[str, str | None]]:
    """{result name: (param name, unit)}"""
    return {rname: (pname, unit) for pname, rname, _s, unit in _spec_entries(ds)}


# --------------------------------------------------------------------------
# CACE path
# --------------------------------------------------------------------------

# Status words of CACE 2.13's ResultType (parameter.py), as summary.md prints them.
CACE_STATUS = ("Pass", "Fail", "Error", "Unknown", "Skip", "Cancel")
_SUMMARY_HEADER = ["Parameter", "Tool", "Result", "Min Limit", "Min Value", "Typ Target",
                   "Typ Value", "Max Limit", "Max Value", "Status"]


def _cells(line: str) -> list[str] | None:
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|") and len(line) > 1):
        return None
    return [c.strip().replace("\u200b", "") for c in line[1:-1].split("|")]


def _parse_cace_summary(path: Path, required: tuple[str, ...] | list[str] = ()) -> dict[str, str]:
    """{result: status word} from CACE's summary.md table (CACE 2.13: one header, one alignment
    line, then one row of 10 cells per spec'd result). A missing or empty file, a table without
    CACE's header, a row of another shape, an unknown status word or a result of `required`
    without its row raises BenchError, naming the file and line."""
    if not path.is_file():
        raise BenchError(f"CACE summary missing: {path}")
    lines = path.read_text(encoding="utf-8", errors="replace").splitlines()
    head = None
    for i, line in enumerate(lines):
        cells = _cells(line)
        if cells is not None and cells and cells[0] == "Parameter":
            head = i
            if cells != _SUMMARY_HEADER:
                raise BenchError(f"{path}:{i + 1}: summary table header {cells} is not CACE's "
                                 f"{_SUMMARY_HEADER}")
            break
    if head is None:
        raise BenchError(f"{path}: no CACE summary table (no '| Parameter | ... | Status |' header)")
    align = _cells(lines[head + 1]) if head + 1 < len(lines) else None
    if not align or len(align) != 10 or not all(re.fullmatch(r":?-+:?", c) for c in align):
        raise BenchError(f"{path}:{head + 2}: the summary table's alignment line is missing or garbled")
    status: dict[str, str] = {}
    for i in range(head + 2, len(lines)):
        line = lines[i]
        if not line.strip():
            break
        cells = _cells(line)
        if cells is None or len(cells) != 10:
            raise BenchError(f"{path}:{i + 1}: summary row has "
                             f"{'no table form' if cells is None else f'{len(cells)} cells, not 10'}: "
                             f"{line.strip()[:120]!r}")
        word = cells[9].split()[0] if cells[9].split() else ""
        if word not in CACE_STATUS or not cells[2]:
            raise BenchError(f"{path}:{i + 1}: summary row with result {cells[2]!r} and status "
                             f"{cells[9]!r} (CACE writes one of {', '.join(CACE_STATUS)})")
        if cells[2] in status:
            raise BenchError(f"{path}:{i + 1}: a second row for result {cells[2]}")
        status[cells[2]] = word
    missing = [r for r in required if r not in status]
    if missing:
        raise BenchError(f"{path}: CACE summary has no row for {', '.join(missing)}")
    return status


def _read_simulation_summary(path: Path, variables: list[str | None],
                             expected_runs: int) -> list[tuple[int, dict[str, float]]]:
    """[(run index, {variable: value})] from CACE's parameters/<param>/simulation_summary.csv
    (CACE 2.13: header 'run,<varied conditions>,<variables>', one row 'run_N,...' per run).
    Raises BenchError on a missing, empty or garbled file, a row of another length, a missing
    or extra run (runs 0..expected_runs-1, each once) and a value that is not a finite number."""
    if not path.is_file():
        raise BenchError(f"CACE wrote no {path}")
    with open(path, newline="", encoding="utf-8", errors="replace") as fh:
        table = [(i + 1, row) for i, row in enumerate(csv.reader(fh)) if row]
    if not table:
        raise BenchError(f"{path} is empty")
    hline, header = table[0]
    names = [v for v in variables if v]
    if header[0] != "run" or len(set(header)) != len(header) or any(v not in header for v in names):
        raise BenchError(f"{path}:{hline}: header {header} is not 'run,<conditions>,{','.join(names)}'")
    if len(header) < 1 + len(names) or header[len(header) - len(names):] != names:
        raise BenchError(f"{path}:{hline}: header {header} does not end with the variables {names}")
    out: list[tuple[int, dict[str, float]]] = []
    seen: set[int] = set()
    for lineno, row in table[1:]:
        if len(row) != len(header):
            raise BenchError(f"{path}:{lineno}: {len(row)} fields, the header has {len(header)}: {row}")
        m = re.fullmatch(r"run_(\d+)", row[0])
        if not m:
            raise BenchError(f"{path}:{lineno}: bad run name {row[0]!r}")
        n = int(m.group(1))
        if n in seen:
            raise BenchError(f"{path}:{lineno}: run {n} appears twice")
        seen.add(n)
        vals: dict[str, float] = {}
        for name in names:
            text = row[header.index(name)].strip()
            vals[name] = _finite(text, f"{path}:{lineno}: {name}={text!r} of {row[0]}")
        out.append((n, vals))
    if not out:
        raise BenchError(f"{path} has a header but no rows")
    want = set(range(expected_runs))
    if seen != want:
        raise BenchError(f"{path}: runs {sorted(seen)}, the datasheet's condition sets give "
                         f"{sorted(want)} (missing {sorted(want - seen)}, extra {sorted(seen - want)})")
    return sorted(out)


def run_cace(datasheet: Path, workdir: Path, jobs: int) -> BenchResult:
    """Run CACE on a copy of the block folder under ``workdir`` and read its values."""
    t0 = time.monotonic()
    datasheet = Path(datasheet).resolve()
    ds, root = _load_datasheet(datasheet)
    limits = read_limits(datasheet)
    bench_params = _bench_params(ds)
    templates = root / ds["paths"].get("templates", "cace/templates")
    expected_runs: dict[str, int] = {}
    for pname, param in bench_params.items():
        tpath = templates / str(_tool_config(param).get("template"))
        if not tpath.is_file():
            raise BenchError(f"template not found: {tpath}")
        ttext = tpath.read_text()
        if "random" in _template_condition_names(ttext):
            raise BenchError(f"{tpath}: uses CACE{{random}}, which CACE 2.13 fills from the wall "
                             f"clock; use the datasheet condition CACE{{{SEED_CONDITION}}} "
                             f"for a fixed seed")
        expected_runs[pname] = len(_condition_sets(_conditions_for(ds, pname, ttext, {})))
    if not shutil.which("cace"):
        raise BenchError("cace not found on PATH (pip install cace)")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    run_root = Path(tempfile.mkdtemp(prefix="cace_", dir=workdir))
    copy = run_root / root.name
    shutil.copytree(root, copy, ignore=shutil.ignore_patterns("runs", "build", "__pycache__"))
    ds_copy = copy / datasheet.relative_to(root)
    env = _tool_env(run_root)
    cmd = ["cace", str(ds_copy), "-j", str(max(1, int(jobs))), "--no-progress-bar",
           "-s", "schematic", "-p", *bench_params]
    proc = _run(cmd, run_root, env, CACE_TIMEOUT_S, "CACE", log_stem="cace")
    if proc.returncode not in (0, 2):
        raise BenchError(f"CACE exited {proc.returncode} (1 error, 3 unknown, 4 cancelled); "
                         f"log: {run_root / 'cace_stdout.out'}\n{(proc.stdout or '')[-1500:]}")
    runs_dir = copy / ds["paths"].get("runs", "runs")
    runs = sorted(runs_dir.glob("RUN_*"))
    if not runs:
        raise BenchError(f"CACE wrote no run folder under {runs_dir}")
    run = runs[-1]
    spec = _spec_of(ds)
    required = [v for p in bench_params.values() for v in (_tool_config(p).get("variables") or [])
                if v and v in spec]
    tool_status = _parse_cace_summary(run / "summary.md", required)
    notes: list[str] = [f"CACE exit code {proc.returncode}"]
    values: list[dict[str, Any]] = []
    for pname, param in bench_params.items():
        cfg = _tool_config(param)
        variables = cfg.get("variables") or []
        stem = Path(cfg["template"]).stem
        suffix = cfg.get("suffix", ".data")
        pdir = run / "parameters" / pname
        summary_csv = pdir / "simulation_summary.csv"
        expected = expected_runs[pname]
        if not summary_csv.is_file():
            raise BenchError(f"CACE wrote no {summary_csv} (parameter {pname} failed); "
                             f"see {run / 'flow.log'}")
        rows = _read_simulation_summary(summary_csv, variables, expected)
        width = len(str(expected))
        for n, shown in rows:
            rname = f"run_{n:0{width}d}"
            rdir = pdir / rname
            cfile = rdir / "conditions.yaml"
            if not cfile.is_file():
                raise BenchError(f"CACE run folder lacks {cfile}")
            cset = yaml.safe_load(cfile.read_text()) or {}
            got = _read_data_file(rdir / f"{stem}_{n}{suffix}", variables)
            for var in [v for v in variables if v]:
                if var not in spec:
                    continue
                sval = got[var][-1]
                if abs(shown[var] - sval) > 2e-3 * max(abs(sval), 1e-30):
                    raise BenchError(f"{rname}: {var} in summary ({shown[var]}) and data file ({sval}) differ")
                _, unit = spec[var]
                values.append(_record(var, _public_conditions(cset), sval, unit, notes))
    if not values:
        raise BenchError("CACE produced no values")
    return BenchResult(path="cace", datasheet=datasheet, values=values, limits=limits,
                       view="schematic", run_dir=run, elapsed_s=time.monotonic() - t0,
                       tool_status=tool_status, notes=notes)


# --------------------------------------------------------------------------
# runner path
# --------------------------------------------------------------------------

def _spiceinit_text(cfg: dict, root: Path, env: dict[str, str], pdk: str) -> str:
    if cfg.get("spiceinit_path"):
        p = root / cfg["spiceinit_path"]
    else:
        p = Path(env["PDK_ROOT"]) / pdk / "libs.tech" / "ngspice" / "spinit"
    if not p.is_file():
        raise BenchError(f"spiceinit not found: {p}")
    text = p.read_text()
    if not re.search(r"^\s*set\s+num_threads\s*=\s*1\s*$", text, re.M):
        text += "\nset num_threads=1\n"
    return text


def run_runner(datasheet: Path, workdir: Path, jobs: int, dut_netlist: Path | None = None,
               corner: str | None = None, temperature: float | None = None, *,
               reorder_pins: bool = False) -> BenchResult:
    """Run the datasheet's benches with xschem + plain ngspice (no CACE).

    One folder and one ngspice process per condition set (parameters sharing a
    template and condition set share the simulation), at most ``jobs`` at once.
    ``corner`` / ``temperature`` replace the datasheet's values of those conditions.
    ``dut_netlist`` (a '.subckt comparator' with pins in PIN_ORDER, e.g. the
    extracted one) replaces the schematic export as the bench's DUT; the
    result's ``view`` is then "extracted".
    """
    t0 = time.monotonic()
    datasheet = Path(datasheet).resolve()
    ds, root = _load_datasheet(datasheet)
    limits = read_limits(datasheet)
    _need("xschem")
    _need("ngspice")
    pdk = ds.get("PDK") or "sky130A"
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    run_root = Path(tempfile.mkdtemp(prefix="runner_", dir=workdir))
    env = _tool_env(run_root)
    env["PDK"] = pdk
    rcfile = _xschemrc(env, pdk)
    paths = ds["paths"]
    templates = root / paths.get("templates", "cace/templates")
    schem_dir = root / paths.get("schematic", "xschem")
    sym = schem_dir / f"{ds['name']}.sym"
    if not sym.is_file():
        raise BenchError(f"DUT symbol not found: {sym}")
    notes: list[str] = []

    if dut_netlist is None:
        view = "schematic"
        dut = export_netlist(schem_dir / f"{ds['name']}.sch",
                             run_root / "netlist" / "schematic" / f"{ds['name']}.spice", pdk)
    else:
        view = "extracted"
        dut = _prepare_dut(Path(dut_netlist), run_root / "netlist" / "extracted" / f"{ds['name']}.spice",
                           notes, reorder_pins)
        notes.append(f"DUT netlist: {Path(dut_netlist).resolve()}")
    if temperature is not None and float(temperature).is_integer():
        temperature = int(temperature)   # "85", as CACE writes a datasheet integer
    override = {"corner": corner, "temperature": temperature}

    # plan: one simulation per (template, N, condition set)
    sims: dict[tuple, dict] = {}
    plan: list[tuple[str, dict, tuple, list[str | None]]] = []
    for pname, param in _bench_params(ds).items():
        cfg = _tool_config(param)
        template = cfg.get("template")
        if not template or not str(template).endswith(".sch"):
            raise BenchError(f"parameter {pname}: template must be an xschem .sch file")
        tpath = templates / template
        if not tpath.is_file():
            raise BenchError(f"template not found: {tpath}")
        ttext = tpath.read_text()
        conds = _conditions_for(ds, pname, ttext, override)
        seed = (str(_datasheet_seed(ds, pname)) if "random" in _template_condition_names(ttext)
                else None)
        specs = {}
        for name in [c[0] for c in conds]:
            src = dict((ds.get("default_conditions") or {}).get(name, {}))
            src.update((param.get("conditions") or {}).get(name, {}))
            specs[name] = src
        for n, cset in enumerate(_condition_sets(conds)):
            key = (str(tpath), n, tuple(sorted((k, str(v)) for k, v in cset.items())),
                   cfg.get("spiceinit_path"), seed)
            if key not in sims:
                sims[key] = {"template": tpath, "text": ttext, "n": n, "cset": cset,
                             "cfg": cfg, "specs": specs, "seed": seed,
                             "dir": run_root / "sims" / f"{tpath.stem}_{len(sims):03d}"}
            plan.append((pname, cfg, key, cfg.get("variables") or []))

    def one(sim: dict) -> None:
        rdir: Path = sim["dir"]
        rdir.mkdir(parents=True, exist_ok=True)
        stem = sim["template"].stem
        values = dict(sim["cset"])
        reserved = {
            "filename": stem, "templates": str(templates), "root": str(root),
            "simpath": str(rdir), "DUT_name": ds["name"], "netlist_source": view,
            "jobs": 1, "N": sim["n"], "DUT_path": str(dut), "PDK_ROOT": env["PDK_ROOT"],
            "PDK": pdk, "include_DUT": str(dut), "random": sim["seed"],
        }
        for k in list(values):
            if k in reserved:
                values[k] = reserved[k]
        (rdir / "conditions.yaml").write_text(yaml.safe_dump(values, default_flow_style=False))
        sch = rdir / sim["template"].name
        sch.write_text(substitute_template(sim["text"], values, sim["specs"]))
        (rdir / sym.name).write_text(sym.read_text().replace("type=subcircuit", "type=primitive"))
        netname = f"{stem}.spice"
        tcl = (f"append XSCHEM_LIBRARY_PATH :{rdir / sym.name} ; "
               f"append XSCHEM_LIBRARY_PATH :{templates} ; set undo_type memory")
        proc = _run(["xschem", "-n", "-s", "-r", "-x", "-q", "--tcl", tcl, "--rcfile", rcfile,
                     "-o", str(rdir), "-N", netname, str(sch)],
                    rdir, env, XSCHEM_TIMEOUT_S, "xschem", log_stem="xschem")
        if proc.returncode != 0 or not (rdir / netname).is_file():
            raise BenchError(f"xschem netlisting failed in {rdir} (exit {proc.returncode})")
        (rdir / ".spiceinit").write_text(_spiceinit_text(sim["cfg"], root, env, pdk))
        proc = _run(["ngspice", "--batch", netname], rdir, env, NGSPICE_TIMEOUT_S, "ngspice",
                    log_stem="ngspice")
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
        abort_tools()
        pool.shutdown(wait=True, cancel_futures=True)
        reset_abort()
        raise
    pool.shutdown(wait=True)
    if errors:
        raise BenchError("; ".join(errors))

    spec = _spec_of(ds)
    values: list[dict[str, Any]] = []
    for pname, cfg, key, variables in plan:
        sim = sims[key]
        got = _read_data_file(sim["dir"] / f"{sim['template'].stem}_{sim['n']}{cfg.get('suffix', '.data')}",
                              variables)
        for var in [v for v in variables if v and v in spec]:
            _, unit = spec[var]
            values.append(_record(var, _public_conditions(sim["cset"]), got[var][-1], unit, notes))
    if not values:
        raise BenchError("runner produced no values")
    notes.append(f"{len(sims)} ngspice runs for {len(plan)} parameter condition sets")
    return BenchResult(path="runner", datasheet=datasheet, values=values, limits=limits,
                       view=view, run_dir=run_root, elapsed_s=time.monotonic() - t0, notes=notes)


# --------------------------------------------------------------------------
# command line: python -m ufcimlatch.bench {export,cace,runner}
# --------------------------------------------------------------------------

def _repo_root() -> Path:
    return Path(__file__).resolve().parent.parent


def positive_int(text: str) -> int:
    """argparse type: an integer of at least 1 (a count of parallel runs)."""
    import argparse
    try:
        n = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not an integer") from None
    if n < 1:
        raise argparse.ArgumentTypeError(f"{n} is not a count of parallel runs (at least 1)")
    return n


def main(argv: list[str] | None = None) -> int:
    import argparse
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
        if name == "runner":
            p.add_argument("--dut", type=Path, default=None)
            p.add_argument("--corner", default=None)
            p.add_argument("--temperature", type=float, default=None)
            p.add_argument("--reorder-pins", action="store_true")
    args = ap.parse_args(argv)
    try:
        if args.cmd == "export":
            print(export_netlist(args.sch, args.out, args.kit))
            return 0
        if args.cmd == "cace":
            res = run_cace(args.datasheet, args.workdir, args.jobs)
        else:
            res = run_runner(args.datasheet, args.workdir, args.jobs, args.dut, args.corner,
                             args.temperature, reorder_pins=args.reorder_pins)
    except BenchError as exc:
        print(f"BenchError: {exc}", file=sys.stderr)
        return 1
    print(f"path={res.path} view={res.view} run_dir={res.run_dir} elapsed={res.elapsed_s:.1f} s")
    for rec in res.values:
        v = "None" if rec["value"] is None else f"{rec['value']:.6g}"
        print(f"  {rec['param']:10s} {v:>10s} {rec['unit']:3s}  vid={rec['conditions'].get('vid')}"
              f" corner={rec['conditions'].get('corner')} T={rec['conditions'].get('temperature')}")
    print(f"  limits: {res.limits}")
    if res.tool_status:
        print(f"  CACE summary status: {res.tool_status}")
    for n in res.notes:
        print(f"  note: {n}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
