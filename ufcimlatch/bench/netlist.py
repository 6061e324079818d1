"""Netlists: the DUT's subcircuit export from its schematic, an external DUT netlist checked
(and, on request, its pins reordered) for the benches, and a substituted testbench netlisted
the way CACE does it."""

from __future__ import annotations

import re
import tempfile
from pathlib import Path

from . import tools
from .datasheet import DUT_NAME, PIN_ORDER
from .result import BenchError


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
    tools.need("xschem")
    out.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="xschem_export_", dir=out.parent) as tmp:
        tmpd = Path(tmp)
        env = tools.tool_env(tmpd)
        env["PDK"] = pdk
        name = sch.stem + ".spice"
        cmd = ["xschem", "-n", "-s", "-r", "-x", "-q",
               "--tcl", "set top_is_subckt 1; set undo_type memory",
               "--rcfile", tools.xschemrc(env, pdk), "-o", str(tmpd), "-N", name, str(sch)]
        proc = tools.run(cmd, sch.parent, env, tools.XSCHEM_TIMEOUT_S, "xschem export")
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


def read_subckt_header(text: str, name: str) -> tuple[int, int, list[str]] | None:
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


def prepare_dut(dut_netlist: Path, dest: Path, notes: list[str], reorder_pins: bool = False) -> Path:
    """Copy an external '.subckt comparator'; its pins must be PIN_ORDER.

    With ``reorder_pins`` a header with the same pin names in another order is
    rewritten in PIN_ORDER (binding by name); otherwise that raises BenchError.
    """
    dut_netlist = Path(dut_netlist)
    if not dut_netlist.is_file():
        raise BenchError(f"DUT netlist not found: {dut_netlist}")
    text = dut_netlist.read_text()
    hdr = read_subckt_header(text, DUT_NAME)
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


def netlist_testbench(sch: Path, sym: Path, templates: Path, rcfile: str,
                      env: dict[str, str]) -> Path:
    """Netlist a substituted testbench `sch` in its own folder, as CACE 2.13 does: the DUT
    symbol `sym` copied there as a primitive (the DUT comes in by the bench's .include),
    the templates folder on the symbol path. Returns the netlist (<stem>.spice)."""
    rdir = sch.parent
    (rdir / sym.name).write_text(sym.read_text().replace("type=subcircuit", "type=primitive"))
    netname = f"{sch.stem}.spice"
    tcl = (f"append XSCHEM_LIBRARY_PATH :{rdir / sym.name} ; "
           f"append XSCHEM_LIBRARY_PATH :{templates} ; set undo_type memory")
    proc = tools.run(["xschem", "-n", "-s", "-r", "-x", "-q", "--tcl", tcl, "--rcfile", rcfile,
                      "-o", str(rdir), "-N", netname, str(sch)],
                     rdir, env, tools.XSCHEM_TIMEOUT_S, "xschem", log_stem="xschem")
    if proc.returncode != 0 or not (rdir / netname).is_file():
        raise BenchError(f"xschem netlisting failed in {rdir} (exit {proc.returncode})")
    return rdir / netname
