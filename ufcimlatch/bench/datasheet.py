"""The CACE datasheet as both bench paths read it: loading (with CACE's own reader), pins,
bench parameters and their results, units, limits, conditions (merged and enumerated in
CACE 2.13's order), the fixed seed, template substitution, and the reduced/overridden copy
that runs a subset of parameters or other condition values."""

from __future__ import annotations

import ast
import copy
import operator
import re
from pathlib import Path
from typing import Any

import yaml

from .result import BenchError

PIN_ORDER = ("inp", "inn", "clk", "rstn", "outp", "outn", "vdd", "vlat", "vss")
DUT_NAME = "comparator"

# Reserved CACE placeholders (filled per run, not conditions of the datasheet)
RESERVED = (
    "filename", "templates", "root", "simpath", "DUT_name", "netlist_source",
    "jobs", "N", "DUT_path", "PDK_ROOT", "PDK", "include_DUT", "random",
)

# Tools whose parameters the sign-off judges from the layout flow (LEF), not from a bench.
LAYOUT_TOOLS = ("magic_area",)

# CACE 2.13 fills its reserved placeholder CACE{random} from the wall clock (parameter_ngspice.py:
# str(int(time.time() * 1000) & 0x7FFFFFFF)), and a datasheet condition named `random` is
# overwritten by it. A bench that needs a seed names the datasheet condition `seed` (an ordinary
# condition, which CACE substitutes like any other); the runner fills CACE{random} from it too,
# so both paths draw the same samples, and the CACE path refuses a bench that uses CACE{random}.
SEED_CONDITION = "seed"


# --------------------------------------------------------------------------
# units (same arithmetic as CACE: value * prefix, printed with str(float))
# --------------------------------------------------------------------------

_PREFIX = {
    "T": 1e12, "G": 1e9, "M": 1e6, "MEG": 1e6, "meg": 1e6, "k": 1e3, "K": 1e3,
    "m": 1e-3, "u": 1e-6, "\u00b5": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
_BASE_UNITS = re.compile(
    r"^(?:[Vv]|[Aa]|[Ss]|[Ff]|[Hh]|[Hh]z|\u03a9|[Oo]hm|\u00b0?[Cc]|\u00b0?[Kk]|[Ww]|[Mm]|J)$")


def unit_factor(unit: str | None) -> float:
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
                     f"V A s F H Hz Ω ohm °C K W m J, or %)")


def condition_string(value: Any, unit: str | None) -> str:
    """Text substituted for a condition value (CACE: str() of the SI float)."""
    factor = unit_factor(unit)
    if not unit or factor == 1.0:
        return str(value)
    return str(float(value) * factor)


def as_number(text: Any) -> Any:
    if isinstance(text, (int, float)):
        return float(text)
    try:
        return float(str(text))
    except ValueError:
        return text


# --------------------------------------------------------------------------
# loading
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


def load(datasheet: Path) -> tuple[dict, Path]:
    """(datasheet dict, block root folder); raises BenchError naming file and line on a
    datasheet that is not UTF-8, not YAML, refused by CACE's reader, or whose pins are not
    the DUT symbol's."""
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


# --------------------------------------------------------------------------
# parameters, their results and limits
# --------------------------------------------------------------------------

def bench_params(ds: dict) -> dict[str, dict]:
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


def tool_config(param: dict) -> dict:
    tool = param.get("tool")
    if isinstance(tool, dict) and "ngspice" in tool:
        return tool["ngspice"] or {}
    raise BenchError(f"parameter {param.get('name')}: only the ngspice tool is supported here")


def template_path(ds: dict, root: Path, pname: str) -> Path:
    """The xschem testbench of bench parameter `pname` (must exist and be a .sch)."""
    template = tool_config(ds["parameters"][pname]).get("template")
    if not template or not str(template).endswith(".sch"):
        raise BenchError(f"parameter {pname}: template must be an xschem .sch file")
    tpath = root / ds["paths"].get("templates", "cace/templates") / str(template)
    if not tpath.is_file():
        raise BenchError(f"template not found: {tpath}")
    return tpath


def condition_names(ds: dict, pname: str) -> set[str]:
    """Names of the datasheet's conditions seen by parameter `pname` (defaults and its own).
    A data-file column named after one of them gives that line's value of the condition."""
    param = ds["parameters"][pname]
    return set(ds.get("default_conditions") or {}) | set(param.get("conditions") or {})


def result_units(ds: dict, pname: str) -> dict[str, str]:
    """{result variable: unit} for each named variable of `pname` that is not a condition.

    Every such variable gives records, limited or not, so each needs its entry under the
    parameter's `spec` (a result without limits: an entry with only display and unit; CACE
    2.13 prints it in summary.md and judges nothing). Its unit is the entry's, else the
    parameter's, else '' (a number without unit). A variable without an entry, or a unit
    this module does not convert, raises BenchError."""
    param = ds["parameters"][pname]
    conds = condition_names(ds, pname)
    out: dict[str, str] = {}
    for var in tool_config(param).get("variables") or []:
        if not var or var in conds:
            continue
        out[var] = _spec_unit(ds, pname, var, "variable")
    return out


