"""Layout sign-off flow for the SKY130 comparator: draw, DRC, extraction, LEF, LVS.

Steps: :func:`draw` (comparator.tcl), :func:`drc` (drc.tcl), :func:`drc_gds`
(drc_gds.tcl), :func:`extract` (extract.tcl), :func:`lef` (lef.tcl), :func:`lvs`
(netgen).  Each step runs one tool (Magic or netgen) in its own process group
(ufcimlatch.bench.tools.run), saves its
stdout/stderr to a ``.log`` file in the output folder and returns the path(s)
of the file(s) it was run for.  A missing tool, a crash, a time-out, a Tcl
error in a Magic script or a missing output file raises
:class:`LayoutFlowError`.  Nothing here judges the results (DRC count, LVS
verdict): read the returned reports for that.

The Magic scripts live in ``comparator/layout`` (``script_dir``); they read the
output folder from the environment variable ``UFC_OUT`` and write only there.
The kit root comes from ``$PDK_ROOT`` (sky130A).
"""

from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

__all__ = [
    "LayoutFlowError",
    "PINS",
    "CELL",
    "WRAP_CELL",
    "DEFAULT_SCRIPT_DIR",
    "draw",
    "drc",
    "drc_gds",
    "extract",
    "lef",
    "lvs",
    "wrap_netlist",
]

#: Pin order kept by every view of the comparator.
PINS: tuple[str, ...] = ("inp", "inn", "clk", "rstn", "outp", "outn", "vdd", "vlat", "vss")
CELL = "comparator"
#: Positional wrapper cell used for LVS (netgen does not check port order).
WRAP_CELL = "comparator_wrap"

REPO_ROOT = Path(__file__).resolve().parent.parent
DEFAULT_SCRIPT_DIR = REPO_ROOT / "comparator" / "layout"

TIMEOUT_S = 600
PDK = "sky130A"


from . import CheckError  # noqa: E402


class LayoutFlowError(CheckError):
    """A layout flow step could not run or did not produce its output."""


# --------------------------------------------------------------------------- helpers
def _pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutFlowError("PDK_ROOT is not set")
    path = Path(root)
    if not (path / PDK).is_dir():
        raise LayoutFlowError(f"{PDK} not found under PDK_ROOT={path}")
    return path


def _magicrc() -> Path:
    rc = _pdk_root() / PDK / "libs.tech" / "magic" / f"{PDK}.magicrc"
    if not rc.is_file():
        raise LayoutFlowError(f"Magic rc file not found: {rc}")
    return rc


def _netgen_setup() -> Path:
    setup = _pdk_root() / PDK / "libs.tech" / "netgen" / f"{PDK}_setup.tcl"
    if not setup.is_file():
        raise LayoutFlowError(f"netgen setup file not found: {setup}")
    return setup


def _run(cmd: list[str], out: Path, log_name: str, env: dict[str, str] | None = None,
         timeout: float = TIMEOUT_S) -> subprocess.CompletedProcess[str]:
    """Run ``cmd`` in ``out``; write stdout and stderr to ``out/log_name``."""
    if shutil.which(cmd[0]) is None:
        raise LayoutFlowError(f"tool not found on PATH: {cmd[0]}")
    log = out / log_name
    run_env = dict(os.environ)
    if env:
        run_env.update(env)
    # through the bench package's tool runner: its own process group, stopped (and none started)
    # when the run is interrupted, as the simulations are
    from .bench import tools
    from .bench.result import BenchError
    try:
        proc = tools.run(cmd, out, run_env, timeout, cmd[0])
    except BenchError as exc:
        log.write_text(f"$ {' '.join(cmd)}\n{exc}\n")
        raise LayoutFlowError(f"{exc} (log: {log})") from exc
    log.write_text(f"$ {' '.join(cmd)}\n" + proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    if proc.returncode != 0:
        raise LayoutFlowError(f"{cmd[0]} exited with status {proc.returncode} (log: {log})")
    return proc


def _magic(script: str, out: Path, script_dir: Path | None, log_name: str) -> None:
    """Run one Magic script of ``script_dir`` in batch mode with UFC_OUT=out."""
    sdir = Path(script_dir) if script_dir is not None else DEFAULT_SCRIPT_DIR
    path = (sdir / script).resolve()
    if not path.is_file():
        raise LayoutFlowError(f"Magic script not found: {path}")
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(_magicrc()), str(path)]
    proc = _run(cmd, out, log_name, env={"UFC_OUT": str(out)})
    # Magic reports a Tcl error in the script and still exits 0
    text = proc.stdout + proc.stderr
    if "Error parsing" in text:
        raise LayoutFlowError(f"Tcl error in {path.name} (log: {out / log_name})")


def _prepare(out: Path | str) -> Path:
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    return out


def _clear(*paths: Path) -> None:
    for p in paths:
        if p.exists():
            p.unlink()