def _spec_unit(ds: dict, pname: str, var: str, what: str) -> str:
    param = ds["parameters"][pname]
    spec = param.get("spec") or {}
    if not isinstance(spec.get(var), dict):
        raise BenchError(f"parameter {pname}: {what} {var} has no entry under spec (a result "
                         f"without limits needs one with display and unit)")
    unit = spec[var].get("unit", param.get("unit")) or ""
    unit_factor(unit)
    return unit


def script_of(ds: dict, root: Path, pname: str) -> tuple[Path, list[str]] | None:
    """(script file, named script variables) of bench parameter `pname`, or None without one.

    CACE 2.13 (parameter_ngspice.py) loads the tool config's `script` from the datasheet's
    `paths: scripts:` folder (default cace/scripts, under the block root), calls its
    `postprocess(collated_values, condition_set)` once per simulation and records the returned
    `script_variables` as results. Each named script variable needs its spec entry (as a
    column's result does) and must not also name a column of `variables` or a condition. A
    script without script_variables (its values would be recorded nowhere), script_variables
    without a script (CACE 2.13 then fails with a NameError) or a script file that is missing
    raise BenchError."""
    cfg = tool_config(ds["parameters"][pname])
    script, svars = cfg.get("script"), cfg.get("script_variables")
    if not script and not svars:
        return None
    if not script:
        raise BenchError(f"parameter {pname}: script_variables {svars} without a script")
    if not isinstance(script, str):
        raise BenchError(f"parameter {pname}: script must be a file name, not {script!r}")
    if not isinstance(svars, list) or not [v for v in svars if v]:
        raise BenchError(f"parameter {pname}: script {script} without script_variables (a list "
                         f"of the results it returns)")
    named = [v for v in svars if v]
    if any(not isinstance(v, str) for v in named) or len(set(named)) != len(named):
        raise BenchError(f"parameter {pname}: script_variables {svars} must be distinct names")
    clash = sorted((set(named) & {v for v in cfg.get("variables") or [] if v})
                   | (set(named) & condition_names(ds, pname)))
    if clash:
        raise BenchError(f"parameter {pname}: script variable(s) {clash} also name a data-file "
                         f"column or a condition")
    path = root / ds["paths"].get("scripts", "cace/scripts") / script
    if not path.is_file():
        raise BenchError(f"parameter {pname}: script not found: {path}")
    return path, named


def script_units(ds: dict, pname: str) -> dict[str, str]:
    """{script variable: unit} of bench parameter `pname` (empty without a script); each
    needs its spec entry, as result_units says for a column."""
    svars = tool_config(ds["parameters"][pname]).get("script_variables") or []
    return {v: _spec_unit(ds, pname, v, "script variable") for v in svars if v}


def dut_filter_of(ds: dict, pname: str) -> str | None:
    """The tool config's `dut_filter` ("module:function", a hook of the runner path that
    writes the netlist a bench includes in place of the DUT), or None. A value of another
    form raises BenchError."""
    spec = tool_config(ds["parameters"][pname]).get("dut_filter")
    if spec is None:
        return None
    if not isinstance(spec, str) or not re.fullmatch(r"[A-Za-z_][\w.]*:[A-Za-z_]\w*", spec):
        raise BenchError(f"parameter {pname}: dut_filter {spec!r} is not 'module:function'")
    return spec


def limits_of(ds: dict) -> dict[str, dict[str, float | None]]:
    """{result: {"min": x, "max": y}} in the spec's unit (None where no limit or 'any')."""
    limits: dict[str, dict[str, float | None]] = {}
    for param in ds["parameters"].values():
        for rname, spec in (param.get("spec") or {}).items():
            lim: dict[str, float | None] = {"min": None, "max": None}
            for key, short in (("minimum", "min"), ("maximum", "max")):
                entry = spec.get(key)
                if isinstance(entry, dict) and entry.get("value") not in (None, "any"):
                    try:
                        lim[short] = float(entry["value"])
                    except (TypeError, ValueError) as exc:
                        raise BenchError(f"limit {rname}.{key} is not a number: "
                                         f"{entry['value']!r}") from exc
            limits[rname] = lim
    return limits


def read_limits(datasheet: Path) -> dict[str, dict[str, float | None]]:
    """{result: {"min": x, "max": y}} in the spec's unit (None where no limit or 'any')."""
    ds, _ = load(datasheet)
    return limits_of(ds)


# --------------------------------------------------------------------------
# conditions (as CACE 2.13 merges and enumerates them)
# --------------------------------------------------------------------------

_ESC_VAR = re.compile(r"CACE\\\{([^ \}\t]+)\\\}")


def template_condition_names(text: str) -> list[str]:
    names: list[str] = []
    for m in _ESC_VAR.finditer(text):
        name = m.group(1).split("=")[0].split("|")[0]
        name = re.sub(r"\[[0-9:]+\]$", "", name)
        if name not in names:
            names.append(name)
    return names