def _require(*paths: Path) -> None:
    for p in paths:
        if not p.is_file() or p.stat().st_size == 0:
            raise LayoutFlowError(f"expected output missing or empty: {p}")


# --------------------------------------------------------------------------- steps
def _step(script: str, outputs: list[str], out: Path | str, script_dir: Path | None) -> list[Path]:
    """Run one Magic script with stale outputs removed first; every output must then exist."""
    out = _prepare(out)
    paths = [out / name for name in outputs]
    _clear(*paths)
    _magic(script, out, script_dir, script.replace(".tcl", ".log").replace("comparator", "draw"))
    _require(*paths)
    return paths


def draw(out: Path | str, script_dir: Path | None = None) -> Path:
    """Draw the layout (comparator.tcl); returns ``out/comparator.gds``.

    Also writes ``comparator.mag`` and the device cells' ``.mag`` files in ``out``.
    """
    return _step("comparator.tcl", [f"{CELL}.gds", f"{CELL}.mag"], out, script_dir)[0]


def drc(out: Path | str, script_dir: Path | None = None) -> Path:
    """Full Magic DRC (drc.tcl) of ``out/comparator.mag``; returns the report path."""
    return _step("drc.tcl", [f"{CELL}.drc.rpt"], out, script_dir)[0]


def drc_gds(out: Path | str, script_dir: Path | None = None) -> Path:
    """Full Magic DRC (drc_gds.tcl) of ``out/comparator.gds`` read back into Magic.

    Same report format as :func:`drc`, written to ``out/comparator.gds.drc.rpt``;
    it sees the contact cuts as written to GDS.
    """
    return _step("drc_gds.tcl", [f"{CELL}.gds.drc.rpt"], out, script_dir)[0]


def extract(out: Path | str, script_dir: Path | None = None) -> tuple[Path, Path]:
    """Extraction (extract.tcl); returns (LVS netlist, parasitic-C netlist)."""
    lvs_sp, pex_sp = _step("extract.tcl", [f"{CELL}.lvs.spice", f"{CELL}.pex.spice"], out, script_dir)
    return lvs_sp, pex_sp


def lef(out: Path | str, script_dir: Path | None = None) -> Path:
    """LEF abstract (lef.tcl); returns ``out/comparator.lef``."""
    return _step("lef.tcl", [f"{CELL}.lef"], out, script_dir)[0]


def wrap_netlist(src: Path | str, dst: Path | str) -> Path:
    """Copy a netlist holding ``.subckt comparator`` and add the positional wrapper.

    The wrapper ``.subckt comparator_wrap P1 .. P9`` instantiates
    ``comparator`` by position, so a port-order difference between two
    netlists shows up as a pin mismatch of the wrapper.  A trailing ``.end``
    of the source is moved after the wrapper.
    """
    src, dst = Path(src), Path(dst)
    if not src.is_file():
        raise LayoutFlowError(f"netlist not found: {src}")
    lines = src.read_text().splitlines()
    if not any(ln.split()[:2] == [".subckt", CELL] for ln in
               (l.lower() for l in lines) if ln.strip()):
        raise LayoutFlowError(f"no .subckt {CELL} in {src}")
    body = [ln for ln in lines if ln.strip().lower() != ".end"]
    pins = " ".join(f"P{i}" for i in range(1, len(PINS) + 1))
    body += [
        "",
        f"* positional wrapper, pin order {' '.join(PINS)}",
        f".subckt {WRAP_CELL} {pins}",
        f"X1 {pins} {CELL}",
        ".ends",
        ".end",
        "",
    ]
    dst.write_text("\n".join(body))
    return dst


def lvs(layout_spice: Path | str, schematic_spice: Path | str, out: Path | str,
        setup: Path | str | None = None) -> Path:
    """netgen LVS of the positional wrappers of two comparator netlists.

    Writes ``out/lvs_layout_wrap.spice`` and ``out/lvs_schematic_wrap.spice``,
    runs ``netgen -batch lvs`` on cell ``comparator_wrap`` with the kit setup
    (or ``setup``), and returns the report ``out/comparator.lvs.rpt``; netgen's
    ``-json`` output is ``out/comparator.lvs.json``.  netgen exits 0 whatever
    the result: read the report.
    """
    out = _prepare(out)
    lay = wrap_netlist(layout_spice, out / "lvs_layout_wrap.spice")
    sch = wrap_netlist(schematic_spice, out / "lvs_schematic_wrap.spice")
    setup_path = Path(setup) if setup is not None else _netgen_setup()
    if not setup_path.is_file():
        raise LayoutFlowError(f"netgen setup file not found: {setup_path}")
    rpt = out / f"{CELL}.lvs.rpt"
    js = out / f"{CELL}.lvs.json"
    _clear(rpt, js)
    cmd = ["netgen", "-batch", "lvs", f"{lay} {WRAP_CELL}", f"{sch} {WRAP_CELL}",
           str(setup_path), str(rpt), "-json"]
    _run(cmd, out, "lvs.log")
    _require(rpt, js)
    return rpt