def condition_values(spec: dict) -> list[Any]:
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


def conditions_for(ds: dict, pname: str, template_text: str) -> list[tuple[str, list[Any], str | None]]:
    """[(name, values, unit)] in template order, merged like CACE: defaults, then the parameter's."""
    param = ds["parameters"][pname]
    defaults = ds.get("default_conditions") or {}
    pconds = param.get("conditions") or {}
    out = []
    for name in template_condition_names(template_text):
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
        values = condition_values(spec) if spec else []
        out.append((name, values, unit))
    return out


def condition_specs(ds: dict, pname: str, names: list[str]) -> dict[str, dict]:
    """{name: merged spec entry} for CACE{name|key} placeholders."""
    param = ds["parameters"][pname]
    specs = {}
    for name in names:
        src = dict((ds.get("default_conditions") or {}).get(name, {}))
        src.update((param.get("conditions") or {}).get(name, {}))
        specs[name] = src
    return specs


def condition_sets(conds: list[tuple[str, list[Any], str | None]],
                   raw: bool = False) -> list[dict[str, Any]]:
    """All combinations; the first condition varies fastest (CACE's run order). Each value as
    the template gets it (CACE's text of the SI value), or with `raw` as the datasheet writes
    it (its own unit, a number or a word)."""
    counts = [max(len(c[1]), 1) for c in conds]
    total = 1
    for c in counts:
        total *= c
    ordered = []
    for idx in range(total):
        rem = idx
        pick = {}
        for (name, values, unit), cnt in zip(conds, counts):
            i = rem % cnt
            rem //= cnt
            pick[name] = None if not values else (values[i] if raw else condition_string(values[i], unit))
        ordered.append(pick)
    return ordered


def datasheet_seed(ds: dict, pname: str) -> int:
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


# --------------------------------------------------------------------------
# a subset of parameters, other condition values
# --------------------------------------------------------------------------

def overrides_of(corner: str | None = None, temperature: float | None = None,
                 conditions: dict[str, list] | None = None) -> dict[str, list]:
    """{condition: [values in the datasheet's unit]} from the `conditions` argument and the
    `corner=` / `temperature=` shorthands (each one value); a name given twice raises."""
    out: dict[str, list] = {}
    for name, values in (conditions or {}).items():
        if isinstance(values, (str, bytes)) or not isinstance(values, (list, tuple)) or not values:
            raise BenchError(f"condition {name}: give a non-empty list of values, not {values!r}")
        for v in values:
            if isinstance(v, bool) or not isinstance(v, (int, float, str)):
                raise BenchError(f"condition {name}: value {v!r} is not a number or a word")
        out[name] = list(values)
    for name, value in (("corner", corner), ("temperature", temperature)):
        if value is None:
            continue
        if name in out:
            raise BenchError(f"condition {name} given both as {name}= and in conditions")
        if name == "temperature" and float(value).is_integer():
            value = int(value)   # "85", as CACE writes a datasheet integer
        out[name] = [value]
    return out


def select(ds: dict, root: Path, params: list[str] | None = None,
           overrides: dict[str, list] | None = None) -> dict:
    """A copy of the datasheet that runs only `params` (datasheet parameter names measured by
    a bench; None: all) and, in each selected bench parameter whose template uses a condition
    of `overrides`, enumerates that condition's given values (in the datasheet's unit) in
    place of the datasheet's. An unknown or non-bench parameter, or an override that no
    selected bench uses, raises BenchError."""
    out = copy.deepcopy(ds)
    benches = bench_params(ds)
    if params is not None:
        params = list(params)
        if not params:
            raise BenchError("no parameter selected")
        unknown = [p for p in params if p not in ds["parameters"]]
        if unknown:
            raise BenchError(f"parameter(s) {unknown} not in the datasheet (it has "
                             f"{list(ds['parameters'])})")
        layout = [p for p in params if p not in benches]
        if layout:
            raise BenchError(f"parameter(s) {layout} are not measured by a bench (tool "
                             f"{', '.join(LAYOUT_TOOLS)})")
        out["parameters"] = {p: out["parameters"][p] for p in ds["parameters"] if p in params}
    used: set[str] = set()
    for name, values in (overrides or {}).items():
        for pname, param in bench_params(out).items():
            if name not in template_condition_names(template_path(out, root, pname).read_text()):
                continue
            used.add(name)
            conds = param.get("conditions") or {}
            keep = {k: v for k, v in (conds.get(name) or {}).items()
                    if k in ("description", "display", "unit")}
            conds[name] = {**keep, "enumerate": list(values)}
            param["conditions"] = conds
    unused = sorted(set(overrides or {}) - used)
    if unused:
        raise BenchError(f"condition(s) {unused} are used by no selected bench "
                         f"({', '.join(bench_params(out))})")
    return out


# --------------------------------------------------------------------------
# CACE placeholders: substitution (as CACE 2.13 does it)
# --------------------------------------------------------------------------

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
